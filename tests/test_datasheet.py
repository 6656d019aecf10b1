"""Datasheet table tests."""

from pathlib import Path

import pytest

from nikel import datasheet
from nikel.wires import WiresError

CASES = Path(__file__).resolve().parent / "cases"


def judged(name):
    rows, specs = datasheet.read_limits()
    values = datasheet.merge_values([CASES / name])
    return {(entry["row"], entry["corner"]): entry for entry in datasheet.entries(rows, specs, values)}


# worst pick and margin

@pytest.mark.parametrize("name", ["datasheet_first.csv", "datasheet_second.csv"])
def test_worst_is_nearest_the_bound_in_both_orders(name):
    lines = judged(name)
    assert lines[("bandwidth_low", "tt_0p70v_25c")]["figure"] == 10.5
    assert lines[("static_phase_error", "ss_0p665v_125c")]["figure"] == 9.5
    assert lines[("ceiling", "ff_0p735v_m40c")]["figure"] == 4.0


def test_margin_is_a_share_of_the_limit():
    lines = judged("datasheet_first.csv")
    assert lines[("bandwidth_low", "tt_0p70v_25c")]["share"] == pytest.approx(0.05)
    assert lines[("ceiling", "ff_0p735v_m40c")]["share"] == pytest.approx(0.25)
    # -72.8 dBc sits 37.8 dB under -35 dBc
    assert lines[("reference_spur", "tt_0p70v_25c")]["share"] == pytest.approx(1.08)


def test_zero_limit_gives_its_spare_in_the_unit():
    entry = judged("datasheet_first.csv")[("ceiling_below_divider", "tt_0p70v_25c")]
    assert entry["share"] is None
    assert datasheet.margin_text(entry) == "+200 %"


# source and corners

def test_source_of_model_and_schematic_rows():
    lines = judged("datasheet_first.csv")
    assert lines[("bandwidth_low", "tt_0p70v_25c")]["source"] == "model"
    assert lines[("range_low", "tt_0p70v_25c")]["source"] == "schematic"
    assert lines[("static_phase_error", "ss_0p665v_125c")]["source"] == "schematic"
    assert lines[("model_agreement", "tt_0p70v_25c")]["source"] == "model against schematic"
    assert lines[("logic_bench", "tt_0p70v_25c")]["source"] == "RTL simulation"
    assert lines[("jitter", "tt_0p70v_25c")]["source"] == "model estimate"



def test_source_of_logic_timing_rows():
    assert datasheet.source("flow.setup_slack_ns") == "routed logic"
    assert datasheet.source("synth_timing.setup_slack_ns") == "synthesised logic"

def test_rows_appear_only_at_their_own_corners():
    lines = judged("datasheet_first.csv")
    assert ("lock_typical", "ss_0p665v_125c") not in lines
    assert ("jitter", "ss_0p665v_125c") not in lines
    assert ("lock_corners", "ss_0p665v_125c") in lines


# table

def test_table_names_the_run_and_marks_stretch(tmp_path):
    output = tmp_path / "table.rst"
    datasheet.main([str(CASES / "datasheet_first.csv"), "--run", "run A of the test", "--output", str(output)])
    text = output.read_text()
    assert text.splitlines()[0] == "Figures from run A of the test."
    assert "``supply_pushing`` (stretch)" in text
    assert "10.5 MHz (+5.0 %)" in text


def test_cold_lock_row_names_its_reset(tmp_path):
    output = tmp_path / "table.rst"
    datasheet.main([str(CASES / "datasheet_first.csv"), "--run", "run A", "--output", str(output)])
    lines = output.read_text().splitlines()
    about = lines[lines.index("``lock_cold``") + 1]
    assert about.endswith(", from a reset held for the time in Start-up")
    # Only that row
    assert not lines[lines.index("``relock``") + 1].endswith("Start-up")


def test_missing_row_is_written_and_exits_1(tmp_path):
    output = tmp_path / "table.rst"
    code = datasheet.main([str(CASES / "datasheet_first.csv"), "--run", "run A", "--output", str(output)])
    assert code == 1
    assert "not measured" in output.read_text()


# bad input

def test_garbled_value_raises():
    with pytest.raises(WiresError, match="not a number"):
        datasheet.merge_values([CASES / "datasheet_garbled.csv"])


def test_value_that_is_not_finite_raises():
    with pytest.raises(WiresError, match="not finite"):
        datasheet.merge_values([CASES / "datasheet_not_finite.csv"])


def test_unknown_corner_raises():
    with pytest.raises(WiresError, match="unknown corner"):
        datasheet.merge_values([CASES / "datasheet_unknown_corner.csv"])


def test_same_row_and_corner_in_two_files_raises():
    with pytest.raises(WiresError, match="in both"):
        datasheet.merge_values([CASES / "datasheet_first.csv", CASES / "datasheet_second.csv"])


def test_missing_file_raises():
    with pytest.raises(WiresError, match="missing"):
        datasheet.merge_values([CASES / "datasheet_absent.csv"])
