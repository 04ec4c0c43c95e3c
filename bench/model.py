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
# Bench currents drawn out of VSUM in the C_INT runs, with the time each run needs to pass VREFH at slow
CINT_CURRENTS = ((-0.25e-6, 40e-6), (0.25e-6, 24e-6))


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
    try:
        value = float(found[-1])
    except ValueError:
        raise ModelError(f"{name} was printed as {found[-1]}") from None
    if not numpy.isfinite(value):
        raise ModelError(f"{name} was printed as {found[-1]}")
    return value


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


CINT_RUN = """
alter ILOAD dc = {amps:.6g}
tran 10n {stop:.6g} 0 40n
let ramp = v(ramp)
let rst = v(rst)
wrdata cint_{index}.dat ramp rst
destroy all
"""


def integrator_capacitance(folder):
    """C_INT as the integrator sees it: the bench current's step over the step of the ramp's mean slope from VREFL
    to VREFH. The mirror's own current is the same in both runs and drops out."""
    runs = "".join(CINT_RUN.format(amps=amps, stop=stop, index=index)
                   for index, (amps, stop) in enumerate(CINT_CURRENTS))
    control = f".control\nsave v(ramp) v(rst)\nset wr_singlescale\nset wr_vecnames\n{runs}.endc\n"
    ngspice(folder, "cint", deck("integrating capacitance", "model_cint.sp", control))
    slopes = []
    for index in range(len(CINT_CURRENTS)):
        table = measure.read_table(folder / f"cint_{index}.dat")
        time, ramp = measure.column(table, "time"), measure.column(table, "ramp")
        release = measure.count_zero(time, measure.column(table, "rst"))
        slopes.append(window(time, ramp, release)[2])
    (low, _), (high, _) = CINT_CURRENTS
    if slopes[1] <= slopes[0]:
        raise ModelError("the ramp does not steepen with the current drawn out of VSUM")
    return (high - low) / (slopes[1] - slopes[0])


# Capacitance in the netlist

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A number with an optional SPICE scale suffix, or a product of such numbers."""
    value = 1.0
    for factor in word.split("*"):
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", factor.strip().lower())
        if not match:
            raise ModelError(f"{word} is not a number")
        value *= float(match[1]) * SPICE_SCALE.get(match[2], 1.0)
    return value


def spice_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def mim_law(header):
    """Area and sidewall capacitance of cap_cmim and its temperature terms, from the kit's library section that
    the header loads and the corner's temperature."""
    lines = spice_lines(Path(header).read_text())
    loads = [line.split() for line in lines if line.lower().startswith(".lib") and "cornercap" in line.lower()]
    temps = [line.split() for line in lines if line.lower().startswith(".temp")]
    if len(loads) != 1 or len(loads[0]) != 3 or len(temps) != 1 or len(temps[0]) != 2:
        raise ModelError(f"{header} does not name one capacitor corner and one temperature")
    library, section = Path(loads[0][1]), loads[0][2].lower()
    body, inside = [], False
    for line in spice_lines(library.read_text()):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
        elif words[0].lower() == ".endl":
            inside = False
        elif inside:
            body.append(line)
    params = {key.lower(): value
              for key, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)$", "\n".join(body))}
    includes = [line.split()[1] for line in body if line.lower().startswith(".include")]
    if not params or len(includes) != 1:
        raise ModelError(f"{library} has no section {section} with its parameters and one model file")
    models = "\n".join(spice_lines((library.parent / includes[0]).read_text()))
    found = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*)\)", models)
    if not found:
        raise ModelError(f"{includes[0]} holds no model cmim_core")
    terms = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[1])}
    try:
        law = {key: spice_number(params.get(terms[key].lower(), terms[key]))
               for key in ("cj", "cjsw", "tc1", "tc2", "tnom")}
    except KeyError as missing:
        raise ModelError(f"the model cmim_core has no {missing}") from None
    law["temp"] = spice_number(temps[0][1])
    return law


