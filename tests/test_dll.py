"""Strobe DLL measure tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import dll  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 1 / 3.2e9
VDL = 0.5
VDD = 0.7
EDGE = 20 * PS
STEP = 0.5 * PS
CYCLES = 16
FIRST = 100 * PS


def grid(cycles=CYCLES):
    return np.arange(0, cycles * PERIOD + FIRST, STEP)


def wave(time, rises, falls, high=VDL):
    """Trapezoids of EDGE-wide ramps centred on the given rising and falling times."""
    points, levels = [], []
    for rise, fall in zip(rises, falls):
        points += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0, high, high, 0]
    return np.interp(time, points, levels)


def line(time, rise_delays, fall_delays, duty=0.5):
    """Taps t0 to tN of a line with the given cell delays, clocked at PERIOD."""
    rises = FIRST + PERIOD * np.arange(CYCLES)
    falls = rises + duty * PERIOD
    taps = [wave(time, rises, falls)]
    for rise_delay, fall_delay in zip(rise_delays, fall_delays):
        rises, falls = rises + rise_delay, falls + fall_delay
        taps.append(wave(time, rises, falls))
    return taps


def outputs(time, rise_shift, fall_shift, duty=0.45):
    """clk_dq and dqs, with dqs a quarter period late plus the shift of each edge kind."""
    rises = FIRST + PERIOD * np.arange(CYCLES)
    falls = rises + duty * PERIOD
    clk_dq = wave(time, rises, falls, VDD)
    dqs = wave(time, rises + PERIOD / 4 + rise_shift, falls + PERIOD / 4 + fall_shift, VDD)
    return clk_dq, dqs


RISE = [70 * PS, 80 * PS, 75 * PS, 87.5 * PS]
FALL = [78 * PS, 76 * PS, 82 * PS, 76.5 * PS]
START, STOP = 1.03 * NS, 4.4 * NS


# Cell delays

def test_unequal_cells_with_unequal_rise_and_fall():
    time = grid()
    delays = dll.cell_delays(time, line(time, RISE, FALL), VDL / 2, START, STOP)
    print(f"rise {[round(d / PS, 3) for d in delays['rise']]} ps, fall {[round(d / PS, 3) for d in delays['fall']]} ps")
    assert delays["rise"] == pytest.approx(RISE, abs=0.01 * PS)
    assert delays["fall"] == pytest.approx(FALL, abs=0.01 * PS)


@pytest.mark.parametrize("offset", np.arange(8) / 8)
def test_any_window_start_measures_every_cell(offset):
    # A line at one period has one cell straddling every possible start
    time = grid()
    start = FIRST + 3 * PERIOD + offset * PERIOD
    delays = dll.cell_delays(time, line(time, RISE, FALL), VDL / 2, start, start + 8 * PERIOD)
    assert delays["rise"] == pytest.approx(RISE, abs=0.01 * PS)
    assert delays["fall"] == pytest.approx(FALL, abs=0.01 * PS)


def test_two_taps_give_one_cell():
    time = grid()
    taps = line(time, RISE[:1], FALL[:1])
    assert dll.cell_delays(time, taps, VDL / 2, START, STOP) == {
        "rise": [pytest.approx(70 * PS, abs=0.01 * PS)], "fall": [pytest.approx(78 * PS, abs=0.01 * PS)]}


def test_line_at_one_period():
    time = grid()
    delays = dll.cell_delays(time, line(time, RISE, FALL), VDL / 2, START, STOP)
    total = dll.line_delay(delays)
    print(f"line delay rise {total['rise'] / PS:.3f} ps, fall {total['fall'] / PS:.3f} ps")
    assert total["rise"] == pytest.approx(PERIOD, abs=0.05 * PS)
    assert total["fall"] == pytest.approx(PERIOD, abs=0.05 * PS)


def test_line_at_two_periods():
    time = grid()
    rise = [150 * PS, 160 * PS, 155 * PS, 2 * PERIOD - 465 * PS]
    fall = [156.25 * PS] * 4
    taps = line(time, rise, fall)
    delays = dll.cell_delays(time, taps, VDL / 2, START, STOP)
    total = dll.line_delay(delays)
    print(f"line delay rise {total['rise'] / PS:.3f} ps, fall {total['fall'] / PS:.3f} ps")
    assert total["rise"] == pytest.approx(2 * PERIOD, abs=0.05 * PS)
    assert total["fall"] == pytest.approx(2 * PERIOD, abs=0.05 * PS)

    # The phase detector's view alone reads the harmonic lock as locked
    _, errors = dll.line_error_track(time, taps[0], taps[-1], VDL / 2, PERIOD)
    assert np.max(np.abs(errors)) < 0.05 * PS


# Delay spread

@pytest.mark.parametrize("rise, fall, expected", [
    ([100, 100, 100, 100], [100, 100, 100, 110], 8.75 / 101.25 * 100),
    ([110, 100, 100, 100], [100, 100, 100, 100], 8.75 / 101.25 * 100),
    ([100, 100, 100, 90], [100, 100, 100, 100], 8.75 / 98.75 * 100),
    ([100, 100, 100, 100], [90, 100, 100, 100], 8.75 / 98.75 * 100),
    ([104, 100, 100, 100], [100, 100, 100, 92], 7.5 / 99.5 * 100),
    ([100, 100, 100, 92], [104, 100, 100, 100], 7.5 / 99.5 * 100),
    ([108, 100, 100, 100], [100, 100, 100, 96], 7.5 / 100.5 * 100),
    ([100, 100, 100, 96], [108, 100, 100, 100], 7.5 / 100.5 * 100),
])
def test_spread_picks_the_worst_cell(rise, fall, expected):
    spread = dll.delay_spread_pct({"rise": [d * PS for d in rise], "fall": [d * PS for d in fall]})
    assert spread == pytest.approx(expected, rel=1e-9)


def test_spread_of_measured_line():
    time = grid()
    delays = dll.cell_delays(time, line(time, RISE, FALL), VDL / 2, START, STOP)
    values = np.array(RISE + FALL)
    expected = np.max(np.abs(values - values.mean())) / values.mean() * 100
    assert dll.delay_spread_pct(delays) == pytest.approx(expected, abs=0.01)


# Quarter-cycle error

@pytest.mark.parametrize("rise_shift, fall_shift, worst", [
    (30 * PS, -10 * PS, 9.6),
    (-10 * PS, 30 * PS, 9.6),
    (-30 * PS, 10 * PS, -9.6),
    (10 * PS, -30 * PS, -9.6),
])
def test_quarter_error_keeps_sign_of_worst(rise_shift, fall_shift, worst):
    time = grid()
    clk_dq, dqs = outputs(time, rise_shift, fall_shift)
    errors = dll.quarter_error_pct(time, clk_dq, dqs, VDD / 2, START, STOP)
    print(f"rise {errors['rise']:.4f} %, fall {errors['fall']:.4f} %, worst {errors['worst']:.4f} %")
    assert errors["rise"] == pytest.approx(rise_shift / PERIOD * 100, abs=0.005)
    assert errors["fall"] == pytest.approx(fall_shift / PERIOD * 100, abs=0.005)
    assert errors["worst"] == pytest.approx(worst, abs=0.005)


def test_dqs_on_the_quarter():
    time = grid()
    clk_dq, dqs = outputs(time, 0, 0)
    errors = dll.quarter_error_pct(time, clk_dq, dqs, VDD / 2, START, STOP)
    assert abs(errors["worst"]) < 0.005


def test_quarter_error_needs_three_periods():
    time = grid()
    clk_dq, dqs = outputs(time, 0, 0)
    with pytest.raises(MeasureError, match="fewer than"):
        dll.quarter_error_pct(time, clk_dq, dqs, VDD / 2, START, START + 2.5 * PERIOD)


def test_quarter_error_rejects_uneven_periods():
    time = grid()
    rises = FIRST + PERIOD * np.arange(CYCLES)
    rises[8:] += 0.15 * PERIOD
    falls = rises + PERIOD / 2
    clk_dq = wave(time, rises, falls, VDD)
    dqs = wave(time, rises + PERIOD / 4, falls + PERIOD / 4, VDD)
    with pytest.raises(MeasureError, match="differ by more than 10%"):
        dll.quarter_error_pct(time, clk_dq, dqs, VDD / 2, START, STOP)


# Line error track and settling

@pytest.mark.parametrize("error", [5 * PS, -5 * PS, 40 * PS, -40 * PS])
def test_track_reads_a_line_off_one_period(error):
    time = grid()
    rises = FIRST + PERIOD * np.arange(CYCLES)
    t0 = wave(time, rises, rises + PERIOD / 2)
    t4 = wave(time, rises + PERIOD + error, rises + 1.5 * PERIOD + error)
    times, errors = dll.line_error_track(time, t0, t4, VDL / 2, PERIOD)
    assert times == pytest.approx(rises[:times.size] + PERIOD + error, abs=0.01 * PS)
    assert errors == pytest.approx(np.full(times.size, error), abs=0.01 * PS)


def test_settling_exponential():
    times = np.arange(400) * PERIOD
    crossing = 10 * NS * math.log(40)
    for sign in (1, -1):
        settled = dll.settle_time(times, sign * 40 * PS * np.exp(-times / (10 * NS)), 1 * PS, 0.0)
        print(f"settled at {settled / NS:.3f} ns, crossing {crossing / NS:.3f} ns")
        assert crossing <= settled < crossing + PERIOD


def test_track_of_a_settling_line():
    time = np.arange(0, 200 * PERIOD, STEP)
    rises = FIRST + PERIOD * np.arange(198)
    offsets = 40 * PS * np.exp(-(rises - FIRST) / (10 * NS))
    t0 = wave(time, rises, rises + PERIOD / 2)
    t4 = wave(time, rises + PERIOD + offsets, rises + 1.5 * PERIOD + offsets)
    times, errors = dll.line_error_track(time, t0, t4, VDL / 2, PERIOD)
    settled = dll.settle_time(times, errors, 1 * PS, 0.0)
    crossing = FIRST + 10 * NS * math.log(40) + PERIOD
    print(f"settled at {settled / NS:.3f} ns, crossing {crossing / NS:.3f} ns")
    assert crossing <= settled < crossing + PERIOD + 0.01 * PS


def test_late_excursion_moves_settling():
    times = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[60] = -2 * PS
    assert dll.settle_time(times, errors, 1 * PS, 0.0) == pytest.approx(times[61])
    assert dll.settle_time(times, errors, 1 * PS, times[70]) == pytest.approx(times[70])
    assert dll.settle_time(times, errors, 3 * PS, 0.0) == pytest.approx(0.0)


def test_settling_must_hold_at_the_end():
    times = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[-1] = 2 * PS
    with pytest.raises(MeasureError, match="last point"):
        dll.settle_time(times, errors, 1 * PS, 0.0)


def test_settling_needs_enough_points():
    times = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[91] = 2 * PS
    with pytest.raises(MeasureError, match="only 8 points"):
        dll.settle_time(times, errors, 1 * PS, 0.0)
    assert dll.settle_time(times, errors, 1 * PS, 0.0, least=8) == pytest.approx(times[92])


# Duty

def test_duty_of_both_outputs():
    time = grid()
    clk_dq, _ = outputs(time, 0, 0, duty=0.45)
    _, dqs = outputs(time, 0, 0, duty=0.55)
    duty = dll.duty_pct(time, clk_dq, dqs, VDD / 2, START, STOP)
    print(f"clk_dq {duty['clk_dq']:.3f} %, dqs {duty['dqs']:.3f} %")
    assert duty["clk_dq"] == pytest.approx(45.0, abs=0.01)
    assert duty["dqs"] == pytest.approx(55.0, abs=0.01)


# Garbled inputs

def test_nan_in_a_tap_raises():
    time = grid()
    taps = line(time, RISE, FALL)
    taps[2][500] = np.nan
    with pytest.raises(MeasureError, match="t2.*not finite"):
        dll.cell_delays(time, taps, VDL / 2, START, STOP)


def test_empty_record_raises():
    with pytest.raises(MeasureError, match="at least 2 samples"):
        dll.cell_delays([], [[], []], VDL / 2, START, STOP)
    with pytest.raises(MeasureError, match="at least 2 samples"):
        dll.quarter_error_pct([], [], [], VDD / 2, START, STOP)
    with pytest.raises(MeasureError, match="at least 2 samples"):
        dll.line_error_track([], [], [], VDL / 2, PERIOD)
    with pytest.raises(MeasureError, match="no points"):
        dll.settle_time([], [], 1 * PS, 0.0)


def test_mismatched_lengths_raise():
    time = grid()
    taps = line(time, RISE, FALL)
    taps[3] = taps[3][:-1]
    with pytest.raises(MeasureError, match="t3"):
        dll.cell_delays(time, taps, VDL / 2, START, STOP)
    clk_dq, dqs = outputs(time, 0, 0)
    with pytest.raises(MeasureError, match="dqs"):
        dll.quarter_error_pct(time, clk_dq, dqs[:-1], VDD / 2, START, STOP)
    with pytest.raises(MeasureError, match="alike"):
        dll.settle_time(time[:10], time[:9], 1 * PS, 0.0)


def test_too_few_edges_raise():
    time = grid()
    with pytest.raises(MeasureError, match="fewer than 3"):
        dll.cell_delays(time, line(time, RISE, FALL), VDL / 2, START, START + 1.5 * PERIOD)
    flat = [np.zeros_like(time)] * 5
    with pytest.raises(MeasureError, match="t0 crosses"):
        dll.cell_delays(time, flat, VDL / 2, START, STOP)
    with pytest.raises(MeasureError, match="t4 never rises"):
        dll.line_error_track(time, flat[0], flat[4], VDL / 2, PERIOD)


def test_missing_edge_on_the_previous_tap_raises():
    time = grid()
    taps = line(time, RISE, FALL)
    cycle = (time > FIRST + 6 * PERIOD) & (time < FIRST + 7 * PERIOD)
    taps[1][cycle] = 0
    with pytest.raises(MeasureError, match="lags the latest t1 rise edge"):
        dll.cell_delays(time, taps, VDL / 2, START, STOP)


def test_edge_before_any_previous_edge_raises():
    time = grid()
    taps = line(time, RISE, FALL)
    taps[1][(time >= 10 * PS) & (time < 60 * PS)] = VDL
    with pytest.raises(MeasureError, match="no t0 rise edge before it"):
        dll.cell_delays(time, taps, VDL / 2, 0.0, STOP)
    rises = FIRST + PERIOD * np.arange(CYCLES)
    t0 = wave(time, rises + PERIOD, rises + 1.5 * PERIOD)
    t4 = wave(time, rises, rises + PERIOD / 2)
    with pytest.raises(MeasureError, match="no t0 rising edge before it"):
        dll.line_error_track(time, t0, t4, VDL / 2, PERIOD)


def test_bad_arguments_raise():
    time = grid()
    taps = line(time, RISE, FALL)
    with pytest.raises(MeasureError, match="at least 2 taps"):
        dll.cell_delays(time, taps[:1], VDL / 2, START, STOP)
    with pytest.raises(MeasureError, match="is empty"):
        dll.cell_delays(time, taps, VDL / 2, STOP, START)
    with pytest.raises(MeasureError, match="not finite"):
        dll.cell_delays(time, taps, math.nan, START, STOP)
    with pytest.raises(MeasureError, match="must be positive"):
        dll.line_error_track(time, taps[0], taps[4], VDL / 2, 0.0)
    with pytest.raises(MeasureError, match="must be positive"):
        dll.settle_time(time[:20], np.zeros(20), 0.0, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        dll.settle_time(time[:20], np.full(20, np.nan), 1 * PS, 0.0)


@pytest.mark.parametrize("delays, message", [
    ({"rise": [], "fall": []}, "non-empty"),
    ({"rise": [1 * PS, 2 * PS], "fall": [1 * PS]}, "equal"),
    ({"rise": [1 * PS, math.nan], "fall": [1 * PS, 1 * PS]}, "not finite"),
    ({"rise": [1 * PS, -1 * PS], "fall": [1 * PS, 1 * PS]}, "not positive"),
    ({"rise": [1 * PS]}, "'fall'"),
])
def test_garbled_delays_raise(delays, message):
    with pytest.raises(MeasureError, match=message):
        dll.delay_spread_pct(delays)
    with pytest.raises(MeasureError, match=message):
        dll.line_delay(delays)
