# ------------------------------------------------------------------
# test_plots.py  datasheet plots from a synthetic run folder
# ------------------------------------------------------------------
import importlib.util
import runpy
import struct
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LSB = plots.model.LSB
VREFL = plots.model.VREFL
PERIOD = plots.measure.CLOCK_PERIOD
RUN_WORDS = ["--commit", "0123456789abcdef", "--config", "ashslope"]
PNGS = ("ramp.png", "dac.png", "loops.png", "calibration.png", "model_linearity.png")


def write(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# Synthetic benches

def ramp_run(folder, bow_mv):
    """Released at 2 us from 40 mV below VREFL, one LSB a count, with a sine bow over the fitted counts; the far
    end bows twice as much in the one-input run."""
    time = numpy.arange(0, 24e-6, 10e-9)
    counts = numpy.clip(time - 2e-6, 0, None) / PERIOD
    line = VREFL - 0.04 + counts * LSB
    bow = 1e-3 * bow_mv * numpy.sin(2 * numpy.pi * counts / 1024)
    reset = numpy.where(time < 2e-6, 1.2, 0.0)
    write(folder / "spread.dat", ("time", "ramp", "far", "rst"), time, line + bow, line + bow, reset)
    write(folder / "same.dat", ("time", "ramp", "far", "rst"), time, line + bow, line + 2 * bow, reset)


def dac_run(folder, wide_code, share):
    volts = 0.36 + numpy.arange(512) * 0.24 / 512
    volts[wide_code:] += share * 0.24 / 512
    write(folder / "dac.dat", ("code", "vdac"), numpy.arange(512), volts)


def loop_run(path, gain, poles):
    frequency = numpy.logspace(0, 9, 181)
    loop = gain / numpy.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    write(path, ("frequency", "t", "t"), frequency, loop.real, loop.imag)


def model_run(folder, wide_code=None):
    """Conversion records settling on code 240, and a sweep of an ideal converter at 1/32 LSB steps whose code
    wide_code is one LSB wide plus a half."""
    codes = [256, 128, 192, 224, 240, 248, 244, 242, 241] + [240] * 23
    folder.mkdir(parents=True, exist_ok=True)
    folder.joinpath("phase_0.log").write_text("".join(
        f"model conversion {number} dac {code} start 30 cal 1020 half 2040 tripped 1 tracking {int(number > 9)} "
        f"window 0 rejected 0 rise_1023 1.598\n" for number, code in enumerate(codes, 1)))

    inputs = VREFL + numpy.arange(-64, 1026 * 32) * LSB / 32
    levels = VREFL + numpy.arange(1, 1024) * LSB
    if wide_code is not None:
        levels[wide_code:] += 0.5 * LSB
    swept = numpy.searchsorted(levels, inputs, side="right")
    folder.joinpath("sweep.sweep").write_text("".join(f"{volts:.9f} {code}\n" for volts, code in zip(inputs, swept)))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    spec = folder / "spec"
    for corner, bow in zip(plots.CORNERS, (0.26, 0.27, 0.19)):
        ramp_run(spec / "ramp" / corner, bow)
        model_run(spec / "model" / corner, wide_code=500 if corner == "tt" else None)
        for code in plots.LOOP_CODES:
            stability = spec / "stability" / corner
            loop_run(stability / f"ota_loop_{code}.dat", 7000, (10, 2e6 + 1e3 * code))
            loop_run(stability / f"vtoi_loop_{code}.dat", 300, (1e3, 5e8))
            loop_run(stability / f"refbuf_loop_{code}.dat", 5000, (100, 1e6 * (3 if code == 127 else 4)))
    for sample in range(1, 4):
        dac_run(spec / "dac" / f"tt_sample_{sample}", 256, 0.1 * sample)
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Whole run

def test_every_plot_is_written(run, tmp_path, capsys):
    assert plots.main(["--run", str(run), "--out", str(tmp_path), "--corners", "tt,fast"] + RUN_WORDS) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in printed] == list(PNGS)
    assert "spec/dac/tt_sample_{1..3}/dac.dat" in printed[1]
    assert "tt/ota_loop_0.dat" in printed[2] and "tt/refbuf_loop_127.dat" in printed[2]
    for name in PNGS:
        assert png_size(tmp_path / name) == (700, 450)
        assert (tmp_path / name).stat().st_size < 100_000


