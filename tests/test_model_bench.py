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


def test_ramp_below_vrefh_rises_over_1023_counts():
    time, ramp, rst, start, _ = ramp_run(slope=76e3)
    found = model.ramp_rise(time, ramp, rst, start)
    assert found["counts"] == 1023
    assert found["rise"] == pytest.approx(76e3 * 1023 * 20e-9, abs=1e-5)


def test_steep_ramp_rises_up_to_vrefh():
    # The start trip comes 60 ns after the crossing of VREFL, and VREFH 1.6 V / 120 V/ms after that crossing.
    time, ramp, rst, start, _ = ramp_run(slope=120e3)
    found = model.ramp_rise(time, ramp, rst, start)
    assert found["counts"] == pytest.approx((1.6 / 120e3 - 60e-9) / 20e-9, abs=0.2)
    assert found["rise"] == pytest.approx(found["counts"] * 20e-9 * 120e3, abs=1e-5)


def test_mean_slope_of_a_bent_ramp():
    found = model.ramp_figures(*ramp_run(bend2=-0.005))
    assert found["slope"] == pytest.approx(78.125e3, rel=1e-4)
    # The ramp starts at 0.562 V and reaches a level V where u - 0.005 u^2 = V - 0.562.
    u_low, u_high = ((1 - math.sqrt(1 - 0.02 * (level - 0.562))) / 0.01 for level in (0.6, 2.2))
    assert found["mean_slope"] == pytest.approx(1.6 / (u_high - u_low) * 78.125e3, rel=1e-5)


# Block steps

VOLTS = (0.36, 0.48, 0.60)


