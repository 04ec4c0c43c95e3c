# ------------------------------------------------------------------
# test_top.py  known answers for the whole-circuit figures
# ------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import top  # noqa: E402


CODES = (102, 512, 921, 0, 1022, 1023)


def line(number, start=33, cal=1024, tripped=1, tracking=0, codes=CODES, rises=(1,) * 8):
    return (f"ashslope conversion {number} dac 240 start {start} cal {cal} half {2 * cal} caltripped {tripped} "
            f"tracking {tracking} codes {' '.join(map(str, codes))} rises {' '.join(map(str, rises))}")


def record(start=33, cal=1024, tripped=True, tracking=True, trips=(1,) * 8, half=None):
    return {"number": 1, "dac": 240, "start": start, "cal": cal, "half": 2 * cal if half is None else half,
            "tripped": tripped, "tracking": tracking, "codes": list(CODES), "trips": list(trips)}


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
    assert top.next_code(240, steep, None) < 240 < top.next_code(240, shallow, None)


def test_code_step_is_about_one_count():
    # A share of 0.7875 at code 240 moves by 0.4 / 512 a code, so 1% of count is about 10 codes.
    assert top.next_code(240, record(half=2049 * 0.99, tripped=True), None) == 230
    assert top.next_code(240, record(half=2049, tripped=True), None) == 240
    assert top.next_code(240, record(half=2048, tripped=True), None) == 240


def test_untripped_search_uses_the_slope():
    ideal = 1.6 / (1024.5 * top.PERIOD)
    assert top.next_code(240, record(cal=-36, tripped=False), ideal) == 240
    assert top.next_code(240, record(cal=-36, tripped=False), ideal * 0.9) > 300


def test_untripped_search_without_a_ramp_fails():
    with pytest.raises(top.TopError):
        top.next_code(240, record(cal=-36, tripped=False), 0.0)


@pytest.mark.parametrize("half, tripped, inside", [(2048, True, True), (2050, True, True), (2047, True, False),
                                                   (2051, True, False), (2049, False, False)])
def test_window(half, tripped, inside):
    assert top.in_window(record(half=half, tripped=tripped)) is inside


def test_missing_models_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_HEADER", None)
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(ROOT / "bench/top.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