def netlist_capacitance(netlist, header):
    """Capacitance between VSUM and RAMP in the ramp_core subcircuit: its MIM devices at the corner plus the
    extracted wiring capacitors between the two nets."""
    lines, body = spice_lines(Path(netlist).read_text()), None
    for line in lines:
        if re.match(r"(?i)^\.subckt\s+ramp_core\s", line):
            body = []
        elif body is not None and line.lower().startswith(".ends"):
            break
        elif body is not None:
            body.append(line)
    else:
        raise ModelError(f"{netlist} holds no complete subcircuit ramp_core")
    law = mim_law(header)
    ports = {"vsum", "ramp"}
    area = perimeter = wiring = 0.0
    for line in body:
        words = line.split()
        nodes = {word.lower() for word in words[1:3]}
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        if words[0][0] in "Xx" and any(word.lower() == "cap_cmim" for word in words) and nodes == ports:
            if "w" not in values or "l" not in values:
                raise ModelError(f"a MIM device has no w or l: {line[:60]}")
            width, length = spice_number(values["w"]) / 1e-6, spice_number(values["l"]) / 1e-6
            count = spice_number(values.get("m", "1"))
            area += count * width * length
            perimeter += count * 2 * (width + length)
        elif words[0][0] in "Cc" and nodes == ports:
            if len(words) < 4:
                raise ModelError(f"a capacitor has no value: {line[:60]}")
            wiring += spice_number(values.get("c", words[3]))
    if area == 0:
        raise ModelError(f"{netlist} has no MIM device between VSUM and RAMP in ramp_core")
    delta = law["temp"] - law["tnom"]
    mim = (law["cj"] * area + law["cjsw"] * perimeter) * (1 + law["tc1"] * delta + law["tc2"] * delta ** 2)
    return mim + wiring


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
    the given time: time, ramp, reset and the two trips."""
    body = "".join((ROOT / "bench" / part).read_text() for part in ("ramp_circuit.sp", "columns_armed.sp"))
    body = body.replace("$ROOT", str(ROOT))
    control = (f".param code={code} supply_run=0 ramp_length={length:.6g}\n"
               + RAMP_CONTROL.format(stop=f"{2e-6 + length + 0.4e-6:.6g}", name=name))
    ngspice(folder, name, deck(f"ramp at code {code}", None, body + control))
    table = measure.read_table(folder / f"{name}.dat")
    return tuple(measure.column(table, name) for name in ("time", "ramp", "rst", "start", "cal"))


# Ramp figures

def window(time, ramp, release):
    """Crossings of VREFL and VREFH after the release, and the mean slope between them."""
    low = measure.crossing_time(time, ramp, VREFL, after=release)
    high = measure.crossing_time(time, ramp, VREFH, after=low)
    return low, high, (VREFH - VREFL) / (high - low)


def trip_time(time, reset, trip, after):
    return measure.crossing_time(time, trip, (numpy.max(reset) + numpy.min(reset)) / 2, after=after)


def ramp_rise(time, ramp, reset, start):
    """Rise of the ramp from the start trip over 1023 counts, or up to its crossing of VREFH where that comes
    first, with the counts it was taken over."""
    begin = trip_time(time, reset, start, measure.count_zero(time, reset))
    end = begin + 1023 * PERIOD
    if end > time[-1]:
        raise MeasureError("the run ends before count 1023 after the start trip")
    base = float(numpy.interp(begin, time, ramp))
    if numpy.any(ramp[(time >= begin) & (time <= end)] >= VREFH):
        return {"counts": (measure.crossing_time(time, ramp, VREFH, after=begin) - begin) / PERIOD,
                "rise": VREFH - base}
    return {"counts": 1023.0, "rise": float(numpy.interp(end, time, ramp)) - base}


def ramp_figures(time, ramp, reset, start, cal):
    """Reset level, release, fitted ramp and trips of one transistor ramp. The ramp between its crossings of VREFL
    and VREFH is fitted with a cubic in the time from the release, V = c0 + c1 t + c2 t^2 + c3 t^3, so that with
    u = c1 t it reads V = c0 + u + bend2 u^2 + bend3 u^3."""
    release = measure.count_zero(time, reset)
    reset_level = float(numpy.interp(release - 40e-9, time, ramp))
    low, high, mean_slope = window(time, ramp, release)
    # The fit takes the ramp at every count, so that it weighs each part of the ramp alike however densely the
    # simulator stepped there (closely at the comparators' edges, sparsely in between).
    if numpy.count_nonzero((time >= low) & (time <= high)) < 50:
        raise MeasureError("too few points of the ramp between VREFL and VREFH")
    counts = int((high - low) / PERIOD)
    samples = measure.sample_counts(time, ramp, low, 0, counts)
    tau = low + numpy.arange(counts + 1) * PERIOD - release
    c3, c2, c1, c0 = numpy.polyfit(tau, samples, 3)
    begin = trip_time(time, reset, start, release)
    cal_trip = trip_time(time, reset, cal, begin)
    end = begin + 1023 * PERIOD
    if end > time[-1]:
        raise MeasureError("the run ends before count 1023 after the start trip")
    rise = float(numpy.interp(end, time, ramp) - numpy.interp(begin, time, ramp))
    fitted = c0 + c1 * tau + c2 * tau ** 2 + c3 * tau ** 3
    return {"release": release, "reset_level": reset_level, "slope": c1, "mean_slope": mean_slope,
            "release_step": c0 - reset_level, "bend2": c2 / c1 ** 2, "bend3": c3 / c1 ** 3,
            "start_trip_ns": 1e9 * (begin - release), "cal_half": 2 * (cal_trip - begin) / PERIOD,
            "rise_1023": rise, "fit_error_mv": 1e3 * float(numpy.max(numpy.abs(samples - fitted)))}


# Model

def model_capacitance(capacitance, ramp):
    """The model's c_int sets the ramp's slope at the release, and its bends carry the ramp on from there. The
    measured C_INT gives the mean slope from VREFL to VREFH, so it is scaled by the known ramp's ratio of mean to
    initial slope, a ratio of its shape that holds neither its current nor its capacitance."""
    if ramp["slope"] <= 0 or ramp["mean_slope"] <= 0:
        raise ModelError("the known ramp does not rise")
    return capacitance * ramp["mean_slope"] / ramp["slope"]


def parameters(path, table, current, comparators, ramp, c_int):
    lines = [f"period_ns     {PERIOD * 1e9:g}", f"vrefl         {VREFL:g}", f"vrefh         {VREFH:g}"]
    lines += [f"vdac          {code:3d} {volts:.9f}" for code, volts in enumerate(table)]
    lines += [f"k_mirror      {current['k_mirror']:.9g}", f"r_v           {current['r_v']:.9g}",
              f"vtoi_offset   {current['vtoi_offset']:.9g}", f"c_int         {c_int:.9g}",
              f"reset_level   {ramp['reset_level']:.9g}", f"release_step  {ramp['release_step']:.9g}",
              f"bend2         {ramp['bend2']:.9g}", f"bend3         {ramp['bend3']:.9g}"]
    trips, delays = comparators
    for name in ("start", "cal", "column"):
        lines.append(f"comparator    {name:6s} " + " ".join(f"{value:.6g}" for value in trips + delays))
    path.write_text("\n".join(lines) + "\n")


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


def held_rise(binary, folder, params, code, counts, name):
    """The model's rise from the start trip over the given counts, in its first conversion at a held code. The
    model reports its rise over 1023 periods, so the run reads a copy of the parameter file whose period makes
    1023 of them span the given counts of 20 ns. Nothing else in a ramp depends on the period."""
    text = params.read_text()
    scaled, found = re.subn(r"(?m)^period_ns\s+\S+$", f"period_ns     {PERIOD * 1e9 * counts / 1023:.12g}", text)
    if found != 1:
        raise ModelError(f"{params} does not hold one period")
    path = folder / f"{name}.params"
    path.write_text(scaled)
    records = model_run(binary, folder, path, name, ["+conversions=1"], 0.0, code)
    return held_record(records, code, name)["rise_1023"]


def held_record(records, code, name):
    """The first conversion of a run from a start code, which runs at that code."""
    if not records or records[0]["dac"] != code:
        raise ModelError(f"{name}: the first conversion does not run at code {code}")
    if not numpy.isfinite(records[0]["rise_1023"]):
        raise ModelError(f"{name}: the start comparator did not trip at code {code}")
    return records[0]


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


def lock_codes(runs):
    """The code each clock phase's loop holds at its last conversion, with the records of the first phase that
    holds it."""
    held = {}
    for records, _, _ in runs:
        held.setdefault(records[-1]["dac"], records)
    return dict(sorted(held.items()))


def loop_figures(binary, folder, params, tag):
    """The loop from power-up at every clock phase: the worst full-scale and code errors over conversions 12 to
    32, the latest lock, the lock codes and the code changes after conversion 12. Returns them with the runs."""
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
             "conversions_to_lock": -1 if -1 in locks else max(locks), "lock_code_low": min(lock_codes(runs)),
             "lock_code_high": max(lock_codes(runs)), "code_changes_after_lock": max(changes),
             "rejected_records": max(r[0][-1]["rejected"] for r in runs)}
    return found, runs


def error_pct(model_rise, transistor_rise):
    return 100 * (model_rise - transistor_rise) / transistor_rise


def report(found, stream):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(MODEL))
    binary = Path(parser.parse_args().model).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    found = {}
    try:
        if not binary.is_file():
            raise ModelError(f"no model binary at {binary}; build it with make model")

        # Block runs
        table = dac_table(folder)
        current = gain(folder)
        comparators = comparator(folder)
        capacitance = integrator_capacitance(folder)
        netlist = netlist_capacitance(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
        ramps = {KNOWN_CODE: transistor_ramp(folder, KNOWN_CODE, "ramp_known", KNOWN_LENGTH)}
        known = ramp_figures(*ramps[KNOWN_CODE])
        params = folder / "model.params"
        c_int = model_capacitance(capacitance, known)
        parameters(params, table, current, comparators, known, c_int)

        # Calibration from power-up at every clock phase
        found, runs = loop_figures(binary, folder, params, "phase")

        # Agreement with the transistors at every lock code
        agreement, counts = {}, {}
        for code, records in lock_codes(runs).items():
            if code not in ramps:
                ramps[code] = transistor_ramp(folder, code, f"ramp_{code}")
            locked = ramp_figures(*ramps[code])
            agreement[code] = error_pct(records[-1]["rise_1023"], locked["rise_1023"])
            counts[code] = locked["cal_half"]
        found["ramp_end_error_pct"] = worst(list(agreement.values()))
        for end in ("low", "high"):
            code = found[f"lock_code_{end}"]
            found[f"ramp_end_error_lock_{end}_pct"] = agreement[code]
            found[f"transistor_cal_half_lock_{end}"] = counts[code]

        # Starts at the ends of the code range
        # A search that starts from a code other than 256 leaves tracking to walk the rest of the way, one code a
        # conversion, so these runs are longer, and their full-scale error is the worst of the last 20. Their first
        # conversion runs at the start code and is compared with the transistors there. The model's bends are
        # fitted between VREFL and VREFH, so a ramp that passes VREFH before count 1023, as code 511 does at
        # every corner, is compared up to that crossing.
        for start_code in START_CODES:
            name = f"start_{start_code}"
            records, _, errors = calibration(binary, folder, params, name, 0.0, start_code, START_CONVERSIONS)
            found[f"conversions_to_lock_from_{start_code}"] = conversions_to_lock(errors)
            found[f"fullscale_error_from_{start_code}_lsb"] = worst(errors[-20:])
            if start_code not in ramps:
                ramps[start_code] = transistor_ramp(folder, start_code, f"ramp_{start_code}")
            transistors = ramp_rise(*ramps[start_code][:4])
            if transistors["counts"] < 1023:
                model_rise = held_rise(binary, folder, params, start_code, transistors["counts"], f"held_{start_code}")
            else:
                model_rise = held_record(records, start_code, name)["rise_1023"]
            found[f"ramp_end_error_code{start_code}_pct"] = error_pct(model_rise, transistors["rise"])
            found[f"ramp_end_counts_code{start_code}"] = transistors["counts"]

        # Linearity over the whole input range
        inputs = list(VREFL + numpy.arange(-2 * 32, SWEEP_TOP * 32) * SWEEP_STEP)
        swept = model_sweep(binary, folder, params, "sweep", inputs, 0.0)
        found["dnl_lsb"], found["inl_lsb"] = linearity(inputs, swept)

        # Parameters
        found.update({"c_int_pf": 1e12 * capacitance, "c_int_netlist_pf": 1e12 * netlist,
                      "c_int_model_pf": 1e12 * c_int, "r_v_kohm": 1e-3 * current["r_v"],
                      "k_mirror": current["k_mirror"], "vtoi_offset_mv": 1e3 * current["vtoi_offset"],
                      "reset_level_mv": 1e3 * known["reset_level"], "release_step_mv": 1e3 * known["release_step"],
                      "bend2_per_v": known["bend2"], "bend3_per_v2": known["bend3"],
                      "ramp_fit_error_mv": known["fit_error_mv"]})
    except (ModelError, MeasureError, OSError, ValueError, KeyError) as error:
        # The figures had before the failure go to the log to show what failed, not as results.
        report(found, sys.stderr)
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    report(found, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
