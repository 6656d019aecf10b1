"""Tests of the loop-gain analysis"""

import copy
import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from nikel import loopgain, search

R = 6e3
C1 = 12e-12
C2 = 0.2e-12
UNIT_A = 0.9e-6
BAND_HZ = [2.0e9 * 1.14 ** (band - 3) for band in range(8)]
VOLTAGES = [0.10, 0.20, 0.30, 0.35, 0.40, 0.50, 0.60]


def stand_in_trims(code=8):
    return {(divide, band): code for divide in loopgain.DIVIDES for band in range(8)}


def linear_params():
    """Bands 14% apart, each 20% of its vmid frequency for 0.1 V, and a pump of (16 + trim) x 0.9 uA."""
    return {
        "vmid_v": 0.35,
        "ring_table": {"vctrl_v": VOLTAGES,
                       "freq_hz": [[freq * (1 + 2.0 * (v - 0.35)) for v in VOLTAGES] for freq in BAND_HZ]},
        "pump": {"trim": list(range(64)), "up_a": [(16 + code) * UNIT_A for code in range(64)],
                 "down_a": [(16 + code) * UNIT_A for code in range(64)]},
        "filter_r_ohm": R, "filter_c1_f": C1, "filter_c2_f": C2,
        "regulator_phase_pole_hz": 500e6,
        "divider_delay_s": 25e-12, "pfd_delay_s": 30e-12,
    }


