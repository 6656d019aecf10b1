"""Die loop measure and record tests."""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from nikel import die_loop, loop, spice
from nikel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 2.5e-9
STEP = 1e-12


def pulse_train(charges_fc, width=10e-12, lead=4e-12, first_edge=3e-9, extra=0.0):
    """Ref edges a period apart and a current of one pulse a cycle that starts lead before its edge.

    Each pulse carries the given charge, so it straddles its ref edge. extra adds a down pulse of that
    charge 1 ns after every edge.
    """
    edges = first_edge + PERIOD * np.arange(len(charges_fc))
    time = np.arange(0.0, edges[-1] + PERIOD / 2 + 5 * STEP, STEP)
    current = np.zeros_like(time)
    for edge, charge in zip(edges, charges_fc):
        inside = (time >= edge - lead - STEP / 2) & (time < edge - lead + width - STEP / 2)
        current[inside] = charge * 1e-15 / width
        if extra:
            later = (time >= edge + 1e-9 - STEP / 2) & (time < edge + 1e-9 + width - STEP / 2)
            current[later] = -extra * 1e-15 / width
    return time, current, edges


# Charge a reference cycle

def test_charge_of_each_cycle_known_answer():
    charges_fc = [0.2, -0.3, 0.5, 0.1]
    time, current, edges = pulse_train(charges_fc)
    charges, (start, stop) = die_loop.cycle_charges(time, current, edges, PERIOD, 4)
    print("charges", charges * 1e15, "fC")
    # A pulse from 4 ps before to 6 ps after its edge counts whole in its own cycle
    assert charges * 1e15 == pytest.approx(charges_fc, abs=0.01)
    assert (start, stop) == (pytest.approx(edges[0] - PERIOD / 2), pytest.approx(edges[-1] + PERIOD / 2))


def test_charge_is_net_of_up_and_down():
    time, current, edges = pulse_train([0.4, 0.4, 0.4], extra=0.1)
    charges, _ = die_loop.cycle_charges(time, current, edges, PERIOD, 3)
    assert charges * 1e15 == pytest.approx([0.3, 0.3, 0.3], abs=0.01)


def test_charge_takes_the_last_cycles():
    time, current, edges = pulse_train([1.0, 1.0, 0.2, -0.2, 0.3])
    charges, _ = die_loop.cycle_charges(time, current, edges, PERIOD, 3)
    assert charges * 1e15 == pytest.approx([0.2, -0.2, 0.3], abs=0.01)


def test_charge_leaves_out_a_cycle_cut_by_the_record():
    time, current, edges = pulse_train([0.2, 0.3, 0.4])
    cut = time <= edges[-1] + PERIOD / 4
    charges, _ = die_loop.cycle_charges(time[cut], current[cut], edges, PERIOD, 2)
    assert charges * 1e15 == pytest.approx([0.2, 0.3], abs=0.01)
    with pytest.raises(MeasureError, match="fewer than 3"):
        die_loop.cycle_charges(time[cut], current[cut], edges, PERIOD, 3)


def test_charge_of_a_constant_current():
    time = np.arange(0.0, 12e-9, 5e-12)
    edges = np.array([2e-9, 4.5e-9, 7e-9, 9.5e-9])
    charges, _ = die_loop.cycle_charges(time, np.full_like(time, -2e-6), edges, PERIOD, 4)
    assert charges == pytest.approx(np.full(4, -2e-6 * PERIOD), rel=1e-9)


def test_charge_refuses_bad_input():
    time, current, edges = pulse_train([0.2, 0.3])
    with pytest.raises(MeasureError):
        die_loop.cycle_charges(time, current[:-1], edges, PERIOD, 2)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        die_loop.cycle_charges(time, broken, edges, PERIOD, 2)
    with pytest.raises(MeasureError):
        die_loop.cycle_charges(time[::-1], current, edges, PERIOD, 2)
    with pytest.raises(MeasureError):
        die_loop.cycle_charges(time, current, edges, PERIOD, 0)
    with pytest.raises(MeasureError, match="a period apart"):
        die_loop.cycle_charges(time, current, edges * np.array([1.0, 0.8]), PERIOD, 2)


