"""Doubled wire load report tests."""

from pathlib import Path

import pytest

from nikel import wires

CASES = Path(__file__).resolve().parent / "cases"


def rows():
    return {
        "ceiling": (3.2, None, "GHz", False),
        "reference_spur": (None, -35, "dBc", False),
        "static_phase_error": (None, 30, "ps", False),
        "ceiling_below_divider": (0, None, "%", False),
    }


# worst and margin

def test_worst_takes_the_least_against_a_minimum_in_both_orders():
    assert wires.worst([4.8, 4.0], 3.2, None) == 4.0
    assert wires.worst([4.0, 4.8], 3.2, None) == 4.0


def test_worst_takes_the_greatest_against_a_maximum_in_both_orders():
    assert wires.worst([-52.5, -42.0], None, -35) == -42.0
    assert wires.worst([-42.0, -52.5], None, -35) == -42.0


def test_margin_is_a_share_of_the_limit():
    assert wires.margin(4.0, 3.2, None) == pytest.approx(0.25)
    assert wires.margin(6.0, None, 30) == pytest.approx(0.8)
    # a negative maximum: -52.5 dBc sits 17.5 dB under -35, half the limit
    assert wires.margin(-52.5, None, -35) == pytest.approx(0.5)
    assert wires.margin(2.8, 3.2, None) == pytest.approx(-0.125)


def test_margin_against_zero_is_given_in_the_unit():
    assert wires.margin(200.0, 0, None) is None
    assert wires.spare(200.0, 0, None) == 200.0


# runs

def test_compare_picks_each_corner_worst():
    base = wires.read_values(CASES / "wires_base.csv")
    doubled = wires.read_values(CASES / "wires_doubled.csv")
    lines = {(entry["row"], entry["corner"]): entry for entry in wires.compare(rows(), base, doubled)}
    ceiling = lines[("ceiling", "tt_0p70v_25c")]
    assert ceiling["base"] == 4.0 and ceiling["doubled"] == 3.84
    assert ceiling["doubled_margin"] == pytest.approx(0.2)
    assert lines[("ceiling", "ss_0p665v_125c")]["base"] == 3.6
    assert lines[("reference_spur", "tt_0p70v_25c")]["doubled_margin"] == pytest.approx(0.2)


def test_moved_most_ranks_by_change_of_margin():
    base = wires.read_values(CASES / "wires_base.csv")
    doubled = wires.read_values(CASES / "wires_doubled.csv")
    moved = wires.moved_most(wires.compare(rows(), base, doubled))
    assert [row for row, _, _ in moved] == ["reference_spur", "static_phase_error", "ceiling"]
    assert moved[0][1] == pytest.approx(-0.3)


def test_render_names_both_runs():
    base = wires.read_values(CASES / "wires_base.csv")
    doubled = wires.read_values(CASES / "wires_doubled.csv")
    text = wires.render(wires.compare(rows(), base, doubled), "run A", "run B")
    assert "from run A" in text and "from run B" in text
    assert "+25.0 %" in text and "+200 (unit)" in text


# bad input

def test_garbled_value_raises():
    with pytest.raises(wires.WiresError, match="not a number"):
        wires.read_values(CASES / "wires_garbled.csv")


def test_missing_file_raises():
    with pytest.raises(wires.WiresError, match="missing"):
        wires.read_values(CASES / "no_such_values.csv")


def test_empty_file_raises():
    with pytest.raises(wires.WiresError):
        wires.read_values(CASES / "empty.txt")


def test_locked_rows_all_have_bounds():
    table = wires.read_rows()
    assert table["reference_spur"][1] == -35
    assert table["duty_low"][0] == 45


def test_worst_margins_picks_the_tightest_corner():
    values = wires.read_values(CASES / "wires_base.csv")
    result = wires.worst_margins(rows(), values)
    assert result["ceiling"][0] == "ss_0p665v_125c"
    assert result["ceiling"][2] == pytest.approx(0.125)
    assert result["reference_spur"][2] == pytest.approx(0.5)


def test_zero_limit_moves_are_given_in_the_unit():
    base = wires.read_values(CASES / "wires_base.csv")
    doubled = wires.read_values(CASES / "wires_doubled.csv")
    moves = wires.moved_in_unit(wires.compare(rows(), base, doubled))
    assert moves == [("ceiling_below_divider", -50.0, "tt_0p70v_25c")]


def test_rows_map_to_their_benches():
    benches = wires.read_benches()
    assert benches["reference_spur"] == "pump" and benches["duty_low"] == "duty"
    assert benches["logic_bench"] == "logic"
