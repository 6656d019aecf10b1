"""Limiter levels bench measure tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nikel import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("limiter_levels_bench", ROOT / "benches" / "limiter_levels.py")
limiter_levels = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(limiter_levels)

VDD = 0.665


def sweep(floor, ceiling, vdd=VDD, step=0.005):
    """A limiter's transfer: gain 0.45 about vdd/2, clamped to its floor and ceiling."""
    vctrl = np.linspace(0.0, vdd, round(vdd / step) + 1)
    vref = np.clip((floor + ceiling) / 2 + 0.45 * (vctrl - vdd / 2), floor, ceiling)
    return vctrl, vref


# known answers

def test_levels_at_the_rails():
    vctrl, vref = sweep(0.36, 0.53)
    floor, ceiling = limiter_levels.levels(vctrl, vref, VDD)
    print(f"floor {floor:.4f} V, ceiling {ceiling:.4f} V")
    assert floor == pytest.approx(vref[0])
    assert ceiling == pytest.approx(vref[-1])
    assert floor == pytest.approx(0.36, abs=1e-6)
    assert ceiling == pytest.approx(0.53, abs=1e-6)


def test_tenth_of_the_tail_is_told_apart():
    _, full = limiter_levels.levels(*sweep(0.36, 0.53), VDD)
    _, tenth = limiter_levels.levels(*sweep(0.36, 0.377), VDD)
    assert full - 0.36 == pytest.approx(0.17, abs=1e-6)
    assert tenth - 0.36 == pytest.approx(0.017, abs=1e-6)


def test_floor_and_ceiling_follow_the_rails_not_the_order():
    vctrl, vref = sweep(0.36, 0.53)
    floor, ceiling = limiter_levels.levels(vctrl, vref[::-1], VDD)
    assert floor == pytest.approx(vref[-1])
    assert ceiling == pytest.approx(vref[0])
    assert ceiling - floor < -0.15


# inputs that must fail

def test_sweep_short_of_vdd_fails():
    vctrl, vref = sweep(0.36, 0.53)
    with pytest.raises(measure.MeasureError, match="covers"):
        limiter_levels.levels(vctrl[:-2], vref[:-2], VDD)


def test_sweep_at_another_supply_fails():
    vctrl, vref = sweep(0.36, 0.53)
    with pytest.raises(measure.MeasureError, match="covers"):
        limiter_levels.levels(vctrl, vref, 0.735)


def test_sweep_from_above_vss_fails():
    vctrl, vref = sweep(0.36, 0.53)
    with pytest.raises(measure.MeasureError, match="covers"):
        limiter_levels.levels(vctrl[2:], vref[2:], VDD)


def test_not_finite_fails():
    vctrl, vref = sweep(0.36, 0.53)
    vref[-1] = np.nan
    with pytest.raises(measure.MeasureError):
        limiter_levels.levels(vctrl, vref, VDD)


def test_lengths_differ_fails():
    vctrl, vref = sweep(0.36, 0.53)
    with pytest.raises(measure.MeasureError):
        limiter_levels.levels(vctrl, vref[:-1], VDD)


def test_vctrl_out_of_order_fails():
    vctrl, vref = sweep(0.36, 0.53)
    with pytest.raises(measure.MeasureError, match="increasing"):
        limiter_levels.levels(vctrl[::-1], vref, VDD)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" v-sweep v(vref)\n 0.00000000e+00 3.77e-01\n 5.00000000e-03 3.7x7e-01\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vref"])


# deck

def test_deck_sweeps_vctrl_over_the_supply_with_settle_low():
    text = limiter_levels.deck("* header", "* cells", 0.735)
    assert text.startswith("Limiter levels over vctrl\n")
    assert "dc vctrl 0 0.735 0.005" in text
    assert "vsettle settle 0 0" in text
    assert "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter" in text
    assert "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias" in text
