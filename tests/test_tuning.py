"""Ring tuning tests."""

import math

import numpy as np
import pytest

from nikel import measure, tuning


def tuning_curve(voltages, gain=7e9, bend=4e9, centre=0.35, at_centre=3.15e9):
    voltages = np.asarray(voltages, dtype=float)
    return at_centre + gain * (voltages - centre) + bend * (voltages - centre) ** 2


def test_crossing_and_gain_of_a_known_curve():
    voltages = [0.315, 0.35, 0.385, 0.42]
    vctrl, gain = tuning.tuning_crossing(voltages, tuning_curve(voltages), 3.2e9)
    # 4e9 x^2 + 7e9 x = 0.05e9 at x = vctrl - 0.35
    offset = (-7 + math.sqrt(49 + 0.8)) / 8
    print(f"vctrl {vctrl:.6f} V, gain {gain / 1e9:.4f} GHz/V")
    assert vctrl == pytest.approx(0.35 + offset, abs=1e-9)
    assert gain == pytest.approx(7e9 + 8e9 * offset, rel=1e-9)


def test_gain_is_the_slope_not_the_chord():
    voltages = [0.28, 0.315, 0.35, 0.385]
    _, gain = tuning.tuning_crossing(voltages, tuning_curve(voltages, bend=40e9), 3.1e9)
    offset = (-7 + math.sqrt(49 - 8)) / 80
    assert gain == pytest.approx(7e9 + 80e9 * offset, rel=1e-6)


def test_crossing_in_either_order():
    voltages = [0.28, 0.315, 0.35, 0.385]
    frequencies = tuning_curve(voltages)
    forward = tuning.tuning_crossing(voltages, frequencies, 3.0e9)
    backward = tuning.tuning_crossing(voltages[::-1], frequencies[::-1], 3.0e9)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 0.315 < forward[0] < 0.35


def test_target_outside_the_points_raises():
    voltages = [0.315, 0.35, 0.385, 0.42]
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages, tuning_curve(voltages), 3.8e9)
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages, tuning_curve(voltages), 2.9e9)


def test_falling_curve_raises():
    voltages = [0.315, 0.35, 0.385, 0.42]
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages, tuning_curve(voltages, gain=-7e9, bend=0.0), 3.15e9)


def test_garbled_tuning_points_raise():
    voltages = [0.315, 0.35, 0.385, 0.42]
    frequencies = tuning_curve(voltages)
    frequencies[2] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages, frequencies, 3.2e9)
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages[:2], tuning_curve(voltages[:2]), 3.1e9)
    with pytest.raises(measure.MeasureError):
        tuning.tuning_crossing(voltages, tuning_curve(voltages)[:3], 3.2e9)


def test_tuning_points_head_for_the_target():
    up = tuning.tuning_points(0.35, 3.0e9, 3.2e9)
    down = tuning.tuning_points(0.35, 3.3e9, 3.2e9)
    assert up == pytest.approx([0.315, 0.35, 0.385, 0.42])
    assert down == pytest.approx([0.385, 0.35, 0.315, 0.28])


def test_further_points_continue_past_the_far_end():
    assert tuning.further_points([0.315, 0.35, 0.42], [3.0e9, 3.05e9, 3.1e9], 3.2e9) == \
        pytest.approx([0.455, 0.49, 0.525])
    assert tuning.further_points([0.28, 0.35, 0.385], [3.3e9, 3.35e9, 3.4e9], 3.2e9) == \
        pytest.approx([0.245, 0.21, 0.175])
