# ------------------------------------------------------------------
# test_top.py  known answers for the whole-circuit figures
# ------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import top  # noqa: E402


CODES = (102, 512, 921, 0, 1022, 1023)


def line(number, start=33, cal=1024, tripped=1, tracking=0, codes=CODES, rises=(1,) * 8, rejected=0):
    return (f"ashslope conversion {number} dac 240 start {start} cal {cal} half {2 * cal} caltripped {tripped} "
            f"tracking {tracking} rejected {rejected} codes {' '.join(map(str, codes))} "
            f"rises {' '.join(map(str, rises))}")


def record(start=33, cal=1024, tripped=True, tracking=True, trips=(1,) * 8, half=None, rejected_now=0):
    return {"number": 1, "dac": 240, "start": start, "cal": cal, "half": 2 * cal if half is None else half,
            "tripped": tripped, "tracking": tracking, "codes": list(CODES), "trips": list(trips),
            "rejected_now": rejected_now}


# Log records

def test_trips_are_counted_within_each_conversion():
    text = "\n".join([line(1), line(2, rises=(2, 2, 3, 2, 2, 2, 2, 2)), line(3, rises=(3, 3, 3, 3, 3, 3, 3, 4))])
    trips = [found["trips"] for found in top.conversions(text)]
    assert trips == [[1] * 8, [1, 1, 2, 1, 1, 1, 1, 1], [1, 1, 0, 1, 1, 1, 1, 2]]


def test_records_out_of_order_fail():
    with pytest.raises(top.TopError):
        top.conversions("\n".join([line(1), line(3)]))


def test_falling_edge_counts_fail():
    with pytest.raises(top.TopError):
        top.conversions("\n".join([line(1, rises=(2,) + (1,) * 7), line(2, rises=(1,) + (2,) * 7)]))


def test_rejections_are_counted_within_each_conversion():
    text = "\n".join([line(1), line(2, rises=(2,) * 8, rejected=1), line(3, rises=(3,) * 8, rejected=1)])
    assert [found["rejected_now"] for found in top.conversions(text)] == [0, 1, 0]


def test_falling_rejection_count_fails():
    with pytest.raises(top.TopError):
        top.conversions("\n".join([line(1, rejected=2), line(2, rises=(2,) * 8, rejected=1)]))


def test_garbled_line_gives_no_record():
    assert top.conversions(line(1).replace(" rises", "")) == []


# Spurious records

def test_calibrated_record_is_clean():
    assert top.spurious(record()) == []


def test_search_record_without_a_calibration_trip_is_clean():
    assert top.spurious(record(cal=-36, tripped=False, tracking=False)) == []


def test_calibration_latched_with_the_start_comparator():
    assert top.spurious(record(cal=0)) == ["c_cal 0"]
    assert top.spurious(record(cal=0, tracking=False)) == ["c_cal 0"]


@pytest.mark.parametrize("cal", [990, 1060])
def test_calibration_far_off_while_tracking(cal):
    assert top.spurious(record(cal=cal)) == [f"c_cal {cal} while tracking"]
    assert top.spurious(record(cal=cal, tracking=False)) == []


def test_untripped_calibration_while_tracking():
    assert top.spurious(record(cal=-33, tripped=False)) == ["c_cal none while tracking"]


@pytest.mark.parametrize("start", [0, 3, 1104])
def test_impossible_start_counts(start):
    assert top.spurious(record(start=start)) == [f"c_start {start}"]


def test_rejected_record_is_spurious():
    assert top.spurious(record(rejected_now=1)) == ["the logic rejected the calibration record"]


def test_double_trips_name_their_comparator():
    assert top.spurious(record(trips=(1, 2, 1, 1, 1, 1, 1, 1))) == ["column 1 tripped 2 times"]
    assert top.spurious(record(trips=(1, 1, 1, 1, 2, 1, 1, 1))) == ["column 4 tripped 2 times"]
    assert top.spurious(record(trips=(1, 1, 1, 1, 1, 1, 1, 3))) == ["calibration tripped 3 times"]


