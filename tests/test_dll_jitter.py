"""Strobe DLL line jitter tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import dll_jitter, jitter  # noqa: E402
from nikel.dll_jitter import LineJitterError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = np.logspace(5, 12, 141)
DENSE = np.logspace(5, 12, 1401)
PS = 1e-12
PERIOD = 312.5e-12


# Edge noise

def test_white_current_over_the_window():
    density = np.full_like(GRID, 4e-24)
    sigma = dll_jitter.edge_sigma(GRID, density, 50e-6, 15 * PS)
    expected = math.sqrt(4e-24 * 15 * PS / 2) / 50e-6
    print(f"white current: {sigma / PS:.5f} ps, expected {expected / PS:.5f} ps")
    assert sigma == pytest.approx(expected, rel=2e-3)
    assert dll_jitter.edge_sigma(GRID, density, 50e-6, 30 * PS) == pytest.approx(math.sqrt(2) * sigma, rel=2e-3)
    assert dll_jitter.edge_sigma(GRID, density, -100e-6, 15 * PS) == pytest.approx(sigma / 2, rel=1e-9)


def test_window_matches_a_seeded_noise_charge():
    # Single-sided density S sampled every dt has a variance of S / (2 dt) a sample
    rng = np.random.default_rng(7)
    density, step, samples, trials = 4e-24, 0.1 * PS, 150, 20000
    current = rng.normal(0, math.sqrt(density / (2 * step)), size=(trials, samples))
    charge = current.sum(axis=1) * step
    measured = float(np.std(charge)) / 50e-6
    estimate = dll_jitter.edge_sigma(GRID, np.full_like(GRID, density), 50e-6, samples * step)
    print(f"seeded charge: {measured / PS:.5f} ps, window estimate {estimate / PS:.5f} ps")
    assert estimate == pytest.approx(measured, rel=0.03)


def test_white_voltage_over_the_slew():
    density = np.full_like(GRID, 1e-19)
    slew = 0.47 / (40 * PS)
    sigma = dll_jitter.node_sigma(GRID, density, slew)
    expected = math.sqrt(1e-19 * (GRID[-1] - 1e6)) / slew
    print(f"white voltage: {sigma / PS:.5f} ps, expected {expected / PS:.5f} ps")
    assert sigma == pytest.approx(expected, rel=1e-6)
    assert dll_jitter.node_sigma(GRID, density, -2 * slew) == pytest.approx(sigma / 2, rel=1e-9)


@pytest.mark.parametrize("current, window", [(0.0, 15 * PS), (math.nan, 15 * PS), (50e-6, 0.0), (50e-6, -1 * PS)])
def test_bad_edge_raises(current, window):
    with pytest.raises(LineJitterError):
        dll_jitter.edge_sigma(GRID, np.full_like(GRID, 4e-24), current, window)


@pytest.mark.parametrize("density", [np.where(GRID > 1e9, -1e-24, 1e-24), np.where(GRID > 1e9, np.nan, 1e-24),
                                     np.zeros_like(GRID), np.full(10, 1e-24)])
def test_bad_spectrum_raises(density):
    with pytest.raises(LineJitterError):
        dll_jitter.edge_sigma(GRID, density, 50e-6, 15 * PS)
    with pytest.raises(LineJitterError):
        dll_jitter.node_sigma(GRID, density, 1e10)


# Loop

def test_white_noise_through_a_first_order_loop():
    bandwidth, low, high = 50e6, 1e6, 1.6e9
    value = dll_jitter.loop_integral(DENSE, np.full_like(DENSE, 3e-17), bandwidth, low, high)
    expected = 3e-17 * ((high - low) - bandwidth * (math.atan(high / bandwidth) - math.atan(low / bandwidth)))
    print(f"white through 1 - H: {value:.6g}, expected {expected:.6g}")
    assert value == pytest.approx(expected, rel=1e-3)
    assert dll_jitter.loop_integral(DENSE, np.full_like(DENSE, 3e-17), 500e6, low, high) < 0.8 * value


def test_integrated_noise_through_a_first_order_loop():
    # Noise integrated on a capacitor, a / f^2, comes out flat below the bandwidth
    bandwidth, low, high = 200e6, 1e6, 1e12
    value = dll_jitter.loop_integral(DENSE, 5e3 / DENSE ** 2, bandwidth, low, high)
    expected = 5e3 / bandwidth * (math.atan(high / bandwidth) - math.atan(low / bandwidth))
    print(f"1/f^2 through 1 - H: {value:.6g}, expected {expected:.6g}")
    assert value == pytest.approx(expected, rel=1e-3)


def test_bang_bang_bandwidth():
    bandwidth = dll_jitter.loop_bandwidth(1.4e-3, 0.8 * PS)
    print(f"bandwidth {bandwidth / 1e6:.2f} MHz")
    assert bandwidth == pytest.approx(1.4e-3 / (2 * math.pi * 0.8 * PS), rel=1e-12)
    assert dll_jitter.loop_bandwidth(1.4e-3, 1.6 * PS) == pytest.approx(bandwidth / 2, rel=1e-12)


@pytest.mark.parametrize("slew, amplitude", [(0.0, 0.8 * PS), (-1e-3, 0.8 * PS), (1e-3, 0.0), (1e-3, math.inf)])
def test_bad_bandwidth_raises(slew, amplitude):
    with pytest.raises(LineJitterError):
        dll_jitter.loop_bandwidth(slew, amplitude)


def test_worst_edge_in_both_orders():
    assert dll_jitter.worst_edge({"rise": 0.33e-12, "fall": 0.31e-12}) == "rise"
    assert dll_jitter.worst_edge({"rise": 0.31e-12, "fall": 0.33e-12}) == "fall"
    with pytest.raises(LineJitterError):
        dll_jitter.worst_edge({"rise": 0.31e-12})
    with pytest.raises(LineJitterError):
        dll_jitter.worst_edge({"rise": math.nan, "fall": 0.3e-12})


def test_sensitivity_signs():
    slow = {"delays": {"rise": [80 * PS], "fall": [83 * PS]}, "line": {"rise": 320 * PS, "fall": 330 * PS}}
    fast = {"delays": {"rise": [77 * PS], "fall": [79 * PS]}, "line": {"rise": 308 * PS, "fall": 316 * PS}}
    slopes = dll_jitter.sensitivities(slow, fast, 0.005)
    assert slopes["rise"]["cell"] == pytest.approx(-0.3e-9)
    assert slopes["fall"]["cell"] == pytest.approx(-0.4e-9)
    assert slopes["rise"]["line"] == pytest.approx(-1.2e-9)
    assert slopes["fall"]["line"] == pytest.approx(-1.4e-9)
    with pytest.raises(LineJitterError):
        dll_jitter.sensitivities(fast, slow, 0.005)


# Lock record

def trapezoid(time, rises, falls, high=0.47, edge=20 * PS):
    points, levels = [], []
    for rise, fall in zip(rises, falls):
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, high, high, 0]
    return np.interp(time, points, levels)


def lock_record(rise_dither, fall_dither, line_dither, cycles=44):
    """t0 to t4 of a locked line whose t1 and t4 edges alternate either side of their mean."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 0.5 * PS)
    sign = np.where(np.arange(cycles) % 2, -1.0, 1.0)
    rises = 100 * PS + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    waves = {
        "t0": trapezoid(time, rises, falls),
        "t1": trapezoid(time, rises + PERIOD / 4 + sign * rise_dither, falls + PERIOD / 4 + sign * fall_dither),
        "t4": trapezoid(time, rises + PERIOD + 4 * PS + sign * line_dither,
                        falls + PERIOD + 4 * PS + sign * line_dither),
        "vdl": np.full_like(time, 0.47),
    }
    return time, waves


