"""Pump bench measure tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump)

from nikel import measure  # noqa: E402

REF_HZ = 400e6
PERIOD = 1 / REF_HZ
CASES = ROOT / "tests" / "cases"


def uneven_grid(stop, seed=7):
    """Time points 0.5 to 9 ps apart, as an adaptive time step leaves them."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 9e-12, int(stop / 0.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ripple(time, amplitudes, drift_per_s=0.0, level=0.35, phases=None):
    """vctrl with a peak amplitude at each harmonic of 400 MHz, on a straight drift."""
    phases = phases or {}
    value = level + drift_per_s * time
    for k, amplitude in amplitudes.items():
        value = value + amplitude * np.sin(2 * math.pi * k * REF_HZ * time + phases.get(k, 0.3 * k))
    return value


# harmonic amplitudes

def test_first_harmonic_on_a_drift():
    time = uneven_grid(12 * PERIOD)
    value = ripple(time, {1: 1e-3}, drift_per_s=2e4)
    amplitudes = pump.ripple_amplitudes(time, value, 3.3 * PERIOD, PERIOD, 6)
    print("amplitudes (mV):", [round(a * 1e3, 5) for a in amplitudes])
    assert amplitudes[0] == pytest.approx(1e-3, rel=2e-3)
    assert max(amplitudes[1:]) < 1e-5


def test_second_harmonic_lands_in_its_own_bin():
    time = uneven_grid(12 * PERIOD, seed=11)
    value = ripple(time, {2: 0.4e-3}, drift_per_s=-2e4)
    amplitudes = pump.ripple_amplitudes(time, value, 2.0 * PERIOD, PERIOD, 4)
    print("amplitudes (mV):", [round(a * 1e3, 5) for a in amplitudes])
    assert amplitudes[1] == pytest.approx(0.4e-3, rel=2e-3)
    assert amplitudes[0] < 4e-6 and amplitudes[2] < 4e-6 and amplitudes[3] < 4e-6


def test_two_harmonics_at_once():
    time = uneven_grid(10 * PERIOD, seed=3)
    value = ripple(time, {1: 0.2e-3, 2: 0.6e-3, 4: 0.1e-3}, drift_per_s=-3e4)
    amplitudes = pump.ripple_amplitudes(time, value, 4.5 * PERIOD, PERIOD, 4)
    assert amplitudes == pytest.approx([0.2e-3, 0.6e-3, 0.0, 0.1e-3], abs=3e-6)


def test_drift_is_exact_on_a_periodic_wave():
    time = uneven_grid(8 * PERIOD)
    value = ripple(time, {1: 1e-3, 3: 0.5e-3}, drift_per_s=4e3)
    grid, samples = pump.cycle_window(time, value, 1.25 * PERIOD, PERIOD, 5)
    assert pump.drift_per_cycle(grid, samples, PERIOD) == pytest.approx(4e3 * PERIOD, rel=1e-3)


def test_falling_drift_keeps_its_sign():
    time = uneven_grid(8 * PERIOD)
    value = ripple(time, {1: 1e-3}, drift_per_s=-4e3)
    grid, samples = pump.cycle_window(time, value, 1.25 * PERIOD, PERIOD, 5)
    assert pump.drift_per_cycle(grid, samples, PERIOD) == pytest.approx(-4e3 * PERIOD, rel=1e-3)


# sidebands

def test_sideband_of_a_known_ripple():
    # 1 mV at 400 MHz on 2 GHz/V swings the output by 2 MHz, an index of 5e-3, so the sideband is 2.5e-3
    assert pump.sideband_dbc(2e9, 1e-3, 1) == pytest.approx(20 * math.log10(2.5e-3), abs=1e-9)


def test_sideband_falls_with_the_harmonic():
    assert pump.sideband_dbc(2e9, 1e-3, 2) == pytest.approx(pump.sideband_dbc(2e9, 1e-3, 1) - 20 * math.log10(2))


def test_sideband_needs_positive_values():
    with pytest.raises(measure.MeasureError):
        pump.sideband_dbc(2e9, 0.0, 1)
    with pytest.raises(measure.MeasureError):
        pump.sideband_dbc(-2e9, 1e-3, 1)


def test_worst_sideband_in_either_order():
    assert pump.worst_sideband({1: -60.0, 2: -52.5}) == (2, -52.5)
    assert pump.worst_sideband({1: -52.5, 2: -60.0}) == (1, -52.5)


def test_no_sidebands_raises():
    with pytest.raises(measure.MeasureError):
        pump.worst_sideband({})


# bad records

def test_window_past_the_record_raises():
    time = uneven_grid(4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(time, ripple(time, {1: 1e-3}), 1.5 * PERIOD, PERIOD, 4)


def test_one_cycle_is_too_short():
    time = uneven_grid(4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(time, ripple(time, {1: 1e-3}), 0.5 * PERIOD, PERIOD, 1)


def test_sparse_record_raises():
    time = np.linspace(0, 6 * PERIOD, 13)
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(time, ripple(time, {1: 1e-3}), 0.0, PERIOD, 4)


def test_time_that_steps_back_raises():
    time = uneven_grid(6 * PERIOD)
    time[200] = time[100]
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(time, ripple(time, {1: 1e-3}), 0.5 * PERIOD, PERIOD, 4)


def test_value_that_is_not_finite_raises():
    time = uneven_grid(6 * PERIOD)
    value = ripple(time, {1: 1e-3})
    value[300] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(time, value, 0.5 * PERIOD, PERIOD, 4)


def test_garbled_record_raises():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "pump_garbled.txt", ["ref", "fb", "vctrl", "nzero"])


def test_record_that_stops_early_raises():
    data = measure.read_wrdata(CASES / "pump_short.txt", ["ref", "fb", "vctrl", "nzero"])
    with pytest.raises(measure.MeasureError):
        pump.ripple_amplitudes(data["time"], data["vctrl"], 0.0, PERIOD, 2)