def ref_wave(time, edges, vdd):
    """A reference that rises through vdd/2 at each edge and falls half a period later."""
    phase = np.zeros_like(time, dtype=bool)
    for edge in edges:
        phase |= (time >= edge) & (time < edge + PERIOD / 2)
    return np.where(phase, vdd, 0.0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_charge_figures_pick_least_and_greatest_in_both_orders(order):
    charges_fc = [-0.6, -0.1, 0.2, 0.9]
    if order == "falling":
        charges_fc = charges_fc[::-1]
    time, current, edges = pulse_train(charges_fc, first_edge=3e-9 + 1e-12 / 3)
    vctrl = 0.35 + 0.01 * np.sin(time / 1e-9)
    data = {"time": time, "ref": ref_wave(time, edges, 0.7), loop.RECORD_NAMES[3]: vctrl,
            die_loop.PROBE_NAME: current}
    figures = die_loop.charge_figures(data, 0.7, cycles=4)
    print(order, figures)
    assert figures["charge_min_fc"] == pytest.approx(-0.6, abs=0.01)
    assert figures["charge_max_fc"] == pytest.approx(0.9, abs=0.01)
    assert figures["charge_mean_fc"] == pytest.approx(0.1, abs=0.01)
    window = (time >= edges[0] - PERIOD / 2) & (time <= edges[-1] + PERIOD / 2)
    assert figures["vctrl_min_v"] == pytest.approx(vctrl[window].min())
    assert figures["vctrl_max_v"] == pytest.approx(vctrl[window].max())


# Probe

def test_probe_sits_between_the_pump_and_vctrl():
    top = loop.TOP.read_text()
    probed = die_loop.probed_top(top, die_loop.PUMP.read_text())
    pump = [line.split() for line in probed.splitlines() if line.split()[:1] == ["xpump"]][0]
    assert pump[-4] == die_loop.PROBE_NODE and "vctrl" not in pump
    assert f"{die_loop.PROBE} {die_loop.PROBE_NODE} vctrl 0" in probed.splitlines()
    # Every other line stays as it was
    assert [line for line in probed.splitlines() if not line.startswith(("xpump", die_loop.PROBE))] == [
        line for line in top.splitlines() if not line.startswith("xpump")]


def test_probe_refuses_a_top_without_one_pump():
    pump = die_loop.PUMP.read_text()
    top = loop.TOP.read_text()
    without = "\n".join(line for line in top.splitlines() if not line.startswith("xpump"))
    with pytest.raises(die_loop.DieLoopError, match="0 pump instances"):
        die_loop.probed_top(without, pump)
    doubled = top.replace("xfilter", "xpump up upb dn dnb a b c d e f preset i m vctrl vdd vss charge_pump\nxfilter")
    with pytest.raises(die_loop.DieLoopError, match="2 pump instances"):
        die_loop.probed_top(doubled, pump)
    with pytest.raises(die_loop.DieLoopError, match="vctrl port"):
        die_loop.probed_top(top, pump.replace(" vctrl vdd vss\n", " out vdd vss\n", 1))


def test_probed_copy_is_inlined_and_keeps_its_divider_cut(tmp_path):
    copy = tmp_path / "nikel_ring_probed.sp"
    copy.write_text(die_loop.probed_top(loop.TOP.read_text(), die_loop.PUMP.read_text()))
    circuit = loop.loop_circuit(0.7, 6, 20, 10.0, 10.0, copy)
    assert f".include {copy}" in circuit
    assert loop.divider_paths(circuit) == ["xdut.xdivider."]
    lines = [part for line in circuit for part in loop.operating_copy(line, 0.4)]
    assert f"{die_loop.PROBE} {die_loop.PROBE_NODE} vctrl 0" in lines
    assert "cdivider_stub clk_div vss 1f" in lines
    assert not any(line.startswith(".include") for line in lines)


def test_loop_deck_records_the_probe():
    setup = loop.Setup("tt")
    deck = loop.loop_deck(setup, ["r1 a 0 1k"], {}, {}, 100.0, True, probes=(die_loop.PROBE_VECTOR,))
    wrdata = [line for line in deck.splitlines() if line.startswith("wrdata")][0]
    assert wrdata.split()[2:] == ["v(ref)", "v(fb)", "v(clk_out)", "v(xdut.vctrl)", "i(vdd)",
                                  "i(v.xdut.vprobe_pump)"]


# Record

def test_record_reads_both_dies():
    header, dies = die_loop.read_record(CASES / "die_loop_record.txt")
    assert header["corner"] == "ff_0p735v_m40c"
    assert list(dies) == ["seed 4", "nominal"]
    assert dies["seed 4"]["locked"] == 0 and dies["nominal"]["locked"] == 1
    assert dies["seed 4"]["charge_min_fc"] == pytest.approx(-1.28)
    assert dies["nominal"]["band"] == 6


def test_record_keeps_a_failed_run_as_its_result():
    _, dies = die_loop.read_record(CASES / "die_loop_record_failed.txt")
    assert dies["seed 4"]["status"].startswith("failed at the loop run")
    assert dies["seed 4"]["power_mw"].startswith("not measured: ")


@pytest.mark.parametrize("name, message", [
    ("die_loop_record_garbled.txt", "not a number"),
    ("die_loop_record_missing.txt", "no power_mw"),
    ("die_loop_record_short.txt", "no commit"),
    ("empty.txt", "title"),
    ("no_such_record.txt", "cannot read"),
])
def test_broken_record_fails(name, message):
    with pytest.raises(die_loop.DieLoopError, match=message):
        die_loop.read_record(CASES / name)


def test_record_round_trip_and_its_checks(tmp_path):
    header, dies = die_loop.read_record(CASES / "die_loop_record.txt")
    path = tmp_path / "record.txt"
    die_loop.write_record(path, header, dies)
    assert die_loop.read_record(path) == (header, dies)
    text = path.read_text()
    for old, new, message in [
        ("locked = 0", "locked = 2", "neither 0 nor 1"),
        ("band = 6", "band = 6.5", "whole number"),
        ("status = completed", "status = done", "neither completed"),
        ("power_mw = 5.12", "power_mw = nan", "not finite"),
        ("power_mw = 5.12", "power_mw = not measured: ", "not a number"),
        ("commit = 0123", "commit = 9123x", "not a commit"),
        ("[nominal]", "[seed 5]", "one seed and the nominal die"),
        ("cycles = 20", "cycles = 20\nsample = 1", "unknown key"),
        ("trim = 21\n", "trim = 21\ntrim = 22\n", "trim again"),
    ]:
        assert old in text
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(die_loop.DieLoopError, match=message):
            die_loop.read_record(path)


def test_values_are_written_as_the_record_reads_them():
    assert die_loop.format_value("locked", 1) == "1"
    assert die_loop.format_value("vctrl_start_v", 0.3712344) == "0.371234"
    assert die_loop.format_value("charge_min_fc", -1.2834) == "-1.283"
    assert die_loop.format_value("power_mw", "not measured: why") == "not measured: why"


# Failed runs

def test_ngspice_stop_is_named(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Reference value : 1.0e-07\ndoAnalyses: TRAN:  Timestep too small; time = 2.1e-07\n")
    assert "Timestep too small" in die_loop.failure_line(log)
    log.write_text("Reference value : 1.0e-07\n")
    assert die_loop.failure_line(log) == ""
    assert die_loop.failure_line(tmp_path / "missing.log") == ""


# Draws

def delvtrand(text):
    """(device, delvtrand) of every seeded device line, in order."""
    return [(line.split()[0], line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_die_carries_the_match_bench_s_draws_for_its_seed(tmp_path):
    bench = [entry for entry in tomllib.loads((ROOT / "signoff" / "nikel-ring.toml").read_text())["bench"]
             if entry["name"] == "match"][0]
    cells = "".join((ROOT / "ip" / f"{cell}.sp").read_text() + "\n" for cell in bench["cell"])
    sigma_fin = float(spice.corner("ff")["params"]["vtsigma_fin"])
    for seed in (4, 7):
        expected, _ = die_loop.match.seeded_cells(cells, seed, sigma_fin)
        die = die_loop.die_setup("ff", seed, tmp_path / f"seed{seed}")
        drawn = delvtrand(die.cells)
        print(f"seed {seed}: {len(drawn)} devices drawn, first {drawn[0]}")
        assert drawn == delvtrand(expected)
        assert len(drawn) == sum(line.split()[0][:1] in "Nn" for cell in die_loop.match.MISMATCH_BLOCKS
                                 for line in (ROOT / "ip" / f"{cell}.sp").read_text().splitlines() if line.split())
    assert delvtrand(die_loop.die_setup("ff", 4, tmp_path / "a").cells) != delvtrand(
        die_loop.die_setup("ff", 7, tmp_path / "b").cells)
    assert delvtrand(die_loop.die_setup("ff", None, tmp_path / "nominal").cells) == []