def test_title_names_commit_and_configuration(run, tmp_path):
    assert plots.configuration(run, "ashslope") == "ashslope"
    assert plots.commit_words("0123456789abcdef") == "0123456"
    with pytest.raises(plots.PlotError, match="--config"):
        plots.configuration(run)
    with pytest.raises(plots.PlotError, match="--commit"):
        plots.commit_words("/tmp/run")
    (tmp_path / "report.json").write_text('{"name": "ramp_core"}')
    assert plots.configuration(tmp_path) == "ramp_core"
    with pytest.raises(plots.PlotError, match="not ashslope"):
        plots.configuration(tmp_path, "ashslope")
    (tmp_path / "report.json").write_text("{garbled")
    with pytest.raises(plots.PlotError, match="not a sign-off report"):
        plots.configuration(tmp_path)


def test_missing_file_fails_naming_it(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "run"
    (broken / "spec/ramp/tt").mkdir(parents=True)
    monkeypatch.setattr(sys, "argv", ["plots.py", "--run", str(broken), "--out", str(tmp_path), "--corners", "tt"]
                        + RUN_WORDS)
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(ROOT / "doc/plots.py"), run_name="__main__")
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "missing" in message and "spec/ramp/tt/spread.dat" in message
    assert not list(tmp_path.glob("*.png"))


def test_garbled_file_fails_before_any_picture(tmp_path, capsys):
    garbled = tmp_path / "run"
    ramp_run(garbled / "spec/ramp/tt", 0.2)
    dac_run(garbled / "spec/dac/tt", 100, 0.2)
    with (garbled / "spec/dac/tt/dac.dat").open("a") as file:
        file.write("512 0.6 0.1\n")
    assert plots.main(["--run", str(garbled), "--out", str(tmp_path), "--corners", "tt", "ramp", "dac"]
                      + RUN_WORDS) == 1
    assert "spec/dac/tt/dac.dat" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_gap_in_samples_fails(tmp_path):
    gapped = tmp_path / "run"
    for sample in (1, 3):
        dac_run(gapped / "spec/dac" / f"tt_sample_{sample}", 100, 0.2)
    with pytest.raises(plots.PlotError, match="not numbered 1 to 2"):
        plots.load_dac(gapped)


def test_short_calibration_log_fails(run, tmp_path):
    short = tmp_path / "run/spec/model/tt"
    short.mkdir(parents=True)
    lines = (run / "spec/model/tt/phase_0.log").read_text().splitlines()
    short.joinpath("phase_0.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="31 conversion records"):
        plots.load_calibration(tmp_path / "run", ["tt"])


# Figures behind the pictures

def test_ramp_deviation_is_the_bow_of_the_worse_end(run):
    data, _, _ = plots.load_ramp(run, ["tt"])
    spread, same = data["tt"]["spread.dat"], data["tt"]["same.dat"]
    assert spread["worst"] == pytest.approx(numpy.max(numpy.abs(spread["deviation"])), rel=1e-6)
    assert 0.15 < spread["worst"] < 0.26
    assert same["worst"] == pytest.approx(2 * spread["worst"], rel=0.01)


def test_dac_dnl_of_the_wide_step(run):
    data, _, heading = plots.load_dac(run)
    assert heading == "Calibration DAC, tt, 3 mismatch samples"
    dnl = data["tt_sample_2"]["dnl"]
    assert dnl[255] == pytest.approx(0.2 - 0.2 / 511, abs=1e-3)
    assert numpy.max(numpy.abs(numpy.delete(dnl, 255))) < 0.01


def test_loops_take_the_worst_code(run):
    data, _, _ = plots.load_loops(run, ["tt"])
    assert data["tt", "refbuf"]["code"] == 127
    assert data["tt", "ota"]["code"] == 0
    assert 0 < data["tt", "vtoi"]["margin"] < 180


def test_model_linearity_of_the_wide_code(run):
    data, _, _ = plots.load_linearity(run, ["tt", "slow"])
    dnl, inl = data["tt"]["dnl"], data["tt"]["inl"]
    assert dnl.size == inl.size == 1022
    assert dnl[499] == pytest.approx(0.5, abs=0.04)
    assert inl[500] - inl[499] == pytest.approx(0.5, abs=0.04)
    assert inl[0] == 0
    assert numpy.max(numpy.abs(data["slow"]["dnl"])) < 0.04
