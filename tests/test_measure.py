# ------------------------------------------------------------------
# test_measure.py  known answers for the bench figures
# ------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

LSB = measure.LSB
PERIOD = measure.CLOCK_PERIOD


def write(path, names, *columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def ideal_dac(count=512, lowest=0.36, highest=0.5995):
    return numpy.linspace(lowest, highest, count)


# DAC

def test_dnl_of_one_wide_step():
    volts = ideal_dac()
    step = volts[1] - volts[0]
    volts[300:] += 0.3 * step
    assert measure.dnl_worst_step(volts) == pytest.approx(0.3, abs=0.01)


def test_dnl_keeps_its_sign():
    volts = ideal_dac()
    step = volts[1] - volts[0]
    volts[256:] -= 0.8 * step
    assert measure.dnl_worst_step(volts) == pytest.approx(-0.8, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(0.2, -0.4, -0.4), (0.4, -0.2, 0.4)])
def test_dnl_picks_the_largest_in_either_order(first, second, worst):
    volts = ideal_dac()
    step = volts[1] - volts[0]
    volts[100:] += first * step
    volts[400:] += second * step
    assert measure.dnl_worst_step(volts) == pytest.approx(worst, abs=0.01)


def test_dnl_refuses_a_falling_dac():
    with pytest.raises(measure.MeasureError):
        measure.dnl_worst_step(ideal_dac()[::-1])


# Ramp

def ramp_run(bump_mv=0.0, periods=3, rest=2e-6, length=1120):
    time = numpy.arange(0, rest + length * PERIOD, 1e-9)
    after = numpy.clip(time - rest, 0, None)
    ramp = 0.56 + after * (LSB / PERIOD)
    crossing = (measure.VREFL - 0.56) / LSB
    window = (after / PERIOD - crossing - measure.FIT_FIRST) / (measure.FIT_LAST - measure.FIT_FIRST)
    ramp = ramp + 1e-3 * bump_mv * numpy.cos(2 * math.pi * periods * window)
    reset = numpy.where(time < rest, 1.2, 0.0)
    return time, ramp, reset


def test_count_zero_finds_the_falling_edge():
    time, _, reset = ramp_run(rest=3.2e-6)
    assert measure.count_zero(time, reset) == pytest.approx(3.2e-6, abs=1e-9)


def test_straight_ramp_has_no_deviation():
    assert measure.ramp_deviation_mv(*ramp_run()) < 1e-6


@pytest.mark.parametrize("bump", [0.5, 1.0])
def test_ramp_deviation_of_a_known_ripple(bump):
    assert measure.ramp_deviation_mv(*ramp_run(bump_mv=bump)) == pytest.approx(bump, rel=0.02)


def test_window_counts_from_the_crossing_of_vrefl():
    # The ramp resets 40 mV below VREFL and bends 2 mV flat above 2.03 V, inside 10 to 90% of full scale when the
    # window counts from the crossing of VREFL, and outside it when the window counts from the release.
    time, ramp, reset = ramp_run()
    bent = ramp - numpy.clip(ramp - 2.03, 0, 2e-3)
    assert measure.ramp_deviation_mv(time, bent, reset) > 0.5
    from_release = measure.sample_counts(time, bent, 2e-6, measure.FIT_FIRST, measure.FIT_LAST)
    counts = numpy.arange(from_release.size)
    assert numpy.max(numpy.abs(from_release - numpy.polyval(numpy.polyfit(counts, from_release, 1), counts))) < 1e-6


def test_spike_between_counts_is_caught():
    # A 2 mV spike 4 ns wide half-way between two counts, which no count sample sees.
    time, ramp, reset = ramp_run()
    crossing = 2e-6 + (measure.VREFL - 0.56) / LSB * PERIOD
    centre = crossing + 500.5 * PERIOD
    spiked = ramp + 2e-3 * numpy.clip(1 - numpy.abs(time - centre) / 2e-9, 0, None)
    assert numpy.max(numpy.abs(measure.sample_counts(time, spiked - ramp, crossing, measure.FIT_FIRST,
                                                     measure.FIT_LAST))) < 1e-9
    assert measure.ramp_deviation_mv(time, spiked, reset) == pytest.approx(2.0, rel=0.02)
    assert measure.ramp_deviation_mv(time, ramp - (spiked - ramp), reset) == pytest.approx(2.0, rel=0.02)


def test_ramp_that_never_reaches_vrefl_fails():
    time, ramp, reset = ramp_run()
    with pytest.raises(measure.MeasureError):
        measure.ramp_deviation_mv(time, numpy.minimum(ramp, 0.59), reset)


def test_ramp_run_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.ramp_deviation_mv(*ramp_run(length=800))


def test_flat_ramp_fails():
    time, ramp, reset = ramp_run()
    with pytest.raises(measure.MeasureError):
        measure.ramp_deviation_mv(time, numpy.full_like(ramp, 0.6), reset)


def test_supply_difference_in_both_orders():
    clean = ramp_run()
    time, ramp, reset = clean
    ripple = (time, ramp + 0.4e-3 * numpy.sin(2 * math.pi * 1e6 * time), reset)
    assert measure.ramp_difference_mvpp(clean, ripple) == pytest.approx(0.8, rel=0.02)
    assert measure.ramp_difference_mvpp(ripple, clean) == pytest.approx(0.8, rel=0.02)