def gain_log(k_mirror=0.1, r_v=47e3, offset=2e-3):
    lines = [f"rnode[{k}] = {volts:.10e}" for k, volts in enumerate(VOLTS)]
    lines += [f"ramp_current[{k}] = {k_mirror * (volts - offset) / r_v:.10e}" for k, volts in enumerate(VOLTS)]
    lines.append(f"rv_current = {0.48 / r_v:.10e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def spice(monkeypatch, tmp_path):
    """Stands in for ngspice: each deck gets the log set for it, and its side files are written by a hook."""
    logs, hooks = {}, {}

    def fake(folder, name, text):
        if name not in logs:
            raise model.ModelError(f"no log for {name}")
        hooks.get(name, lambda folder: None)(folder)
        return logs[name]

    monkeypatch.setattr(model, "deck", lambda *words, **options: "")
    monkeypatch.setattr(model, "ngspice", fake)
    return logs, hooks, tmp_path


@pytest.mark.parametrize("k_mirror", [0.1, 0.2])
def test_gain_gives_the_mirror_gain_resistor_and_offset(spice, k_mirror):
    logs, _, folder = spice
    logs["gain"] = gain_log(k_mirror=k_mirror, r_v=47e3, offset=2e-3)
    found = model.gain(folder)
    assert found["k_mirror"] == pytest.approx(k_mirror, rel=1e-6)
    assert found["r_v"] == pytest.approx(47e3, rel=1e-6)
    assert found["vtoi_offset"] == pytest.approx(2e-3, abs=1e-8)
    assert found["vres_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("broken", ["rv_current", "ramp_current[1]", "rnode[2]"])
def test_gain_with_a_value_missing_fails(spice, broken):
    logs, _, folder = spice
    logs["gain"] = "\n".join(line for line in gain_log().splitlines() if not line.startswith(broken))
    with pytest.raises(model.ModelError):
        model.gain(folder)


@pytest.mark.parametrize("garbled", ["********", "nan", "1.0e-0x"])
def test_gain_with_a_garbled_value_fails(spice, garbled):
    logs, _, folder = spice
    logs["gain"] = gain_log().replace(f"rv_current = {0.48 / 47e3:.10e}", f"rv_current = {garbled}")
    with pytest.raises(model.ModelError):
        model.gain(folder)


def test_dynamic_delay_takes_off_the_trip_levels_share():
    # 1.5625 mV at 78.125 mV/us takes 20 ns.
    assert model.dynamic_delay(1.5625, 60.0) == pytest.approx(40.0, abs=1e-9)
    assert model.dynamic_delay(-1.5625, 60.0) == pytest.approx(80.0, abs=1e-9)


def comparator_log(trips=(1.5625, 1.25, 0.78125), delays=(62.0, 55.0, 47.0)):
    lines = [f"trip_mv_{level} = {trip}" for level, trip in zip(model.LEVELS, trips)]
    lines += [f"delay_ns_{level} = {delay}" for level, delay in zip(model.LEVELS, delays)]
    return "\n".join(lines) + "\n"


def test_comparator_gives_trip_levels_and_dynamic_delays(spice):
    logs, _, folder = spice
    logs["comparator"] = comparator_log()
    trips, delays = model.comparator(folder)
    assert trips == pytest.approx([1.5625, 1.25, 0.78125])
    assert delays == pytest.approx([42.0, 39.0, 37.0], abs=1e-9)


def test_comparator_with_a_delay_missing_fails(spice):
    logs, _, folder = spice
    logs["comparator"] = comparator_log().replace("delay_ns_2p2", "delay_2p2")
    with pytest.raises(model.ModelError):
        model.comparator(folder)


def cint_ramps(capacitance=12.8e-12, mirror=1.0e-6, slopes=None):
    """Writes the two runs of the C_INT deck: reset released at 1 us, then a straight ramp from 0.56 V."""
    def write(folder):
        for index, (amps, stop) in enumerate(model.CINT_CURRENTS):
            slope = slopes[index] if slopes else (mirror + amps) / capacitance
            time = numpy.arange(0, stop, 10e-9)
            ramp = 0.56 + slope * numpy.clip(time - 1e-6, 0, None)
            rst = numpy.where(time < 1e-6, 1.2, 0.0)
            rows = "\n".join(f"{a:.9e} {b:.9e} {c:.3f}" for a, b, c in zip(time, ramp, rst))
            (folder / f"cint_{index}.dat").write_text(f"time ramp rst\n{rows}\n")
    return write


@pytest.mark.parametrize("capacitance", [6.4e-12, 12.8e-12])
def test_capacitance_from_the_step_in_slope(spice, capacitance):
    logs, hooks, folder = spice
    logs["cint"], hooks["cint"] = "", cint_ramps(capacitance=capacitance, mirror=1.3e-6)
    assert model.integrator_capacitance(folder) == pytest.approx(capacitance, rel=1e-4)


def test_capacitance_fails_when_the_ramp_does_not_steepen(spice):
    logs, hooks, folder = spice
    logs["cint"], hooks["cint"] = "", cint_ramps(slopes=(80e3, 80e3))
    with pytest.raises(model.ModelError):
        model.integrator_capacitance(folder)


def test_capacitance_fails_without_its_tables(spice):
    logs, _, folder = spice
    logs["cint"] = ""
    with pytest.raises(MeasureError):
        model.integrator_capacitance(folder)


# Capacitance in the netlist

KIT_CORNERS = """* corners
.LIB cap_typ
.param cap_carea = 1.5E-15
.include caps.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include caps.lib
.ENDL cap_wcs
"""
KIT_MODELS = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
CORE = """* ramp_core, extracted
.subckt ramp_core VDD VSS VDAC VFB VRES VINN VSUM RAMP VREFL IBVTOI IBMIR IBOTA
X1 VSUM RAMP cap_cmim l=10u w=10u
X2 RAMP VSUM cap_cmim l=10u
+ w=10u
X3 VRES VSS cap_cmim l=10u w=10u
Cw1 RAMP VSUM 3e-14
Cw2 RAMP VSS 1e-12
Cw3 VINN RAMP 2e-15
.ends ramp_core
"""


def kit(folder, corner="cap_typ", temp=27, core=CORE):
    (folder / "cornerCAP.lib").write_text(KIT_CORNERS)
    (folder / "caps.lib").write_text(KIT_MODELS)
    (folder / "header.spice").write_text(f"* corner\n.lib {folder / 'cornerCAP.lib'} {corner}\n.temp {temp}\n")
    (folder / "cells.spice").write_text(core)
    return folder / "cells.spice", folder / "header.spice"


# Each MIM of 10 x 10 um is 150 fF of area and 1.6 fF of sidewall.
@pytest.mark.parametrize("corner, temp, expected", [
    ("cap_typ", 27, 2 * 151.6e-15 + 30e-15),
    ("cap_wcs", 27, 2 * 166.6e-15 + 30e-15),
    ("cap_typ", 127, 2 * 151.6e-15 * (1 + 3.6e-4 + 2e-5) + 30e-15),
])
def test_netlist_capacitance_between_vsum_and_ramp(tmp_path, corner, temp, expected):
    assert model.netlist_capacitance(*kit(tmp_path, corner, temp)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("core", [
    CORE.replace("ramp_core", "other_core"),
    CORE.replace(".ends ramp_core\n", ""),
    CORE.replace("X1 VSUM RAMP", "X1 VSUM VSS").replace("X2 RAMP VSUM", "X2 RAMP VSS"),
    CORE.replace("l=10u w=10u", "l=ten w=10u"),
    CORE.replace("Cw1 RAMP VSUM 3e-14", "Cw1 RAMP VSUM"),
])
def test_unreadable_netlist_fails(tmp_path, core):
    with pytest.raises(model.ModelError):
        model.netlist_capacitance(*kit(tmp_path, core=core))


def test_unknown_capacitor_corner_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.netlist_capacitance(*kit(tmp_path, corner="cap_bcs"))


# Parameter file

KNOWN = {"reset_level": 0.558, "release_step": -3e-4, "bend2": -2.8e-3, "bend3": 1.0e-3, "slope": 78.46e3,
         "mean_slope": 78.30e3}
CURRENT = {"k_mirror": 0.1, "r_v": 47e3, "vtoi_offset": -1.8e-4}


def entries(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        found.setdefault(words[0], []).append(words[1:])
    return found


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_parameter_file_holds_the_given_capacitance(tmp_path, scale):
    table = numpy.linspace(0.36, 0.6, 512)
    ramp = dict(KNOWN, slope=KNOWN["slope"] * scale, mean_slope=KNOWN["mean_slope"] * scale)
    model.parameters(tmp_path / "model.params", table, CURRENT, ([1.26, 1.25, 1.17], [44.0, 39.0, 33.0]), ramp,
                     12.84e-12)
    found = entries(tmp_path / "model.params")
    assert float(found["c_int"][0][0]) == pytest.approx(12.84e-12, rel=1e-8)
    assert float(found["k_mirror"][0][0]) == pytest.approx(0.1, rel=1e-8)
    assert float(found["r_v"][0][0]) == pytest.approx(47e3, rel=1e-8)
    assert float(found["vtoi_offset"][0][0]) == pytest.approx(-1.8e-4, rel=1e-8)
    assert float(found["bend2"][0][0]) == pytest.approx(-2.8e-3, rel=1e-8)
    assert [int(code) for code, _ in found["vdac"]] == list(range(512))
    assert float(found["vdac"][240][1]) == pytest.approx(table[240], abs=1e-9)
    assert [words[0] for words in found["comparator"]] == ["start", "cal", "column"]
    assert [float(word) for word in found["comparator"][2][1:]] == pytest.approx([1.26, 1.25, 1.17, 44, 39, 33])


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_model_capacitance_takes_only_the_ramps_shape(scale):
    ramp = dict(KNOWN, slope=KNOWN["slope"] * scale, mean_slope=KNOWN["mean_slope"] * scale)
    assert model.model_capacitance(12.84e-12, ramp) == pytest.approx(12.84e-12 * 78.30 / 78.46, rel=1e-9)


def test_model_capacitance_of_a_falling_ramp_fails():
    with pytest.raises(model.ModelError):
        model.model_capacitance(12.84e-12, dict(KNOWN, slope=-1.0))


# Held code

def test_held_rise_scales_the_period(monkeypatch, tmp_path):
    params = tmp_path / "model.params"
    params.write_text("period_ns     20\nvrefl         0.6\n")
    seen = {}

    def fake_run(binary, folder, path, name, words, delay_ns, start_code):
        seen["period"] = path.read_text().splitlines()[0].split()[1]
        seen["code"] = start_code
        return [{"dac": start_code, "rise_1023": 1.6}]

    monkeypatch.setattr(model, "model_run", fake_run)
    assert model.held_rise(None, tmp_path, params, 511, 804.5, "held") == 1.6
    assert float(seen["period"]) == pytest.approx(20 * 804.5 / 1023, rel=1e-9)
    assert seen["code"] == 511
    assert params.read_text().startswith("period_ns     20\n")


def test_held_record_must_run_at_its_code():
    with pytest.raises(model.ModelError):
        model.held_record([{"dac": 256, "rise_1023": 1.6}], 0, "start_0")
    with pytest.raises(model.ModelError):
        model.held_record([{"dac": 0, "rise_1023": float("nan")}], 0, "start_0")
    assert model.held_record([{"dac": 0, "rise_1023": 1.2}], 0, "start_0")["rise_1023"] == 1.2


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


def test_lock_codes_over_the_phases():
    def run(code):
        return [{"dac": 256}, {"dac": code}], None, None

    runs = [run(236), run(237), run(237), run(236), run(238)]
    held = model.lock_codes(runs)
    assert list(held) == [236, 237, 238]
    assert held[237] is runs[1][0]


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
