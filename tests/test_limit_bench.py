"""Limiter bench measure tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("limit_bench", ROOT / "benches" / "limit.py")
limit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(limit)

VDD = 0.7
FREQ = 8e9


def fb_wave(freq, parts, stop, ratios=None, step_ps=1.0, high=VDD, low=0.0):
    """fb as a divider makes it: one rising edge every N input cycles, high for about half of them."""
    ratios = ratios or {}
    period = 1 / freq
    time = np.arange(0.0, stop + step_ps * 1e-12, step_ps * 1e-12)
    value = np.full_like(time, low)
    edge = parts[0][1] + 0.3 * period
    while edge < stop:
        divide = next(d for d, start, _, end in parts if start <= edge < end + period) \
            if edge < parts[-1][3] else parts[-1][0]
        divide = ratios.get(divide, divide)
        value[(time >= edge) & (time < edge + divide * period / 2)] = high
        edge += divide * period
    return time, value


# sections and levels

def test_sections_settle_for_the_old_ratio():
    stop, parts = limit.sections(1e9)
    assert [part[0] for part in parts] == [5, 6, 7, 8]
    assert parts[0][1] == pytest.approx(3e-9)
    assert parts[0][2] - parts[0][1] == pytest.approx(7e-9)
    assert parts[1][2] - parts[1][1] == pytest.approx(7e-9)
    assert parts[3][2] - parts[3][1] == pytest.approx(9e-9)
    assert parts[3][3] - parts[3][2] == pytest.approx(16e-9)
    assert stop == pytest.approx(parts[3][3])


def test_sections_start_after_three_cycles_at_low_frequency():
    _, parts = limit.sections(0.5e9)
    assert parts[0][1] == pytest.approx(6e-9)


def test_ratio_bits_msb_first():
    _, parts = limit.sections(FREQ)
    reset, levels = limit.ratio_levels(VDD, 3.0, parts)
    assert reset == "pwl(0 0.7 3.0000n 0.7 3.0250n 0)"
    div1 = levels["div1"][4:-1].split()
    div0 = levels["div0"][4:-1].split()
    assert div1[1] == "0" and div0[1] == "0"
    assert [div1[index] for index in (5, 9, 13)] == ["0", "0.7", "0.7"]
    assert [div0[index] for index in (5, 9, 13)] == ["0.7", "0", "0.7"]


# divide checks

def test_good_divider_has_no_fault():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop)
    assert limit.ratio_faults(time, fb, VDD, FREQ, parts, stop) == []


def test_wrong_ratio_is_a_fault():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop, ratios={7: 6})
    faults = limit.ratio_faults(time, fb, VDD, FREQ, parts, stop)
    assert faults and all(fault.startswith("ratio 7") for fault in faults)


def test_swapped_ratios_are_faults():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop, ratios={5: 8, 8: 5})
    faults = limit.ratio_faults(time, fb, VDD, FREQ, parts, stop)
    assert [fault[:7] for fault in faults] == ["ratio 5", "ratio 8"]


def test_stalled_fb_is_a_fault():
    stop, parts = limit.sections(FREQ)
    time = np.arange(0.0, stop + 1e-12, 1e-12)
    faults = limit.ratio_faults(time, np.zeros_like(time), VDD, FREQ, parts, stop)
    assert len(faults) == 4


def test_short_swing_is_a_fault():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop, high=0.85 * VDD)
    faults = limit.ratio_faults(time, fb, VDD, FREQ, parts, stop)
    assert len(faults) == 4 and "swings" in faults[0]


def test_runt_pulse_is_a_fault():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop)
    _, start, window, end = parts[2]
    middle = (window + end) / 2
    runt = (time > middle) & (time < middle + 10e-12) & (fb < 0.1)
    fb = fb.copy()
    fb[runt] = 0.3 * VDD
    faults = limit.ratio_faults(time, fb, VDD, FREQ, parts, stop)
    assert len(faults) == 1 and faults[0].startswith("ratio 7") and "runt" in faults[0]


def test_run_that_stops_early_raises():
    stop, parts = limit.sections(FREQ)
    time, fb = fb_wave(FREQ, parts, stop)
    keep = time < stop / 2
    with pytest.raises(limit.DividerError):
        limit.ratio_faults(time[keep], fb[keep], VDD, FREQ, parts, stop)


# limit search

def threshold(limit_hz, above):
    tried = []

    def works(freq):
        tried.append(freq)
        return freq <= limit_hz if above else freq >= limit_hz

    return works, tried


def test_search_up_finds_the_highest_working_frequency():
    works, tried = threshold(7.3e9, above=True)
    found, bounded = limit.search_limit(works, 5e9, 15e9, 6)
    assert not bounded
    assert found <= 7.3e9 < found * 3 ** (1 / 64) * 1.0001
    assert len(tried) == 8


def test_search_down_finds_the_lowest_working_frequency():
    works, tried = threshold(0.9e9, above=False)
    found, bounded = limit.search_limit(works, 1.0e9, 0.8e9, 4)
    assert not bounded
    assert 0.9e9 <= found < 0.9e9 * 1.25 ** (1 / 16) * 1.0001


def test_search_reports_a_bound_when_the_far_end_works():
    works, tried = threshold(20e9, above=True)
    assert limit.search_limit(works, 5e9, 15e9, 5) == (15e9, True)
    assert tried == [15e9]


def test_search_below_a_failing_near_end():
    works, _ = threshold(4e9, above=True)
    found, bounded = limit.search_limit(works, 5e9, 15e9, 6)
    assert not bounded and found <= 4e9 < found * 1.05


def test_search_fails_when_nothing_works():
    with pytest.raises(limit.DividerError):
        limit.search_limit(lambda freq: False, 5e9, 15e9, 3)
