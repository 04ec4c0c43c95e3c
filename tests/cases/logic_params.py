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

# Comparator laws: trip offsets in mV and delays in ns at 0.6, 1.4 and 2.2 V
IDEAL = ((0, 0, 0), (DELAY_NS, DELAY_NS, DELAY_NS))
NEVER_TRIPS = ((1300, 1300, 1300), (DELAY_NS, DELAY_NS, DELAY_NS))

# Measured comparator at tt
# The model bench's comparator run at tt (signoff sim signoff/ashslope.toml model --corner tt, schematic
# comparator): trip levels at a slow ramp and the delays at the real slope less the trip level's share.
MEASURED_TYPICAL = ((1.2614, 1.249, 1.165), (62.6341, 55.2698, 47.488))

# Case, description, C_INT factor, start and column law, calibration law
CASES = (
    ("typical",          "ideal design at the typical corner",               1.0,   IDEAL,            IDEAL),
    ("slow",             "ideal design, C_INT 1.198 times typical",          1.198, IDEAL,            IDEAL),
    ("fast",             "ideal design, C_INT 0.819 times typical",          0.819, IDEAL,            IDEAL),
    ("saturate_high",    "C_INT 1.4 times typical, beyond code 511",         1.4,   IDEAL,            IDEAL),
    ("saturate_low",     "C_INT 0.7 times typical, below code 0",            0.7,   IDEAL,            IDEAL),
    ("never_trips",      "calibration comparator 1.3 V high, never trips",   1.0,   IDEAL,            NEVER_TRIPS),
    ("measured_typical", "ideal ramp, comparators as measured at tt",         1.0,   MEASURED_TYPICAL, MEASURED_TYPICAL),
)


def vdac(code):
    return VR * (0.6 + 0.4 * code / 512)


def r_v():
    """V-to-I resistor that gives code LOCK_CODE a full scale of exactly 1024 counts at the typical C_INT."""
    current = C_INT * (VREFH - VREFL) / (1024 * PERIOD_NS * 1e-9)
    return K_MIRROR * vdac(LOCK_CODE) / current


def law(values):
    trips, delays = values
    return " ".join(f"{value:g}" for value in trips) + "    " + " ".join(f"{value:g}" for value in delays)


def text(name, about, factor, column_law, cal_law):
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
             f"comparator    start    {law(column_law)}",
             f"comparator    cal      {law(cal_law)}",
             f"comparator    column   {law(column_law)}",
             "",
             "# vdac  code  volts"]
    lines += [f"vdac    {code:<4}  {vdac(code):.12f}" for code in range(512)]
    return "\n".join(lines) + "\n"


def files():
    return {HERE / f"logic_{case[0]}.params": text(*case) for case in CASES}


def main():
    for path, content in files().items():
        path.write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
