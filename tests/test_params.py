"""Tests of the parameter measures that need no simulator"""

from pathlib import Path

import numpy as np
import pytest

from nikel import params

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def header():
    return (CASES / "params_header.txt").read_text()


# Values and expressions

@pytest.mark.parametrize("text, expected", [
    ("12p", 12e-12), ("0.2p", 0.2e-12), ("6k", 6e3), ("1meg", 1e6), ("1MEG", 1e6), ("3m", 3e-3),
    ("4.9k", 4.9e3), ("1e-15", 1e-15), ("2.5nF", 2.5e-9), ("{6k*rscale}", 7.2e3),
    ("{12p*cscale}", 9.6e-12), ("{cwire}", 0.15e-15), ("{vdd/2}", 0.3325), ("{-(1k + 2k)/3}", -1e3),
])
def test_evaluate_known_values(text, expected):
    names = {"rscale": 1.2, "cscale": 0.8, "cwire": 0.15e-15, "vdd": 0.665}
    assert params.evaluate(text, names) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["{6k*rscal}", "{6k*}", "fast", "{__import__('os')}", "{1/0}", "{a.b}"])
def test_evaluate_rejects_garbled(text):
    with pytest.raises(params.ParamsError):
        params.evaluate(text, {"rscale": 1.0})


def test_header_params():
    names = params.header_params(header())
    assert names == {"vdd": 0.665, "rscale": 1.2, "cscale": 0.8, "cwire": 0.15e-15, "vtsigma_fin": 0.030}


def test_header_without_params_fails():
    with pytest.raises(params.ParamsError, match="no .param"):
        params.header_params("* corner\n.temp 25\n")


# Loop filter

def test_filter_known_answer():
    print("filter of 5k, 10p and 0.25p at rscale 1.2 and cscale 0.8, next to a spare one")
    values = params.filter_values((CASES / "params_filter.sp").read_text(), header())
    assert values["filter_r_ohm"] == pytest.approx(6000.0)
    assert values["filter_c1_f"] == pytest.approx(8e-12 + 0.15e-15)
    assert values["filter_c2_f"] == pytest.approx(0.2e-12 + 0.3e-15)


def test_filter_value_with_spaces_and_multiplier(tmp_path):
    text = (CASES / "params_filter.sp").read_text()
    spaced = text.replace("c1 nzero vss {10p*cscale}", "c1 nzero vss { 10p * cscale }")
    assert params.filter_values(spaced, header())["filter_c1_f"] == pytest.approx(8e-12 + 0.15e-15)
    doubled = text.replace("c1 nzero vss {10p*cscale}", "c1 nzero vss {10p*cscale} m=2")
    with pytest.raises(params.ParamsError, match="cannot read"):
        params.filter_values(doubled, header())


def test_filter_through_include(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".include {CASES / 'params_filter.sp'}\n")
    values = params.filter_values(netlist.read_text(), header())
    assert values["filter_r_ohm"] == pytest.approx(6000.0)


@pytest.mark.parametrize("name, message", [
    ("params_filter_garbled.sp", "rscal"),
    ("params_filter_floating.sp", "off the R, C1, C2"),
    ("empty.txt", "no subcircuit"),
])
def test_filter_garbled_fails(name, message):
    with pytest.raises(params.ParamsError, match=message):
        params.filter_values((CASES / name).read_text(), header())


def test_filter_missing_include_fails():
    with pytest.raises(params.ParamsError, match="missing included file"):
        params.filter_values(".include /nowhere/loop_filter.sp\n", header())


# Pump

def test_pump_fit_known_answer():
    codes = (0, 16, 32, 63)
    up = [(16 + code) * 0.9e-6 for code in codes]
    down = [(16 + code) * 0.85e-6 for code in codes]
    fit = params.fit_pump(codes, up, down)
    assert fit["trim"] == list(range(64))
    assert len(fit["up_a"]) == 64
    assert fit["up_a"][0] == pytest.approx(14.4e-6)
    assert fit["up_a"][10] == pytest.approx(23.4e-6)
    assert fit["up_a"][63] == pytest.approx(71.1e-6)
    assert fit["down_a"][63] == pytest.approx(79 * 0.85e-6)
    assert fit["measured_up_a"] == up


