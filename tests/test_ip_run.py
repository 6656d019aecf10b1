"""Whole IP run measure and record tests"""

from pathlib import Path

import numpy as np
import pytest

from nikel import ip_run, loop
from nikel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
REF_PERIOD = 1 / loop.REF_HZ
OUT_PERIOD = 1 / loop.TARGET_HZ
FIRST_REF = 10.3 * NS
EDGES = 160
T_END = FIRST_REF + (EDGES - 1) * REF_PERIOD + REF_PERIOD / 2
VDD = 0.7


def reference():
    return FIRST_REF + REF_PERIOD * np.arange(EDGES)


def output(period=OUT_PERIOD):
    return np.arange(0.0, T_END + period, period)


def feedback(offsets_ps):
    return reference() + np.asarray(offsets_ps) * PS


def settling(bad_before, bad_ps=20.0, good_ps=2.0, blips=()):
    """fb offsets of bad_ps up to edge bad_before, good_ps after, and bad_ps again at each blip."""
    offsets = np.where(np.arange(EDGES) < bad_before, bad_ps, good_ps)
    offsets[list(blips)] = bad_ps
    return offsets


def window_end(edge):
    """End of the first window whose every edge lies at or after the given edge."""
    return reference()[edge + loop.LOCK_CYCLES - 1] + REF_PERIOD / 4


# Time of lock

def test_lock_after_settling():
    since = ip_run.locked_since(reference(), feedback(settling(60)), output(), T_END)
    print(f"locked since {since / NS:.4f} ns")
    assert since == pytest.approx(window_end(60), abs=0.01 * PS)


def test_locked_throughout():
    since = ip_run.locked_since(reference(), feedback(settling(0)), output(), T_END)
    assert since == pytest.approx(window_end(1), abs=0.01 * PS)


@pytest.mark.parametrize("first, second", [(40, 90), (90, 40)])
def test_latest_loss_sets_the_time(first, second):
    # A loss after the first lock restarts the count, in whichever order the two bad stretches come
    offsets = settling(min(first, second), blips=[max(first, second)])
    since = ip_run.locked_since(reference(), feedback(offsets), output(), T_END)
    assert since == pytest.approx(window_end(max(first, second) + 1), abs=0.01 * PS)


def test_drift_just_under_the_rule():
    since = ip_run.locked_since(reference(), feedback(settling(60, bad_ps=2.9)), output(), T_END)
    assert since == pytest.approx(window_end(1), abs=0.01 * PS)


def test_unlocked_at_the_end():
    offsets = settling(60, blips=[EDGES - 3])
    assert ip_run.locked_since(reference(), feedback(offsets), output(), T_END) is None


def test_wrong_output_period_never_locks():
    since = ip_run.locked_since(reference(), feedback(settling(0)), output(OUT_PERIOD * 1.002), T_END)
    assert since is None


def test_slip_breaks_the_lock():
    fb = np.delete(feedback(settling(0)), 100)
    since = ip_run.locked_since(reference(), fb, output(), T_END)
    assert since == pytest.approx(window_end(101), abs=0.01 * PS)


def test_no_ref_edges_fails():
    with pytest.raises(MeasureError):
        ip_run.locked_since([], feedback(settling(0)), output(), T_END)


def test_ref_edge_not_finite_fails():
    ref = reference()
    ref[5] = np.nan
    with pytest.raises(MeasureError):
        ip_run.locked_since(ref, feedback(settling(0)), output(), T_END)


def test_record_shorter_than_a_window_fails():
    with pytest.raises(MeasureError):
        ip_run.locked_since(reference()[:10], feedback(settling(0))[:10], output(), FIRST_REF + 10 * REF_PERIOD)


def test_no_fb_edges_fails():
    with pytest.raises(MeasureError):
        ip_run.locked_since(reference(), [], output(), T_END)


# Strobe figures

DLL_PERIOD = OUT_PERIOD
CELL_RISE = [80 * PS, 76 * PS, 79 * PS, 77.5 * PS]
CELL_FALL = [78 * PS, 81 * PS, 77 * PS, 76.5 * PS]
STEP = 1 * PS
EDGE = 20 * PS
VDL = 0.46
ENABLE = 5 * NS
STOP = 14 * NS


