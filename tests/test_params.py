"""Tests of the parameter measures that need no simulator"""

from pathlib import Path

import numpy as np
import pytest

from nikel import params, ringsweep, trim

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


@pytest.mark.parametrize("freq, window", [(1e9, 6.0), (3.2e9, 1.875), (0.7e9, 8.572), (4.5e9, 1.334)])
def test_table_window_is_six_periods(freq, window):
    assert params.table_window_ns(freq) == pytest.approx(window, abs=1e-9)


@pytest.mark.parametrize("freq", [0.0, -1e9, float("nan"), float("inf")])
def test_table_window_rejects_bad_frequency(freq):
    with pytest.raises(params.ParamsError, match="positive frequency"):
        params.table_window_ns(freq)


class TableSetup:
    vdd = 0.665

    def __init__(self, temp=125, process="SS"):
        self.header = header().replace(".temp 125", f".temp {temp}").replace("7nm_SS", f"7nm_{process}")


def small_survey():
    return trim.read_survey(CASES / "ring_survey_small.csv")


@pytest.mark.parametrize("temp, base", [(125, 1.5e9), (-40, 1.0e9), (100, 1.5e9), (-10, 1.0e9)])
def test_expected_frequencies_from_nearest_condition(temp, base):
    print(f"survey of ss at 125 C (1.5 GHz) and -40 C (1.0 GHz), asked at {temp} C")
    points = [(0, 0.35), (3, 0.275), (7, 0.5)]
    expected, condition = params.expected_frequencies(TableSetup(temp), points, small_survey())
    assert condition[:2] == ("ss", 125.0 if base == 1.5e9 else -40.0)
    assert expected == pytest.approx([base, base * 1.1 ** 3 * 0.85, base * 1.1 ** 7 * 1.3], rel=1e-6)


def test_expected_frequencies_hold_the_curve_ends():
    expected, _ = params.expected_frequencies(TableSetup(), [(0, 0.10), (0, 0.60)], small_survey())
    assert expected == pytest.approx([1.05e9, 1.95e9], rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("* corner\n.temp 25\n", "0 of the kit's model files"),
    ("* corner\n.include /x/7nm_TT.pm\n.include /x/7nm_FF.pm\n", "2 of the kit's model files"),
])
def test_header_process_needs_one_model_file(text, message):
    assert params.header_process(header()) == "ss"
    with pytest.raises(params.ParamsError, match=message):
        params.header_process(text)


def test_expected_frequencies_need_the_process():
    with pytest.raises(params.ParamsError, match="no condition of process ff"):
        params.expected_frequencies(TableSetup(process="FF"), [(0, 0.35)], small_survey())


def test_missing_survey_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        params.expected_frequencies(TableSetup(), [(0, 0.35)], trim.read_survey(tmp_path / "absent.csv"))


def sweep_record(holds, freqs, stop_ns=None, step_ps=2.0):
    """A clock at freqs[k] through hold k, phase continuous, with vreg and ring current held."""
    stop = (holds[-1][2] if stop_ns is None else stop_ns) * NS
    time = np.append(np.arange(0.0, stop - step_ps * PS / 2, step_ps * PS), stop)
    rate = np.zeros_like(time)
    for (step, _, end), freq in zip(holds, freqs):
        rate[(time >= step * NS) & (time <= end * NS)] = freq
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    value = 0.35 * (1 + np.tanh(6 * np.sin(2 * np.pi * phase)))
    return time, value, {"vreg": np.full_like(time, 0.45), "ring_current": np.full_like(time, 2e-3)}


def fake_sweeps(monkeypatch, true_freq, stop_ns=None):
    """Stand in for the stepped runs with clocks at true_freq[(band, vctrl)], measured by hold_figures."""
    calls = []

    def measure_points(setup, points, folder, record=(), runs=1, settle_ns=ringsweep.SETTLE_NS,
                       window_ns=ringsweep.WINDOW_NS, meter=False, min_edges=ringsweep.MIN_EDGES, **kwargs):
        calls.append({"points": list(points), "windows": list(window_ns), "min_edges": min_edges})
        holds = ringsweep.schedule(len(points), settle_ns, window_ns)
        time, value, vectors = sweep_record(holds, [true_freq[point] for point in points], stop_ns)
        return ringsweep.hold_figures(time, value, 0.35, holds, {name: vectors[name] for name in record},
                                      min_edges)

    monkeypatch.setattr(ringsweep, "measure_points", measure_points)
    return calls


