# ------------------------------------------------------------------
# test_model_bench.py  known answers for the model bench's figures
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

LSB = model.LSB


# Ramp fit

def ramp_run(slope=78.125e3, bend2=0.0, bend3=0.0, reset=0.56, step=0.002, delay=60e-9, release=2.0025e-6,
             stop=25e-6):
    """A ramp released halfway between two samples, with logic-level trips of the start and calibration
    comparators."""
    time = numpy.arange(0, stop, 5e-9)
    tau = numpy.clip(time - release, 0, None)
    u = slope * tau
    ramp = numpy.where(time < release, reset, reset + step + u + bend2 * u ** 2 + bend3 * u ** 3)
    rst = numpy.where(time < release, 1.2, 0.0)
    start = numpy.where(time > numpy.interp(0.6, ramp[time >= release], time[time >= release]) + delay, 1.2, 0.0)
    cal = numpy.where(time > numpy.interp(2.2, ramp[time >= release], time[time >= release]) + delay, 1.2, 0.0)
    return time, ramp, rst, start, cal


def test_straight_ramp_gives_its_slope_and_levels():
    found = model.ramp_figures(*ramp_run())
    assert found["slope"] == pytest.approx(78.125e3, rel=1e-6)
    assert found["reset_level"] == pytest.approx(0.56)
    assert found["release_step"] == pytest.approx(0.002, abs=1e-6)
    assert found["bend2"] == pytest.approx(0, abs=1e-6)
    # 1024 counts of 20 ns at 78.125 mV/us are 1.6 V, so 1023 counts are 1.6 V less one LSB.
    assert found["rise_1023"] == pytest.approx(1.6 - LSB, abs=1e-5)
    assert found["cal_half"] == pytest.approx(2048, abs=0.05)


def test_bend_has_its_sign_and_size():
    found = model.ramp_figures(*ramp_run(bend2=-0.005))
    assert found["bend2"] == pytest.approx(-0.005, rel=1e-3)
    found = model.ramp_figures(*ramp_run(bend2=0.005))
    assert found["bend2"] == pytest.approx(0.005, rel=1e-3)


def test_slower_ramp_takes_longer_to_full_scale():
    found = model.ramp_figures(*ramp_run(slope=39.0625e3, stop=47e-6))
    assert found["cal_half"] == pytest.approx(4096, abs=0.05)


def test_ramp_that_never_reaches_vrefh_fails():
    time, ramp, rst, start, cal = ramp_run()
    with pytest.raises(MeasureError):
        model.ramp_figures(time, numpy.minimum(ramp, 2.0), rst, start, cal)


def test_ramp_without_a_release_fails():
    time, ramp, rst, start, cal = ramp_run()
    with pytest.raises(MeasureError):
        model.ramp_figures(time, ramp, numpy.full(time.size, 1.2), start, cal)


# Transitions

def sweep(gain=1.0, offset=0.0):
    inputs = model.VREFL + numpy.arange(-64, 1026 * 32) * LSB / 32
    codes = numpy.clip(numpy.floor((inputs - model.VREFL) / LSB * gain + offset), 0, 1023).astype(int)
    return inputs, codes


def test_ideal_converter_has_no_fullscale_error():
    assert model.fullscale_error_lsb(*sweep()) == pytest.approx(0, abs=1 / 32)


@pytest.mark.parametrize("offset, expected", [(0.5, -0.5), (-1.0, 1.0)])
def test_fullscale_error_has_its_sign(offset, expected):
    assert model.fullscale_error_lsb(*sweep(offset=offset)) == pytest.approx(expected, abs=1 / 32)


def test_gain_error_shows_at_full_scale():
    # A ramp 0.2% too steep in counts reads high: the 1023 transition comes 2 LSB early.
    assert model.fullscale_error_lsb(*sweep(gain=1.002)) == pytest.approx(-2.04, abs=0.05)


def test_unbracketed_transition_gives_its_bound():
    inputs = model.VREFL + model.FULL_SCALE_COLUMNS * LSB
    assert model.fullscale_error_lsb(inputs, [1023] * inputs.size) == pytest.approx(-8)
    assert model.fullscale_error_lsb(inputs, [1000] * inputs.size) == pytest.approx(505 / 32 - 8)


