"""Sizing table tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel.measure import MeasureError  # noqa: E402
from sizing import devices, size  # noqa: E402
from sizing.devices import SweepError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VGS = np.round(np.arange(0.0, 0.7001, 0.005), 4)

# Gaussian gm of the transfer case: peak 40 uA/V at 0.45 V, width 0.15 V, 1 nA floor
PEAK_GM = 40e-6
PEAK_VGS = 0.45
WIDTH = 0.15


def gaussian_current(vgs):
    return 1e-9 + np.array([PEAK_GM * WIDTH * math.sqrt(math.pi) / 2
                            * (math.erf((v - PEAK_VGS) / WIDTH) - math.erf(-PEAK_VGS / WIDTH)) for v in vgs])


def gaussian_threshold():
    return PEAK_VGS - gaussian_current([PEAK_VGS])[0] / PEAK_GM


# gm/ID and gain

def test_gm_over_id_exponential():
    print("gm/ID of a 40 mV-slope exponential")
    current = 1e-9 * np.exp(VGS / 0.040)
    ratio = devices.gm_over_id(VGS, current)
    np.testing.assert_allclose(ratio[1:-1], 25.0, rtol=0.01)


def test_gm_over_id_square_law():
    print("gm/ID of a square law above 0.3 V")
    vgs = VGS[VGS > 0.305]
    current = 50e-6 * (vgs - 0.3) ** 2
    ratio = devices.gm_over_id(vgs, current)
    np.testing.assert_allclose(ratio[1:-1], 2 / (vgs[1:-1] - 0.3), rtol=1e-6)


def test_intrinsic_gain():
    print("gm/gds with 2 % more current 10 mV higher")
    current = 1e-9 * np.exp(VGS / 0.040)
    gain = devices.intrinsic_gain(VGS, current, 1.02 * current, 0.010)
    # Below a thousandth of the top current the gain is left out
    conducting = current > 1e-3 * current.max()
    assert np.all(np.isnan(gain[~conducting]))
    np.testing.assert_allclose(gain[conducting][1:-1], 12.5, rtol=0.01)


def test_gain_rejects_falling_output_current():
    current = 1e-9 * np.exp(VGS / 0.040)
    with pytest.raises(SweepError):
        devices.intrinsic_gain(VGS, current, 0.98 * current, 0.010)


# Threshold

def test_threshold_max_gm():
    print("threshold of the Gaussian-gm curve")
    value = devices.threshold(VGS, gaussian_current(VGS))
    assert value == pytest.approx(gaussian_threshold(), abs=1e-3)
    assert value == pytest.approx(0.317, abs=2e-3)


def test_threshold_needs_a_gm_peak():
    current = 1e-9 * np.exp(VGS / 0.040)
    with pytest.raises(SweepError):
        devices.threshold(VGS, current)


def test_curve_checks():
    with pytest.raises(SweepError):
        devices.gm_over_id(VGS[::-1], gaussian_current(VGS))
    with pytest.raises(SweepError):
        devices.gm_over_id(VGS, -gaussian_current(VGS))
    with pytest.raises(SweepError):
        devices.gm_over_id(VGS[:-1], gaussian_current(VGS))


# Interpolation

def test_at_in_both_directions():
    assert devices.at([0.0, 1.0], [2.0, 4.0], 0.25) == pytest.approx(2.5)
    assert devices.at([0.0, 1.0], [4.0, 2.0], 0.25) == pytest.approx(3.5)
    with pytest.raises(SweepError):
        devices.at([0.0, 1.0], [2.0, 4.0], 1.5)
    with pytest.raises(SweepError):
        devices.at([1.0, 0.0], [2.0, 4.0], 0.5)


def test_density_at_gm_id():
    print("density where a square law reaches gm/ID = 10")
    row = {"current": 50e-6 * (VGS[VGS > 0.305] - 0.3) ** 2}
    row["gm_id"] = devices.gm_over_id(VGS[VGS > 0.305], row["current"])
    # gm/ID = 2 / (vgs - 0.3) = 10 at vgs = 0.5, where the current is 2 uA
    assert size.density_at_gm_id(row, 10.0) == pytest.approx(2e-6, rel=0.02)
    with pytest.raises(SweepError):
        size.density_at_gm_id(row, 1000.0)


def test_switch_density_and_drop():
    print("switch table of a 10 kohm-per-fin resistor at 0.5 V gate, 5 kohm at 0.6 V")
    vds = np.arange(0.0, 0.2501, 0.002)
    row = {"vds": vds, "vgs": np.array([0.5, 0.6]), "current": np.array([vds / 10e3, vds / 5e3])}
    assert size.switch_density(row, 0.5, 0.05) == pytest.approx(5e-6)
    assert size.switch_density(row, 0.6, 0.05) == pytest.approx(10e-6)
    assert size.switch_drop(row, 0.5, 5e-6) == pytest.approx(0.05)
    assert size.switch_drop(row, 0.6, 5e-6) == pytest.approx(0.025)


# Verdicts

def test_verdict_minimum_both_orders():
    assert size.verdict(80, 100, minimum=True).startswith("agrees")
    assert size.verdict(100, 80, minimum=True, otherwise="short") == "short"


def test_verdict_tolerance_both_orders():
    assert size.verdict(100, 110).startswith("agrees")
    assert size.verdict(110, 100).startswith("agrees")
    assert size.verdict(100, 200).startswith("does not agree")
    assert size.verdict(200, 100).startswith("does not agree")


# Sweep files

def test_read_transfer():
    print("reading the transfer case")
    rows = devices.read_transfer(CASES / "sizing_transfer.txt")
    assert len(rows) == len(devices.FLAVOURS) * len(devices.LENGTHS)
    for row in rows.values():
        assert np.all(row["current"] > 0)
        assert row["vth"] == pytest.approx(gaussian_threshold(), abs=2e-3)
        index = int(np.argmin(abs(row["vgs"] - PEAK_VGS)))
        assert row["gain"][index] == pytest.approx(row["gm_id"][index] / 2, rel=1e-3)


def test_garbled_transfer_raises():
    with pytest.raises(MeasureError):
        devices.read_transfer(CASES / "sizing_transfer_garbled.txt")


def test_missing_transfer_raises(tmp_path):
    with pytest.raises(MeasureError):
        devices.read_transfer(tmp_path / "transfer.txt")


def test_short_transfer_raises():
    with pytest.raises(MeasureError):
        devices.read_transfer(CASES / "empty.txt")


def test_missing_delay_raises():
    cases = [{"name": "rvt_l20_f1_c2"}]
    with pytest.raises(SweepError):
        devices.read_delays("fall_rvt_l20_f1_c2 = 2.0e-11\n", cases)
    table = devices.read_delays("fall_rvt_l20_f1_c2 = 2.0e-11\nrise_rvt_l20_f1_c2 = 3.0e-11\n", cases)
    assert table[0]["tpd_ps"] == pytest.approx(25.0)


def test_netlist_device():
    assert size.netlist_device("regulator", "Nmpass")[0] == "pmos_slvt"
    with pytest.raises(size.NetlistError):
        size.netlist_device("regulator", "Nmissing")