def trapezoids(time, rises, falls, high):
    points, levels = [], []
    for rise, fall in zip(rises, falls):
        points += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0, high, high, 0]
    return np.interp(time, points, levels)


def strobe_record(rise_shift=0.0, fall_shift=0.0, early_toggles=True):
    """Columns of a run's record for a locked line, with dqs a quarter late plus a shift for each edge."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    rises = 0.2 * NS + DLL_PERIOD * np.arange(int(STOP / DLL_PERIOD) + 2)
    falls = rises + DLL_PERIOD / 2
    taps = [trapezoids(time, rises, falls, VDL)]
    for rise_delay, fall_delay in zip(CELL_RISE, CELL_FALL):
        rises, falls = rises + rise_delay, falls + fall_delay
        taps.append(trapezoids(time, rises, falls, VDL))

    # Drive clk_dq from t0 and dqs a quarter period behind it
    base = 0.2 * NS + DLL_PERIOD * np.arange(int(STOP / DLL_PERIOD) + 2) + 15 * PS
    clk_dq = trapezoids(time, base, base + 0.48 * DLL_PERIOD, VDD)
    dqs = trapezoids(time, base + DLL_PERIOD / 4 + rise_shift, base + 0.48 * DLL_PERIOD + DLL_PERIOD / 4 + fall_shift,
                     VDD)
    early = VDD * (np.floor(time / (3 * DLL_PERIOD)) % 2) if early_toggles else np.full_like(time, VDD)
    columns = [*taps, clk_dq, dqs, np.full_like(time, 0.44), np.full_like(time, VDL), early,
               np.full_like(time, -2e-3)]
    data = {"time": time}
    data.update(zip(ip_run.dll_bench.RECORDED, columns))
    return data


def test_strobe_waves_follow_the_bench_names():
    data = strobe_record()
    waves = ip_run.strobe_waves(data)
    assert waves["t0"] is data["v(xstrobe.t0)"]
    assert waves["t4"] is data["v(xstrobe.t4)"]
    assert waves["dqs"] is data["v(dqs)"]
    assert waves["supply"] is data["i(vstrobe_supply)"]


def test_strobe_figures_of_a_locked_line():
    figures = ip_run.strobe_figures(strobe_record(rise_shift=0.01 * DLL_PERIOD, fall_shift=-0.02 * DLL_PERIOD),
                                    VDD, ENABLE)
    print({key: value for key, value in figures.items()})
    assert figures["cell_rise_ps"] == pytest.approx([value / PS for value in CELL_RISE], abs=0.05)
    assert figures["cell_fall_ps"] == pytest.approx([value / PS for value in CELL_FALL], abs=0.05)
    assert figures["quarter_rise_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["quarter_fall_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["quarter_error_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert figures["duty_clk_dq_pct"] == pytest.approx(48.0, abs=0.1)
    assert figures["duty_dqs_pct"] == pytest.approx(45.0, abs=0.1)
    assert figures["locked"] == 1 and figures["dithering"] == 1
    assert 0 <= figures["lock_ns"] < DLL_PERIOD / NS


def test_strobe_figures_keep_rise_and_fall_apart():
    figures = ip_run.strobe_figures(strobe_record(rise_shift=-0.02 * DLL_PERIOD, fall_shift=0.01 * DLL_PERIOD),
                                    VDD, ENABLE)
    assert figures["quarter_rise_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["quarter_fall_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["quarter_error_pct"] == pytest.approx(-2.0, abs=0.02)


def test_strobe_without_dither_is_not_locked():
    assert ip_run.strobe_figures(strobe_record(early_toggles=False), VDD, ENABLE)["locked"] == 0


def test_strobe_record_without_a_tap_fails():
    data = strobe_record()
    del data["v(xstrobe.t3)"]
    with pytest.raises(KeyError):
        ip_run.strobe_figures(data, VDD, ENABLE)


def test_flat_dqs_fails():
    data = strobe_record()
    data["v(dqs)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        ip_run.strobe_figures(data, VDD, ENABLE)


# Circuit

def test_strobe_takes_the_pll_nets():
    circuit = ip_run.ip_circuit(VDD, 6, 6, 12.0, 10.0, enable_ns=310.0)
    strobe = [line for line in circuit if line.startswith("xstrobe ")]
    assert len(strobe) == 1
    assert strobe[0].split()[1:] == ["clk_dll", "vref", "ibias_amp", "reg_en", "dll_en", "band2", "band1", "band0",
                                     "clk_dq", "dqs", "dll_early", "vdd_strobe", "0", "nikel_strobe"]
    assert not any(line.startswith("cdll_input") for line in circuit)
    assert "venable enable_source 0 pwl(0 0 310.0n 0 310.0200n 0.7)" in circuit
    assert "renable enable_source dll_en 100" in circuit
    assert {"cload_dq clk_dq 0 5e-14", "cload_dqs dqs 0 5e-14", "clogic dll_early 0 1e-15"} <= set(circuit)


def test_run_stops_at_the_loop_bench_stop():
    assert ip_run.ENABLE_NS == loop.PFD_RELEASE_NS + 300
    assert ip_run.STOP_NS == ip_run.ENABLE_NS + 80 == loop.RUN_NS


def test_circuit_without_the_replica_load_fails(monkeypatch):
    monkeypatch.setattr(loop, "loop_circuit", lambda *args: ["vdd vdd 0 0.7"])
    with pytest.raises(ip_run.IpRunError):
        ip_run.ip_circuit(VDD, 6, 6, 12.0, 10.0)


# Record

def figures():
    return {
        "run": {"band": 6, "trim": 6, "vctrl_start_v": 0.347123, "dll_enable_ns": 310.0, "stop_ns": 390.0,
                "pll_cycles": 20, "dll_cycles": 20, "projected_cpu_min": 31.2, "cpu_min": 40.5},
        "pll": {"locked": 1, "period_error_pct": -0.00012, "static_phase_error_ps": 1.95, "offset_drift_ps": 0.26,
                "slips": 0, "power_mw": 3.42, "final_vctrl_v": 0.346512, "locked_at_enable": 1,
                "locked_since_ns": 191.25},
        "dll": {"locked": 1, "dithering": 1, "line_error_pct": 4.7, "quarter_error_pct": 0.85,
                "quarter_rise_pct": 0.85, "quarter_fall_pct": 0.4, "cell_rise_ps": [78.75, 82.21, 79.09, 78.32],
                "cell_fall_ps": [81.58, 80.78, 81.06, 83.89], "cell_spread_pct": 4.3, "duty_clk_dq_pct": 47.46,
                "duty_dqs_pct": 47.46, "lock_ns": 4.1, "power_mw": 1.40, "vdll_v": 0.4445, "vdl_v": 0.462},
    }


HEADER = {"command": "make ip-tt", "commit": "0123456789abcdef0123456789abcdef01234567", "corner": "tt_0p70v_25c"}


def test_record_round_trip(tmp_path):
    path = tmp_path / "ip.txt"
    ip_run.write_record(path, HEADER, figures())
    header, sections = ip_run.read_record(path)
    assert header == HEADER
    assert sections["dll"]["cell_rise_ps"] == [78.75, 82.21, 79.09, 78.32]
    assert sections["pll"]["locked_since_ns"] == pytest.approx(191.25)
    assert sections["run"]["band"] == 6 and sections["pll"]["slips"] == 0


def test_record_never_locked(tmp_path):
    path = tmp_path / "ip.txt"
    values = figures()
    values["pll"]["locked_since_ns"] = ip_run.NEVER
    ip_run.write_record(path, HEADER, values)
    assert ip_run.read_record(path)[1]["pll"]["locked_since_ns"] == ip_run.NEVER


def test_record_case_reads():
    header, sections = ip_run.read_record(CASES / "ip_run_record.txt")
    assert header["commit"].endswith("with uncommitted changes")
    assert sections["dll"]["quarter_error_pct"] == pytest.approx(0.848)
    assert sections["dll"]["cell_fall_ps"][3] == pytest.approx(83.89)


@pytest.mark.parametrize("case", ["ip_run_record_garbled.txt", "ip_run_record_missing.txt",
                                  "ip_run_record_doubled.txt", "ip_run_record_flag.txt", "ip_run_record_commit.txt",
                                  "ip_run_record_negative_delay.txt", "empty.txt", "no_such_record.txt"])
def test_bad_record_fails(case):
    with pytest.raises(ip_run.IpRunError):
        ip_run.read_record(CASES / case)
