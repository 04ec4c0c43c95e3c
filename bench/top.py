#!/usr/bin/env python3
# ------------------------------------------------------------------
# top.py  whole-circuit run with calibration and one measured ramp
# ------------------------------------------------------------------
"""Runs bench/top_circuit.sp in ngspice with the models of $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, in
$SIGNOFF_DIR. The control logic calibrates from power-up and the last conversion is the measured one. The column
inputs are the case numbered by $SIGNOFF_INPUTS: 0 (the default) puts them at 10, 50 and 90% of full scale, and 1
puts one below VREFL, one within 2 LSB of full scale and one above VREFH. Prints the figures as 'name = value'
and exits non-zero when the run or its log cannot give them."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VREFL, LSB = 0.6, 1.6 / 1024
INPUTS = (0.76016, 1.40078, 2.03984)
RANGE_INPUTS = (0.59141, 2.19766, 2.20391)
RANGE_CODES = ({0}, {1022, 1023}, {1023})
CASES = {"0": INPUTS, "1": RANGE_INPUTS}
CONVERSIONS = 13
PERIOD = 20e-9
CONVERSION_COUNTS = 1152
FIRST_RELEASE = 1.033e-6
LOCK_LOW, LOCK_HIGH = 1022, 1025
START_EARLIEST = 8
CAL_EARLIEST = 600
TRACKING_LOW, TRACKING_HIGH = 1000, 1047
STEP_LIMITS = ("10n", "9n", "8n")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOG_LINE = re.compile(r"ashslope conversion (\d+) dac (\d+) start (\d+) cal (-?\d+) caltripped ([01]) tracking ([01]) "
                      r"codes (\d+) (\d+) (\d+) rises (\d+) (\d+) (\d+) (\d+) (\d+)")


class TopError(Exception):
    pass


# Reading the run

def conversions(text):
    """Conversion records from the control logic's log lines, in order."""
    found = []
    before = [0] * 5
    for match in LOG_LINE.finditer(text):
        number, dac, start, cal, tripped, tracking, *rest = (int(word) for word in match.groups())
        codes, rises = rest[:3], rest[3:]
        if any(now < then for now, then in zip(rises, before)):
            raise TopError(f"the trip edge counts fall in conversion {number}")
        found.append({"number": number, "dac": dac, "start": start, "cal": cal, "tripped": bool(tripped),
                      "tracking": bool(tracking), "codes": codes,
                      "trips": [now - then for now, then in zip(rises, before)]})
        before = rises
    if [record["number"] for record in found] != list(range(1, len(found) + 1)):
        raise TopError("the conversion records are missing or out of order")
    return found


def ideal_code(volts):
    return min(1023, max(0, math.floor((volts - VREFL) / LSB + 1e-9)))


def code_error(codes, inputs=INPUTS):
    """Signed error of largest magnitude against floor((VIN - VREFL) / LSB)."""
    errors = [code - ideal_code(volts) for code, volts in zip(codes, inputs)]
    return max(errors, key=abs)


def columns_converted(codes, trips):
    """Live columns that tripped exactly once and captured a code inside the range; 0 unless codes rise with inputs."""
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        return 0
    return sum(1 for code, count in zip(codes, trips) if count == 1 and 0 < code < 1023)


def spurious(record):
    """Why no design at any corner could have produced this conversion record; empty when it could.
    trips holds the edges of columns 0 to 2, the start and the calibration comparator within the conversion."""
    reasons = []
    names = ("column 0", "column 1", "column 2", "start", "calibration")
    reasons += [f"{name} tripped {count} times" for name, count in zip(names, record["trips"]) if count > 1]
    if not START_EARLIEST <= record["start"] <= 1103:
        reasons.append(f"c_start {record['start']}")
    if record["tripped"] and record["cal"] < CAL_EARLIEST:
        reasons.append(f"c_cal {record['cal']}")
    elif record["tracking"] and not (record["tripped"] and TRACKING_LOW <= record["cal"] <= TRACKING_HIGH):
        reasons.append(f"c_cal {record['cal'] if record['tripped'] else 'none'} while tracking")
    return reasons


def columns_read(codes, trips, expected=RANGE_CODES):
    """Live columns that tripped exactly once and read one of their expected codes."""
    return sum(1 for code, count, allowed in zip(codes, trips, expected) if count == 1 and code in allowed)


def conversions_to_lock(records):
    """First conversion from which every calibration count stays inside the lock band; None if it never settles."""
    locked = None
    for record in records:
        inside = record["tripped"] and LOCK_LOW <= record["cal"] <= LOCK_HIGH
        locked = (locked or record["number"]) if inside else None
    return locked


def rising_edges(values, half):
    return sum(1 for before, after in zip(values, values[1:]) if before < half <= after)


