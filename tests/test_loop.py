"""Tests of the loop procedure's own arithmetic and deck edits"""

import math
import os

import pytest

from nikel import loop, spice


def test_bits_are_msb_first():
    assert loop.bits(5, 3) == [1, 0, 1]
    assert loop.bits(1, 3) == [0, 0, 1]
    assert loop.bits(8, 6) == [0, 0, 1, 0, 0, 0]


def test_trim_code_known_answer():
    # 5.68 GHz/V at N = 8 needs 21.4 uA for 14.5 MHz: code 8 (21.6 uA)
    assert loop.trim_code(5.68e9) == 8
    current = (16 + loop.trim_code(5.68e9)) * loop.PUMP_UNIT_A
    crossing = current * loop.FILTER_OHMS * 5.68e9 / (2 * math.pi * loop.DIVIDE)
    assert crossing == pytest.approx(14.5e6, rel=0.04)


def test_trim_code_moves_the_right_way():
    # a steeper band needs less current
    assert loop.trim_code(3e9) > loop.trim_code(6e9)
    assert loop.trim_code(2.84e9) == 32


def test_trim_code_clamps():
    assert loop.trim_code(1e8) == 63
    assert loop.trim_code(1e11) == 0


def test_control_sources_levels():
    levels = {line.split()[1]: float(line.split()[3]) for line in loop.control_sources(0.7, band=5, trim=8)}
    assert [levels[f"band{index}"] for index in (2, 1, 0)] == [0.7, 0, 0.7]
    assert [levels[f"trim{index}"] for index in range(5, -1, -1)] == [0, 0, 0.7, 0, 0, 0]
    assert levels["div1"] == levels["div0"] == 0.7
    assert levels["preset"] == 0


def test_divider_is_cut_from_the_operating_point():
    stubs = loop.operating_copy("xdivider clk_div div1 div0 div_reset fb vdd 0 divider", 0.35)
    assert stubs == ["cdivider_stub clk_div 0 1f", "rdivider_stub fb 0 1meg"]
    assert loop.operating_copy("xring vreg band2 band1 band0 ring vdd 0 ring", 0.35) == [
        "xring vreg band2 band1 band0 ring vdd 0 ring"]


def test_filter_node_is_held_in_the_operating_point():
    lines = loop.operating_copy("xfilter vctrl vdd 0 loop_filter", 0.3657)
    assert lines == ["xfilter vctrl vdd 0 loop_filter", "vhold_vctrl vctrl 0 0.365700"]


def test_top_is_inlined_without_its_divider():
    lines = loop.operating_copy(f".include {loop.TOP}", 0.4)
    assert any(line.startswith(".subckt nikel_ring") for line in lines)
    assert "cdivider_stub clk_div vss 1f" in lines
    assert "vhold_vctrl vctrl vss 0.400000" in lines
    assert not any(line.split() and line.split()[0] == "xdivider" for line in lines)


def test_ic_lines_override():
    lines = loop.ic_lines({"vctrl": 0.3, "ring": 0.2}, {"ring": 0})
    assert lines[0] == ".ic"
    assert "+ v(vctrl)=0.3" in lines and "+ v(ring)=0" in lines
    assert "+ v(ring)=0.2" not in lines


def test_measures_reads_names_and_skips_text():
    log = "freq                =  3.11029e+09\nedge_a = 6.1e-09 from= 1e-9\nDoing analysis at TEMP = 25\nbad = x\n"
    values = spice.measures(log)
    assert values["freq"] == pytest.approx(3.11029e9)
    assert values["edge_a"] == pytest.approx(6.1e-9)
    assert "bad" not in values


def test_measures_missing_value_is_absent():
    assert "freq" not in spice.measures("freq = failed\n")


def test_header_of_slow_corner():
    text = spice.header("ss")
    assert "7nm_SS.pm" in text
    assert ".temp 125" in text
    assert ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError):
        spice.header("nokit_corner")


def test_timed_points_reads_the_deck_echo():
    text = "Doing analysis at TEMP = 25\ntimed_points = 8123\n Reference value :  2.01e-08\n"
    assert loop.timed_points(text) == 8123


def test_timed_points_ignores_a_line_cut_off_at_the_end():
    # a chunk that ends inside the number must not read as 81 points
    assert loop.timed_points("timed_points = 81") is None


def test_timed_points_without_the_echo():
    assert loop.timed_points("Circuit: loop run\nReference value :  2.01e-08\n") is None


def test_projection_scales_with_points_and_run_length(monkeypatch):
    monkeypatch.setattr(loop, "CPU_SECONDS_PER_POINT", 0.01)
    assert loop.projected_minutes(6000) == pytest.approx(6000 * loop.RUN_NS / loop.TIMED_NS * 0.01 / 60)
    assert loop.projected_minutes(12000) == pytest.approx(2 * loop.projected_minutes(6000))