@pytest.mark.parametrize("codes, up, down", [
    ((0, 63), [70e-6, 14e-6], [14e-6, 70e-6]),
    ((0, 63), [14e-6, 70e-6], [70e-6, 14e-6]),
    ((0,), [14e-6], [14e-6]),
    ((0, 63), [14e-6], [14e-6, 70e-6]),
])
def test_pump_fit_rejects_bad_input(codes, up, down):
    with pytest.raises(params.ParamsError):
        params.fit_pump(codes, up, down)


# Ring table

def test_vctrl_points_merge_and_sort():
    assert params.vctrl_points(0.35) == [0.10, 0.20, 0.30, 0.35, 0.40, 0.50, 0.60]
    assert params.vctrl_points(0.3005, [0.3657]) == [0.10, 0.20, 0.30, 0.3657, 0.40, 0.50, 0.60]


def test_hold_windows():
    assert params.hold_window_ns(0, 0.10) == params.SLOW_WINDOW_NS
    assert params.hold_window_ns(3, 0.20) == params.SLOW_WINDOW_NS
    assert params.hold_window_ns(3, 0.30) == params.TABLE_WINDOW_NS
    assert params.hold_window_ns(4, 0.10) == params.TABLE_WINDOW_NS
    assert params.SLOW_WINDOW_NS > params.TABLE_WINDOW_NS


def ring(at_vmid):
    voltages = [0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6]
    return {"vctrl_v": voltages,
            "freq_hz": [[freq * (1 + 2.0 * (v - 0.35)) for v in voltages] for freq in at_vmid]}


def test_operating_band_in_both_orders():
    print("band 5 nearer 3.2 GHz, then band 4")
    bands = [1.5e9, 1.7e9, 2.0e9, 2.3e9, 2.8e9, 3.1e9, 3.6e9, 4.1e9]
    band, vctrl = params.operating_band(ring(bands), 0.35)
    assert band == 5
    assert vctrl == pytest.approx(0.35 + (3.2 / 3.1 - 1) / 2.0, abs=1e-9)
    bands[4], bands[5] = 3.15e9, 3.5e9
    band, vctrl = params.operating_band(ring(bands), 0.35)
    assert band == 4
    assert vctrl == pytest.approx(0.35 + (3.2 / 3.15 - 1) / 2.0, abs=1e-9)


def test_operating_band_out_of_reach_fails():
    table = ring([1e9] * 8)
    with pytest.raises(params.ParamsError, match="does not reach"):
        params.operating_band(table, 0.35)


# Ring load from the table

def load_rows(voltages, scale=1.0):
    """vreg rising 0.45 V/V with vctrl, ring current 12 mA/V^2 times vreg squared, in band 6 only."""
    vreg = [0.30 + 0.45 * v for v in voltages]
    current = [scale * 12e-3 * level ** 2 for level in vreg]
    rows = {"vreg": [[0.4] * len(voltages)] * 8, "ring_current": [[1e-3] * len(voltages)] * 8}
    rows["vreg"] = [vreg if band == 6 else row for band, row in enumerate(rows["vreg"])]
    rows["ring_current"] = [current if band == 6 else row for band, row in enumerate(rows["ring_current"])]
    return rows


def test_table_load_known_answer():
    table = ring([3e9] * 8)
    vreg, current, conductance = params.table_load(table, load_rows(table["vctrl_v"]), 6, 0.37)
    expected = 0.30 + 0.45 * 0.37
    assert vreg == pytest.approx(expected, rel=1e-9)
    assert current == pytest.approx(12e-3 * expected ** 2, rel=1e-9)
    assert conductance == pytest.approx(2 * 12e-3 * expected, rel=1e-9)
    _, _, doubled = params.table_load(table, load_rows(table["vctrl_v"], 2.0), 6, 0.37)
    assert doubled == pytest.approx(2 * conductance, rel=1e-9)