@pytest.mark.parametrize("rise, fall, worst", [(0.1 * PS, 0.25 * PS, "fall"), (0.25 * PS, 0.1 * PS, "rise")])
def test_limit_cycle_of_a_lock_record(rise, fall, worst):
    time, waves = lock_record(rise, fall, 0.6 * PS)
    cycle = dll_jitter.dither(time, waves, PERIOD)
    print(f"amplitude {cycle['amplitude_s'] / PS:.4f} ps, rise {cycle['rise']['rms_s'] / PS:.4f}, "
          f"fall {cycle['fall']['rms_s'] / PS:.4f} ps rms")
    assert cycle["amplitude_s"] == pytest.approx(0.6 * PS, rel=1e-3)
    assert cycle["rise"]["rms_s"] == pytest.approx(rise, rel=5e-3)
    assert cycle["fall"]["rms_s"] == pytest.approx(fall, rel=5e-3)
    assert cycle["rise"]["peak_to_peak_s"] == pytest.approx(2 * rise, rel=1e-3)
    assert cycle["worst"] == worst


def test_lock_record_faults_raise():
    time, waves = lock_record(0.1 * PS, 0.1 * PS, 0.6 * PS)
    with pytest.raises(LineJitterError):
        dll_jitter.dither(time, {name: wave for name, wave in waves.items() if name != "t4"}, PERIOD)
    with pytest.raises(LineJitterError):
        dll_jitter.dither(time, waves, PERIOD, cycles=60)
    flat = dict(waves, t1=np.zeros_like(time))
    with pytest.raises(LineJitterError):
        dll_jitter.dither(time, flat, PERIOD)