def test_timed_deck_pauses_once_and_resumes():
    setup = loop.Setup("tt")
    deck = loop.loop_deck(setup, ["r1 a 0 1k"], {}, {}, 100.0, False, timed=True)
    lines = deck.splitlines()
    stop = lines.index(f"stop when time > {loop.TIMED_NS}n")
    assert lines[stop + 1].startswith("tran ")
    assert lines.index("resume") > stop + 1
    assert "stop when" not in loop.loop_deck(setup, ["r1 a 0 1k"], {}, {}, 100.0, False)


def test_subcircuit_nodes_leave_out_ports_and_supplies(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text("* a cell\n.subckt inv a y vdd vss\nNp y a vdd vdd pmos l=20n nfin=1\n"
                    "Nn y a mid vss nmos l=20n nfin=1\nrmid mid vss 1k\ncw_y y vss 1f\n.ends inv\n")
    assert loop.subcircuit_nodes(cell, "inv") == ["mid"]
    with pytest.raises(RuntimeError, match="no subcircuit"):
        loop.subcircuit_nodes(cell, "nand")


def test_subcircuit_nodes_refuse_what_they_cannot_read(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt one a vss\nxinner a vss two\n.ends one\n")
    with pytest.raises(RuntimeError, match="kind"):
        loop.subcircuit_nodes(cell, "one")
    cell.write_text(".subckt one a vss\nNn a a mid\n+ vss nmos\n.ends one\n")
    with pytest.raises(RuntimeError, match="continued"):
        loop.subcircuit_nodes(cell, "one")


def test_divider_nodes_are_its_flops_and_gates():
    nodes = loop.subcircuit_nodes(loop.DIVIDER, "divider")
    assert {"next", "qb0", "q1", "qb2", "q2", "q3", "fb_stack"} <= set(nodes)
    assert not {"clk_div", "fb", "reset", "vdd", "vss"} & set(nodes)


def test_divider_paths_in_a_bench_and_inside_the_top():
    assert loop.divider_paths(["xdivider clk_div div1 div0 r fb vdd 0 divider", "r1 a 0 1k"]) == ["xdivider."]
    assert loop.divider_paths(loop.loop_circuit(0.7, 6, 20, 10.0, 10.0)) == ["xdut.xdivider."]
    assert loop.divider_paths(["xbias a b c d e vdd 0 bias"]) == []


def test_start_lines_hold_the_divider_and_keep_the_overrides():
    circuit = ["xdivider clk_div div1 div0 r fb vdd 0 divider"]
    lines = loop.start_lines(circuit, {"vref": 0.45, "ring": 0.3}, {"ring": 0})
    assert lines[0] == ".ic"
    assert "+ v(vref)=0.45" in lines and "+ v(ring)=0" in lines and "+ v(ring)=0.3" not in lines
    assert "+ v(xdivider.qb0)=0" in lines
    assert loop.start_lines(["r1 a 0 1k"], {"a": 0.2}, {}) == [".ic", "+ v(a)=0.2"]


def test_loop_deck_takes_the_charge_tolerance_and_its_step():
    setup = loop.Setup("tt")
    lines = loop.loop_deck(setup, ["r1 a 0 1k"], {}, {}, 100.0, False).splitlines()
    assert loop.LOOP_OPTIONS in lines
    assert lines.index(loop.LOOP_OPTIONS) < lines.index(".control")
    assert "tran 1p 100.0n 0 5.0p" in lines
    assert not any(line.startswith("tran") and "uic" in line for line in lines)


class FakeSetup:
    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


def test_operating_point_is_solved_again_under_a_larger_shunt(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, timeout=None, init=None):
        decks.append(deck)
        if len(decks) == 1:
            raise RuntimeError("ngspice failed")
        return "vctrl = 0.35\nring = 0.1\n"

    monkeypatch.setattr(spice, "run", run)
    voltages = loop.initial_state(FakeSetup(), ["vdd vdd 0 0.7"], 0.35, tmp_path)
    assert voltages == {"vctrl": 0.35, "ring": 0.1}
    assert loop.OP_SHUNT in decks[0] and loop.OP_RETRY_SHUNT in decks[1]


def test_operating_point_fails_when_both_shunts_fail(monkeypatch, tmp_path):
    def run(deck, folder, timeout=None, init=None):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(RuntimeError):
        loop.initial_state(FakeSetup(), ["vdd vdd 0 0.7"], 0.35, tmp_path)


def test_operating_point_with_no_voltages_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None, init=None: "no numbers here\n")
    with pytest.raises(RuntimeError, match="no operating point"):
        loop.initial_state(FakeSetup(), ["vdd vdd 0 0.7"], 0.35, tmp_path)


def test_run_with_retry_repeats_only_a_timestep_stop(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, timeout=None, init=None):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / "deck.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise RuntimeError("ngspice failed")
        return "done"

    monkeypatch.setattr(spice, "run", run)
    assert spice.run_with_retry("first", lambda: "second", tmp_path) == "done"
    assert decks == ["first", "second"]


def test_run_with_retry_lets_other_failures_stand(monkeypatch, tmp_path):
    def run(deck, folder, timeout=None, init=None):
        (tmp_path / "deck.log").write_text("Error: unknown model\n")
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(RuntimeError):
        spice.run_with_retry("first", lambda: "second", tmp_path)


FAKE_NGSPICE = """#!/bin/sh
# Stand-in for ngspice: reports simulated time and the timed points as the loop deck does, then ends
echo "Reference value : 1.0e-08 "
echo "timed_points = 4000"
echo "Reference value : 4.0e-08 "
"""

TIMED_DECK = '* deck\n.control\necho "timed_points = $&timed_points"\n.endc\n.end\n'


def use_fake_ngspice(tmp_path, monkeypatch, script=FAKE_NGSPICE):
    """Put a stand-in ngspice first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setattr(loop.spice, "write_spiceinit", lambda folder, init=None: None)


def test_run_timed_refuses_an_untimed_deck(tmp_path):
    with pytest.raises(RuntimeError):
        loop.run_timed(tmp_path / "run", "* deck\n.end\n")


def test_run_timed_calls_back_once_after_the_projection(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch)
    calls = []
    text, projected = loop.run_timed(tmp_path / "run", TIMED_DECK, on_projected=lambda: calls.append(1))
    assert calls == [1]
    assert projected == pytest.approx(loop.projected_minutes(4000))
    assert projected < loop.CPU_LIMIT_MIN
    assert "Reference value" in text


def test_run_timed_without_progress_fails(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'Reference value : 4.0e-08 '\n")
    calls = []
    with pytest.raises(RuntimeError):
        loop.run_timed(tmp_path / "run", TIMED_DECK, on_projected=lambda: calls.append(1))
    assert calls == []


def test_run_timed_stops_a_run_projected_past_the_limit(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch)
    # 4000 points at twice the cost per point that just meets the limit
    limit_cost = loop.CPU_LIMIT_MIN * 60 / (4000 * loop.RUN_NS / loop.TIMED_NS)
    monkeypatch.setattr(loop, "CPU_SECONDS_PER_POINT", 2 * limit_cost)
    calls = []
    with pytest.raises(RuntimeError, match="passes the 30 minute limit"):
        loop.run_timed(tmp_path / "run", TIMED_DECK, on_projected=lambda: calls.append(1))
    assert calls == []


def test_run_timed_takes_the_caller_s_limit(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch)
    projected = loop.projected_minutes(4000)
    with pytest.raises(RuntimeError, match="passes the"):
        loop.run_timed(tmp_path / "low", TIMED_DECK, limit_min=projected / 2)
    _, found = loop.run_timed(tmp_path / "high", TIMED_DECK, limit_min=projected * 2)
    assert found == pytest.approx(projected)


def test_included_top_is_the_top_or_a_copy_of_it(tmp_path):
    assert loop.included_top(f".include {loop.TOP}") == loop.TOP
    copy = tmp_path / "top_copy.sp"
    copy.write_text(loop.TOP.read_text())
    assert loop.included_top(f".include {copy}") == copy
    other = tmp_path / "other.sp"
    other.write_text(".subckt other a b\n.ends other\n")
    assert loop.included_top(f".include {other}") is None
    assert loop.included_top(f".include {tmp_path / 'missing.sp'}") is None
    assert loop.included_top("xdut a b nikel_ring") is None


def test_operating_point_takes_the_shunts_given_in_their_order(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, timeout=None, init=None):
        tried.append((loop.OP_RETRY_SHUNT in deck, loop.OP_SHUNT in deck, str(folder)))
        return "vctrl = 0.35\nring = 0.1\n"

    monkeypatch.setattr(spice, "run", run)
    loop.initial_state(FakeSetup(), ["vdd vdd 0 0.7"], 0.35, tmp_path, shunts=(loop.OP_RETRY_SHUNT,))
    assert tried == [(True, False, str(tmp_path))]


def test_operating_point_fails_with_no_shunt(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None, init=None: "vctrl = 0.35\n")
    with pytest.raises(ValueError, match="no shunt"):
        loop.initial_state(FakeSetup(), ["vdd vdd 0 0.7"], 0.35, tmp_path, shunts=())
