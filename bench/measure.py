#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure.py  figures computed from bench data files
# ------------------------------------------------------------------
"""Each command reads files that a deck wrote with wrdata (wr_singlescale and wr_vecnames set) in the run folder
($SIGNOFF_DIR, else the current folder) and prints figures as 'name = value'. A missing, empty or garbled file, or
data that cannot give the figure, ends with a non-zero exit and no figure."""

import math
import os
import sys
from pathlib import Path

import numpy

CLOCK_PERIOD = 20e-9
VREFL = 0.6
LSB = 1.6 / 1024
FIT_FIRST, FIT_LAST = 102, 921
SUPPLY_FIRST, SUPPLY_LAST = 0, 1023


class MeasureError(Exception):
    pass


# Data files

def read_table(path):
    """{column name: array}. A name given twice in a row is a complex column (real, imaginary)."""
    path = Path(path)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} has rows of unequal length or values that are not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, *choices):
    for name in choices:
        if name in table:
            return table[name]
    raise MeasureError(f"no column {' or '.join(choices)} (only {', '.join(table)})")


# Codes

def ideal_code(volts):
    """floor((VIN - VREFL) / LSB), limited to 0 and 1023."""
    return min(1023, max(0, math.floor((volts - VREFL) / LSB + 1e-9)))


def code_error(codes, inputs):
    """Signed error of largest magnitude of the codes against their inputs' ideal codes."""
    errors = [code - ideal_code(volts) for code, volts in zip(codes, inputs)]
    return max(errors, key=abs)


# DAC linearity

def dnl_worst_step(codes_volts):
    """Signed DNL of largest magnitude, in steps of the endpoint line. Codes must be 0, 1, 2 ... in order."""
    values = numpy.asarray(codes_volts, dtype=float)
    if values.size < 3:
        raise MeasureError("a DAC needs at least three codes")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step <= 0:
        raise MeasureError("the DAC output does not rise from the first code to the last")
    dnl = numpy.diff(values) / step - 1
    return float(dnl[numpy.argmax(numpy.abs(dnl))])


def inl_worst_step(codes_volts):
    values = numpy.asarray(codes_volts, dtype=float)
    step = (values[-1] - values[0]) / (values.size - 1)
    inl = (values - values[0]) / step - numpy.arange(values.size)
    return float(inl[numpy.argmax(numpy.abs(inl))])


# Ramp

def count_zero(time, reset):
    """Time of the first falling edge of the reset signal through half its swing: count 0 of the conversion."""
    high, low = numpy.max(reset), numpy.min(reset)
    if high - low < 0.5:
        raise MeasureError("the reset signal never switches")
    half = (high + low) / 2
    falling = numpy.nonzero((reset[:-1] >= half) & (reset[1:] < half))[0]
    if falling.size == 0:
        raise MeasureError("the reset signal never falls")
    k = falling[0]
    return float(time[k] + (half - reset[k]) * (time[k + 1] - time[k]) / (reset[k + 1] - reset[k]))


