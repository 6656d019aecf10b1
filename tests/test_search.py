"""Band search mirror tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel.search import (ACCEPT, TraceError, check_trace, expected_count, pick_band,  # noqa: E402
                          read_trace, search_margin)


def table(values):
    return lambda band: values[band]


def ring(band):
    return 1.95e9 * 1.16 ** band


# expected count

def test_expected_count_on_target():
    assert expected_count(3.2e9, 8) == pytest.approx(32.0)
    assert expected_count(2.0e9, 5) == pytest.approx(32.0)


def test_expected_count_scales_with_ring_and_ratio():
    assert expected_count(3.2e9, 5) == pytest.approx(51.2)
    assert expected_count(2.0e9, 8) == pytest.approx(20.0)


# picks with a known answer

def test_pick_slowest_band_for_n5():
    band, seen, cal_fail = pick_band(lambda b: expected_count(ring(b), 5))
    assert (band, cal_fail) == (0, False)
    assert [b for b, _ in seen] == [4, 2, 1, 0]


def test_pick_nearer_band_for_n8():
    band, seen, cal_fail = pick_band(lambda b: expected_count(ring(b), 8))
    assert (band, cal_fail) == (3, False)
    assert [b for b, _ in seen] == [4, 2, 3]


def test_pick_exact_count_counts_no_neighbour():
    band, seen, cal_fail = pick_band(table([20, 23, 26, 29, 32, 36, 40, 45]))
    assert (band, cal_fail) == (4, False)
    assert [b for b, _ in seen] == [4, 6, 5]


def test_pick_rejects_a_band_one_count_fast():
    assert pick_band(table([26, 29, 32, 33, 36, 40, 44, 48]))[0] == 2
    assert pick_band(table([26, 29, 31, 33, 36, 40, 44, 48]))[0] == 2
    assert pick_band(table([26, 29, 30, 32, 36, 40, 44, 48]))[0] == 3


# neighbour choice in both orders

def test_neighbour_nearer_below():
    counts = [10, 14, 18, 31, 34, 40, 44, 48]
    assert pick_band(table(counts))[0] == 3


def test_neighbour_nearer_above():
    counts = [10, 14, 18, 29, 33, 40, 44, 48]
    assert pick_band(table(counts))[0] == 4


def test_neighbour_tie_takes_slower_band():
    counts = [10, 14, 18, 30, 34, 40, 44, 48]
    assert pick_band(table(counts))[0] == 3


def test_neighbour_of_band_zero():
    assert pick_band(table([31, 34, 40, 44, 48, 52, 56, 60]))[0] == 0
    assert pick_band(table([29, 33, 40, 44, 48, 52, 56, 60]))[0] == 1


# calibration failure only at the rails

@pytest.mark.parametrize("value, fails", [(28, True), (29, False)])
def test_fastest_band_short(value, fails):
    band, _, cal_fail = pick_band(table([value - 7 + b for b in range(8)]))
    assert (band, cal_fail) == (7, fails)


@pytest.mark.parametrize("value, fails", [(36, True), (35, False)])
def test_slowest_band_long(value, fails):
    band, seen, cal_fail = pick_band(table([value + b for b in range(8)]))
    assert (band, cal_fail) == (0, fails)
    assert seen[-1] == (0, value)


def test_numpy_counts():
    counts = np.array([10, 14, 18, 31, 34, 40, 44, 48])
    assert pick_band(lambda b: counts[b])[0] == 3
    assert search_margin(lambda b: counts[b], 3) == 2


def test_gap_in_the_middle_is_no_failure():
    band, _, cal_fail = pick_band(table([10, 14, 18, 26, 38, 40, 44, 48]))
    assert (band, cal_fail) == (3, False)


# margin

def test_search_margin():
    counts = table([10, 14, 18, 30.5, 34, 40, 44, 48])
    assert search_margin(counts, 3) == pytest.approx(ACCEPT - 1.5)
    assert search_margin(counts, 4) == pytest.approx(ACCEPT - 2)
    assert search_margin(counts, 0) == pytest.approx(ACCEPT - 22)


# bad input

def test_missing_count_fails():
    with pytest.raises(KeyError):
        pick_band(lambda b: {4: 40, 2: 30}[b])


@pytest.mark.parametrize("bad", [None, "31", math.nan, -1, True])
def test_garbled_count_fails(bad):
    with pytest.raises(ValueError):
        pick_band(lambda b: bad)
    with pytest.raises(ValueError):
        search_margin(lambda b: bad, 3)


# logic bench traces

CASES = ROOT / "tests" / "cases"


def trace(name):
    return read_trace((CASES / name).read_text())


def test_trace_of_a_good_run():
    searches = trace("logic_trace.txt")
    assert [(s["ratio"], s["band"], s["cal_fail"]) for s in searches] == [(0, 0, False), (3, 3, False)]
    assert searches[0]["counts"][-1] == (0, 31, pytest.approx(31.2))
    assert check_trace(searches) == []


def test_trace_faster_band_on_a_tie():
    problems = check_trace(trace("logic_trace_tie.txt"))
    assert len(problems) == 1 and "rule gives band 3" in problems[0]


def test_trace_missed_rail_failure():
    problems = check_trace(trace("logic_trace_rail.txt"))
    assert len(problems) == 1 and "cal_fail 1" in problems[0]


def test_trace_half_count():
    problems = check_trace(trace("logic_trace_half.txt"))
    assert len(problems) == 3 and all("the model gives" in problem for problem in problems)


def test_trace_skipped_band():
    problems = check_trace(trace("logic_trace_skipped.txt"))
    assert problems == ["ratio 0: the logic did not count band 0"]


@pytest.mark.parametrize("name", ["logic_trace_garbled.txt", "logic_trace_orphan.txt"])
def test_trace_garbled_fails(name):
    with pytest.raises(TraceError):
        trace(name)


def test_trace_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        trace("logic_trace_missing.txt")