def test_supply_difference_follows_each_run_count_zero():
    clean = ramp_run(rest=2e-6)
    later = ramp_run(rest=2.5e-6)
    assert measure.ramp_difference_mvpp(clean, later) < 1e-6


# Loop gain

def two_pole_loop(gain=1000.0, first=1e3, second=5e6):
    frequency = numpy.logspace(0, 9, 2000)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain=1000.0, first=1e3, second=5e6):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("second", [2e6, 5e6, 2e7])
def test_phase_margin_of_a_two_pole_loop(second):
    frequency, loop = two_pole_loop(second=second)
    margin, unity = analytic_margin(second=second)
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(margin, abs=0.3)
    assert measure.unity_frequency(frequency, loop) == pytest.approx(unity, rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    frequency, loop = two_pole_loop()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, -loop)


def test_phase_margin_needs_a_crossing():
    frequency, loop = two_pole_loop()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency[:100], loop[:100])


# Files and commands

def test_complex_columns_are_read(tmp_path):
    frequency, loop = two_pole_loop()
    path = write(tmp_path / "loop.dat", ["frequency", "t", "t"], frequency, loop.real, loop.imag)
    figures = measure.command_margin(str(path), "ota_pm_deg")
    assert figures["ota_pm_deg"] == pytest.approx(analytic_margin()[0], abs=0.3)


@pytest.mark.parametrize("names", [("loop_0.dat", "loop_511.dat"), ("loop_511.dat", "loop_0.dat")])
def test_margin_takes_the_worst_code_in_either_order(tmp_path, names):
    for name, second in zip(names, (2e6, 2e7)):
        frequency, loop = two_pole_loop(second=second)
        write(tmp_path / name, ["frequency", "t", "t"], frequency, loop.real, loop.imag)
    figures = measure.command_margin(str(tmp_path / "loop_*.dat"), "refbuf_pm_deg")
    assert figures["refbuf_pm_deg"] == pytest.approx(analytic_margin(second=2e6)[0], abs=0.3)
    assert figures["refbuf_worst_code"] == int(names[0].split("_")[1].split(".")[0])


def test_margin_with_no_matching_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.command_margin(str(tmp_path / "loop_*.dat"), "refbuf_pm_deg")


def test_dnl_command(tmp_path):
    volts = ideal_dac()
    volts[200:] += 0.25 * (volts[1] - volts[0])
    path = write(tmp_path / "dac.dat", ["code", "vdac"], numpy.arange(512), volts)
    assert measure.command_dnl(str(path))["dnl_worst_step"] == pytest.approx(0.25, abs=0.01)


def test_dnl_command_refuses_codes_out_of_order(tmp_path):
    codes = numpy.arange(512)
    codes[[10, 11]] = codes[[11, 10]]
    path = write(tmp_path / "dac.dat", ["code", "vdac"], codes, ideal_dac())
    with pytest.raises(measure.MeasureError):
        measure.command_dnl(str(path))


def run_cli(*words, folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "measure.py"), *words], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_missing_file_fails(tmp_path):
    done = run_cli("ramp", "absent.dat", folder=tmp_path)
    assert done.returncode != 0 and "=" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ramp.dat").write_text("time ramp rst\n0 0.6 1.2\n1e-9 0.6 x\n2e-9 0.6 0\n")
    done = run_cli("ramp", "ramp.dat", folder=tmp_path)
    assert done.returncode != 0 and "=" not in done.stdout


def test_ramp_command_prints_its_figure(tmp_path):
    time, ramp, reset = ramp_run(bump_mv=1.0)
    write(tmp_path / "ramp.dat", ["time", "v(ramp)", "v(rst)"], time, ramp, reset)
    done = run_cli("ramp", "ramp.dat", folder=tmp_path)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("bumps", [(0.4, 1.0), (1.0, 0.4)])
def test_ramp_command_takes_the_worst_run_in_either_order(tmp_path, bumps):
    for name, bump in zip(("spread", "same"), bumps):
        time, ramp, reset = ramp_run(bump_mv=bump)
        write(tmp_path / f"{name}.dat", ["time", "ramp", "rst"], time, ramp, reset)
    done = run_cli("ramp", "spread.dat", "same.dat", folder=tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["deviation_mv"]) == pytest.approx(1.0, rel=0.02)
    assert float(figures["deviation_spread_mv"]) == pytest.approx(bumps[0], rel=0.02)
    assert float(figures["deviation_same_mv"]) == pytest.approx(bumps[1], rel=0.02)


@pytest.mark.parametrize("bumps", [(0.3, 0.8), (0.8, 0.3)])
def test_ramp_command_takes_the_worse_end_of_the_line_in_either_order(tmp_path, bumps):
    time, near, reset = ramp_run(bump_mv=bumps[0])
    far = ramp_run(bump_mv=bumps[1])[1]
    write(tmp_path / "spread.dat", ["time", "ramp", "far", "rst"], time, near, far, reset)
    done = run_cli("ramp", "spread.dat", folder=tmp_path)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.8, rel=0.02)


def test_ramp_command_without_a_ramp_column_fails(tmp_path):
    time, ramp, reset = ramp_run()
    write(tmp_path / "spread.dat", ["time", "vout", "rst"], time, ramp, reset)
    done = run_cli("ramp", "spread.dat", folder=tmp_path)
    assert done.returncode != 0 and "=" not in done.stdout
