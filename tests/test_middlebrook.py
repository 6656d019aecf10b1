"""Tests of the amplifier loop gain and its margins"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nikel import middlebrook
from nikel.middlebrook import LoopGainError

CASES = Path(__file__).resolve().parent / "cases"
PROBES = ["v(ret)", "v(xloop.loop_gate)", "i(v.xloop.vinj)"]


def sweep(points_per_decade, low=1e3, high=1e11):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


# Two poles and a delay

A0, F1, F2, DELAY = 300.0, 1e6, 3e8, 20e-12


def two_poles(freq, gain=A0, delay=DELAY):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * np.pi * F1)) * (1 + s / (2 * np.pi * F2))) * np.exp(-s * delay)


def two_pole_phase(f, delay=DELAY):
    return -math.degrees(math.atan(f / F1) + math.atan(f / F2)) - 360 * f * delay


def two_pole_answer(gain=A0, delay=DELAY):
    """Crossing, phase margin, phase crossover and gain margin, solved from the formula."""
    crossing = brentq(lambda f: abs(two_poles(f, gain, delay)) - 1, 1e3, 1e11, xtol=1e-3)
    crossover = brentq(lambda f: two_pole_phase(f, delay) + 180, 1e3, 1e11, xtol=1e-3)
    return (crossing, 180 + two_pole_phase(crossing, delay), crossover,
            -20 * math.log10(abs(two_poles(crossover, gain, delay))))


def test_two_poles_and_a_delay_on_a_fine_sweep():
    crossing, phase, crossover, gain = two_pole_answer()
    print(f"crossing {crossing / 1e6:.2f} MHz, {phase:.3f} deg; -180 at {crossover / 1e6:.1f} MHz, {gain:.3f} dB")
    assert 45 < phase < 55 and 25 < gain < 32
    freq = sweep(200)
    found = middlebrook.margins(freq, two_poles(freq))
    assert found["crossing_hz"] == pytest.approx(crossing, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.02)
    assert found["gain_margin_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.02)
    assert found["phase_reached"]
    assert len(found["crossings"]) == 1


def test_two_poles_and_a_delay_on_the_bench_sweep():
    _, phase, _, gain = two_pole_answer()
    freq = sweep(20)
    found = middlebrook.margins(freq, two_poles(freq))
    print(f"20 points a decade: {found['phase_margin_deg']:.3f} deg, {found['gain_margin_db']:.3f} dB")
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.1)


def test_more_delay_costs_phase_at_the_same_crossing():
    freq = sweep(200)
    found = middlebrook.margins(freq, two_poles(freq))
    late = middlebrook.margins(freq, two_poles(freq, delay=5 * DELAY))
    assert late["crossing_hz"] == pytest.approx(found["crossing_hz"], rel=1e-9)
    lost = 360 * found["crossing_hz"] * 4 * DELAY
    print(f"{lost:.2f} deg lost to 80 ps")
    assert found["phase_margin_deg"] - late["phase_margin_deg"] == pytest.approx(lost, abs=0.02)


def test_unstable_loop_has_negative_margins():
    crossing, phase, crossover, gain = two_pole_answer(gain=30000.0, delay=100e-12)
    print(f"crossing {crossing / 1e6:.1f} MHz, {phase:.2f} deg; -180 at {crossover / 1e6:.1f} MHz, {gain:.2f} dB")
    assert phase < 0 and gain < 0 and crossover < crossing
    freq = sweep(200)
    found = middlebrook.margins(freq, two_poles(freq, 30000.0, 100e-12))
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.05)
    assert found["gain_margin_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.02)


def test_phase_that_never_reaches_180_is_said():
    freq = sweep(20)
    found = middlebrook.margins(freq, 1000 / (1 + 1j * freq / 1e5))
    assert found["phase_margin_deg"] == pytest.approx(90 + math.degrees(math.atan(1e5 / 1e8)), abs=0.05)
    assert not found["phase_reached"]
    assert found["gain_margin_hz"] == freq[-1]
    assert found["gain_margin_db"] == pytest.approx(-20 * math.log10(1000 / abs(1 + 1j * 1e11 / 1e5)), abs=1e-6)


def test_loop_under_unity_has_no_crossing():
    freq = sweep(20)
    found = middlebrook.margins(freq, two_poles(freq, gain=0.5))
    assert found["phase_margin_deg"] is None and found["crossing_hz"] is None
    assert found["crossings"] == []
    assert found["phase_reached"]
    assert found["gain_margin_db"] > -20 * math.log10(0.5)


# Unequal crossings

STEP = 0.05


def piecewise(points):
    """T sampled every STEP decades from 1 kHz to 100 GHz, |T| in dB and phase linear in log f."""
    log_f = 3 + STEP * np.arange(round(8 / STEP) + 1)
    magnitude = np.interp(log_f, [3, 6, 7, 8, 11], [40, -10, 10, -30, -80])
    phase = np.interp(log_f, *zip(*points))
    return 10 ** log_f, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_least_of_three_crossings_last():
    freq, gain = piecewise([(3, -10), (5.4, -130), (6.5, -110), (7.25, -150), (8, -200), (11, -300)])
    found = middlebrook.margins(freq, gain)
    assert [round(math.log10(hz), 6) for hz, _ in found["crossings"]] == [5.4, 6.5, 7.25]
    assert [margin for _, margin in found["crossings"]] == pytest.approx([50, 70, 30], abs=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(30, abs=1e-6)
    assert math.log10(found["crossing_hz"]) == pytest.approx(7.25)
    assert math.log10(found["gain_margin_hz"]) == pytest.approx(7.7)
    assert found["gain_margin_db"] == pytest.approx(18, abs=1e-6)


def test_least_of_three_crossings_first():
    freq, gain = piecewise([(3, -10), (5.4, -150), (6.5, -110), (7.25, -130), (8, -200), (11, -300)])
    found = middlebrook.margins(freq, gain)
    assert [margin for _, margin in found["crossings"]] == pytest.approx([30, 70, 50], abs=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(30, abs=1e-6)
    assert math.log10(found["crossing_hz"]) == pytest.approx(5.4)
    assert math.log10(found["gain_margin_hz"]) == pytest.approx(7.25 + 0.75 * 50 / 70)
    assert found["gain_margin_db"] == pytest.approx(-(10 - 40 * (0.25 + 0.75 * 50 / 70)), abs=1e-6)


# Middlebrook's combination

def model_runs(freq, gm, zin, zout):
    """Vectors of both runs for a gate of impedance zin driving gm into zout, which returns to the gate.

    The loop gain with the gate's loading is gm zout zin / (zin + zout).
    """
    gain = gm * zout
    tv = gain + zout / zin
    ti = (1 + gain) * zin / zout
    gate = -1 / (1 + tv)
    voltage_run = (gate + 1, gate, gate / zin)
    node = zin / (1 + ti)
    current_run = (node, node, -(1 - node / zin))
    return voltage_run, current_run, gain * zin / (zin + zout)


def test_combination_of_a_transconductance_model():
    freq = sweep(10, 1e3, 1e10)
    s = 2j * np.pi * freq
    zin = 1 / (1 / 50e3 + s * 0.5e-12)
    zout = 1 / (1 / 20e3 + s * 2e-12)
    voltage_run, current_run, expected = model_runs(freq, 2e-3, zin, zout)
    tv = middlebrook.voltage_ratio(voltage_run[0], voltage_run[1])
    ti = middlebrook.current_ratio(current_run[2])
    assert tv == pytest.approx(2e-3 * zout + zout / zin, rel=1e-9)
    assert ti == pytest.approx((1 + 2e-3 * zout) * zin / zout, rel=1e-9)
    assert middlebrook.combine(tv, ti) == pytest.approx(expected, rel=1e-9)
    assert middlebrook.loop_gain(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)
    print(f"T at 1 kHz {abs(expected[0]):.2f}, Tv {abs(tv[0]):.2f}, Ti {abs(ti[0]):.2f}")
    assert abs(expected[0]) == pytest.approx(2e-3 * 20e3 * 50e3 / 70e3, rel=1e-4)


def test_ngspice_runs_of_a_transconductance_loop():
    """The deck middlebrook_gm.sp: 1 mS into 10 kohm and 1 pF, a gate of 100 kohm and 0.2 pF."""
    freq, voltage = middlebrook.read_raw((CASES / "middlebrook_voltage.raw").read_text(), PROBES)
    freq_current, current = middlebrook.read_raw((CASES / "middlebrook_current.raw").read_text(), PROBES)
    assert freq.size == 71 and freq[0] == 1e3 and freq[-1] == pytest.approx(1e10)
    assert np.all(freq == freq_current)
    s = 2j * np.pi * freq
    zin = 1 / (1 / 100e3 + s * 0.2e-12)
    zout = 1 / (1 / 10e3 + s * 1e-12)
    expected = 1e-3 * zout * zin / (zin + zout)
    gain = middlebrook.loop_gain([voltage[name] for name in PROBES], [current[name] for name in PROBES])
    assert gain == pytest.approx(expected, rel=1e-6)
    assert abs(gain[0]) == pytest.approx(10 * 100 / 110, rel=1e-5)


def test_runs_read_as_a_pair(tmp_path):
    freq, voltage, current = middlebrook.read_runs(CASES / "middlebrook_voltage.raw",
                                                   CASES / "middlebrook_current.raw", PROBES)
    assert freq.size == 71 and set(voltage) == set(current) == set(PROBES)

    # Move the current run's first frequency, as a run on another grid would
    text = (CASES / "middlebrook_current.raw").read_text()
    first = text.index("Values:")
    start = text.index("1.000000000000000e+03", first)
    moved = tmp_path / "current.raw"
    moved.write_text(text[:start] + "2.000000000000000e+03" + text[start + 21:])
    with pytest.raises(LoopGainError, match="different frequencies"):
        middlebrook.read_runs(CASES / "middlebrook_voltage.raw", moved, PROBES)
    with pytest.raises(OSError):
        middlebrook.read_runs(CASES / "middlebrook_voltage.raw", tmp_path / "missing.raw", PROBES)


def test_runs_given_the_wrong_way_round_fail():
    _, voltage = middlebrook.read_raw((CASES / "middlebrook_voltage.raw").read_text(), PROBES)
    _, current = middlebrook.read_raw((CASES / "middlebrook_current.raw").read_text(), PROBES)
    with pytest.raises(LoopGainError, match="voltage run"):
        middlebrook.loop_gain([current[name] for name in PROBES], [current[name] for name in PROBES])
    with pytest.raises(LoopGainError, match="current run"):
        middlebrook.loop_gain([voltage[name] for name in PROBES], [voltage[name] for name in PROBES])


# What the margins refuse

def test_crossing_above_the_sweep_fails():
    freq = sweep(20, 1e3, 1e8)
    with pytest.raises(LoopGainError, match="top frequency"):
        middlebrook.margins(freq, two_poles(freq))


def test_positive_feedback_fails():
    freq = sweep(20)
    with pytest.raises(LoopGainError, match="negative feedback"):
        middlebrook.margins(freq, -two_poles(freq))


@pytest.mark.parametrize("change", ["nan", "zero", "short", "falling"])
def test_unfit_samples_fail(change):
    freq = sweep(20)
    gain = two_poles(freq)
    if change == "nan":
        gain[40] = np.nan
    elif change == "zero":
        gain[40] = 0
    elif change == "short":
        gain = gain[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(LoopGainError):
        middlebrook.margins(freq, gain)


# ngspice's raw file

def test_garbled_raw_file_fails():
    with pytest.raises(LoopGainError, match="point 30"):
        middlebrook.read_raw((CASES / "middlebrook_garbled.raw").read_text(), PROBES)


def test_short_raw_file_fails():
    with pytest.raises(LoopGainError, match="words"):
        middlebrook.read_raw((CASES / "middlebrook_short.raw").read_text(), PROBES)


def test_missing_raw_file_or_vector_fails():
    with pytest.raises(LoopGainError, match="variable list"):
        middlebrook.read_raw((CASES / "empty.txt").read_text(), PROBES)
    with pytest.raises(LoopGainError, match="v\\(xloop.sx\\)"):
        middlebrook.read_raw((CASES / "middlebrook_voltage.raw").read_text(), ["v(xloop.sx)"])
    with pytest.raises(FileNotFoundError):
        middlebrook.read_raw((CASES / "middlebrook_none.raw").read_text(), PROBES)


def test_real_raw_file_fails():
    text = (CASES / "middlebrook_voltage.raw").read_text().replace("Flags: complex", "Flags: real")
    with pytest.raises(LoopGainError, match="complex"):
        middlebrook.read_raw(text, PROBES)


# Broken copies

def test_broken_copy_moves_one_gate_and_keeps_every_draw():
    netlist = (CASES / "middlebrook_netlist.sp").read_text()
    original = middlebrook.subcircuit_text(netlist, "amplifier")
    copy = middlebrook.broken_subcircuit(netlist, "amplifier", "Ninb", "out", "amplifier_ninb").splitlines()
    print("\n".join(copy))
    assert copy[0] == ".subckt amplifier_ninb inp out vdd vss"
    assert copy[-1] == ".ends amplifier_ninb"
    assert "vinj out loop_gate dc 0 ac 0" in copy
    assert "iinj 0 loop_gate dc 0 ac 0" in copy
    moved = [line for line in copy if line.startswith("Ninb")]
    assert moved == ["Ninb load loop_gate tail vss nmos_rvt l=40n nfin=16 delvtrand=4.000000e-04"]
    kept = [line for line in original[1:-1] if not line.startswith("Ninb")]
    assert [line for line in copy[1:-1] if line in kept] == kept
    assert sum("loop_gate" in line for line in copy) == 3


@pytest.mark.parametrize("block, device, gate, message", [
    ("amplifier", "Ninc", "out", "0 times"),
    ("amplifier", "Ninb", "load", "gate on out"),
    ("follower", "Nfollow", "inp", "2 times"),
    ("buffer", "Nbufn", "dump", "subcircuit buffer"),
])
def test_broken_copy_of_an_unfit_device_fails(block, device, gate, message):
    netlist = (CASES / "middlebrook_netlist.sp").read_text()
    with pytest.raises(LoopGainError, match=message):
        middlebrook.broken_subcircuit(netlist, block, device, gate, "copy")


def test_probes_name_a_port_by_its_outer_net():
    ports = ["inp", "out", "vdd", "vss"]
    assert middlebrook.probe_names("xamp_loop03 vin vout vdd 0 amplifier_ninb", ports, "out") == (
        "v(vout)", "v(xamp_loop03.loop_gate)", "i(v.xamp_loop03.vinj)")
    assert middlebrook.probe_names("xamp_loop03 vin vout vdd 0 amplifier_nloada", ports, "load")[0] == (
        "v(xamp_loop03.load)")
    with pytest.raises(LoopGainError, match="ports"):
        middlebrook.probe_names("xamp vin vout 0 amplifier_ninb", ports, "out")
