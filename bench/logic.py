#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic.py  logic bench: control logic around the model
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests/cases"
MODEL_SOURCES = ("model/ashslope_params.sv", "model/ashslope_model.sv", "model/logic_tb.sv", "rtl/ashslope_ctrl.sv")
RESET_SOURCES = ("tb/ashslope_ctrl_reset_tb.sv", "rtl/ashslope_ctrl.sv")
MISSES_SHOWN = 10

# Case and its parameter file
CASES = (
    ("typical",          "typical"),
    ("slow",             "slow"),
    ("fast",             "fast"),
    ("phases_typical",   "typical"),
    ("phases_slow",      "slow"),
    ("phases_fast",      "fast"),
    ("phases_measured",  "measured_typical"),
    ("tracking",         "slow"),
    ("saturate_high",    "saturate_high"),
    ("saturate_low",     "saturate_low"),
    ("never_trips",      "never_trips"),
    ("false_record",     "slow"),
    ("impossible_count", "typical"),
    ("start_code",       "typical"),
)

CASE_LINE = re.compile(r"^logic case (\S+) conversions (\d+) checks (\d+) failures (\d+)$", re.M)
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)


class LogicError(Exception):
    pass


# Reading the runs

def case_failures(name, text, returncode):
    """Failed checks of one case; raises LogicError when the run stopped or its summary is missing or disagrees
    with its MISS lines."""
    if returncode != 0:
        raise LogicError(f"case {name} stopped with exit code {returncode}")
    found = CASE_LINE.findall(text)
    if len(found) != 1:
        raise LogicError(f"case {name} printed {len(found)} summary lines")
    case, conversions, checks, failures = found[0]
    if case != name:
        raise LogicError(f"case {name} reported itself as {case}")
    if int(conversions) == 0 or int(checks) == 0:
        raise LogicError(f"case {name} ran {conversions} conversions and {checks} checks")
    misses = sum(1 for line in text.splitlines() if line.startswith("MISS "))
    if misses != int(failures):
        raise LogicError(f"case {name} counts {failures} failures but printed {misses} MISS lines")
    return int(failures)


def reset_unknowns(text, returncode):
    if returncode != 0:
        raise LogicError(f"the reset bench stopped with exit code {returncode}")
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise LogicError(f"the reset bench printed {len(found)} reset_unknowns lines")
    return int(found[0])


# Running them

def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return done


def build(work):
    for tool in ("verilator", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed")
    objects = work / "logic_obj"
    shutil.rmtree(objects, ignore_errors=True)
    done = run(["verilator", "--binary", "--timing", "-j", "0", "-Wno-fatal", "--timescale", "1ns/1ps",
                "--top-module", "logic_tb", "--Mdir", str(objects), "-o", "Vlogic",
                *(str(ROOT / source) for source in MODEL_SOURCES)], work / "verilator.log", work)
    if done.returncode != 0 or not (objects / "Vlogic").exists():
        raise LogicError("Verilator could not build the logic bench:\n" + (done.stdout + done.stderr)[-2000:])
    done = run(["iverilog", "-g2012", "-o", str(work / "reset.vvp"), *(str(ROOT / source) for source in RESET_SOURCES)],
               work / "iverilog.log", work)
    if done.returncode != 0:
        raise LogicError("Icarus could not build the reset bench:\n" + (done.stdout + done.stderr)[-2000:])
    return objects / "Vlogic"


def main():
    # Outside sign-off the bench builds and runs in build/logic.
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        binary = build(work)
        total = 0
        for name, params in CASES:
            parameter_file = CASES_DIR / f"logic_{params}.params"
            if not parameter_file.exists():
                raise LogicError(f"case {name}: no {parameter_file}")
            done = run([str(binary), f"+case={name}", f"+params={parameter_file}"], work / f"{name}.log", work)
            failures = case_failures(name, done.stdout + done.stderr, done.returncode)
            total += failures
            print(f"case {name}: {failures} failures", flush=True)
            for line in [line for line in done.stdout.splitlines() if line.startswith("MISS ")][:MISSES_SHOWN]:
                print(f"  {line}", flush=True)
        done = run(["vvp", "-n", str(work / "reset.vvp")], work / "reset.log", work)
        unknowns = reset_unknowns(done.stdout + done.stderr, done.returncode)
    except (LogicError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
