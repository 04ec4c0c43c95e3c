#!/usr/bin/env python3
# ------------------------------------------------------------------
# top.py  whole-circuit run with calibration and one measured ramp
# ------------------------------------------------------------------
"""Runs bench/top_circuit.sp in ngspice with the models of $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, in
$SIGNOFF_DIR. The control logic calibrates from power-up and the last conversion is the measured one. Prints the
figures as 'name = value' and exits non-zero when the run or its log cannot give them."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VREFL, LSB = 0.6, 1.6 / 1024
INPUTS = (0.76016, 1.40078, 2.03984)
CONVERSIONS = 13
PERIOD = 20e-9
CONVERSION_COUNTS = 1152
FIRST_RELEASE = 1.033e-6
LOCK_LOW, LOCK_HIGH = 1022, 1025
STEP_LIMITS = ("10n", "9n", "8n")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOG_LINE = re.compile(r"ashslope conversion (\d+) dac (\d+) start (\d+) cal (-?\d+) caltripped ([01]) tracking ([01]) "
                      r"codes (\d+) (\d+) (\d+)")


class TopError(Exception):
    pass


# Reading the run

def conversions(text):
    """Conversion records from the control logic's log lines, in order."""
    found = []
    for match in LOG_LINE.finditer(text):
        number, dac, start, cal, tripped, tracking, *codes = (int(word) for word in match.groups())
        found.append({"number": number, "dac": dac, "start": start, "cal": cal, "tripped": bool(tripped),
                      "tracking": bool(tracking), "codes": codes})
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

def deck(header, netlist, count, vddl, step_limit):
    tstop = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD + 1110 * PERIOD
    circuit = (ROOT / "bench/top_circuit.sp").read_text().replace("$ROOT", str(ROOT))
    window_start = FIRST_RELEASE + (count - 1) * CONVERSION_COUNTS * PERIOD - 200e-9
    return f"""* ashslope whole circuit, {count} conversions
.include "{header}"
.include "{netlist}"
.include "{STDCELLS}"
{circuit}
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


def run(count=CONVERSIONS):
    """Runs the deck. The co-simulated logic can not step back, and now and then the solver stops with a timestep
    too small when a column powers down. Such a run is repeated with a shorter step limit, at most three times in
    all, and every attempt is logged."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise TopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    for attempt, step_limit in enumerate(STEP_LIMITS, 1):
        path = folder / "top.sp"
        path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), count, vddl, step_limit))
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


def figures(text, folder, count, vddl):
    records = conversions(text)
    if len(records) < count:
        raise TopError(f"only {len(records)} of {count} conversions finished")
    last = records[count - 1]
    level = re.search(r"(?m)^reset_level_mv\s*=\s*(\S+)", text)
    if not level:
        raise TopError("the reset level was not measured")
    lock = conversions_to_lock(records[:count])
    return {
        "code_error_lsb": code_error(last["codes"]),
        "columns_converted": columns_converted(last["codes"], trip_counts(folder, vddl)),
        "code_0": last["codes"][0], "code_1": last["codes"][1], "code_2": last["codes"][2],
        "calibration_code": last["dac"],
        "c_start": last["start"],
        "c_cal": last["cal"],
        "reset_level_mv": float(level[1]),
        "conversions_to_lock": lock if lock is not None else -1,
    }


def main():
    count = int(sys.argv[1]) if len(sys.argv) > 1 else CONVERSIONS
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        text, folder, attempts = run(count)
        found = figures(text, folder, count, vddl)
        found["attempts"] = attempts
    except (TopError, OSError, ValueError) as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for record in conversions(text):
        print(f"conversion {record['number']:2d}: code {record['dac']:3d}, c_start {record['start']}, c_cal {record['cal']}"
              f"{'' if record['tripped'] else ' (not tripped)'}, columns {' '.join(map(str, record['codes']))}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
