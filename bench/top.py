#!/usr/bin/env python3
# ------------------------------------------------------------------
# top.py  whole-circuit run at the searched DAC code
# ------------------------------------------------------------------
"""Runs bench/top_circuit.sp in ngspice with the models of $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, in
$SIGNOFF_DIR, and prints the figures as 'name = value'. Exits non-zero when a run or its log cannot give them.

By default the DAC code is held at the code on which the calibration loop locks: the smallest code whose
calibration count is at most the window's top. A ramp of the generator alone at code 240 estimates it, and each
run of the whole circuit holds the code below the estimate in its first conversion and the estimate in its second,
until the first lies above the window's top and the second does not. The second conversion of the last run is the
measured one. With --calibrate the logic drives the DAC from power-up and the 13th conversion is the measured one."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import measure
import model

ROOT = Path(__file__).resolve().parents[1]
VREFL, LSB = 0.6, 1.6 / 1024
INPUTS = (0.76016, 1.40078, 2.03984, 0.59141, 2.19766, 2.20391)
EXPECTED = ({102}, {512}, {921}, {0}, {1022, 1023}, {1023})
MEASURED, RANGE = (0, 1, 2), (3, 4, 5)
PERIOD = 20e-9
VREFH = 2.2
# The logic's clock rises first at 10 ns, and every trip reaches the logic through a bridge of 1 ns.
FIRST_EDGE = 10e-9
BRIDGE_DELAY = 1e-9
CONVERSION_COUNTS = 1152
FIRST_RELEASE = 1.033e-6
# The loop's window and the lock band are in half counts; the window's centre, 2048, is 1024 counts.
WINDOW_LOW, WINDOW_HIGH = 2047, 2049
LOCK_LOW, LOCK_HIGH = WINDOW_LOW - 2, WINDOW_HIGH + 2
START_EARLIEST = 8
CAL_EARLIEST = 600
TRACKING_LOW, TRACKING_HIGH = 1000, 1047
SEARCH_START = 240
# At code 240 the slow corner's calibration trip comes near count 1225, after a conversion's 1104 counts; 30 us
# holds 1500 counts.
SEARCH_RAMP_LENGTH = 30e-6
SEARCH_RUNS = 6
CODE_SWITCH_COUNT = 1106
CALIBRATE_CONVERSIONS = 13
STEP_LIMITS = ("10n", "9n", "8n")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOG_LINE = re.compile(r"ashslope conversion (\d+) dac (\d+) start (\d+) cal (-?\d+) half (-?\d+) caltripped ([01]) "
                      r"tracking ([01]) rejected (\d+) "
                      r"codes" + r" (\d+)" * 6 + r" rises" + r" (\d+)" * 8)
NAMES = ("column 0", "column 1", "column 2", "column 3", "column 4", "column 5", "start", "calibration")


class TopError(Exception):
    pass


# Reading the run

def record_of(match, before, rejected_before):
    number, dac, start, cal, half, tripped, tracking, rejected, *rest = (int(word) for word in match.groups())
    codes, rises = rest[:6], rest[6:]
    if any(now < then for now, then in zip(rises, before)) or rejected < rejected_before:
        raise TopError(f"the trip edge or rejection counts fall in conversion {number}")
    return {"number": number, "dac": dac, "start": start, "cal": cal, "half": half, "tripped": bool(tripped),
            "tracking": bool(tracking), "rejected": rejected, "rejected_now": rejected - rejected_before,
            "codes": codes, "rises": rises, "trips": [now - then for now, then in zip(rises, before)]}


def conversions(text):
    """Conversion records from the control logic's log lines, in order."""
    found, before, rejected = [], [0] * 8, 0
    for match in LOG_LINE.finditer(text):
        found.append(record_of(match, before, rejected))
        before, rejected = found[-1]["rises"], found[-1]["rejected"]
    if [record["number"] for record in found] != list(range(1, len(found) + 1)):
        raise TopError("the conversion records are missing or out of order")
    return found


ideal_code = measure.ideal_code


def code_error(codes, inputs=INPUTS[:3]):
    return measure.code_error(codes, inputs)


def columns_converted(codes, trips):
    """Live columns that tripped exactly once and captured a code inside the range; 0 unless codes rise with inputs."""
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        return 0
    return sum(1 for code, count in zip(codes, trips) if count == 1 and 0 < code < 1023)


