"""Match bench measure tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("match_bench", ROOT / "benches" / "match.py")
match = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(match)

from nikel import middlebrook  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402

VDD = 0.7


def write_ring(path, period, edges, swing=0.47, step=2.5e-12):
    """A ring node swinging 0 to swing as a sine, written as the bench's wrdata file."""
    time = np.arange(0.0, (edges + 0.5) * period, step)
    value = swing / 2 * (1 + np.sin(2 * np.pi * time / period))
    lines = ["time v(ring)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


# rms and worst seed

def test_rms_and_worst_seed_in_both_orders():
    values = {1: 0.403, 2: 0.391, 3: 0.4, 4: 0.406}
    nominal = 0.4
    expected = math.sqrt((0.003 ** 2 + 0.009 ** 2 + 0.0 + 0.006 ** 2) / 4)
    for order in (values, dict(reversed(list(values.items())))):
        value, seed, error = match.spread(order, nominal)
        print(f"rms {value * 1e3:.4f} mV, worst seed {seed} at {error * 1e3:+.1f} mV")
        assert value == pytest.approx(expected, rel=1e-12)
        assert (seed, error) == (2, pytest.approx(-0.009, abs=1e-12))


def test_worst_seed_takes_the_sign_it_has():
    value, seed, error = match.spread({5: 0.41, 6: 0.385, 7: 0.4}, 0.4)
    assert (seed, error) == (6, pytest.approx(-0.015))
    assert value == pytest.approx(math.sqrt((0.01 ** 2 + 0.015 ** 2) / 3))


def test_tie_goes_to_the_lower_seed():
    assert match.spread({9: 0.25, 3: 0.75}, 0.5)[1] == 3
    assert match.spread({3: 0.25, 9: 0.75}, 0.5)[1] == 3


def test_relative_spread_is_in_percent():
    value, seed, error = match.relative_spread({1: 20.4e-6, 2: 19.0e-6}, 20e-6)
    assert value == pytest.approx(math.sqrt((2.0 ** 2 + 5.0 ** 2) / 2))
    assert (seed, error) == (2, pytest.approx(-5.0))


def test_rms_of_nothing_raises():
    with pytest.raises(match.MatchError):
        match.spread({}, 0.4)
    with pytest.raises(match.MatchError):
        match.rms([0.1, math.nan])


# crossing of the three gains

def test_crossing_is_the_exact_product():
    ratio = match.crossing_ratio((1.02, 1.0), (0.99, 1.0), (1.0, 1.0))
    assert ratio == pytest.approx(1.0098, abs=1e-12)
    assert 100 * (ratio - 1) == pytest.approx(0.98, abs=1e-9)


def test_crossing_scales_each_gain_by_its_own_nominal():
    ratio = match.crossing_ratio((22e-6, 20e-6), (0.45, 0.5), (15.3e9, 15e9))
    assert ratio == pytest.approx(1.1 * 0.9 * 1.02, rel=1e-12)


def test_crossing_with_a_zero_nominal_raises():
    with pytest.raises(match.MatchError):
        match.crossing_ratio((1.0, 1.0), (0.45, 0.0), (1.0, 1.0))


# gains

def test_gain_from_two_points():
    assert match.slope(0.4, 0.4225, 0.05) == pytest.approx(0.45, abs=1e-12)
    assert match.slope(0.4225, 0.4, 0.05) == pytest.approx(-0.45, abs=1e-12)


def test_gain_over_no_step_raises():
    with pytest.raises(match.MatchError):
        match.slope(0.4, 0.42, 0.0)


def test_ring_gain_sums_sensitivity_times_draw():
    sensitivities = {"nn1": 2.0e11, "np1": -5.0e11, "ns7a": 0.0}
    draws = {"nn1": 0.002, "np1": -0.001, "ns7a": 0.03}
    assert match.ring_gain(15e9, sensitivities, draws) == pytest.approx(15e9 + 4e8 + 5e8, rel=1e-12)


def test_ring_gain_with_an_unmatched_device_raises():
    with pytest.raises(match.MatchError, match="np1"):
        match.ring_gain(15e9, {"nn1": 1e11, "np1": 1e11}, {"nn1": 0.001})


def test_sensitivity_of_a_shifted_device():
    # K rises from 15.0 to 15.1 GHz/V for 10 mV: 10 GHz/V per V
    nominal = match.slope(3.0e9, 3.3e9, 0.02)
    assert match.sensitivity(3.0e9, 3.302e9, nominal) == pytest.approx(1e10, rel=1e-9)


def test_half_resolution():
    first = {"nn1": 1.0e11, "np1": 2.0e11}
    second = {"nn1": 1.2e11, "np1": 1.6e11}
    assert match.half_resolution(first, second) == pytest.approx(math.sqrt((1e10 ** 2 + 2e10 ** 2) / 2))


# pump currents

def test_pump_currents_from_the_source_currents():
    up, down = match.pump_currents(20.1e-6, -19.7e-6)
    assert (up, down) == (20.1e-6, 19.7e-6)


def test_pump_current_of_the_wrong_sign_raises():
    with pytest.raises(match.MatchError, match="up"):
        match.pump_currents(-20e-6, -20e-6)
    with pytest.raises(match.MatchError, match="down"):
        match.pump_currents(20e-6, 20e-6)


# what ngspice printed

def test_operating_point_printout():
    values = match.read_values((CASES / "match_op.txt").read_text(), match.block_names())
    figures = match.block_figures(values, VDD)
    print(figures)
    assert figures["vref"] == pytest.approx(0.4711545643)
    assert figures["vctrl"] == pytest.approx(0.3529990555)
    assert figures["floor"] == pytest.approx(0.3774486307)
    assert figures["ceiling"] == pytest.approx(0.5573511347)
    assert figures["gain"] == pytest.approx((0.4808214126 - 0.4581653418) / 0.05)
    assert figures["up"] == pytest.approx(32.26549592e-6)
    assert figures["down"] == pytest.approx(32.1477671e-6)
    assert figures["pump"] == pytest.approx((32.26549592e-6 + 32.1477671e-6) / 2)


def test_garbled_value_raises():
    with pytest.raises(match.MatchError, match="vref_preset"):
        match.read_values((CASES / "match_op_garbled.txt").read_text(), match.block_names())


def test_missing_value_raises():
    with pytest.raises(match.MatchError, match="vref_ceiling"):
        match.read_values((CASES / "match_op_missing.txt").read_text(), match.block_names())
    with pytest.raises(match.MatchError):
        match.read_values((CASES / "empty.txt").read_text(), match.block_names())


def test_value_printed_twice_raises():
    with pytest.raises(match.MatchError, match="vref_floor"):
        match.read_values((CASES / "match_op_twice.txt").read_text(), match.block_names())


def test_nodeset_leaves_out_currents_and_device_nodes():
    text = "vref_preset = 4.7e-01\nvctrl_up#branch = 3.2e-05\nxring_preset.nn1#dint = 1e-01\n"
    assert match.node_voltages(text) == {"vref_preset": 0.47}


def test_ring_frequency_over_counted_edges(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring(path, 312.5e-12, match.START_EDGES + match.WINDOW_EDGES + 1)
    whole, first, second = match.ring_frequency(path, 0.235)
    assert whole == pytest.approx(3.2e9, rel=1e-6)
    assert first == pytest.approx(3.2e9, rel=1e-6)
    assert second == pytest.approx(3.2e9, rel=1e-6)


def test_ring_run_short_of_edges_raises(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring(path, 312.5e-12, match.START_EDGES + match.WINDOW_EDGES - 1)
    with pytest.raises(MeasureError, match="rising edges"):
        match.ring_frequency(path, 0.235)


# mismatch draws

def test_every_block_is_drawn_and_the_ring_draws_are_kept():
    text = (CASES / "match_netlist.sp").read_text()
    changed, ring = match.seeded_cells(text, 4, 0.030)
    assert changed.count("delvtrand=") == 5
    assert list(ring) == ["nn1"]
    assert ring["nn1"] == pytest.approx(float(changed.split("delvtrand=")[-1].split()[0]))


def test_netlist_without_nfin_raises():
    with pytest.raises(RuntimeError, match="nfin"):
        match.seeded_cells((CASES / "match_netlist_nofin.sp").read_text(), 1, 0.030)


# circuits

def test_limiter_points_straddle_vmid():
    levels = match.limiter_levels(VDD)
    assert levels == {"floor": 0.0, "below": pytest.approx(0.325), "above": pytest.approx(0.375), "ceiling": VDD}


def test_pump_paths_steer_one_side_each():
    up = match.pump_circuit("up", 6, 0.35)[-1].split()
    down = match.pump_circuit("down", 6, 0.35)[-1].split()
    assert up[1:5] == ["vdd", "0", "0", "vdd"]
    assert down[1:5] == ["0", "vdd", "vdd", "0"]
    assert up[5:11] == ["0", "0", "0", "vdd", "vdd", "0"]


# amplifier loops

PRODUCT_CELLS = "".join((ROOT / "ip" / f"{block}.sp").read_text() + "\n" for block in match.MISMATCH_BLOCKS)


class Deck:
    vdd = VDD
    header = "* corner header"


def fake_margins(phase, gain, reached=True):
    return {"phase_margin_deg": phase, "crossing_hz": None if phase is None else 1e8, "crossings": [],
            "gain_margin_db": gain, "gain_margin_hz": 1e9, "phase_reached": reached}


def test_loop_conditions_at_a_middle_trim():
    conditions = match.loop_conditions(6)
    counts = {loop: sum(condition.loop == loop for condition in conditions) for loop, *_ in match.AMPLIFIER_LOOPS}
    assert counts == {"bias": 1, "limiter_copy": 1, "regulator": 1, "preset_buffer": 1, "pump_up": 6,
                      "pump_down": 6, "dump_buffer": 6}
    labels = [condition.label for condition in conditions if condition.loop == "pump_up"]
    assert labels[0] == "up steered, trim 0, vctrl 0.20 V"
    assert labels[-1] == "up steered, trim 63, vctrl 0.50 V"
    assert {condition.trim for condition in conditions if condition.loop == "preset_buffer"} == {6}
    assert {condition.label for condition in conditions if condition.loop == "dump_buffer"} >= {
        "both parked, trim 0, vctrl 0.20 V", "both parked, trim 63, vctrl 0.50 V"}
    assert len(match.pump_states(conditions)) == 18


def test_loop_conditions_at_an_end_trim_are_not_repeated():
    assert len(match.loop_conditions(63)) == 4 + 4 + 4 + 4
    assert len(match.pump_states(match.loop_conditions(0))) == 12


def test_every_break_point_is_in_the_netlists():
    copies = match.broken_cells(PRODUCT_CELLS)
    for loop, block, device, _, _ in match.AMPLIFIER_LOOPS:
        assert f".subckt {match.broken_name(block, device)} " in copies, loop


def test_broken_copies_keep_the_seed_draws():
    cells, _ = match.seeded_cells(PRODUCT_CELLS, 7, 0.030)
    copies = match.broken_cells(cells)
    for _, block, device, gate, _ in match.AMPLIFIER_LOOPS:
        seeded = middlebrook.subcircuit_text(cells, block)[1:-1]
        copy = middlebrook.subcircuit_text(copies, match.broken_name(block, device))[1:-1]
        devices = [line for line in seeded if line.split()[:1] and line.split()[0][0] in "Nn"]
        assert all("delvtrand=" in line for line in devices)
        for line in devices:
            if line.split()[0] == device:
                words = line.split()
                assert " ".join([words[0], words[1], "loop_gate", *words[3:]]) in copy
            else:
                assert line in copy
        print(f"{block} {device}: {len(devices)} devices keep their draws")


def test_loop_probes_follow_ports_and_inner_nodes():
    conditions = match.loop_conditions(6)
    by_loop = {condition.loop: condition for condition in conditions}
    expected = {"bias": "v(vpump_t)", "regulator": "v(vreg_t)", "limiter_copy": "v(xlimiter_t.sensecopy)",
                "pump_up": "v(xpump_t.sx)", "dump_buffer": "v(xpump_t.dump)"}
    for loop, return_side in expected.items():
        circuit = match.loop_circuit(3, by_loop[loop], "t")
        instance, probe = match.loop_probes(PRODUCT_CELLS, circuit, by_loop[loop])
        assert instance == match.LOOP_INSTANCES[match.loop_row(loop)[1]] + "_t"
        assert probe == (return_side, f"v({instance}.loop_gate)", f"i(v.{instance}.vinj)"), loop


def test_loop_circuit_replaces_only_the_broken_block():
    condition = match.loop_conditions(6)[3]
    assert condition.loop == "preset_buffer"
    circuit = match.loop_circuit(3, condition, "t")
    assert circuit[1].split()[-1] == "charge_pump_nbufn"
    assert [line.split()[-1] for line in circuit] == ["bias", "charge_pump_nbufn", "loop_filter", "limiter",
                                                      "regulator", "ring"]
    assert circuit == [line.replace("_preset", "_t").replace(" charge_pump", " charge_pump_nbufn")
                       for line in match.preset_circuit(3, 6)]


def test_renamed_takes_only_the_named_circuit():
    nodes = {"vref_preset": 0.47, "xbias_preset.pgate": 0.35, "vref_floor": 0.38, "xpump_presetx.sx": 0.6}
    assert match.renamed(nodes, "preset", "loop04") == {"vref_loop04": 0.47, "xbias_loop04.pgate": 0.35}


def test_loop_deck_drives_vinj_then_iinj():
    conditions = match.loop_conditions(6)
    items = [(index, condition) for index, condition in enumerate(conditions) if condition.circuit == "up"
             and condition.trim == 6 and condition.vctrl == 0.2]
    # Put a second loop at the same pump state, so the deck holds two broken copies
    items.append((18, match.Condition("dump_buffer", "up steered, trim 6, vctrl 0.20 V", "up", 6, 0.2)))
    start = {"xpump_state.sx": 0.6, "xpump_state.dump": 0.2, "ibias_pump_state": 0.35}
    deck, probes = match.loop_deck(Deck(), PRODUCT_CELLS, 3, items, start, "state")
    lines = deck.splitlines()
    assert [condition.loop for _, condition in items] == ["pump_up", "dump_buffer"]
    control = lines[lines.index(".control"):]
    first, second = (index for index, line in enumerate(control) if line.startswith("ac "))
    assert sorted(control[2:first]) == sorted(f"alter @v.xpump_loop{index:02d}.vinj[acmag]=1"
                                              for index, _ in items)
    assert control[first + 1].startswith("write voltage.raw v(xpump_loop06.sx) v(xpump_loop06.loop_gate)")
    assert sum("[acmag]=0" in line and "@v." in line for line in control[first:second]) == 2
    assert sum("[acmag]=1" in line and "@i." in line for line in control[first:second]) == 2
    assert control[second + 1].startswith("write current.raw")
    assert "+ v(xpump_loop06.loop_gate)=0.6" in lines and "+ v(xpump_loop06.sx)=0.6" in lines
    assert "+ v(xpump_loop18.loop_gate)=0.2" in lines
    assert len(probes) == 2


def test_group_margins_from_two_runs(tmp_path):
    names = ["v(ret)", "v(xloop.loop_gate)", "i(v.xloop.vinj)"]
    for run in ("voltage", "current"):
        (tmp_path / f"{run}.raw").write_text((CASES / f"middlebrook_{run}.raw").read_text())
    condition = match.Condition("pump_up", "stand-in", "up", 6, 0.2)
    found = match.group_margins(tmp_path, [(5, condition)], [names])
    print(match.margin_text(found[5]))
    assert list(found) == [5]
    assert 90 < found[5]["phase_margin_deg"] < 180
    (tmp_path / "current.raw").write_text((CASES / "middlebrook_garbled.raw").read_text())
    with pytest.raises(middlebrook.LoopGainError, match="point 30"):
        match.group_margins(tmp_path, [(5, condition)], [names])
    (tmp_path / "current.raw").unlink()
    with pytest.raises(FileNotFoundError):
        match.group_margins(tmp_path, [(5, condition)], [names])


def summary_case(first, second):
    conditions = [match.Condition("bias", "preset", "preset", 6, math.nan),
                  match.Condition("pump_up", "up steered, trim 0, vctrl 0.20 V", "up", 0, 0.2)]
    seeds = {3: {0: fake_margins(90, 50), 1: fake_margins(*first)},
             8: {0: fake_margins(88, 55), 1: fake_margins(*second)}}
    nominal = {0: fake_margins(96, 59), 1: fake_margins(120, 13)}
    return match.loop_summary(conditions, seeds, nominal)


def test_loop_summary_in_both_orders():
    lines, figures = summary_case((30, 4), (60, 9))
    print("\n".join(lines))
    assert figures["loop_phase_margin_min_deg"] == 30 and figures["loop_phase_margin_worst_seed"] == 3
    assert figures["loop_gain_margin_min_db"] == 4 and figures["loop_gain_margin_worst_seed"] == 3
    assert figures["loop_short_seeds"] == 1
    lines, figures = summary_case((60, 9), (30, 4))
    assert figures["loop_phase_margin_min_deg"] == 30 and figures["loop_phase_margin_worst_seed"] == 8
    assert figures["loop_gain_margin_min_db"] == 4 and figures["loop_gain_margin_worst_seed"] == 8
    assert figures["loop_phase_margin_nominal_deg"] == 96 and figures["loop_gain_margin_nominal_db"] == 13
    assert lines[1].startswith("loop pump_up, up steered, trim 0, vctrl 0.20 V: least phase margin 30.0 deg (seed 8)")


def test_loop_summary_ties_and_limits():
    _, figures = summary_case((44.9, 6.1), (44.9, 7))
    assert figures["loop_phase_margin_worst_seed"] == 3 and figures["loop_gain_margin_worst_seed"] == 3
    assert figures["loop_short_seeds"] == 2
    _, figures = summary_case((45, 6), (80, 5.9))
    assert figures["loop_short_seeds"] == 1 and figures["loop_gain_margin_worst_seed"] == 8


def test_loop_without_a_crossing_is_reported():
    lines, figures = summary_case((None, 70), (50, 8))
    assert figures["loop_phase_margin_min_deg"] == 50 and figures["loop_phase_margin_worst_seed"] == 8
    assert "no unity crossing on seed 3;" in lines[1]
    with pytest.raises(match.MatchError, match="no loop crosses"):
        match.loop_summary([match.Condition("bias", "preset", "preset", 6, math.nan)],
                           {1: {0: fake_margins(None, 70)}}, {0: fake_margins(None, 70)})
