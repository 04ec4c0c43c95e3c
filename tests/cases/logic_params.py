#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic_params.py  writes the logic bench's model parameter files
# ------------------------------------------------------------------
"""Writes tests/cases/logic_*.params: the ideal design with the passives of a corner scaled into C_INT.
Run it again after a change here; tests/test_model.py checks that the files match."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

PERIOD_NS = 20
VREFL, VREFH = 0.6, 2.2
VR = 0.6
K_MIRROR = 0.1
C_INT = 12.8e-12
LOCK_CODE = 240
RESET_LEVEL = VREFL - 0.040
DELAY_NS = 40

# Case, description, C_INT factor, calibration comparator's trip offset in mV
CASES = (
    ("typical",       "ideal design at the typical corner",               1.0,   0),
    ("slow",          "ideal design, C_INT 1.198 times typical",          1.198, 0),
    ("fast",          "ideal design, C_INT 0.819 times typical",          0.819, 0),
    ("saturate_high", "C_INT 1.4 times typical, beyond code 511",         1.4,   0),
    ("saturate_low",  "C_INT 0.7 times typical, below code 0",            0.7,   0),
    ("never_trips",   "calibration comparator 1.3 V high, never trips",   1.0,   1300),
)


def vdac(code):
    return VR * (0.6 + 0.4 * code / 512)


def r_v():
    """V-to-I resistor that gives code LOCK_CODE a full scale of exactly 1024 counts at the typical C_INT."""
    current = C_INT * (VREFH - VREFL) / (1024 * PERIOD_NS * 1e-9)
    return K_MIRROR * vdac(LOCK_CODE) / current


def text(name, about, factor, cal_trip_mv):
    rule = "# " + "-" * 66
    lines = [rule, f"# logic_{name}.params  {about}", rule,
             "# Written by tests/cases/logic_params.py; change the script and run it again.",
             "",
             f"period_ns     {PERIOD_NS}",
             f"vrefl         {VREFL}",
             f"vrefh         {VREFH}",
             f"k_mirror      {K_MIRROR}",
             f"r_v           {r_v():.10g}",
             "vtoi_offset   0.0",
             f"c_int         {C_INT * factor:.10g}",
             f"reset_level   {RESET_LEVEL:.10g}",
             "release_step  0.0",
             "bend2         0.0",
             "bend3         0.0",
             "",
             "# comparator  name     trip offset, mV at 0.6, 1.4, 2.2 V    delay, ns at 0.6, 1.4, 2.2 V",
             f"comparator    start    0 0 0    {DELAY_NS} {DELAY_NS} {DELAY_NS}",
             f"comparator    cal      {cal_trip_mv} {cal_trip_mv} {cal_trip_mv}    {DELAY_NS} {DELAY_NS} {DELAY_NS}",
             f"comparator    column   0 0 0    {DELAY_NS} {DELAY_NS} {DELAY_NS}",
             "",
             "# vdac  code  volts"]
    lines += [f"vdac    {code:<4}  {vdac(code):.12f}" for code in range(512)]
    return "\n".join(lines) + "\n"


def files():
    return {HERE / f"logic_{name}.params": text(name, about, factor, trip) for name, about, factor, trip in CASES}


def main():
    for path, content in files().items():
        path.write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