def columns_read(codes, trips, expected=EXPECTED[3:]):
    """Columns that tripped exactly once and read one of their expected codes."""
    return sum(1 for code, count, allowed in zip(codes, trips, expected) if count == 1 and code in allowed)


def spurious(record):
    """Why no design at any corner could have produced this conversion record; empty when it could.
    trips holds the edges of columns 0 to 5, the start and the calibration comparator within the conversion."""
    reasons = [f"{name} tripped {count} times" for name, count in zip(NAMES, record["trips"]) if count > 1]
    if record.get("rejected_now"):
        reasons.append("the logic rejected the calibration record")
    if not START_EARLIEST <= record["start"] <= 1103:
        reasons.append(f"c_start {record['start']}")
    if record["tripped"] and record["cal"] < CAL_EARLIEST:
        reasons.append(f"c_cal {record['cal']}")
    elif record["tracking"] and not (record["tripped"] and TRACKING_LOW <= record["cal"] <= TRACKING_HIGH):
        reasons.append(f"c_cal {record['cal'] if record['tripped'] else 'none'} while tracking")
    return reasons


def conversions_to_lock(records):
    """First conversion from which every calibration count stays inside the lock band; None if it never settles."""
    locked = None
    for record in records:
        inside = record["tripped"] and LOCK_LOW <= record["half"] <= LOCK_HIGH
        locked = (locked or record["number"]) if inside else None
    return locked


def lock_estimate(code, record, slope):
    """Smallest code whose calibration count would be at most the window's top, by scaling the ramp's current
    with the ratio of the calibration count to that top. The top stands for true counts up to half a half count
    above it, so the estimate aims there. The DAC sets a share 0.6 + 0.4 code / 512 of the base
    current. Without a calibration trip the ramp's measured slope stands in."""
    aim = WINDOW_HIGH + 0.5
    if record["tripped"]:
        factor = record["half"] / aim
    elif slope and slope > 0:
        factor = 1.6 / (aim / 2 * PERIOD * slope)
    else:
        raise TopError(f"code {code} gave neither a calibration trip nor a rising ramp")
    share = (0.6 + 0.4 * code / 512) * factor
    return min(511, max(0, math.ceil((share - 0.6) / 0.4 * 512 - 1e-9)))


def above_window(record):
    """The loop steps a code up from this record."""
    return not record["tripped"] or record["half"] > WINDOW_HIGH


def in_window(record):
    return record["tripped"] and WINDOW_LOW <= record["half"] <= WINDOW_HIGH


def straddles(below, at):
    """No code lies in the window: the code below is above the window's top and the code itself below its foot."""
    return above_window(below) and at["tripped"] and at["half"] < WINDOW_LOW


def crossing(time, values, level, after):
    try:
        return measure.crossing_time(time, values, level, after)
    except measure.MeasureError as error:
        raise TopError(f"{error} after {after:.4g} s") from None


def fullscale_error(time, ramp, vrefh, start, cal, vddl):
    """Input at the 1022-to-1023 transition of a column with the calibration comparator's delay, less
    VREFL + 1023 LSB, from the last ramp. The start trip is counted at the first clock edge after it reaches the
    logic, and a column reads 1023 once its trip reaches the logic after the edge 1022 counts later."""
    start_trip = crossing(time, start, vddl / 2, time[0])
    edge = FIRST_EDGE + PERIOD * math.ceil((start_trip + BRIDGE_DELAY - FIRST_EDGE) / PERIOD)
    cal_trip = crossing(time, cal, vddl / 2, start_trip)
    delay = cal_trip - crossing(time, ramp - vrefh, 0.0, start_trip)
    level = float(numpy.interp(edge + 1022 * PERIOD - BRIDGE_DELAY - delay, time, ramp))
    return (level - VREFL) / LSB - 1023


def rising_edges(values, half):
    return sum(1 for before, after in zip(values, values[1:]) if before < half <= after)


# Running it

