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


# ring tuning

def tuning_curve(voltages, gain=7e9, bend=4e9, centre=0.35, at_centre=3.15e9):
    voltages = np.asarray(voltages, dtype=float)
    return at_centre + gain * (voltages - centre) + bend * (voltages - centre) ** 2


def test_crossing_and_gain_of_a_known_curve():
    voltages = [0.315, 0.35, 0.385, 0.42]
    vctrl, gain = pump.tuning_crossing(voltages, tuning_curve(voltages), 3.2e9)
    # 4e9 x^2 + 7e9 x = 0.05e9 at x = vctrl - 0.35
    offset = (-7 + math.sqrt(49 + 0.8)) / 8
    print(f"vctrl {vctrl:.6f} V, gain {gain / 1e9:.4f} GHz/V")
    assert vctrl == pytest.approx(0.35 + offset, abs=1e-9)
    assert gain == pytest.approx(7e9 + 8e9 * offset, rel=1e-9)


def test_gain_is_the_slope_not_the_chord():
    voltages = [0.28, 0.315, 0.35, 0.385]
    _, gain = pump.tuning_crossing(voltages, tuning_curve(voltages, bend=40e9), 3.1e9)
    offset = (-7 + math.sqrt(49 - 8)) / 80
    assert gain == pytest.approx(7e9 + 80e9 * offset, rel=1e-6)


def test_crossing_in_either_order():
    voltages = [0.28, 0.315, 0.35, 0.385]
    frequencies = tuning_curve(voltages)
    forward = pump.tuning_crossing(voltages, frequencies, 3.0e9)
    backward = pump.tuning_crossing(voltages[::-1], frequencies[::-1], 3.0e9)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 0.315 < forward[0] < 0.35


def test_target_outside_the_points_raises():
    voltages = [0.315, 0.35, 0.385, 0.42]
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages, tuning_curve(voltages), 3.8e9)
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages, tuning_curve(voltages), 2.9e9)


def test_falling_curve_raises():
    voltages = [0.315, 0.35, 0.385, 0.42]
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages, tuning_curve(voltages, gain=-7e9, bend=0.0), 3.15e9)


def test_garbled_tuning_points_raise():
    voltages = [0.315, 0.35, 0.385, 0.42]
    frequencies = tuning_curve(voltages)
    frequencies[2] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages, frequencies, 3.2e9)
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages[:2], tuning_curve(voltages[:2]), 3.1e9)
    with pytest.raises(measure.MeasureError):
        pump.tuning_crossing(voltages, tuning_curve(voltages)[:3], 3.2e9)


def test_tuning_points_head_for_the_target():
    up = pump.tuning_points(0.35, 3.0e9, 3.2e9)
    down = pump.tuning_points(0.35, 3.3e9, 3.2e9)
    assert up == pytest.approx([0.315, 0.35, 0.385, 0.42])
    assert down == pytest.approx([0.385, 0.35, 0.315, 0.28])


def test_further_points_continue_past_the_far_end():
    assert pump.further_points([0.315, 0.35, 0.42], [3.0e9, 3.05e9, 3.1e9], 3.2e9) == \
        pytest.approx([0.455, 0.49, 0.525])
    assert pump.further_points([0.28, 0.35, 0.385], [3.3e9, 3.35e9, 3.4e9], 3.2e9) == \
        pytest.approx([0.245, 0.21, 0.175])
