"""Loop filter bench measure tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from nikel import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("filter_bench", ROOT / "benches" / "filter.py")
filter_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(filter_bench)

FREQ = np.logspace(4, 10, 601)


def impedance(freq, ohms=6e3, c1=12e-12, c2=0.2e-12):
    """R in series with C1, both across C2, as the pump sees them."""
    s = 2j * np.pi * freq
    return 1 / (s * c2 + 1 / (ohms + 1 / (s * c1)))


def expected(ohms=6e3, c1=12e-12, c2=0.2e-12):
    return 1 / (2 * math.pi * ohms * c1), 1 / (2 * math.pi * ohms * c1 * c2 / (c1 + c2))


# known answers

def test_plan_values():
    zero, pole = filter_bench.zero_and_pole(FREQ, impedance(FREQ))
    print(f"zero {zero / 1e6:.4f} MHz, pole {pole / 1e6:.3f} MHz")
    assert zero == pytest.approx(2.2105e6, rel=1e-3)
    assert pole == pytest.approx(134.84e6, rel=1e-3)


@pytest.mark.parametrize("scale", [0.64, 1.44])
def test_passive_spread(scale):
    zero, pole = filter_bench.zero_and_pole(FREQ, impedance(FREQ, ohms=6e3 * scale))
    want_zero, want_pole = expected(ohms=6e3 * scale)
    assert zero == pytest.approx(want_zero, rel=1e-3)
    assert pole == pytest.approx(want_pole, rel=1e-3)


def test_half_resistor_doubles_both():
    zero, pole = filter_bench.zero_and_pole(FREQ, impedance(FREQ, ohms=3e3))
    assert zero == pytest.approx(2 * 2.2105e6, rel=1e-3)
    assert pole == pytest.approx(2 * 134.84e6, rel=1e-3)


def test_unit_slip_of_the_resistor():
    zero, pole = filter_bench.zero_and_pole(FREQ, impedance(FREQ, ohms=600))
    assert zero == pytest.approx(22.105e6, rel=1e-3)
    assert pole == pytest.approx(1348.4e6, rel=1e-3)


def test_capacitors_told_apart():
    zero, pole = filter_bench.zero_and_pole(FREQ, impedance(FREQ, c2=0.4e-12))
    assert zero == pytest.approx(2.2105e6, rel=1e-3)
    assert pole == pytest.approx(expected(c2=0.4e-12)[1], rel=1e-3)
    assert pole == pytest.approx(68.5e6, rel=1e-2)


# inputs that must fail

def test_negated_impedance_fails():
    with pytest.raises(measure.MeasureError):
        filter_bench.zero_and_pole(FREQ, -impedance(FREQ))


def test_pole_below_zero_fails():
    s = 2j * np.pi * FREQ
    swapped = (1 + s / (2 * np.pi * 134.84e6)) / (s * 12.2e-12 * (1 + s / (2 * np.pi * 2.2105e6)))
    with pytest.raises(measure.MeasureError):
        filter_bench.zero_and_pole(FREQ, swapped)


def test_shunt_path_to_ground_fails():
    leaky = 1 / (1 / impedance(FREQ) + 1e-6)
    with pytest.raises(measure.MeasureError, match="crosses"):
        filter_bench.zero_and_pole(FREQ, leaky)


def test_not_finite_fails():
    values = impedance(FREQ)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError):
        filter_bench.zero_and_pole(FREQ, values)


def test_lengths_differ_fails():
    with pytest.raises(measure.MeasureError):
        filter_bench.zero_and_pole(FREQ[:-1], impedance(FREQ))


def test_frequencies_out_of_order_fail():
    with pytest.raises(measure.MeasureError):
        filter_bench.zero_and_pole(FREQ[::-1], impedance(FREQ[::-1]))


def test_pole_beyond_the_sweep_fails():
    freq = np.logspace(4, 7.5, 200)
    with pytest.raises(measure.MeasureError, match="crosses"):
        filter_bench.zero_and_pole(freq, impedance(freq))


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "impedance.txt"
    path.write_text(" frequency zreal zimag\n 1.0e+04 5.8e+03 -1.3e+06\n 1.05e+04 5.8e+03 -1.2#+06\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["zreal", "zimag"])


# deck

def test_deck_drives_current_into_vctrl():
    text = filter_bench.deck("* header", "* cells", 0.7)
    assert text.startswith("Loop filter impedance at vctrl\n")
    assert "ipump 0 vctrl dc 0 ac 1" in text
    assert "xfilter vctrl vdd 0 loop_filter" in text
    assert "ac dec 100 10000 1e+10" in text