def deck(header, netlist, count, supplies, step_limit, codes=None):
    tstop = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD + 1110 * PERIOD
    last_release = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD
    circuit = (ROOT / "bench/top_circuit.sp").read_text().replace("$ROOT", str(ROOT))
    drivers = "top_code_logic.sp" if codes is None else "top_code_held.sp"
    vdd, vddl = supplies
    switch = FIRST_RELEASE + CODE_SWITCH_COUNT * PERIOD
    held = "" if codes is None else f" code_first={codes[0]} code={codes[1]} code_switch={switch:.6e}"
    inputs = " ".join(f"vin{k}={volts}" for k, volts in enumerate(INPUTS))
    trips = " ".join(f"v(trip{k})" for k in range(6))
    return f"""* ashslope whole circuit, {count} conversions
.include "{header}"
.include "{netlist}"
.include "{STDCELLS}"
{circuit}
.include "{ROOT / 'bench' / drivers}"
* ngspice keeps the last definition of a parameter, so the corner's supplies and the inputs follow the defaults.
.param vdd={vdd} vddl={vddl} {inputs}{held}
.control
save v(ramp) v(rst) v(vrefl) v(vrefh) v(starttrip) v(caltrip) {trips} i(VDD)
tran 2n {tstop:.6e} {last_release - 200e-9:.6e} {step_limit}
meas tran release when v(rst)={vddl / 2:.4f} fall=1
let before = release - 40n
meas tran reset_ramp find v(ramp) at=$&before
meas tran reset_vrefl find v(vrefl) at=$&before
let reset_level_mv = 1000 * (reset_ramp - reset_vrefl)
print reset_level_mv
meas tran ramp_early find v(ramp) at={last_release + 300 * PERIOD:.6e}
meas tran ramp_late find v(ramp) at={last_release + 700 * PERIOD:.6e}
let slope_v_per_s = (ramp_late - ramp_early) / {400 * PERIOD:.6e}
print slope_v_per_s
set wr_singlescale
set wr_vecnames
wrdata trips.dat {trips}
let ramp = v(ramp)
let vrefh = v(vrefh)
let start = v(starttrip)
let cal = v(caltrip)
wrdata edges.dat ramp vrefh start cal
.endc
.end
"""


def ngspice(path, tag, codes):
    """Runs one deck, printing each conversion record as it arrives. Returns the whole log and the exit code."""
    lines = []
    with subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, bufsize=1) as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith("ashslope conversion"):
                words = line.split()
                dac = words[4] if codes is None else codes[0] if words[2] == "1" else codes[1]
                print(f"{tag}conversion {words[2]}: code {dac}, c_start {words[6]}, c_cal {words[8]} "
                      f"({words[10]} half counts), columns {' '.join(words[18:24])}", flush=True)
    return "".join(lines), process.returncode