# Range columns

@pytest.mark.parametrize("codes, read", [((0, 1022, 1023), 3), ((0, 1023, 1023), 3), ((1, 1022, 1023), 2),
                                         ((0, 1021, 1023), 2), ((0, 1022, 1022), 2), ((1023, 0, 0), 0)])
def test_range_columns_read_their_codes(codes, read):
    assert top.columns_read(codes, (1, 1, 1)) == read


def test_range_column_that_tripped_twice_or_never_is_not_read():
    assert top.columns_read((0, 1022, 1023), (1, 2, 1)) == 2
    assert top.columns_read((0, 1022, 1023), (1, 1, 0)) == 2


def test_inputs_give_their_expected_codes():
    assert [{top.ideal_code(volts)} for volts in top.INPUTS] == [{102}, {512}, {921}, {0}, {1022}, {1023}]
    assert all(top.ideal_code(volts) in allowed for volts, allowed in zip(top.INPUTS, top.EXPECTED))


# Code search

def test_steep_ramp_lowers_the_code():
    steep = record(cal=1013, tripped=True)
    shallow = record(cal=1034, tripped=True)
    assert top.lock_estimate(240, steep, None) < 240 < top.lock_estimate(240, shallow, None)


def test_estimate_is_the_smallest_code_at_the_window_top():
    # A share of 0.7875 at code 240 moves by 0.4 / 512 a code, so 1% of count is about 10 codes.
    assert top.lock_estimate(240, record(half=2049 * 0.99, tripped=True), None) == 230
    assert top.lock_estimate(240, record(half=2049, tripped=True), None) == 240
    assert top.lock_estimate(240, record(half=2050, tripped=True), None) == 241
    assert top.lock_estimate(240, record(half=2046, tripped=True), None) == 239


def test_untripped_search_uses_the_slope():
    ideal = 1.6 / (1024.5 * top.PERIOD)
    assert top.lock_estimate(240, record(cal=-36, tripped=False), ideal) == 240
    assert top.lock_estimate(240, record(cal=-36, tripped=False), ideal * 0.9) > 300


def test_untripped_search_without_a_ramp_fails():
    with pytest.raises(top.TopError):
        top.lock_estimate(240, record(cal=-36, tripped=False), 0.0)


@pytest.mark.parametrize("half, tripped, inside", [(2047, True, True), (2049, True, True), (2046, True, False),
                                                   (2050, True, False), (2048, False, False)])
def test_window(half, tripped, inside):
    assert top.in_window(record(half=half, tripped=tripped)) is inside


@pytest.mark.parametrize("half, tripped, above", [(2050, True, True), (2049, True, False), (2040, True, False),
                                                  (2040, False, True)])
def test_above_window(half, tripped, above):
    assert top.above_window(record(half=half, tripped=tripped)) is above


def test_straddle_needs_both_sides():
    assert top.straddles(record(half=2050), record(half=2046))
    assert not top.straddles(record(half=2050), record(half=2047))
    assert not top.straddles(record(half=2049), record(half=2046))


def searched(monkeypatch, counts, start=240):
    """Runs the held search against a table of half counts by code, and returns the lock code and the codes run."""
    tried = []

    # A calibration count above about 1070 counts comes after the captures close, and the slope of the last
    # conversion's ramp then stands in.
    def fake_run(folder, count, supplies, codes, name):
        tried.append(codes)
        halves = [counts(code) for code in codes[2 - count:]]
        records = [record(half=half, tripped=half < 2140) for half in halves]
        slope = 1.6 / (halves[-1] / 2 * top.PERIOD)
        return f"slope_v_per_s = {slope}\n", records, 1

    # The generator's ramp alone is not cut off by the captures' close, so its calibration always trips.
    def fake_ramp(folder):
        half = counts(top.SEARCH_START)
        return record(half=half, tripped=True), 1.6 / (half / 2 * top.PERIOD)

    monkeypatch.setattr(top, "run", fake_run)
    monkeypatch.setattr(top, "ramp_estimate", fake_ramp)
    monkeypatch.setattr(top, "SEARCH_START", start)
    runs, code = top.search(None, (3.3, 1.2))
    return code, tried