def sample_counts(time, values, start, first, last):
    """The values at start + k clock periods for k = first .. last."""
    when = start + numpy.arange(first, last + 1) * CLOCK_PERIOD
    if when[0] < time[0] or when[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before count {last} at {when[-1]:.4g} s")
    return numpy.interp(when, time, values)


def crossing_time(time, values, level, after=0.0):
    """Time of the first rising crossing of level at or after the given time."""
    rising = numpy.nonzero((time[:-1] >= after) & (values[:-1] < level) & (values[1:] >= level))[0]
    if rising.size == 0:
        raise MeasureError(f"the signal never rises through {level:.4g} V")
    k = rising[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def ramp_residuals_mv(time, ramp, reset, vrefl=VREFL):
    """The ramp less its least-squares line over 10 to 90% of full scale, in mV, against the count, at every count
    and every simulated point between. The integrator resets below VREFL, so the counts of the window run from the
    ramp's own crossing of VREFL after the release. The line is fitted at the counts, and the points between are
    kept because a column compares the ramp between the counts too."""
    start = crossing_time(time, ramp, vrefl, after=count_zero(time, reset))
    samples = sample_counts(time, ramp, start, FIT_FIRST, FIT_LAST)
    if samples[-1] - samples[0] < 0.5 * (FIT_LAST - FIT_FIRST) * LSB:
        raise MeasureError("the ramp does not rise over the fitted counts")
    counts = numpy.arange(FIT_FIRST, FIT_LAST + 1)
    slope, offset = numpy.polyfit(counts, samples, 1)
    inside = (time > start + FIT_FIRST * CLOCK_PERIOD) & (time < start + FIT_LAST * CLOCK_PERIOD)
    at = numpy.concatenate((counts, (time[inside] - start) / CLOCK_PERIOD))
    values = numpy.concatenate((samples, ramp[inside]))
    order = numpy.argsort(at, kind="stable")
    return at[order], 1e3 * (values[order] - (slope * at[order] + offset))


def ramp_deviation_mv(time, ramp, reset, vrefl=VREFL):
    """Largest distance of the ramp from its least-squares line over 10 to 90% of full scale."""
    return float(numpy.max(numpy.abs(ramp_residuals_mv(time, ramp, reset, vrefl)[1])))


def ramp_difference_mvpp(clean, ripple):
    """Peak-to-peak difference of two runs (time, ramp, reset), each sampled from its own count 0."""
    samples = []
    for time, ramp, reset in (clean, ripple):
        samples.append(sample_counts(time, ramp, count_zero(time, reset), SUPPLY_FIRST, SUPPLY_LAST))
    difference = samples[1] - samples[0]
    return 1e3 * float(numpy.max(difference) - numpy.min(difference))


# Loop gain

def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1.

    The loop gain is taken with the feedback sign included, so a stable loop has a large positive real value at
    low frequency."""
    frequency, loop_gain = numpy.asarray(frequency), numpy.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback there")
    magnitude = numpy.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    crossing = numpy.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossing.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    k = crossing[0]
    phase = numpy.unwrap(numpy.angle(loop_gain))
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + math.degrees(phase_at)


def unity_frequency(frequency, loop_gain):
    magnitude = numpy.abs(numpy.asarray(loop_gain, dtype=complex))
    crossing = numpy.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossing.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    k = crossing[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return float(math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))))


# Commands

def _ramp_run(path):
    table = read_table(path)
    return column(table, "time"), column(table, "ramp", "v(ramp)"), column(table, "rst", "v(rst)")


def command_dnl(path):
    table = read_table(path)
    codes, volts = column(table, "code"), column(table, "vdac", "v(vdac)")
    if not numpy.array_equal(codes, numpy.arange(codes.size)):
        raise MeasureError("the codes are not 0, 1, 2 ... in order")
    return {"dnl_worst_step": dnl_worst_step(volts), "inl_worst_step": inl_worst_step(volts)}


RAMP_NODES = (("ramp", "v(ramp)"), ("far", "v(ramp_far)"))


def command_ramp(*paths):
    """The worst deviation over the runs and over RAMP and the line's far end, where a run holds both. With more
    than one run, each run's worst is printed as deviation_NAME_mv too, NAME being its file's stem."""
    if not paths:
        raise MeasureError("ramp takes at least one file")
    found = {}
    for path in paths:
        table = read_table(path)
        time, reset = column(table, "time"), column(table, "rst", "v(rst)")
        nodes = [names for names in RAMP_NODES if any(name in table for name in names)]
        if not nodes:
            raise MeasureError(f"{path}: no column {' or '.join(name for names in RAMP_NODES for name in names)}")
        worst = max(ramp_deviation_mv(time, column(table, *names), reset) for names in nodes)
        found[Path(path).stem] = worst
    figures = {"deviation_mv": max(found.values())}
    if len(paths) > 1:
        figures.update({f"deviation_{stem}_mv": worst for stem, worst in found.items()})
    return figures


def command_supply(clean, ripple):
    return {"ramp_error_mvpp": ramp_difference_mvpp(_ramp_run(clean), _ramp_run(ripple))}


def worst_margin(paths):
    """Lowest phase margin over the loop-gain files of one loop, with its unity-gain frequency and file."""
    found = []
    for path in paths:
        table = read_table(path)
        frequency, gain = column(table, "frequency"), column(table, "t", "loop")
        if not numpy.iscomplexobj(gain):
            raise MeasureError(f"{path}: the loop gain is not complex")
        found.append((phase_margin_deg(frequency.real, gain), unity_frequency(frequency.real, gain), Path(path).name))
    return min(found)


def loop_files(pattern):
    """The files that a name or glob pattern gives in the run folder, in order; none is an error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / Path(pattern).parent
    pattern = Path(pattern).name
    paths = sorted(folder.glob(pattern)) if any(mark in pattern for mark in "*?[") else [folder / pattern]
    if not paths:
        raise MeasureError(f"no file matches {pattern}")
    return paths


def command_margin(*pairs):
    """Pairs of FILE FIGURE. FILE may be a glob pattern over one loop measured at several DAC codes, and the
    figure is then the worst of them, with the code read from the file name (NAME_CODE.dat)."""
    if not pairs or len(pairs) % 2:
        raise MeasureError("margin takes pairs of FILE FIGURE")
    found = {}
    for pattern, name in zip(pairs[::2], pairs[1::2]):
        margin, unity, worst = worst_margin(loop_files(pattern))
        found[name] = margin
        found[name.replace("pm_deg", "unity_hz")] = unity
        code = Path(worst).stem.rsplit("_", 1)[-1]
        if code.isdigit():
            found[name.replace("pm_deg", "worst_code")] = int(code)
    return found


COMMANDS = {"dnl": command_dnl, "ramp": command_ramp, "supply": command_supply, "margin": command_margin}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} FILE ...", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[0]](*argv[1:])
    except (MeasureError, TypeError) as error:
        print(f"measure.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