def run(folder, count, supplies, codes, name):
    """Runs the deck. A run that stops with a timestep too small is repeated with a shorter step limit, at most
    three times in all. The repeat is only a fallback: every attempt is logged and their number is a figure."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    for attempt, step_limit in enumerate(STEP_LIMITS, 1):
        path = folder / f"{name}.sp"
        path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), count, supplies, step_limit, codes))
        text, returncode = ngspice(path, f"{name}: ", codes)
        (folder / f"{name}_{attempt}.log").write_text(text)
        stalled = "Timestep too small" in text
        failed = returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted", text)
        print(f"{name}: attempt {attempt}, step limit {step_limit}, "
              f"{'stopped with a timestep too small' if stalled else 'failed' if failed else 'completed'}", flush=True)
        if not stalled and not failed:
            records = conversions(text)[:count]
            if len(records) < count:
                raise TopError(f"{name}: only {len(records)} of {count} conversions finished")
            if codes is not None:
                for record in records:
                    record["held"] = codes[0] if record["number"] == 1 else codes[1]
            return text, records, attempt
        if not stalled:
            break
    raise TopError(f"ngspice failed; see {folder}/{name}_{attempt}.log")


def number(text, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise TopError(f"{name} was not measured")
    return float(found[1])


def ramp_estimate(folder):
    """Half counts from the start trip to the calibration trip of one ramp of the generator alone, with its column
    load, at SEARCH_START: the model bench's transistor ramp, run long enough for the calibration comparator to
    trip at every corner. It costs about a third of a whole-circuit conversion."""
    try:
        ramp = model.ramp_figures(*model.transistor_ramp(folder, SEARCH_START, "search_ramp", SEARCH_RAMP_LENGTH))
    except (model.ModelError, model.MeasureError) as error:
        raise TopError(f"the first estimate's ramp: {error}") from None
    print(f"search_ramp: code {SEARCH_START}, {ramp['cal_half']:.2f} half counts", flush=True)
    return {"tripped": True, "half": ramp["cal_half"]}, ramp["slope"]


def search(folder, supplies):
    """Held-code runs until one shows the code below its code above the window's top and its code not. The
    first code is estimated from a ramp of the generator alone; every run narrows the bracket of codes known above
    and not above the top, and the next code is the estimate from the last run, kept inside that bracket. Returns
    the runs and the lock code."""
    first, slope = ramp_estimate(folder)
    code = lock_estimate(SEARCH_START, first, slope)
    runs = []
    highest_above, lowest_not_above = -1, 512
    for index in range(1, SEARCH_RUNS + 1):
        code = min(max(code, highest_above + 1), lowest_not_above, 511)
        codes = (max(code - 1, 0), code)
        text, records, attempts = run(folder, 2, supplies, codes, f"search_{index}")
        runs.append({"codes": codes, "text": text, "records": records, "attempts": attempts})
        below, last = records
        if code == 511 and above_window(last) or code == 0 and not above_window(last):
            return runs, code
        if above_window(below) and not above_window(last):
            return runs, code
        if above_window(last):
            highest_above = max(highest_above, code)
        else:
            lowest_not_above = min(lowest_not_above, code)
        if above_window(below):
            highest_above = max(highest_above, code - 1)
        else:
            lowest_not_above = min(lowest_not_above, code - 1)
        code = lock_estimate(code, last, number(text, "slope_v_per_s"))
    raise TopError(f"no run showed a code at most {WINDOW_HIGH} half counts with the code below above it, within "
                   f"{SEARCH_RUNS} runs")


def figures(folder, runs, vddl, calibrate):
    """Figures of the last conversion of the last run. A held search's last run also gives the code below."""
    final = runs[-1]
    records = [record for each in runs for record in each["records"]]
    last = final["records"][-1]
    lines = (folder / "trips.dat").read_text().split("\n")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows or len(rows[0]) != 7:
        raise TopError("trips.dat holds no data")
    trips = [rising_edges([row[k + 1] for row in rows], vddl / 2) for k in MEASURED]
    edges = numpy.loadtxt(folder / "edges.dat", skiprows=1, ndmin=2)
    if edges.shape[1] != 5:
        raise TopError("edges.dat holds no data")
    found = {
        "code_error_lsb": code_error([last["codes"][k] for k in MEASURED]),
        "columns_converted": columns_converted([last["codes"][k] for k in MEASURED], trips),
        "range_columns_read": columns_read([last["codes"][k] for k in RANGE], [last["trips"][k] for k in RANGE]),
        "spurious_counts": sum(1 for record in records if spurious(record)),
        "attempts": max(each["attempts"] for each in runs),
        "calibration_code": last["dac"] if calibrate else final["codes"][1],
        "c_start": last["start"],
        "c_cal": last["cal"],
        "c_cal_half": last["half"],
        "fullscale_error_lsb": fullscale_error(*edges.T, vddl),
        "reset_level_mv": number(final["text"], "reset_level_mv"),
    }
    for k in range(6):
        found[f"code_{k}"] = last["codes"][k]
    if calibrate:
        lock = conversions_to_lock(final["records"])
        found["conversions_to_lock"] = lock if lock is not None else -1
    else:
        below = final["records"][0]
        found["c_cal_half_below"] = below["half"] if below["tripped"] else -1
        found["straddle"] = int(straddles(below, last))
        found["search_runs"] = len(runs)
    return found


def main():
    calibrate = "--calibrate" in sys.argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supplies = float(os.environ.get("SIGNOFF_VDD", "3.3")), float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        if calibrate:
            text, records, attempts = run(folder, CALIBRATE_CONVERSIONS, supplies, None, "calibrate")
            runs = [{"codes": None, "text": text, "records": records, "attempts": attempts}]
        else:
            runs, _ = search(folder, supplies)
        found = figures(folder, runs, supplies[1], calibrate)
    except (TopError, OSError, ValueError) as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for each in runs:
        for record in each["records"]:
            reasons = spurious(record)
            if reasons:
                print(f"spurious record, conversion {record['number']} at code {record.get('held', record['dac'])}: "
                      f"{'; '.join(reasons)}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
