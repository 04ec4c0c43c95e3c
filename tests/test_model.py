# ------------------------------------------------------------------
# test_model.py  model harness, parameter reader and logic bench
# ------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests/cases"))
import logic  # noqa: E402
import logic_params  # noqa: E402

TYPICAL = ROOT / "tests/cases/logic_typical.params"
COLUMNS = 4
COLUMN_ENTRY = r"^comparator    column .*$"
FLAT_LAW = "0 0 0 40 40 40"
SOURCES = ("model/ashslope_params.sv", "model/ashslope_model.sv", "model/model_tb.sv", "rtl/ashslope_ctrl.sv")
CONVERSION_LINE = re.compile(r"^model conversion (\d+) dac (\d+) start (\d+) cal (-?\d+) half (-?\d+) tripped ([01]) "
                             r"tracking ([01]) window ([01]) rejected (\d+) rise_1023 (\S+)$", re.M)
RAMP_LINE = re.compile(r"^model ramp (\d+) start_ns (\S+) v_start (\S+) v_end (\S+) rise_1023 (\S+)$", re.M)


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    work = tmp_path_factory.mktemp("model")
    done = subprocess.run(["verilator", "--binary", "--timing", "-j", "0", "-Wno-fatal", "--timescale", "1ns/1ps",
                           "--top-module", "model_tb", f"-GCOLUMNS={COLUMNS}", "--Mdir", str(work / "obj"),
                           "-o", "Vmodel", *(str(ROOT / source) for source in SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return work / "obj/Vmodel"


def run(harness, *arguments, params=TYPICAL):
    return subprocess.run([str(harness), f"+params={params}", *arguments], capture_output=True, text=True,
                          cwd=harness.parent)


def lines_of(text):
    conversions = {int(match[0]): match for match in CONVERSION_LINE.findall(text)}
    ramps = {int(match[0]): [float(value) for value in match[1:]] for match in RAMP_LINE.findall(text)}
    return conversions, ramps


# Model against the ideal design

def test_search_from_256_finds_the_typical_code(harness):
    done = run(harness, "+conversions=11")
    assert done.returncode == 0, done.stderr
    conversions, _ = lines_of(done.stdout)
    assert [int(conversions[n][1]) for n in range(1, 12)] == [256, 128, 192, 224, 240, 232, 236, 238, 239, 240, 240]
    assert conversions[11][4] == "2048" and conversions[11][7] == "1"
    assert "model done 11" in done.stdout


def test_start_trip_and_rise_at_code_240(harness):
    # 40 mV from the reset level at 78125 V/s is 512 ns, plus the comparator's 40 ns.
    done = run(harness, "+conversions=12")
    _, ramps = lines_of(done.stdout)
    start_ns, v_start, v_end, rise = ramps[12]
    assert start_ns == pytest.approx(552.0, abs=1e-3)
    assert v_start == pytest.approx(0.56 + 78125 * 552e-9, abs=1e-9)
    assert rise == pytest.approx(78125 * 1023 * 20e-9, abs=1e-9)
    assert v_end - v_start == pytest.approx(rise, abs=2e-9)
    conversions, _ = lines_of(done.stdout)
    assert float(conversions[12][9]) == pytest.approx(rise, abs=1e-9)


def test_release_delay_moves_the_trip_not_its_time_from_the_release(harness):
    done = run(harness, "+conversions=12", "+release_delay_ns=7.5")
    _, ramps = lines_of(done.stdout)
    assert ramps[12][0] == pytest.approx(552.0, abs=1e-3)


def test_start_code_is_the_first_code(harness):
    done = run(harness, "+conversions=2", "+start_code=17")
    conversions, _ = lines_of(done.stdout)
    assert conversions[1][1] == "17"


def test_codes_of_a_fixed_set(harness, tmp_path):
    lsb = 1.6 / 1024
    inputs = [0.6 + 102.5 * lsb, 0.6 + 512.5 * lsb, 0.5]
    (tmp_path / "inputs.txt").write_text("".join(f"{volts}\n" for volts in inputs))
    done = run(harness, "+conversions=13", f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}")
    assert done.returncode == 0, done.stderr
    rows = [[int(word) for word in line.split()] for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == list(range(1, 14))
    assert all(len(row) == 4 for row in rows)
    assert rows[-1][1] in (102, 103) and rows[-1][2] in (512, 513) and rows[-1][3] == 0


def test_sweep_spreads_the_list_after_settling(harness, tmp_path):
    lsb = 1.6 / 1024
    inputs = [0.6 + (k + 0.5) * lsb for k in range(100, 110)]
    (tmp_path / "inputs.txt").write_text("".join(f"{volts:.9f}\n" for volts in inputs))
    done = run(harness, "+settle=12", f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}",
               f"+sweep={tmp_path / 'sweep.txt'}")
    assert done.returncode == 0, done.stderr
    assert "model done 15" in done.stdout
    rows = [line.split() for line in (tmp_path / "sweep.txt").read_text().splitlines()]
    assert [float(volts) for volts, _ in rows] == pytest.approx(inputs, abs=1e-9)
    assert [int(code) for _, code in rows] == [k + 1 for k in range(100, 110)]
    lines = [[int(word) for word in line.split()] for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert [line[0] for line in lines] == list(range(1, 16))
    assert all(len(line) == 1 for line in lines[:12])
    assert [code for line in lines[12:] for code in line[1:]] == [k + 1 for k in range(100, 110)]
    assert [len(line) - 1 for line in lines[12:]] == [COLUMNS, COLUMNS, 2]


def test_a_sweep_needs_a_codes_file(harness, tmp_path):
    (tmp_path / "inputs.txt").write_text("0.7\n")
    done = run(harness, "+settle=1", f"+inputs={tmp_path / 'inputs.txt'}")
    assert done.returncode != 0 and "a sweep needs +codes=FILE" in done.stdout + done.stderr


def test_a_garbled_input_list_stops_the_run(harness, tmp_path):
    (tmp_path / "inputs.txt").write_text("0.7\n0.8 V\n")
    done = run(harness, "+conversions=1", f"+inputs={tmp_path / 'inputs.txt'}")
    assert done.returncode != 0 and "line 2" in done.stdout + done.stderr


def ideal_slope(code):
    """Ramp slope of the typical file in V/ns."""
    return 1e-9 * logic_params.K_MIRROR * logic_params.vdac(code) / logic_params.r_v() / logic_params.C_INT


def test_bent_ramp_with_a_release_step(harness, tmp_path):
    step, bend2, bend3 = 0.01, 0.05, -0.02
    text = TYPICAL.read_text()
    for key, value in (("release_step", step), ("bend2", bend2), ("bend3", bend3)):
        text = garble(text, rf"^{key} .*$", f"{key} {value}")
    (tmp_path / "bent.params").write_text(text)
    done = run(harness, "+conversions=1", params=tmp_path / "bent.params")
    assert done.returncode == 0, done.stderr
    _, ramps = lines_of(done.stdout)
    start_ns, v_start, v_end, rise = ramps[1]

    def volts(rise):
        return 0.56 + step + rise + bend2 * rise ** 2 + bend3 * rise ** 3

    crossing = 0.04
    for _ in range(50):
        crossing -= (volts(crossing) - 0.6) / (1 + 2 * bend2 * crossing + 3 * bend3 * crossing ** 2)
    slope = ideal_slope(256)
    assert start_ns == pytest.approx(crossing / slope + 40, abs=1e-3)
    assert v_start == pytest.approx(volts(slope * start_ns), abs=1e-7)
    assert rise == pytest.approx(volts(slope * (start_ns + 1023 * 20)) - volts(slope * start_ns), abs=1e-7)


def test_comparator_delay_follows_the_parabola_through_its_three_points(harness, tmp_path):
    # 400 ns more delay at 1.4 V only gives 300 ns more at 1.0 V through the parabola, 15 counts at code 240.
    text = garble(TYPICAL.read_text(), COLUMN_ENTRY, f"{column_laws()}\ncomparator column1 0 0 0 40 440 40")
    (tmp_path / "delay.params").write_text(text)
    (tmp_path / "inputs.txt").write_text("1.0\n1.0\n")
    done = run(harness, "+conversions=12", f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}",
               params=tmp_path / "delay.params")
    assert done.returncode == 0, done.stderr
    last = [int(word) for word in (tmp_path / "codes.txt").read_text().splitlines()[-1].split()]
    assert last[2] - last[1] == 15


# Parameter reader

def garble(text, old, new):
    assert re.search(old, text, re.M), old
    return re.sub(old, new, text, count=1, flags=re.M)


def column_laws(*names, law=FLAT_LAW):
    """The default column entry followed by entries of the given names."""
    return "\n".join(f"comparator {name} {law}" for name in ("column", *names))


GARBLED = {
    "trailing_text":      (r"^k_mirror .*$", "k_mirror 0.1x", "no number: 0.1x"),
    "comma":              (r"^c_int .*$", "c_int 12,8e-12", "no number: 12,8e-12"),
    "missing_scalar":     (r"^r_v .*\n", "", "missing r_v"),
    "twice":              (r"^bend2 .*$", "bend2 0.0\nbend2 0.0", "bend2 given twice"),
    "unknown_entry":      (r"^bend3 .*$", "bend3 0.0\nbend4 0.0", "unknown entry bend4"),
    "short_vdac":         (r"^vdac    17 .*\n", "", "the vdac table has no code 17"),
    "vdac_code_beyond":   (r"^vdac    17 .*$", "vdac 512 0.4", "no DAC code: 512"),
    "comparator_short":   (r"^comparator    start .*$", "comparator start 0 0 0 40 40", "comparator takes a name"),
    "comparator_absent":  (COLUMN_ENTRY[:-1] + r"\n", "", "missing comparator column"),
    "column_beyond":      (COLUMN_ENTRY, column_laws("column4"), "the model has 4 columns"),
    "unknown_comparator": (COLUMN_ENTRY, column_laws("colum2"), "unknown comparator colum2"),
    "leading_zero":       (COLUMN_ENTRY, column_laws("column01"), "unknown comparator column01"),
    "override_twice":     (COLUMN_ENTRY, column_laws("column1", "column1"), "comparator given twice: column1"),
    "negative_delay":     (r"^comparator    cal .*$", "comparator cal 0 0 0 40 -1 40", "negative delay"),
    "no_current":         (r"^vtoi_offset .*$", "vtoi_offset 0.5", "gives no ramp current"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_reader_rejects_a_garbled_file(harness, tmp_path, case):
    old, new, message = GARBLED[case]
    path = tmp_path / "garbled.params"
    path.write_text(garble(TYPICAL.read_text(), old, new))
    done = run(harness, "+conversions=1", params=path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "model conversion" not in done.stdout


def test_reader_needs_a_file(harness, tmp_path):
    done = subprocess.run([str(harness), "+conversions=1"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "no +params=FILE" in done.stdout + done.stderr
    done = run(harness, "+conversions=1", params=tmp_path / "absent.params")
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr


def test_reader_takes_one_column_override(harness, tmp_path):
    # Column 1's comparator trips 20 LSB high, so that column reads 20 codes above column 0 at the same input.
    high = 20 * 1600 / 1024
    laws = f"{column_laws()}\ncomparator column1 {high} {high} {high} 40 40 40"
    text = garble(TYPICAL.read_text(), COLUMN_ENTRY, laws)
    (tmp_path / "override.params").write_text(text)
    (tmp_path / "inputs.txt").write_text("1.4\n1.4\n")
    done = run(harness, "+conversions=12", f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}",
               params=tmp_path / "override.params")
    assert done.returncode == 0, done.stderr
    last = [int(word) for word in (tmp_path / "codes.txt").read_text().splitlines()[-1].split()]
    assert last[2] - last[1] == 20


# Parameter files of the logic bench

def test_parameter_files_are_those_the_script_writes():
    for path, content in logic_params.files().items():
        assert path.read_text() == content, f"{path.name} differs from tests/cases/logic_params.py's output"


def test_typical_file_gives_1024_counts_at_code_240():
    slope = logic_params.K_MIRROR * logic_params.vdac(240) / logic_params.r_v() / logic_params.C_INT
    assert 1.6 / slope / 20e-9 == pytest.approx(1024, rel=1e-12)
    assert logic_params.r_v() == pytest.approx(47250, rel=1e-12)
    assert logic_params.vdac(0) == pytest.approx(0.36) and logic_params.vdac(511) == pytest.approx(0.59953125)


# Reading the logic bench

SUMMARY = "logic case typical conversions 16 checks 1200 failures {failures}\n"


def test_case_failures_counts_the_misses():
    text = "MISS conversion 3: a\nlogic conversion 3 dac 1\nMISS conversion 4: b\n" + SUMMARY.format(failures=2)
    assert logic.case_failures("typical", text, 0) == 2
    assert logic.case_failures("typical", SUMMARY.format(failures=0), 0) == 0


@pytest.mark.parametrize("text, returncode", [
    (SUMMARY.format(failures=0), 1),
    ("logic conversion 1 dac 256\n", 0),
    ("", 0),
    ("MISS conversion 3: a\n" + SUMMARY.format(failures=0), 0),
    (SUMMARY.format(failures=1), 0),
    (SUMMARY.format(failures=0) * 2, 0),
    (SUMMARY.format(failures=0).replace("typical", "slow"), 0),
    ("logic case typical conversions 0 checks 0 failures 0\n", 0),
])
def test_case_failures_refuses_an_unreadable_run(text, returncode):
    with pytest.raises(logic.LogicError):
        logic.case_failures("typical", text, returncode)


def test_reset_unknowns_reads_its_line():
    assert logic.reset_unknowns("reset samples 10\nreset_unknowns = 7\n", 0) == 7
    for text, returncode in (("reset_unknowns = 0\n", 2), ("reset samples 10\n", 0),
                             ("reset_unknowns = 0\nreset_unknowns = 0\n", 0)):
        with pytest.raises(logic.LogicError):
            logic.reset_unknowns(text, returncode)


# Reset of the control logic in Icarus

def test_no_output_unknown_after_reset(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/ashslope_ctrl_reset_tb.sv"),
                    str(ROOT / "rtl/ashslope_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert logic.reset_unknowns(done.stdout, done.returncode) == 0, done.stdout[-2000:]


def test_reset_bench_sees_a_register_without_reset(tmp_path):
    source = (ROOT / "rtl/ashslope_ctrl.sv").read_text()
    assert "            rejected  <= '0;\n" in source
    (tmp_path / "ctrl.sv").write_text(source.replace("            rejected  <= '0;\n", "", 1))
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/ashslope_ctrl_reset_tb.sv"),
                    str(tmp_path / "ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert logic.reset_unknowns(done.stdout, done.returncode) > 0