# Frozen edges

def test_freeze_window_and_sense():
    # Every node a trapezoid of 0.47 V with 40 ps edges, the inverting ones upside down
    time = np.arange(0, 6 * PERIOD, 0.25 * PS)
    rises = 50 * PS + PERIOD * np.arange(6)
    wave = trapezoid(time, rises, rises + PERIOD / 2, edge=40 * PS)
    senses = {node: sense for _, node, sense in dll_jitter.STAGES}
    voltages = {node: (0.47 - wave if senses.get(node, 1) < 0 else wave) for node in dll_jitter.HELD}
    run = {"time": time, "voltages": voltages, "stop": float(time[-1])}
    points = dll_jitter.freeze_points(run, PERIOD)
    assert len(points) == 2 * (len(dll_jitter.STAGES) + len(dll_jitter.COUPLED))
    for source, node, kind, frozen, window, slew in points:
        assert window == pytest.approx(20 * PS, rel=1e-3)
        assert abs(slew) == pytest.approx(0.47 / (40 * PS), rel=1e-3)
        # Each node is frozen at its own crossing
        assert frozen[node] == pytest.approx(0.235, abs=1e-3)
        rising = (kind == "rise") == (senses.get(node, 1) > 0)
        assert (slew > 0) == rising


def test_read_spectrum():
    freq, density = dll_jitter.read_spectrum(CASES / "dll_jitter_point.txt")
    assert freq.size == 15
    assert density[-1] == pytest.approx((2e-12) ** 2 * (1 + 1e-5), rel=1e-6)


@pytest.mark.parametrize("name", ["dll_jitter_point_garbled.txt", "dll_jitter_point_short.txt", "empty.txt",
                                  "no_such_file.txt"])
def test_bad_noise_file_raises(name):
    with pytest.raises(LineJitterError):
        dll_jitter.read_spectrum(CASES / name)


# Supply noise

def test_supply_blocks():
    freq, columns = jitter.read_contributions(CASES / "dll_jitter_supply.txt")
    blocks = dll_jitter.supply_blocks(columns)
    shaping = 1 + (freq / 2e9) ** 2
    for name, value in (("bias", 1e-9), ("limiter", 8e-9), ("line_supply", 7e-9), ("pump_middle", 2e-9)):
        assert blocks[name] == pytest.approx(value ** 2 / shaping, rel=1e-6)


def test_supply_device_outside_the_blocks_raises():
    _, columns = jitter.read_contributions(CASES / "dll_jitter_supply_outside.txt")
    with pytest.raises(LineJitterError):
        dll_jitter.supply_blocks(columns)


# Netlists

STROBE = """* cut-down strobe
.subckt nikel_strobe clk_dll vref ibias_amp reg_en dll_en band2 band1 band0 clk_dq dqs dll_early vdd vss
xsupply vref vdll vmid_dll reg_en ibias_amp vdl vdd vss dll_supply
xpump early dll_en ibias_amp vdll vmid_dll vdd vss dll_pump
xcell0 clk_dll t0 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
cw_vdl vdl vss {cwire}
.ends nikel_strobe
.subckt dll_pump early en ibias_amp vdll vmid vdd vss
c_mid_low vmid vss {0.5p*cscale}
c_loop_low vdll vss {1p*cscale}
c_loop_high vdll vdd {1p*cscale}
.ends dll_pump
"""


def test_open_line():
    text = dll_jitter.open_line(STROBE)
    lines = text.splitlines()
    print(text)
    assert lines[0].split()[1] == "dll_open_line" and lines[0].split()[-1] == "vdl"
    assert not any(line.split()[0] in ("xsupply", "xpump") for line in lines)
    assert any(line.startswith("xcell0") for line in lines)
    instance = dll_jitter.line_instance(STROBE).split()
    assert instance[1] == "clk_dll" and instance[-2:] == ["vdl", "dll_open_line"]


@pytest.mark.parametrize("cells", [
    STROBE.replace("xpump", "* xpump"),
    STROBE.replace("nikel_strobe", "other_strobe"),
    STROBE.replace("clk_dq dqs dll_early vdd vss", "clk_dq dqs dll_early vdd vss vdl"),
])
def test_bad_strobe_raises(cells):
    with pytest.raises(LineJitterError):
        dll_jitter.open_line(cells)


def test_loop_capacitance():
    header = ".param vdd=0.7\n.param cscale=1.2\n"
    assert dll_jitter.loop_capacitance(STROBE, header) == pytest.approx(2.4e-12)
    with pytest.raises(LineJitterError):
        dll_jitter.loop_capacitance(STROBE.replace("c_loop_low vdll", "c_loop_low spare").replace(
            "c_loop_high vdll", "c_loop_high spare"), header)
