"""Layout bench report tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


# detailed routing log

def test_route_takes_the_last_count():
    assert flow.route_violations(CASES / "flow_route_clean.log") == 0


def test_route_keeps_violations_left_at_the_end():
    assert flow.route_violations(CASES / "flow_route_left.log") == 3


def test_route_unfinished_raises():
    with pytest.raises(flow.BenchError, match="does not finish"):
        flow.route_violations(CASES / "flow_route_unfinished.log")


def test_route_garbled_raises():
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.route_violations(CASES / "flow_route_garbled.log")


def test_route_missing_raises():
    with pytest.raises(flow.BenchError, match="missing"):
        flow.route_violations(CASES / "flow_route_absent.log")


# corner reports

def test_slack_in_ps_reads_in_ns():
    setup, hold = flow.corner_slacks(CASES / "flow_corner_ps.rpt")
    assert setup == pytest.approx(-0.012, abs=1e-9)
    assert hold == pytest.approx(0.0315, abs=1e-9)


def test_slack_in_ns_keeps_sign_and_scale():
    setup, hold = flow.corner_slacks(CASES / "flow_corner_negative_ns.rpt")
    assert setup == pytest.approx(-0.012, abs=1e-9)
    assert hold == pytest.approx(-0.003, abs=1e-9)


def test_size_reads_cells_and_area():
    cells, area = flow.design_size(CASES / "flow_corner_ps.rpt")
    assert cells == 1642
    assert area == pytest.approx(241.536)


@pytest.mark.parametrize("name", ["flow_corner_garbled.rpt", "flow_corner_nounit.rpt",
                                  "flow_corner_nohold.rpt", "empty.txt", "flow_corner_absent.rpt"])
def test_bad_report_raises(name):
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(CASES / name)


# worst of the corners

@pytest.mark.parametrize("order", [("flow_corner_ps.rpt", "flow_corner_ns.rpt"),
                                   ("flow_corner_ns.rpt", "flow_corner_ps.rpt")])
def test_worst_of_both_corners_in_either_order(order):
    reports = {"slow": CASES / order[0], "fast": CASES / order[1]}
    slacks, setup, hold, size = flow.judge_corners(reports)
    assert setup == pytest.approx(-0.012, abs=1e-9)
    assert hold == pytest.approx(0.0045, abs=1e-9)
    assert size == (1642, pytest.approx(241.536))
    assert set(slacks) == {"slow", "fast"}


def test_no_corner_raises():
    with pytest.raises(flow.BenchError):
        flow.judge_corners({})


def test_one_bad_corner_raises():
    reports = {"slow": CASES / "flow_corner_ps.rpt", "fast": CASES / "flow_corner_garbled.rpt"}
    with pytest.raises(flow.BenchError):
        flow.judge_corners(reports)