def hand_crossing(icp, kvco, divide):
    """Crossing of Icp Kvco (1 + s R C1) / (N C1 s^2): the root of w^4 - a^2 R^2 C1^2 w^2 - a^2."""
    a = icp * kvco / (divide * C1)
    b = (a * R * C1) ** 2
    omega = math.sqrt((b + math.sqrt(b * b + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * R * C1))


# Crossing and margin

def test_crossing_matches_hand_answer():
    print("two-pole loop with its zero, no C2, pole or delay")
    fc, margin = loopgain.crossing(30e-6, 4e9, 8, R, C1, 1e-22, 1e18, 0.0)
    expected_fc, expected_margin = hand_crossing(30e-6, 4e9, 8)
    assert fc == pytest.approx(expected_fc, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)
    assert 14e6 < fc < 15e6
    assert margin == pytest.approx(81.3, abs=0.1)


def test_double_pump_current_doubles_crossing():
    print("Icp of 30 and 60 uA")
    fc_one, _ = loopgain.crossing(30e-6, 4e9, 8, R, C1, 1e-22, 1e18, 0.0)
    fc_two, _ = loopgain.crossing(60e-6, 4e9, 8, R, C1, 1e-22, 1e18, 0.0)
    assert fc_two / fc_one == pytest.approx(hand_crossing(60e-6, 4e9, 8)[0] / hand_crossing(30e-6, 4e9, 8)[0],
                                            rel=1e-6)
    assert 1.9 < fc_two / fc_one < 2.1


def test_delay_costs_phase_only():
    print("half a reference period of delay at the same crossing")
    fc, margin = loopgain.crossing(30e-6, 4e9, 8, R, C1, C2, 500e6, 0.0)
    fc_late, margin_late = loopgain.crossing(30e-6, 4e9, 8, R, C1, C2, 500e6, 1.25e-9)
    assert fc_late == pytest.approx(fc, rel=1e-9)
    assert margin - margin_late == pytest.approx(360 * fc * 1.25e-9, rel=1e-6)


def test_phase_agrees_with_complex_gain():
    print("factor phases against the angle of L")
    for f in (1e6, 14.5e6, 90e6):
        gain = loopgain.open_loop(f, 30e-6, 4e9, 8, R, C1, C2, 500e6, 0.2e-9)
        phase = loopgain.loop_phase_deg(f, R, C1, C2, 500e6, 0.2e-9)
        assert np.exp(1j * math.radians(phase)) == pytest.approx(gain / abs(gain), abs=1e-9)
    assert loopgain.loop_phase_deg(14.5e6, R, C1, C2, 500e6, 0.0) < -90


def test_no_crossing_fails():
    with pytest.raises(loopgain.LoopError, match="does not cross"):
        loopgain.crossing(1e-30, 1.0, 8, R, C1, C2, 500e6, 0.0)


# Operating point

def test_control_point_known_answer():
    voltages = np.array(VOLTAGES)
    curve = PchipInterpolator(voltages, 3e9 + 5e9 * (voltages - 0.35))
    vctrl, kvco = loopgain.control_point(voltages, curve, 3.2e9, 0.35)
    assert vctrl == pytest.approx(0.39, abs=1e-6)
    assert kvco == pytest.approx(5e9, rel=1e-6)
    assert loopgain.control_point(voltages, curve, 9e9, 0.35) == (None, None)


def test_candidate_bands_near_a_decision():
    print("band 4 at 31.6 counts and band 5 at 33.2")
    counts = [20, 23, 26, 29, 31.6, 33.2, 38, 43]
    pick, bands, _ = loopgain.candidate_bands(counts)
    assert pick == 4 and bands[0] == 4
    assert 5 in bands
    print("band 4 at 32 counts exactly, neighbours far off")
    counts = [20, 23, 26, 28, 32.0, 36.5, 41, 46]
    pick, bands, _ = loopgain.candidate_bands(counts)
    assert pick == 4 and bands == [4]


# Whole analysis

def test_analyse_picks_and_crossings():
    print("linear bands with stand-in trim 8")
    result = loopgain.analyse(linear_params(), stand_in_trims(8))
    picked = [case for case in result["cases"] if case["picked"]]
    assert [case["divide"] for case in picked] == [5, 6, 7, 8]
    for case in picked:
        counts = [search.expected_count(freq, case["divide"]) for freq in BAND_HZ]
        assert case["band"] == search.pick_band(lambda band: counts[band])[0]
        target = case["divide"] * 400e6
        assert BAND_HZ[case["band"]] * (1 + 2.0 * (case["vctrl_v"] - 0.35)) == pytest.approx(target, rel=1e-6)
        assert case["kvco_hz_per_v"] == pytest.approx(2.0 * BAND_HZ[case["band"]], rel=1e-6)
        assert case["icp_a"] == pytest.approx(24 * UNIT_A)
    bandwidths = [case["bandwidth_mhz"] for case in result["cases"]]
    margins = [case["phase_margin_deg"] for case in result["cases"]]
    assert result["bandwidth_min_mhz"] == min(bandwidths)
    assert result["bandwidth_max_mhz"] == max(bandwidths)
    assert result["phase_margin_min_deg"] == min(margins)
    assert 5 < result["bandwidth_min_mhz"] < result["bandwidth_max_mhz"] < 40


def with_trim(trims, divide, code):
    changed = dict(trims)
    for band in range(8):
        changed[(divide, band)] = code
    return changed


def test_min_and_max_in_both_orders():
    params = linear_params()
    base = stand_in_trims(8)
    print("N = 5 given the most current")
    first = loopgain.analyse(params, with_trim(with_trim(base, 5, 63), 8, 0))
    print("N = 8 given the most current")
    second = loopgain.analyse(params, with_trim(with_trim(base, 8, 63), 5, 0))

    def by_divide(result, divide):
        return [case["bandwidth_mhz"] for case in result["cases"] if case["divide"] == divide]

    assert first["bandwidth_max_mhz"] == max(by_divide(first, 5))
    assert first["bandwidth_min_mhz"] == min(by_divide(first, 8))
    assert second["bandwidth_max_mhz"] == max(by_divide(second, 8))
    assert second["bandwidth_min_mhz"] == min(by_divide(second, 5))
    assert first["phase_margin_min_deg"] != second["phase_margin_min_deg"]


def test_sampling_and_loop_delays_count():
    params = linear_params()
    quick = loopgain.analyse(params, stand_in_trims())
    params["pfd_delay_s"] = 300e-12
    slow = loopgain.analyse(params, stand_in_trims())
    for fast_case, slow_case in zip(quick["cases"], slow["cases"]):
        lost = 360 * fast_case["bandwidth_mhz"] * 1e6 * 270e-12
        assert fast_case["phase_margin_deg"] - slow_case["phase_margin_deg"] == pytest.approx(lost, rel=1e-6)
    case = quick["cases"][0]
    fc, margin = loopgain.crossing(case["icp_a"], case["kvco_hz_per_v"], case["divide"], R, C1, C2, 500e6, 55e-12)
    assert margin - case["phase_margin_deg"] == pytest.approx(360 * fc * 1.25e-9, rel=1e-6)


@pytest.mark.parametrize("path, value", [
    (["filter_r_ohm"], None),
    (["filter_c1_f"], -12e-12),
    (["filter_c2_f"], "0.2p"),
    (["regulator_phase_pole_hz"], float("nan")),
    (["divider_delay_s"], 2e-6),
    (["pump", "up_a"], [1e-5] * 10),
    (["pump"], [1e-5] * 64),
    (["ring_table", "freq_hz"], [[2e9] * 7] * 7),
    (["ring_table", "vctrl_v"], [0.1, 0.3, 0.2, 0.35, 0.4, 0.5, 0.6]),
    (["vmid_v"], 0.9),
])
def test_garbled_parameter_fails(path, value):
    params = copy.deepcopy(linear_params())
    part = params
    for key in path[:-1]:
        part = part[key]
    part[path[-1]] = value
    with pytest.raises(loopgain.LoopError):
        loopgain.analyse(params, stand_in_trims())


def test_garbled_ring_entry_fails():
    params = linear_params()
    params["ring_table"]["freq_hz"][3][2] = "fast"
    with pytest.raises(loopgain.LoopError, match="freq_hz"):
        loopgain.analyse(params, stand_in_trims())


@pytest.mark.parametrize("path", [["ring_table", "freq_hz"], ["ring_table"], ["pump", "down_a"], ["filter_c1_f"],
                                  ["pfd_delay_s"], ["vmid_v"]])
def test_missing_parameter_fails(path):
    params = copy.deepcopy(linear_params())
    part = params
    for key in path[:-1]:
        part = part[key]
    del part[path[-1]]
    with pytest.raises(loopgain.LoopError, match=path[-1]):
        loopgain.analyse(params, stand_in_trims())


def test_missing_trim_entry_fails():
    result = loopgain.analyse(linear_params(), stand_in_trims())
    band = next(case["band"] for case in result["cases"] if case["divide"] == 8 and case["picked"])
    missing = stand_in_trims()
    del missing[(8, band)]
    outside = stand_in_trims()
    outside[(8, band)] = 64
    for trims in (missing, outside):
        with pytest.raises(loopgain.LoopError, match="trim entry"):
            loopgain.analyse(linear_params(), trims)


def test_unreachable_target_fails():
    params = linear_params()
    params["ring_table"]["freq_hz"] = [[freq * (1 + 0.2 * (v - 0.35)) for v in VOLTAGES] for freq in BAND_HZ]
    with pytest.raises(loopgain.LoopError, match="does not reach"):
        loopgain.analyse(params, stand_in_trims())