# Running it

def deck(header, netlist, count, supplies, inputs, step_limit):
    tstop = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD + 1110 * PERIOD
    circuit = (ROOT / "bench/top_circuit.sp").read_text().replace("$ROOT", str(ROOT))
    window_start = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD - 200e-9
    vdd, vddl = supplies
    return f"""* ashslope whole circuit, {count} conversions
.include "{header}"
.include "{netlist}"
.include "{STDCELLS}"
{circuit}
* ngspice keeps the last definition of a parameter, so the corner's supplies follow the circuit's defaults.
.param vdd={vdd} vddl={vddl} vin0={inputs[0]} vin1={inputs[1]} vin2={inputs[2]}
.control
save v(ramp) v(rst) v(vrefl) v(trip0) v(trip1) v(trip2) i(VDD)
tran 2n {tstop:.6e} {window_start:.6e} {step_limit}
meas tran release when v(rst)={vddl / 2:.4f} fall=1
let before = release - 40n
meas tran reset_ramp find v(ramp) at=$&before
meas tran reset_vrefl find v(vrefl) at=$&before
let reset_level_mv = 1000 * (reset_ramp - reset_vrefl)
print reset_level_mv
set wr_singlescale
set wr_vecnames
wrdata trips.dat v(trip0) v(trip1) v(trip2)
.endc
.end
"""


def run(count=CONVERSIONS, inputs=INPUTS):
    """Runs the deck. A run that stops with a timestep too small is repeated with a shorter step limit, at most
    three times in all. The repeat is only a fallback: every attempt is logged and their number is a figure."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise TopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    supplies = float(os.environ.get("SIGNOFF_VDD", "3.3")), float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    for attempt, step_limit in enumerate(STEP_LIMITS, 1):
        path = folder / "top.sp"
        path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), count, supplies, inputs, step_limit))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        (folder / f"top_{attempt}.log").write_text(done.stdout + done.stderr)
        stalled = "Timestep too small" in done.stdout + done.stderr
        failed = done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted", done.stdout)
        print(f"attempt {attempt}: step limit {step_limit}, "
              f"{'stopped with a timestep too small' if stalled else 'failed' if failed else 'completed'}")
        if not stalled and not failed:
            return done.stdout, folder, attempt
        if not stalled:
            break
    raise TopError(f"ngspice failed; see {folder}/top_{attempt}.log")


def trip_counts(folder, vddl):
    lines = (folder / "trips.dat").read_text().split("\n")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise TopError("trips.dat holds no data")
    return [rising_edges([row[k] for row in rows], vddl / 2) for k in (1, 2, 3)]


def figures(text, folder, count, vddl, case):
    records = conversions(text)
    if len(records) < count:
        raise TopError(f"only {len(records)} of {count} conversions finished")
    records = records[:count]
    last = records[-1]
    level = re.search(r"(?m)^reset_level_mv\s*=\s*(\S+)", text)
    if not level:
        raise TopError("the reset level was not measured")
    lock = conversions_to_lock(records)
    if case == "1":
        found = {"range_columns_read": columns_read(last["codes"], last["trips"][:3])}
    else:
        trips = trip_counts(folder, vddl)
        found = {"code_error_lsb": code_error(last["codes"]), "columns_converted": columns_converted(last["codes"], trips)}
    return found | {
        "spurious_counts": sum(1 for record in records if spurious(record)),
        "code_0": last["codes"][0], "code_1": last["codes"][1], "code_2": last["codes"][2],
        "calibration_code": last["dac"],
        "c_start": last["start"],
        "c_cal": last["cal"],
        "reset_level_mv": float(level[1]),
        "conversions_to_lock": lock if lock is not None else -1,
    }


def main():
    count = int(sys.argv[1]) if len(sys.argv) > 1 else CONVERSIONS
    case = os.environ.get("SIGNOFF_INPUTS", "0").strip()
    case = case[:-2] if case.endswith(".0") else case
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        if case not in CASES:
            raise TopError(f"no input case '{case}'; the cases are {', '.join(CASES)}")
        text, folder, attempts = run(count, CASES[case])
        found = figures(text, folder, count, vddl, case)
        found["attempts"] = attempts
    except (TopError, OSError, ValueError) as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for record in conversions(text):
        reasons = spurious(record)
        print(f"conversion {record['number']:2d}: code {record['dac']:3d}, c_start {record['start']}, c_cal {record['cal']}"
              f"{'' if record['tripped'] else ' (not tripped)'}, columns {' '.join(map(str, record['codes']))}, "
              f"trips {' '.join(map(str, record['trips']))}{', spurious: ' + '; '.join(reasons) if reasons else ''}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