@pytest.mark.parametrize("change", ["falling", "negative", "outside", "nan"])
def test_table_load_bad_holds_fail(change):
    table = ring([3e9] * 8)
    rows = load_rows(table["vctrl_v"])
    vctrl = 0.37
    if change == "falling":
        rows["ring_current"][6] = rows["ring_current"][6][::-1]
    elif change == "negative":
        rows["vreg"][6] = [-level for level in rows["vreg"][6]]
    elif change == "outside":
        vctrl = 0.65
    else:
        rows["ring_current"][6] = [float("nan")] * len(table["vctrl_v"])
    with pytest.raises(params.ParamsError):
        params.table_load(table, rows, 6, vctrl)


def test_regulator_from_a_given_load_runs_no_ring(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, timeout=None, init=None):
        decks.append(deck)
        return "vreg_dc_v = 0.45\ngain_dc = 0.452\npole_hz = 2.6e9\nphase_20mhz_deg = -0.5\n"

    monkeypatch.setattr(params.spice, "run", run)
    monkeypatch.setattr(params, "load_transient", lambda *args: pytest.fail("the ring ran again"))

    class Corner:
        vdd = 0.7

        def deck(self, title, body):
            return f"{title}\n{body}\n.end\n"

    figures = params.regulator_response(Corner(), tmp_path, 6, 0.35, (0.46, 2.5e-3, 1 / 58.0))
    assert len(decks) == 1 and "rring vreg sink 58" in decks[0]
    assert figures["ring_load_ohm"] == pytest.approx(58.0) and figures["ring_load_a"] == 2.5e-3
    assert figures["regulator_phase_pole_hz"] == pytest.approx(20e6 / np.tan(np.radians(0.5)))


# Waveform arithmetic

def test_cycle_mean_whole_cycles():
    time = np.linspace(0, 10 * NS, 10001)
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / NS)
    assert params.cycle_mean(time, value, 1 * NS, 8 * NS) == pytest.approx(2e-3, rel=1e-6)
    assert params.cycle_mean(time, value, 1 * NS, 1.5 * NS) == pytest.approx(2e-3 + 2e-3 / np.pi, rel=1e-4)


def pulses(time, rises, falls, vdd=0.7, edge=10 * PS):
    """Trapezoid pulses from each rise to the next fall, with linear edges."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1))
    return vdd * value


def delay_waveforms(divider, pfd, reset, fb_lag):
    """clk_div at 3.2 GHz, fb every eighth clock, and PFD outputs with the given timing."""
    time = np.arange(0, 12 * NS, 0.5 * PS)
    clock_rise = 0.2 * NS + np.arange(40) * 312.5 * PS
    fb_rise = clock_rise[4::8] + divider
    ref_rise = fb_rise - fb_lag
    up_rise = ref_rise + pfd
    dn_rise = fb_rise + pfd
    late = np.maximum(up_rise, dn_rise)
    return {
        "time": time,
        "clk_div": pulses(time, clock_rise, clock_rise + 156 * PS),
        "fb": pulses(time, fb_rise, fb_rise + 1.25 * NS),
        "ref": pulses(time, ref_rise, ref_rise + 1.25 * NS),
        "up": pulses(time, up_rise, late + reset),
        "dn": pulses(time, dn_rise, late + reset),
    }


@pytest.mark.parametrize("fb_lag", [400 * PS, -300 * PS])
def test_delay_figures_known_answer(fb_lag):
    print(f"fb {fb_lag / PS:.0f} ps behind ref")
    figures = params.delay_figures(delay_waveforms(40 * PS, 30 * PS, 35 * PS, fb_lag), 0.35, 1 * NS)
    assert figures["divider_delay_s"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert figures["pfd_delay_s"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert figures["pfd_reset_width_s"] == pytest.approx(35 * PS, abs=0.5 * PS)


def test_delay_figures_need_fb():
    data = delay_waveforms(40 * PS, 30 * PS, 35 * PS, 400 * PS)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(params.ParamsError, match="clk_div-to-fb"):
        params.delay_figures(data, 0.35, 1 * NS)


def test_delay_figures_need_pfd_pulses():
    data = delay_waveforms(40 * PS, 30 * PS, 35 * PS, 400 * PS)
    data["up"] = np.zeros_like(data["time"])
    with pytest.raises(params.ParamsError, match="ref-to-up"):
        params.delay_figures(data, 0.35, 1 * NS)