@pytest.mark.parametrize("order", [[(0, 0.1), (7, 0.6)], [(7, 0.6), (0, 0.1)]])
def test_table_measure_at_1_and_3p2_ghz(monkeypatch, tmp_path, order):
    print("1 GHz and 3.2 GHz, each expected right: six periods each, one look")
    truth = {(0, 0.1): 1e9, (7, 0.6): 3.2e9}
    calls = fake_sweeps(monkeypatch, truth)
    figures = params.measure_table(None, order, tmp_path, [truth[point] for point in order])
    assert len(calls) == 1
    assert calls[0]["windows"] == pytest.approx([params.table_window_ns(truth[point]) for point in order])
    for point, figure in zip(order, figures):
        assert figure["freq"] == pytest.approx(truth[point], rel=2e-4)
        assert figure["edges"] in (6, 7)
        assert figure["vreg_cycles"] == pytest.approx(0.45, rel=1e-9)


def test_fixed_two_ns_window_is_too_short_at_1_ghz():
    holds = ringsweep.schedule(1, params.TABLE_SETTLE_NS, 2.0)
    time, value, _ = sweep_record(holds, [1e9])
    with pytest.raises(ringsweep.SweepError, match="fewer than 5"):
        ringsweep.hold_figures(time, value, 0.35, holds, min_edges=params.TABLE_MIN_EDGES)


@pytest.mark.parametrize("order", [[(0, 0.1), (7, 0.6)], [(7, 0.6), (0, 0.1)]])
def test_table_measures_a_slow_point_again(monkeypatch, tmp_path, order, capsys):
    print("1 GHz expected at 1.6 GHz: 3.75 ns holds 3 or 4 edges, so a second look over 6 ns")
    truth = {(0, 0.1): 1e9, (7, 0.6): 3.2e9}
    guess = {(0, 0.1): 1.6e9, (7, 0.6): 3.2e9}
    calls = fake_sweeps(monkeypatch, truth)
    figures = params.measure_table(None, order, tmp_path, [guess[point] for point in order])
    assert len(calls) == 2
    assert calls[1]["points"] == [(0, 0.1)] and calls[1]["min_edges"] == params.TABLE_MIN_EDGES
    assert calls[1]["windows"] == pytest.approx([6.0], abs=0.002)
    for point, figure in zip(order, figures):
        assert figure["freq"] == pytest.approx(truth[point], rel=2e-4)
        assert figure["edges"] >= 6
    assert "band 0 at 0.1000 V" in capsys.readouterr().out


def test_table_fails_far_below_its_estimate(monkeypatch, tmp_path):
    truth = {(0, 0.1): 0.45e9, (7, 0.6): 3.2e9}
    fake_sweeps(monkeypatch, truth)
    with pytest.raises(params.ParamsError, match="fewer than 2"):
        params.measure_table(None, [(0, 0.1), (7, 0.6)], tmp_path, [3.2e9, 3.2e9])


def test_table_fails_on_a_short_record(monkeypatch, tmp_path):
    truth = {(0, 0.1): 1e9, (7, 0.6): 3.2e9}
    fake_sweeps(monkeypatch, truth, stop_ns=8.0)
    with pytest.raises(params.ParamsError, match="stopped"):
        params.measure_table(None, [(0, 0.1), (7, 0.6)], tmp_path, [1e9, 3.2e9])


def test_ring_table_sizes_windows_from_the_survey(monkeypatch, tmp_path):
    points = [(band, vctrl) for band in range(8) for vctrl in params.vctrl_points(0.3325)]
    survey = small_survey()
    expected, _ = params.expected_frequencies(TableSetup(-40), points, survey)
    truth = {point: 0.95 * freq for point, freq in zip(points, expected)}
    calls = fake_sweeps(monkeypatch, truth)
    table, loads = params.ring_table(TableSetup(-40), tmp_path, 0.3325, survey=survey)
    assert len(calls) == 1
    assert calls[0]["windows"][0] == pytest.approx(6 / 0.7, abs=0.002)
    assert np.array(table["freq_hz"]).ravel() == pytest.approx([truth[point] for point in points], rel=2e-4)
    assert np.array(loads["ring_current"]) == pytest.approx(2e-3, rel=1e-9)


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