def test_transition_outside_the_inputs_fails():
    inputs, codes = sweep()
    with pytest.raises(MeasureError):
        model.transition(inputs[:1000], codes[:1000], 1023)
    with pytest.raises(MeasureError):
        model.transition(inputs[::-1], codes[::-1], 1023)


def test_ideal_converter_is_linear():
    dnl, inl = model.linearity(*sweep())
    assert abs(dnl) <= 1 / 16 and abs(inl) <= 1 / 16


def converter(moves):
    """Codes of a fine input sweep for transitions at VREFL + k LSB, each moved by {k: LSB share}."""
    inputs = model.VREFL + numpy.arange(-64, 1026 * 32) * LSB / 32
    levels = model.VREFL + (numpy.arange(1, 1024) + numpy.array([moves.get(k, 0.0) for k in range(1, 1024)])) * LSB
    return inputs, numpy.searchsorted(levels, inputs + 1e-12, side="right")


# Moving transition c by s and c + 1 by s / 2 widens code c - 1 by s and narrows the next two by s / 2.
@pytest.mark.parametrize("up, down, expected", [(300, 700, -0.8), (700, 300, -0.8)])
def test_narrow_code_wins_when_larger(up, down, expected):
    moves = {up: 0.6, up + 1: 0.3, down: -0.8, down + 1: -0.4}
    dnl, _ = model.linearity(*converter(moves))
    assert dnl == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("up, down, expected", [(300, 700, 0.8), (700, 300, 0.8)])
def test_wide_code_wins_when_larger(up, down, expected):
    moves = {up: 0.8, up + 1: 0.4, down: -0.6, down + 1: -0.3}
    dnl, _ = model.linearity(*converter(moves))
    assert dnl == pytest.approx(expected, abs=0.05)


def test_bowed_converter_gives_signed_inl():
    # INL is taken on the input side: a converter that reads high mid-scale has its transitions early there.
    inputs, _ = sweep()
    x = (inputs - model.VREFL) / LSB
    bowed = numpy.clip(numpy.floor(x + 2 * x * (1023 - x) / 511.5 ** 2), 0, 1023).astype(int)
    _, inl = model.linearity(inputs, bowed)
    assert inl == pytest.approx(-2, abs=0.1)
    _, inl = model.linearity(inputs, numpy.clip(numpy.floor(x - 2 * x * (1023 - x) / 511.5 ** 2), 0, 1023).astype(int))
    assert inl == pytest.approx(2, abs=0.1)


# Lock and code errors

def test_lock_is_the_first_conversion_that_stays_within_two_lsb():
    assert model.conversions_to_lock([9, 5, 1.9, -1, 0.5]) == 3
    assert model.conversions_to_lock([9, 1, 3, -1, 0.5]) == 4
    assert model.conversions_to_lock([9, 1, 3]) == -1


def test_worst_keeps_its_sign_in_both_orders():
    assert model.worst([1, -3, 2]) == -3
    assert model.worst([-1, 3, -2]) == 3


def test_code_error_against_the_floor_of_the_input():
    assert model.code_error([102, 512, 921]) == 0
    assert model.code_error([103, 512, 919]) == -2
    assert model.code_error([104, 512, 921]) == 2


# Model output

RECORD = "model conversion {n} dac 240 start 27 cal 1024 half 2048 tripped 1 tracking 1 window 1 rejected 0 rise_1023 1.5984"


def test_records_are_read_in_order():
    records = model.model_records("\n".join(RECORD.format(n=n) for n in (1, 2, 3)))
    assert [record["number"] for record in records] == [1, 2, 3]
    assert records[0]["rise_1023"] == pytest.approx(1.5984)


def test_records_out_of_order_fail():
    with pytest.raises(model.ModelError):
        model.model_records("\n".join(RECORD.format(n=n) for n in (1, 3)))


def test_garbled_code_line_fails():
    with pytest.raises(model.ModelError):
        model.model_codes("1 102 512 x\n")


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model.ModelError):
        model.deck("title", None)
