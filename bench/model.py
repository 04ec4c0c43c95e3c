#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  model parameters from block runs, then the model
# ------------------------------------------------------------------
"""Simulates the blocks of the ramp generator at one corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes
the real-number model's parameter file from them, runs the model with ashslope_ctrl and prints the model's figures
as 'name = value'. Exits non-zero when a run, a file or a figure cannot be had.

    python3 bench/model.py [--model BINARY]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL = ROOT / "build/model/Vmodel"

PERIOD = 20e-9
VREFL, VREFH = 0.6, 2.2
LSB = (VREFH - VREFL) / 1024
KNOWN_CODE = 240
# At the slow corner code 240 reaches VREFH only about 1220 counts after the release, so the known ramp runs longer
# than a conversion's.
KNOWN_LENGTH = 26.5e-6
LEVELS = ("0p6", "1p4", "2p2")
BENCH_SLOPE = 78.125e3
CONVERSIONS = 32
JUDGED_FROM = 12
PHASES = 10
SWEEP_STEP = LSB / 32
# The sweep reaches 1100 LSB above VREFL, so that a ramp up to 7% steeper than calibrated still shows its top codes.
SWEEP_TOP = 1100
SWEEP_SETTLE = 16
# The full-scale columns lie 1015 to 1031 LSB above VREFL, 1/32 LSB apart, in the 506 columns left beside the
# testbench and range inputs; a transition outside them gives a bound.
FULL_SCALE_COLUMNS = numpy.arange(1015 * 32, 1015 * 32 + 506) / 32
TESTBENCH_INPUTS = (VREFL + 102.5 * LSB, VREFL + 512.5 * LSB, VREFL + 921.5 * LSB)
RANGE_INPUTS = (0.59141, VREFL + 1022.5 * LSB, 2.20391)
START_CODES = (0, 511)
START_CONVERSIONS = 160


class ModelError(Exception):
    pass


# Decks

def deck(title, body, control=""):
    """A deck of the corner's models and cells around a body file of bench/, with $ROOT resolved."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    text = (ROOT / "bench" / body).read_text().replace("$ROOT", str(ROOT)) if body else ""
    # ngspice keeps the last definition of a parameter, and the bench files set vdd and vddl for tt, so the
    # corner's own parameters come again at the end.
    params = "\n".join(line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param"))
    return (f"* {title}\n.include \"{Path(header).resolve()}\"\n.include \"{Path(netlist).resolve()}\"\n"
            f".include \"{STDCELLS}\"\n{text}\n{control}\n{params}\n.end\n")


def ngspice(folder, name, text):
    """Runs one deck in the run folder and returns its log; any error stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise ModelError(f"ngspice failed on {name}; see {folder / name}.log")
    print(f"{name}: done", flush=True)
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise ModelError(f"{name} was not printed")
    return float(found[-1])


# Block runs

def dac_table(folder):
    ngspice(folder, "dac", deck("calibration DAC, 512 codes", "dac_sweep.sp"))
    table = measure.read_table(folder / "dac.dat")
    volts = measure.column(table, "vdac", "v(vdac)")
    if volts.size != 512:
        raise ModelError(f"the DAC table holds {volts.size} codes, not 512")
    return volts


GAIN_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
let rnode = vector(3)
let ramp_current = vector(3)
let k = 0
foreach volts 0.36 0.48 0.60
  alter VDAC dc = $volts
  op
  let rnode[k] = v(vres)
  let ramp_current[k] = i(VSWITCH)
  destroy
  let k = k + 1
end
print rnode[0] rnode[1] rnode[2] ramp_current[0] ramp_current[1] ramp_current[2]
alter VDAC dc = 0
alter RFORCE = 1e-3
op
let rv_current = -i(VFORCE)
print rv_current
.endc
"""


def gain(folder):
    """V-to-I and mirror gain. With the integrator in reset, a 0 V source in the switch carries IR. With VDAC at
    0 V and the R_V node forced, the pass device is off and the forcing source carries the current of R_V alone."""
    log = ngspice(folder, "gain", deck("V-to-I and mirror gain", "model_gain.sp", GAIN_CONTROL))
    vres = [printed(log, rf"rnode\[{k}\]") for k in range(3)]
    current = [printed(log, rf"ramp_current\[{k}\]") for k in range(3)]
    r_v = 0.48 / printed(log, "rv_current")
    slope, intercept = numpy.polyfit((0.36, 0.48, 0.60), current, 1)
    if slope <= 0 or r_v <= 0:
        raise ModelError("the ramp current does not rise with VDAC")
    return {"k_mirror": slope * r_v, "r_v": r_v, "vtoi_offset": -intercept / slope,
            "vres_error_mv": 1e3 * max(abs(v - d) for v, d in zip(vres, (0.36, 0.48, 0.60)))}


def comparator(folder):
    """Trip level at a slow ramp and delay at the real slope, at 0.6, 1.4 and 2.2 V. The delay at the real slope
    runs from the crossing of INN, so the model's dynamic delay is that less the trip level's own share."""
    log = ngspice(folder, "comparator", deck("comparator trip level and delay", "offset_levels.sp"))
    trips = [printed(log, f"trip_mv_{level}") for level in LEVELS]
    delays = [printed(log, f"delay_ns_{level}") for level in LEVELS]
    return trips, [dynamic_delay(trip, delay) for trip, delay in zip(trips, delays)]


def dynamic_delay(trip_mv, delay_ns):
    """Delay at the offset bench's real slope, in ns, less the time that slope takes to cover the trip level."""
    return delay_ns - 1e-3 * trip_mv / BENCH_SLOPE * 1e9


# The ramp is smooth between the reset edges, so the run takes steps of up to 40 ns, as the ramp bench does and
# for the reason given there.
RAMP_CONTROL = """
.control
save v(ramp) v(rst) v(starttrip) v(caltrip)
tran 10n {stop} 0 40n
set wr_singlescale
set wr_vecnames
let ramp = v(ramp)
let rst = v(rst)
let start = v(starttrip)
let cal = v(caltrip)
wrdata {name}.dat ramp rst start cal
.endc
"""


def transistor_ramp(folder, code, name, length=22.08e-6):
    """One ramp of the generator with its full column load at a held code, released 2 us after power-up, for
    the given time."""
    body = (ROOT / "bench/ramp_circuit.sp").read_text().replace("$ROOT", str(ROOT))
    control = (f".param code={code} supply_run=0 ramp_length={length:.6g}\n"
               + RAMP_CONTROL.format(stop=f"{2e-6 + length + 0.4e-6:.6g}", name=name))
    ngspice(folder, name, deck(f"ramp at code {code}", None, body + control))
    table = measure.read_table(folder / f"{name}.dat")
    return ramp_figures(measure.column(table, "time"), measure.column(table, "ramp"), measure.column(table, "rst"),
                        measure.column(table, "start"), measure.column(table, "cal"))


# Ramp figures

def ramp_figures(time, ramp, reset, start, cal):
    """Reset level, release, fitted ramp and trips of one transistor ramp. The ramp between its crossings of VREFL
    and VREFH is fitted with a cubic in the time from the release, V = c0 + c1 t + c2 t^2 + c3 t^3, so that with
    u = c1 t it reads V = c0 + u + bend2 u^2 + bend3 u^3."""
    release = measure.count_zero(time, reset)
    half = (numpy.max(reset) + numpy.min(reset)) / 2
    reset_level = float(numpy.interp(release - 40e-9, time, ramp))
    low = measure.crossing_time(time, ramp, VREFL, after=release)
    high = measure.crossing_time(time, ramp, VREFH, after=low)
    # The fit takes the ramp at every count, so that it weighs each part of the ramp alike however densely the
    # simulator stepped there (closely at the comparators' edges, sparsely in between).
    if numpy.count_nonzero((time >= low) & (time <= high)) < 50:
        raise MeasureError("too few points of the ramp between VREFL and VREFH")
    counts = int((high - low) / PERIOD)
    samples = measure.sample_counts(time, ramp, low, 0, counts)
    tau = low + numpy.arange(counts + 1) * PERIOD - release
    c3, c2, c1, c0 = numpy.polyfit(tau, samples, 3)
    start_trip = measure.crossing_time(time, start, half, after=release)
    cal_trip = measure.crossing_time(time, cal, half, after=start_trip)
    end = start_trip + 1023 * PERIOD
    if end > time[-1]:
        raise MeasureError("the run ends before count 1023 after the start trip")
    rise = float(numpy.interp(end, time, ramp) - numpy.interp(start_trip, time, ramp))
    fitted = c0 + c1 * tau + c2 * tau ** 2 + c3 * tau ** 3
    return {"release": release, "reset_level": reset_level, "slope": c1, "release_step": c0 - reset_level,
            "bend2": c2 / c1 ** 2, "bend3": c3 / c1 ** 3, "start_trip_ns": 1e9 * (start_trip - release),
            "cal_half": 2 * (cal_trip - start_trip) / PERIOD, "rise_1023": rise,
            "fit_error_mv": 1e3 * float(numpy.max(numpy.abs(samples - fitted)))}


# Model

def parameters(path, table, current, comparators, ramp):
    lines = [f"period_ns     {PERIOD * 1e9:g}", f"vrefl         {VREFL:g}", f"vrefh         {VREFH:g}"]
    lines += [f"vdac          {code:3d} {volts:.9f}" for code, volts in enumerate(table)]
    ir = current["k_mirror"] * (table[KNOWN_CODE] - current["vtoi_offset"]) / current["r_v"]
    lines += [f"k_mirror      {current['k_mirror']:.9g}", f"r_v           {current['r_v']:.9g}",
              f"vtoi_offset   {current['vtoi_offset']:.9g}", f"c_int         {ir / ramp['slope']:.9g}",
              f"reset_level   {ramp['reset_level']:.9g}", f"release_step  {ramp['release_step']:.9g}",
              f"bend2         {ramp['bend2']:.9g}", f"bend3         {ramp['bend3']:.9g}"]
    trips, delays = comparators
    for name in ("start", "cal", "column"):
        lines.append(f"comparator    {name:6s} " + " ".join(f"{value:.6g}" for value in trips + delays))
    path.write_text("\n".join(lines) + "\n")
    return ir / ramp["slope"]


def run_model(binary, folder, params, name, inputs, conversions, delay_ns, start_code=None):
    """Runs the model binary over one list of column inputs for every conversion, and returns its conversion
    records and the columns' codes by conversion."""
    inputs_path, codes_path = folder / f"{name}.inputs", folder / f"{name}.codes"
    inputs_path.write_text("\n".join(f"{volts:.9f}" for volts in inputs) + "\n")
    words = [f"+inputs={inputs_path}", f"+codes={codes_path}", f"+conversions={conversions}"]
    records = model_run(binary, folder, params, name, words, delay_ns, start_code)
    codes = model_codes(codes_path.read_text())
    if len(records) != conversions or len(codes) != conversions:
        raise ModelError(f"{name}: {len(records)} records and {len(codes)} code lines for {conversions} conversions")
    return records, codes


def model_sweep(binary, folder, params, name, inputs, delay_ns):
    """Runs the model once the loop has settled, with the inputs spread over the conversions after it, and
    returns the code of each input."""
    inputs_path, sweep_path = folder / f"{name}.inputs", folder / f"{name}.sweep"
    inputs_path.write_text("\n".join(f"{volts:.9f}" for volts in inputs) + "\n")
    words = [f"+inputs={inputs_path}", f"+settle={SWEEP_SETTLE}", f"+sweep={sweep_path}"]
    model_run(binary, folder, params, name, words, delay_ns, None)
    rows = [line.split() for line in sweep_path.read_text().splitlines() if line.strip()]
    if len(rows) != len(inputs) or any(len(row) != 2 for row in rows):
        raise ModelError(f"{name}: the sweep holds {len(rows)} lines for {len(inputs)} inputs")
    return [int(row[1]) for row in rows]


def model_run(binary, folder, params, name, words, delay_ns, start_code):
    words = [str(binary), f"+params={params}", f"+release_delay_ns={delay_ns:g}"] + words
    if start_code is not None:
        words.append(f"+start_code={start_code}")
    done = subprocess.run(words, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "model done" not in done.stdout:
        raise ModelError(f"the model failed on {name}; see {folder / name}.log")
    return model_records(done.stdout)


RECORD = re.compile(r"(?m)^model conversion (\d+) dac (\d+) start (\d+) cal (-?\d+) half (-?\d+) tripped ([01]) "
                    r"tracking ([01]) window ([01]) rejected (\d+) rise_1023 (\S+)")


def model_records(text):
    records = []
    for match in RECORD.finditer(text):
        number, dac, start, cal, half, tripped, tracking, window, rejected = (int(word) for word in match.groups()[:9])
        records.append({"number": number, "dac": dac, "start": start, "half": half, "tripped": bool(tripped),
                        "tracking": bool(tracking), "window": bool(window), "rejected": rejected,
                        "rise_1023": float(match[10])})
    if [record["number"] for record in records] != list(range(1, len(records) + 1)):
        raise ModelError("the model's conversion records are missing or out of order")
    return records


def model_codes(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([int(word) for word in words[1:]])
        except ValueError:
            raise ModelError(f"a code line is not numbers: {line[:60]}") from None
    return rows


# Figures

def transition(inputs, codes, code):
    """Lowest input that reads at least the given code; inputs must rise."""
    inputs, codes = numpy.asarray(inputs), numpy.asarray(codes)
    if inputs.size < 2 or numpy.any(numpy.diff(inputs) <= 0):
        raise MeasureError("the inputs do not rise")
    reached = numpy.nonzero(codes >= code)[0]
    if reached.size == 0 or reached[0] == 0:
        raise MeasureError(f"the inputs do not bracket the transition to code {code}")
    return float(inputs[reached[0]])


def fullscale_error_lsb(inputs, codes):
    """Input at the 1022-to-1023 transition less VREFL + 1023 LSB. Where the inputs do not bracket the transition,
    as in the search's first conversions, the nearer end of the inputs stands in, a bound of the error."""
    inputs, codes = numpy.asarray(inputs), numpy.asarray(codes)
    if numpy.all(codes >= 1023):
        return (inputs[0] - (VREFL + 1023 * LSB)) / LSB
    if numpy.all(codes < 1023):
        return (inputs[-1] - (VREFL + 1023 * LSB)) / LSB
    return (transition(inputs, codes, 1023) - (VREFL + 1023 * LSB)) / LSB


def linearity_curves(inputs, codes):
    """DNL and INL of codes 1 to 1022 from the transitions of a fine input sweep, against the line through the
    first and last transitions. INL is on the input side, so a transition that comes early is negative."""
    levels = numpy.array([transition(inputs, codes, code) for code in range(1, 1024)])
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise MeasureError("the transitions do not rise")
    dnl = numpy.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - numpy.arange(levels.size)
    return dnl, inl[:-1]


def linearity(inputs, codes):
    """Signed worst DNL and INL over codes 1 to 1022."""
    dnl, inl = linearity_curves(inputs, codes)
    return float(dnl[numpy.argmax(numpy.abs(dnl))]), float(inl[numpy.argmax(numpy.abs(inl))])


def worst(values):
    return max(values, key=abs)


def code_error(codes):
    return measure.code_error(codes, TESTBENCH_INPUTS)


def conversions_to_lock(errors):
    """First conversion from which every full-scale error stays within 2 LSB; -1 if it never does."""
    locked = -1
    for number, error in enumerate(errors, 1):
        if abs(error) > 2:
            locked = -1
        elif locked < 0:
            locked = number
    return locked


def calibration(binary, folder, params, name, delay_ns, start_code=None, conversions=CONVERSIONS):
    """The loop from power-up: records, full-scale error and code error of each conversion."""
    inputs = list(TESTBENCH_INPUTS) + list(RANGE_INPUTS) + list(VREFL + FULL_SCALE_COLUMNS * LSB)
    records, codes = run_model(binary, folder, params, name, inputs, conversions, delay_ns, start_code)
    if any(len(row) != len(inputs) for row in codes):
        raise ModelError(f"{name}: a conversion gave codes for fewer columns than its {len(inputs)} inputs")
    errors = [fullscale_error_lsb(inputs[6:], row[6:]) for row in codes]
    return records, codes, errors


def loop_figures(binary, folder, params, tag):
    """The loop from power-up at every clock phase: the worst full-scale and code errors over conversions 12 to
    32, the latest lock, and the code changes after conversion 12. Returns them with the records of phase 0."""
    runs = []
    for index in range(PHASES):
        delay_ns = index * PERIOD * 1e9 / PHASES
        runs.append(calibration(binary, folder, params, f"{tag}_{index}", delay_ns))
    judged = [error for _, _, errors in runs for error in errors[JUDGED_FROM - 1:]]
    codes = [code_error(row[:3]) for _, columns, _ in runs for row in columns[JUDGED_FROM - 1:]]
    changes = [sum(1 for before, after in zip(records[JUDGED_FROM - 1:], records[JUDGED_FROM:])
                   if before["dac"] != after["dac"]) for records, _, _ in runs]
    locks = [conversions_to_lock(errors) for _, _, errors in runs]
    found = {"fullscale_error_lsb": worst(judged), "code_error_lsb": worst(codes),
             "conversions_to_lock": -1 if -1 in locks else max(locks), "lock_code": runs[0][0][-1]["dac"],
             "code_changes_after_lock": max(changes), "rejected_records": max(r[0][-1]["rejected"] for r in runs)}
    return found, runs[0][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(MODEL))
    binary = Path(parser.parse_args().model).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        if not binary.is_file():
            raise ModelError(f"no model binary at {binary}; build it with make model")
        table = dac_table(folder)
        current = gain(folder)
        comparators = comparator(folder)
        known = transistor_ramp(folder, KNOWN_CODE, "ramp_known", KNOWN_LENGTH)
        params = folder / "model.params"
        c_int = parameters(params, table, current, comparators, known)

        # Calibration from power-up at every clock phase
        found, records = loop_figures(binary, folder, params, "phase")
        lock = found["lock_code"]

        # Agreement with the transistors at the lock code
        locked = transistor_ramp(folder, lock, "ramp_lock")
        model_rise = records[-1]["rise_1023"]
        found["ramp_end_error_pct"] = 100 * (model_rise - locked["rise_1023"]) / locked["rise_1023"]
        found["transistor_rise_1023_mv"] = 1e3 * locked["rise_1023"]
        found["model_rise_1023_mv"] = 1e3 * model_rise
        found["transistor_cal_half_at_lock"] = locked["cal_half"]

        # Starts at the ends of the code range
        # A search that starts from a code other than 256 leaves tracking to walk the rest of the way, one code a
        # conversion, so these runs are longer, and their full-scale error is the worst of the last 20.
        for start_code in START_CODES:
            records, _, errors = calibration(binary, folder, params, f"start_{start_code}", 0.0, start_code,
                                             START_CONVERSIONS)
            found[f"conversions_to_lock_from_{start_code}"] = conversions_to_lock(errors)
            found[f"fullscale_error_from_{start_code}_lsb"] = worst(errors[-20:])

        # Linearity over the whole input range
        inputs = list(VREFL + numpy.arange(-2 * 32, SWEEP_TOP * 32) * SWEEP_STEP)
        swept = model_sweep(binary, folder, params, "sweep", inputs, 0.0)
        found["dnl_lsb"], found["inl_lsb"] = linearity(inputs, swept)

        # Parameters
        found.update({"c_int_pf": 1e12 * c_int, "r_v_kohm": 1e-3 * current["r_v"], "k_mirror": current["k_mirror"],
                      "vtoi_offset_mv": 1e3 * current["vtoi_offset"], "reset_level_mv": 1e3 * known["reset_level"],
                      "release_step_mv": 1e3 * known["release_step"], "bend2_per_v": known["bend2"],
                      "bend3_per_v2": known["bend3"], "ramp_fit_error_mv": known["fit_error_mv"]})
    except (ModelError, MeasureError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
