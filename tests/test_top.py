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


def line(number, start=33, cal=1024, tripped=1, tracking=0, codes=(102, 512, 921), rises=(1, 1, 1, 1, 1)):
    return (f"ashslope conversion {number} dac 240 start {start} cal {cal} caltripped {tripped} tracking {tracking} "
            f"codes {' '.join(map(str, codes))} rises {' '.join(map(str, rises))}")


def record(start=33, cal=1024, tripped=True, tracking=True, trips=(1, 1, 1, 1, 1)):
    return {"number": 1, "dac": 240, "start": start, "cal": cal, "tripped": tripped, "tracking": tracking,
            "codes": [102, 512, 921], "trips": list(trips)}


# Log records

def test_trips_are_counted_within_each_conversion():
    text = "\n".join([line(1), line(2, rises=(2, 2, 3, 2, 2)), line(3, rises=(3, 3, 3, 3, 4))])
    trips = [found["trips"] for found in top.conversions(text)]
    assert trips == [[1, 1, 1, 1, 1], [1, 1, 2, 1, 1], [1, 1, 0, 1, 2]]


def test_records_out_of_order_fail():
    with pytest.raises(top.TopError):
        top.conversions("\n".join([line(1), line(3)]))


def test_falling_edge_counts_fail():
    with pytest.raises(top.TopError):
        top.conversions("\n".join([line(1, rises=(2, 1, 1, 1, 1)), line(2, rises=(1, 2, 2, 2, 2))]))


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
    assert top.spurious(record(trips=(1, 2, 1, 1, 1))) == ["column 1 tripped 2 times"]
    assert top.spurious(record(trips=(1, 1, 1, 1, 3))) == ["calibration tripped 3 times"]


# Range case

@pytest.mark.parametrize("codes, read", [((0, 1022, 1023), 3), ((0, 1023, 1023), 3), ((1, 1022, 1023), 2),
                                         ((0, 1021, 1023), 2), ((0, 1022, 1022), 2), ((1023, 0, 0), 0)])
def test_range_columns_read_their_codes(codes, read):
    assert top.columns_read(codes, (1, 1, 1)) == read


def test_range_column_that_tripped_twice_is_not_read():
    assert top.columns_read((0, 1022, 1023), (1, 2, 1)) == 2
    assert top.columns_read((0, 1022, 1023), (1, 1, 0)) == 2


def test_range_inputs_give_their_expected_codes():
    assert [top.ideal_code(volts) for volts in top.RANGE_INPUTS] == [0, 1022, 1023]
    assert [top.ideal_code(volts) for volts in top.INPUTS] == [102, 512, 921]


def test_unknown_input_case_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_INPUTS="7", SIGNOFF_HEADER="none", SIGNOFF_NETLIST="none",
                       SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "bench/top.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "no input case" in done.stderr
