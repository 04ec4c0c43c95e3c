# ------------------------------------------------------------------
# test_ctrl.py  ashslope_ctrl bench cases in Icarus
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# Listed misses: cases that fail and stay in, printed by pytest as xfail. None at present.
MISSES = {}
CASES = [pytest.param(case, marks=pytest.mark.xfail(reason=MISSES[case], strict=True)) if case in MISSES else case
         for case in ("typical", "slow", "fast", "phases_typical", "phases_slow", "phases_fast", "never_trips",
                      "saturate_high", "saturate_low", "out_of_range", "false_record")]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("ctrl") / "ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/ashslope_ctrl_tb.sv"),
                    str(ROOT / "rtl/ashslope_ctrl.sv")], check=True)
    return image


@pytest.mark.parametrize("case", CASES)
def test_control_case(compiled, case):
    done = subprocess.run(["vvp", "-n", str(compiled), f"+case={case}"], capture_output=True, text=True, timeout=600)
    misses = [line for line in done.stdout.splitlines() if line.startswith(("MISS", "FAIL"))]
    assert f"PASS {case}" in done.stdout and not misses, "\n".join(misses) or done.stdout[-2000:]