def share(code):
    return 0.6 + 0.4 * code / 512


@pytest.mark.parametrize("lock", [0, 37, 234, 436, 511])
def test_search_finds_the_smallest_code_at_the_window_top(monkeypatch, lock):
    # The count falls as the current share rises, with the lock code's count at 2048.6.
    code, tried = searched(monkeypatch, lambda code: round(2048.6 * share(lock) / share(code)))
    assert code == lock
    assert tried[-1] == (max(lock - 1, 0), lock)
    assert len(tried) <= 2


def test_search_with_a_poor_first_estimate(monkeypatch):
    # A DAC whose span is 30% off its nominal law sends the first estimate far off and still ends on the lock code.
    def counts(code):
        return round(2048.6 * (0.6 + 0.52 * 250 / 512) / (0.6 + 0.52 * code / 512))
    code, tried = searched(monkeypatch, counts)
    assert code == 250


def test_search_ends_at_a_straddle_on_the_upper_code(monkeypatch):
    # A DAC step of 1.7 counts at code 100 jumps the window: 2050 at code 99, 2046 at code 100.
    def counts(code):
        return round(2046.4 * share(100) / share(code) + (1.4 if code < 100 else 0))
    code, tried = searched(monkeypatch, counts)
    assert (code, counts(99), counts(100)) == (100, 2050, 2046)


def test_search_that_never_settles_fails(monkeypatch):
    # Counts that follow the run and not the code: each two-conversion run's first conversion lies below the
    # window's top and its second above.
    conversions = []

    def counts(code):
        conversions.append(code)
        return 2052 if len(conversions) % 2 else 2046
    with pytest.raises(top.TopError):
        searched(monkeypatch, counts)


def test_missing_models_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_HEADER", None)
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(ROOT / "bench/top.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


# Full-scale error from the last ramp

def edges(counts=1024, phase=0.25, delay=60e-9):
    """A ramp of the given full scale in counts whose start trip reaches the logic phase counts before a clock
    edge, with both spare comparators tripping a delay after their crossings, on edges of 4 ns."""
    vddl, edge = 1.2, top.FIRST_EDGE + 40 * top.PERIOD
    start_trip = edge - phase * top.PERIOD - top.BRIDGE_DELAY
    crossing = start_trip - delay
    slope = 1.6 / (counts * top.PERIOD)
    time = numpy.arange(0.0, 23e-6, 2e-9)
    ramp = top.VREFL + slope * (time - crossing)
    vrefh = numpy.full(time.size, top.VREFH)
    start = vddl * numpy.clip((time - start_trip) / 4e-9 + 0.5, 0, 1)
    cal = vddl * numpy.clip((time - crossing - 1.6 / slope - delay) / 4e-9 + 0.5, 0, 1)
    return time, ramp, vrefh, start, cal, vddl


@pytest.mark.parametrize("phase, expected", [(0.25, -0.75), (0.9, -0.1), (0.5, -0.5)])
def test_fullscale_of_an_ideal_ramp_follows_the_clock_phase(phase, expected):
    assert top.fullscale_error(*edges(phase=phase)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("counts, expected", [(1025, -1.748), (1023, 0.249)])
def test_fullscale_follows_the_ramps_counts(counts, expected):
    # (1022 + phase) counts of a ramp of N counts span (1022 + phase) 1024 / N LSB.
    assert top.fullscale_error(*edges(counts=counts)) == pytest.approx(expected, abs=0.01)


def test_fullscale_without_a_calibration_trip_fails():
    time, ramp, vrefh, start, cal, vddl = edges()
    with pytest.raises(top.TopError):
        top.fullscale_error(time, ramp, vrefh, start, numpy.zeros(time.size), vddl)
