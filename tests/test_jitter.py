"""Jitter estimate tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import jitter, measure, spice  # noqa: E402
from nikel.jitter import JitterError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = np.logspace(5, 10, 101)
PERIOD = 312.5e-12


# Spectrum integration

def test_flat_spectrum_integral():
    density = np.full_like(GRID, 3e-12)
    assert jitter.integrate(GRID, density, 1e6, 200e6) == pytest.approx(3e-12 * 199e6, rel=1e-9)


def test_inverse_square_integral():
    density = 5e3 / GRID ** 2
    assert jitter.integrate(GRID, density, 1e6, 200e6) == pytest.approx(5e3 * (1 / 1e6 - 1 / 200e6),
                                                                         rel=1e-9)


def test_band_edges_between_grid_points():
    density = 2e4 / GRID
    assert jitter.integrate(GRID, density, 1.3e6, 170e6) == pytest.approx(2e4 * math.log(170 / 1.3),
                                                                           rel=1e-9)


def test_rms_jitter_of_flat_phase_noise():
    # -100 dBc/Hz from 1 to 200 MHz is 2e-10 rad^2/Hz over 199 MHz
    density = np.full_like(GRID, 2e-10)
    expected = math.sqrt(2e-10 * 199e6) / (2 * math.pi * 3.2e9)
    assert jitter.rms_jitter_s(GRID, density, 3.2e9) == pytest.approx(expected, rel=1e-9)
    assert jitter.rms_jitter_s(GRID, density, 1.6e9) == pytest.approx(2 * expected, rel=1e-9)
    assert jitter.ssb_dbc([2e-10])[0] == pytest.approx(-100.0)


@pytest.mark.parametrize("freq, density, band", [
    (GRID, np.full_like(GRID, 1e-12), (1e4, 2e8)),
    (GRID, np.full_like(GRID, 1e-12), (1e6, 2e10)),
    (GRID, np.where(GRID > 1e7, -1e-12, 1e-12), (1e6, 2e8)),
    (GRID, np.where(GRID > 1e7, np.nan, 1e-12), (1e6, 2e8)),
    (GRID[::-1], np.full_like(GRID, 1e-12), (1e6, 2e8)),
    (GRID, np.full(50, 1e-12), (1e6, 2e8)),
])
def test_bad_spectrum_raises(freq, density, band):
    with pytest.raises(JitterError):
        jitter.integrate(freq, density, *band)


def test_shares_add_in_power():
    densities = {"one": np.full_like(GRID, 1e-10), "two": np.full_like(GRID, 4e-10)}
    total, each = jitter.shares(GRID, densities, 3.2e9)
    assert each["two"] == pytest.approx(2 * each["one"], rel=1e-9)
    assert total == pytest.approx(math.sqrt(5) * each["one"], rel=1e-9)


# Impulse sensitivity

def kicked_edges(sensitivity, charge=5e-15, count=250, drift=0.0):
    """Rising edges of an ideal oscillator that each kick moves by sensitivity(phase) * charge."""
    kicks = jitter.kick_times(PERIOD, start_ns=1.0)
    edges = np.arange(count) * PERIOD + drift * np.arange(count) ** 2
    phases, steps = [], []
    for kick in kicks:
        last = edges[edges < kick][-1]
        phase = 2 * math.pi * (((kick + jitter.KICK_WIDTH_S / 2 - last) / PERIOD) % 1.0)
        step = float(sensitivity(np.array([phase]))[0]) * charge
        edges[edges > kick] -= step / (2 * math.pi) * PERIOD
        phases.append(phase)
        steps.append(step)
    return edges, kicks, np.array(phases), np.array(steps)


def test_kick_response_recovers_shape_and_scale():
    def shape(phase):
        return 8e12 * np.cos(phase) + 2e12

    edges, kicks, phases, steps = kicked_edges(shape)
    found_phases, found_steps = jitter.kick_response(edges, kicks)
    np.testing.assert_allclose(found_phases, phases, atol=1e-6)
    np.testing.assert_allclose(found_steps, steps, rtol=1e-6, atol=1e-9)
    assert np.mean(found_steps / 5e-15) == pytest.approx(2e12, rel=0.2)


def test_kick_that_delays_is_negative():
    edges, kicks, _, _ = kicked_edges(lambda phase: np.full_like(phase, -5e12))
    assert edges[-1] > 249 * PERIOD
    _, found = jitter.kick_response(edges, kicks)
    np.testing.assert_allclose(found / 5e-15, -5e12, rtol=1e-6)


def test_kick_response_tolerates_slow_drift():
    edges, kicks, _, steps = kicked_edges(lambda phase: 6e12 * np.sin(phase), drift=2e-17)
    _, found = jitter.kick_response(edges, kicks)
    np.testing.assert_allclose(found, steps, atol=1e-4 * np.max(np.abs(steps)))


def test_missing_edge_raises():
    edges, kicks, _, _ = kicked_edges(lambda phase: 5e12 * np.cos(phase))
    with pytest.raises(JitterError):
        jitter.kick_response(np.delete(edges, 60), kicks)


def test_run_that_stops_early_raises():
    edges, kicks, _, _ = kicked_edges(lambda phase: 5e12 * np.cos(phase))
    with pytest.raises(JitterError):
        jitter.kick_response(edges[edges < kicks[-1] + PERIOD], kicks)


def test_sensitivity_interpolation_wraps():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 3.0, 5.0, 2.0])
    assert jitter.sensitivity_at(phases, values, [2.0])[0] == pytest.approx(3.0)
    assert jitter.sensitivity_at(phases, values, [3.0])[0] == pytest.approx(4.0)
    # halfway from 6.0 to 0.5 + 2 pi
    middle = (6.0 + 0.5 + 2 * math.pi) / 2
    assert jitter.sensitivity_at(phases, values, [middle])[0] == pytest.approx(1.5)
    assert jitter.sensitivity_at(phases, values, [middle - 2 * math.pi])[0] == pytest.approx(1.5)


# Ring phase noise

def test_ring_white_noise_closed_form():
    white = 4e-22
    spectra = np.full((12, GRID.size), white)
    sensitivity = np.full(12, 5e12)
    density = jitter.ring_phase_density(GRID, sensitivity, spectra, white_index=-1, stages=3)
    np.testing.assert_allclose(density, 3 * 25e24 * white / (2 * math.pi * GRID) ** 2, rtol=1e-12)


def test_ring_flicker_needs_a_mean_sensitivity():
    white, corner = 4e-22, 1e7
    flicker = white * corner * (1 / GRID - 1 / GRID[-1])
    spectra = np.tile(white + flicker, (12, 1))
    even = np.full(12, 5e12)
    odd = np.where(np.arange(12) % 2, 5e12, -5e12)
    with_mean = jitter.ring_phase_density(GRID, even, spectra, white_index=-1)
    without = jitter.ring_phase_density(GRID, odd, spectra, white_index=-1)
    white_only = 3 * 25e24 * white / (2 * math.pi * GRID) ** 2
    np.testing.assert_allclose(without, white_only, rtol=1e-12)
    np.testing.assert_allclose(with_mean, white_only * (white + flicker) / white, rtol=1e-9)


def test_ring_spectra_of_wrong_shape_raise():
    with pytest.raises(JitterError):
        jitter.ring_phase_density(GRID, np.ones(12), np.ones((11, GRID.size)), white_index=-1)


# Loop shaping

LOOP = {"icp_a": 21.6e-6, "r_ohm": 6e3, "c1_f": 12e-12, "c2_f": 0.2e-12, "kvco_hz_per_v": 5.63e9,
        "kvreg_hz_per_v": 12.9e9, "divide": 8, "f_out_hz": 3.2e9, "loop_delay_s": 0.0}


def test_crossing_near_the_design_formula():
    gain = jitter.open_loop(GRID, 21.6e-6, 6e3, 12e-12, 0.2e-12, 5.63e9, 8, 400e6)
    expected = 21.6e-6 * 6e3 * 5.63e9 / (2 * math.pi * 8)
    assert jitter.crossing_hz(GRID, gain) == pytest.approx(expected, rel=0.06)


def test_delay_costs_phase_at_the_crossing():
    fast = jitter.open_loop(GRID, 21.6e-6, 6e3, 12e-12, 0.2e-12, 5.63e9, 8, 400e6)
    slow = jitter.open_loop(GRID, 21.6e-6, 6e3, 12e-12, 0.2e-12, 5.63e9, 8, 400e6, delay_s=1e-9)
    index = np.argmin(np.abs(GRID - 14.5e6))
    lost = np.degrees(np.angle(fast[index] / slow[index]))
    assert lost == pytest.approx(360 * GRID[index] * 1e-9, rel=1e-6)


def test_reference_tracks_and_ring_passes():
    flat = np.ones_like(GRID)
    sources = {name: flat * 1e-20 for name in jitter.SOURCES}
    sources["reference"] = flat * 2e-15
    sources["ring"] = flat * 1e-12
    densities, _ = jitter.output_densities(GRID, LOOP, sources)
    assert densities["reference"][0] == pytest.approx(64 * 2e-15, rel=1e-3)
    assert densities["reference"][-1] < 1e-3 * 64 * 2e-15
    assert densities["ring"][-1] == pytest.approx(1e-12, rel=1e-2)
    assert densities["ring"][0] < 1e-6 * 1e-12


def test_vreg_noise_reaches_the_output_with_the_ring_gain():
    flat = np.ones_like(GRID)
    sources = {name: flat * 0.0 for name in jitter.SOURCES}
    sources["bias"] = flat * 1e-14
    densities, _ = jitter.output_densities(GRID, LOOP, sources)
    assert densities["bias"][-1] == pytest.approx((12.9e9 / GRID[-1]) ** 2 * 1e-14, rel=1e-2)


def test_pump_noise_refers_through_its_current():
    flat = np.ones_like(GRID)
    sources = {name: flat * 0.0 for name in jitter.SOURCES}
    sources["pump"] = flat * 1e-24
    densities, _ = jitter.output_densities(GRID, LOOP, sources)
    expected = 1e-24 * (2 * math.pi / 21.6e-6) ** 2 * 64
    assert densities["pump"][0] == pytest.approx(expected, rel=1e-3)


# Netlist and noise files

def test_ring_chain_follows_the_inverters():
    text = (CASES / "jitter_ring.sp").read_text()
    assert jitter.ring_chain(text) == ["ring", "first", "second"]
    assert jitter.chain_nets(["ring", "first", "second"]) == ["ring", "xring.first", "xring.second"]


def test_ring_chain_of_the_design():
    assert len(jitter.ring_chain((ROOT / "ip" / "ring.sp").read_text())) == 3


def test_kick_source_carries_its_charge():
    lines = jitter.kick_source("ring", [1e-9, 2e-9], charge=5e-15, width=2e-12)
    assert lines[0] == "ikick 0 ring pwl("
    points = np.array([[float(word) for word in line[1:].split()] for line in lines[1:-1]])
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(10e-15, rel=1e-6)


def test_ring_chain_missing_pull_up_raises():
    with pytest.raises(JitterError):
        jitter.ring_chain((CASES / "jitter_ring_open.sp").read_text())


def test_ring_chain_without_ring_raises():
    with pytest.raises(JitterError):
        jitter.ring_chain("* nothing\n.subckt other a b\n.ends other\n")


def test_supply_blocks_from_device_noise():
    freq, columns = jitter.read_contributions(CASES / "jitter_noise.txt")
    np.testing.assert_allclose(freq, [1e6, 1e7, 1e8])
    blocks = jitter.supply_blocks(columns)
    np.testing.assert_allclose(blocks["bias"], np.array([3e-8, 2e-8, 1e-8]) ** 2, rtol=1e-6)
    np.testing.assert_allclose(blocks["limiter"], np.full(3, 4e-9) ** 2, rtol=1e-6)
    np.testing.assert_allclose(blocks["bias_filters"], np.array([2e-9, 1e-9, 2e-10]) ** 2, rtol=1e-6)
    np.testing.assert_allclose(blocks["regulator"], np.array([1e-9, 1e-9, 5e-10]) ** 2, rtol=1e-6)
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    np.testing.assert_allclose(gain, [0.44, 0.44, 0.43], rtol=1e-6)


def test_missing_bias_filters_raise():
    _, columns = jitter.read_contributions(CASES / "jitter_noise.txt")
    filtered = columns.pop("onoise_r.xlimiter.rgatefilter")
    columns.pop("onoise_r.xlimiter.rgatefilter_thermal")
    columns["onoise_spectrum"] = np.sqrt(columns["onoise_spectrum"] ** 2 - filtered ** 2)
    with pytest.raises(JitterError):
        jitter.supply_blocks(columns)


def test_unknown_block_raises():
    _, columns = jitter.read_contributions(CASES / "jitter_noise.txt")
    columns["onoise_n.xpump.nsrc"] = columns.pop("onoise_n.xregulator.nmpass")
    with pytest.raises(JitterError):
        jitter.supply_blocks(columns)


def test_contributions_that_do_not_add_up_raise():
    _, columns = jitter.read_contributions(CASES / "jitter_noise.txt")
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
    with pytest.raises(JitterError):
        jitter.device_totals(columns)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "empty.txt", "no_such_file.txt",
                                  "clock_single.txt"])
def test_bad_noise_file_raises(name):
    with pytest.raises(JitterError):
        jitter.read_contributions(CASES / name)


# Loop values

def test_loop_values_from_keywords():
    values = jitter.loop_values(None, {"band": 5, "vctrl": 0.36, "kvco_hz_per_v": 5.68e9})
    assert values["trim"] == 8
    assert values["icp_a"] == pytest.approx(24 * 0.9e-6)
    assert values["r_ohm"] == 6e3 and values["divide"] == 8


VOLTAGES = [0.28, 0.35, 0.42]
TABLE = [[1e9, 1e9, 1e9]] * 5 + [[2.8e9, 3.2e9, 3.7e9]] + [[5e9, 5e9, 5e9]] * 2
MEASURED = {"vmid_v": 0.35, "filter_r_ohm": 7e3, "filter_c1_f": 11e-12, "filter_c2_f": 0.21e-12,
            "pfd_reset_width_s": 35e-12, "divider_delay_s": 100e-12, "pfd_delay_s": 50e-12}


def test_loop_values_from_flat_parameters():
    params = {**MEASURED, "ring_vctrl_v": VOLTAGES, "ring_hz": TABLE, "pump_up_a": [20e-6] * 64,
              "pump_down_a": [22e-6] * 64, "regulator_pole_hz": 1e9}
    values = jitter.loop_values(params, {})
    assert values["band"] == 5 and values["vctrl"] == pytest.approx(0.35)
    # slope of the parabola through the three points at the middle one
    assert values["kvco_hz_per_v"] == pytest.approx((3.7e9 - 2.8e9) / 0.14, rel=1e-6)
    assert values["icp_a"] == pytest.approx(21e-6)
    assert values["r_ohm"] == 7e3 and values["pump_on_s"] == 35e-12
    assert values["loop_delay_s"] == pytest.approx(150e-12)
    assert values["regulator_pole_hz"] == 1e9


def test_loop_values_from_nested_parameters():
    params = {**MEASURED, "ring_table": {"vctrl_v": VOLTAGES, "freq_hz": TABLE},
              "pump": {"up_a": [30e-6] * 64, "down_a": [30e-6] * 64}, "regulator_phase_pole_hz": 8e8}
    values = jitter.loop_values(params, {"vctrl": 0.30})
    assert values["band"] == 5 and values["vctrl"] == 0.30
    assert values["icp_a"] == pytest.approx(30e-6)
    assert values["regulator_pole_hz"] == 8e8


def test_operating_point_picks_the_root_nearest_vmid():
    voltages = np.array([0.1, 0.2, 0.3, 0.4])
    freqs = np.array([[1e9, 2e9, 3e9, 4e9], [3e9, 3.4e9, 3.0e9, 3.4e9]])
    band, vctrl = jitter.operating_point(voltages, freqs, 0.22, 3.2e9)
    assert band == 1 and vctrl == pytest.approx(0.25)
    band, vctrl = jitter.operating_point(voltages, freqs, 0.33, 3.2e9)
    assert band == 1 and vctrl == pytest.approx(0.35)
    band, vctrl = jitter.operating_point(voltages, freqs, 0.32, 3.2e9)
    assert band == 0 and vctrl == pytest.approx(0.32)


def test_ring_table_of_wrong_shape_raises():
    with pytest.raises(JitterError):
        jitter.loop_values({"ring_vctrl_v": VOLTAGES, "ring_hz": [[1e9, 2e9]] * 8}, {})


@pytest.mark.parametrize("values", [
    {"band": 5, "vctrl": 0.36},
    {"band": 5, "vctrl": 0.36, "kvco_hz_per_v": -1e9},
    {"band": 5, "vctrl": 0.36, "kvco_hz_per_v": 5e9, "r_ohm": float("nan")},
    {"band": 5, "vctrl": 0.36, "kvco_hz_per_v": 5e9, "kvco": 5e9},
])
def test_bad_loop_values_raise(values):
    with pytest.raises(JitterError):
        jitter.loop_values(None, values)


def test_figure_of_merit_of_a_known_ring():
    # -96.8 dBc/Hz at 1 MHz from 3.2 GHz at 0.886 mW
    assert jitter.figure_of_merit(-96.8, 3.2e9, 1e6, 0.886e-3) == pytest.approx(167.43, abs=0.01)
    # Twice the power costs 3 dB, and a 6 dB lower noise gains 6 dB
    assert jitter.figure_of_merit(-96.8, 3.2e9, 1e6, 1.772e-3) == pytest.approx(164.42, abs=0.01)
    assert jitter.figure_of_merit(-102.8, 3.2e9, 1e6, 0.886e-3) == pytest.approx(173.43, abs=0.01)


def test_figure_of_merit_needs_positive_inputs():
    with pytest.raises(JitterError):
        jitter.figure_of_merit(-96.8, 3.2e9, 1e6, 0.0)


def test_gate_filter_noise_from_ngspice(tmp_path):
    # The estimate reads each resistor's noise on the node it reaches; for an RC low-pass that is
    # sqrt(4kTR) above nothing and falls as 1/(2 pi f R C) above the corner.
    deck = (CASES / "gate_filter_noise.sp").read_text()
    spice.run(deck, tmp_path, timeout=60, init="set num_threads=1\n")
    freq, columns = jitter.read_contributions(tmp_path / "gate_filter.txt")
    totals = jitter.device_totals(columns)
    assert set(totals) == {"r.xlimiter.rgatefilter"}
    assert "rgatefilter" in jitter.BIAS_FILTER_RESISTORS
    kelvin = 298.15
    expected = np.sqrt(4 * jitter.BOLTZMANN * kelvin * 150e3) / np.abs(1 + 2j * np.pi * freq * 150e3 * 40e-12)
    np.testing.assert_allclose(totals["r.xlimiter.rgatefilter"], expected, rtol=0.01)
    # 1.3 nV/rtHz at 1 MHz, a factor of 30 under the resistor's own
    at_1mhz = float(np.interp(1e6, freq, totals["r.xlimiter.rgatefilter"]))
    assert at_1mhz == pytest.approx(1.31e-9, rel=0.02)


# Held-ring noise run

class HeldSetup:
    vdd = 0.7

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


HELD_NETS = ["ring", "xring.n1", "xring.n2"]
HELD_POINTS = [{"vreg": 0.45 + 0.01 * index, "ring": 0.1 * index, "xring.n1": 0.6 - 0.1 * index,
                "xring.n2": 0.3} for index in range(3)]


class HeldRunner:
    """Stands in for spice.run: writes each point's spectrum, and lets a fake clock run on.

    A run that takes longer than its time-out raises as subprocess.run does.
    """

    def __init__(self, clock, seconds, supply=True, fail=None):
        self.clock, self.seconds, self.supply, self.fail = clock, seconds, supply, fail
        self.calls = []

    def __call__(self, deck, folder, timeout=None, init=None):
        self.calls.append((deck, timeout))
        self.clock[0] += self.seconds
        if timeout is not None and self.seconds > timeout:
            raise subprocess.TimeoutExpired("ngspice", timeout)
        if self.fail is not None:
            raise self.fail
        log = []
        for index in range(len(HELD_POINTS)):
            grid = np.logspace(5, 10, 5)
            spectrum = np.full(grid.size, (index + 1) * 1e-12)
            np.savetxt(Path(folder) / f"point_{index}.txt", np.column_stack((grid, spectrum)),
                       header="frequency onoise_spectrum", comments="")
            if self.supply:
                log.append(f"ring_supply_{index} = {(index + 1) * 1e-3}")
        return "\n".join(log) + "\n"


def held_run(monkeypatch, tmp_path, runner):
    monkeypatch.setattr(spice, "run", runner)
    monkeypatch.setattr(jitter.time, "time", lambda: runner.clock[0])
    monkeypatch.setattr(jitter.time, "monotonic", lambda: runner.clock[0])
    return jitter.ring_noise_run(HeldSetup(), 6, HELD_NETS, HELD_POINTS, tmp_path)


def test_held_ring_noise_reads_every_point(monkeypatch, tmp_path):
    freq, spectra, current = held_run(monkeypatch, tmp_path, HeldRunner([0.0], 1.0))
    assert freq.size == 5
    np.testing.assert_allclose(spectra[:, 0], [1e-24, 4e-24, 9e-24], rtol=1e-9)
    assert current == pytest.approx(2e-3, rel=1e-9)


def test_held_ring_deck_does_not_depend_on_elapsed_time(monkeypatch, tmp_path):
    print("running the held-ring noise run on a fast and on a slow fake runner", flush=True)
    fast = HeldRunner([0.0], 1.0)
    slow = HeldRunner([0.0], 300.0)
    for name, runner in (("fast", fast), ("slow", slow)):
        (tmp_path / name).mkdir()
        held_run(monkeypatch, tmp_path / name, runner)
    assert len(fast.calls) == len(slow.calls) == 1
    assert fast.calls == slow.calls
    deck, timeout = slow.calls[0]
    assert deck.count("rshunt") == 1 and jitter.RING_NOISE_SHUNT in deck.splitlines()
    assert timeout == jitter.NOISE_TIMEOUT_S


@pytest.mark.parametrize("fail", [subprocess.TimeoutExpired("ngspice", 600),
                                  RuntimeError("ngspice failed in the held ring")])
def test_held_ring_run_that_fails_is_not_run_again(monkeypatch, tmp_path, fail):
    runner = HeldRunner([0.0], 1.0, fail=fail)
    with pytest.raises(type(fail)):
        held_run(monkeypatch, tmp_path, runner)
    assert len(runner.calls) == 1


def test_held_ring_run_without_its_supply_current_raises(monkeypatch, tmp_path):
    with pytest.raises(JitterError):
        held_run(monkeypatch, tmp_path, HeldRunner([0.0], 1.0, supply=False))


def test_held_ring_run_with_a_garbled_spectrum_raises(monkeypatch, tmp_path):
    runner = HeldRunner([0.0], 1.0)

    def garbled(deck, folder, timeout=None, init=None):
        log = runner(deck, folder, timeout, init)
        (Path(folder) / "point_1.txt").write_text("frequency onoise_spectrum\n1e5 1e-1x2\n")
        return log

    garbled.clock = runner.clock
    with pytest.raises(measure.MeasureError):
        held_run(monkeypatch, tmp_path, garbled)
