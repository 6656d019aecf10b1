"""Strobe DLL mismatch target tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from nikel import dll_match, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def row(die, quarter, clk_dq=50.0, dqs=50.0, corner="tt_0p70v_25c", locked=1, status=dll_match.LOCKED):
    return {"corner": corner, "die": die, "locked": locked, "quarter_pct": quarter, "duty_clk_dq_pct": clk_dq,
            "duty_dqs_pct": dqs, "line_error_pct": 1.25, "lock_ns": 12.5, "cpu_min": 1.5, "status": status}


def failed_row(die, corner="tt_0p70v_25c"):
    return {"corner": corner, "die": die, **{key: None for key in dll_match.FIGURES}, "cpu_min": 0.25,
            "status": "failed: lock run, ngspice failed in build/seed02/lock"}


HEADER = {"command": "make dll-match", "commit": COMMIT, "mismatch": "delvtrand on every strobe device",
          "run": "3.2 GHz, 176 cycles", "window": "the last 20 cycles"}


# Flatten

def test_flatten_known_answer():
    text = (CASES / "dll_match_netlist.sp").read_text()
    flat = dll_match.flatten(text, "top", ("leaf", "pair", "top"))
    ports, body = dll_match.subcircuits(flat)["top"]
    print("\n".join(body))
    assert ports == ["in", "out", "vdd", "vss"]
    assert body == [
        "Nkeep out in vss vss nmos_rvt l=20n nfin=1",
        "Nxpair_xfirst_n1 xpair_xfirst_inner in vss vss nmos_rvt l=20n nfin=2",
        "Nxpair_xfirst_p1 xpair_xfirst_inner in vdd vdd pmos_rvt l=20n nfin=4",
        "Nxpair_xfirst_n2 xpair_middle xpair_xfirst_inner vss vss nmos_rvt l=20n nfin=8",
        "cxpair_xfirst_w_inner xpair_xfirst_inner vss {cwire}",
        "Nxpair_xsecond_n1 xpair_xsecond_inner xpair_middle vss vss nmos_rvt l=20n nfin=2",
        "Nxpair_xsecond_p1 xpair_xsecond_inner xpair_middle vdd vdd pmos_rvt l=20n nfin=4",
        "Nxpair_xsecond_n2 out xpair_xsecond_inner vss vss nmos_rvt l=20n nfin=8",
        "cxpair_xsecond_w_inner xpair_xsecond_inner vss {cwire}",
        "rxpair_load out 0 {1k*rscale}",
        "cw_out out vss {cwire}",
    ]
    # The other cells stay as they were
    cells = dll_match.subcircuits(flat)
    assert cells["leaf"] == dll_match.subcircuits(text)["leaf"]
    assert cells["other"] == dll_match.subcircuits(text)["other"]


@pytest.mark.parametrize("old, new, message", [
    ("xsecond middle out vdd vss leaf", "xsecond middle out vdd vss other", "not among the flattened blocks"),
    ("xsecond middle out vdd vss leaf", "xsecond middle out vdd leaf", "3 nodes, leaf has 4 ports"),
    ("xsecond middle out vdd vss leaf", "xsecond middle out vdd vss leaf w=2", "passes parameters"),
    ("rload out 0 {1k*rscale}", "eload out 0 in 0 2", "flatten does not read"),
    ("Nn2 b inner vss vss nmos_rvt l=20n nfin=8", "Nn2 b inner vss vss nmos_rvt\n+ l=20n nfin=8", "continued"),
    ("Nn2 b inner vss vss nmos_rvt l=20n nfin=8", "Nn2 b inner vss", "too few fields"),
    ("cw_inner inner vss {cwire}", "cw_inner inner vss {cwire}\ncw_inner a vss {cwire}", "comes twice"),
    ("cw_out out vss {cwire}", "cw_out out vss {cwire}\nrxpair_load out vss 1k", "comes twice"),
    ("cw_out out vss {cwire}", "cw_out xpair_middle vss {cwire}", "also node"),
    (".ends top", "", "opens inside top"),
])
def test_flatten_refuses_what_it_cannot_read(old, new, message):
    text = (CASES / "dll_match_netlist.sp").read_text()
    assert old in text
    with pytest.raises(dll_match.MatchError, match=message):
        dll_match.flatten(text.replace(old, new, 1), "top", ("leaf", "pair", "top"))


def test_flatten_needs_the_top():
    with pytest.raises(dll_match.MatchError, match="no subcircuit nokit"):
        dll_match.flatten((CASES / "dll_match_netlist.sp").read_text(), "nokit", ("leaf",))


# Draws on the strobe

def device_count(cell, counts):
    """Devices below one cell of the strobe, counted from the cell files."""
    total = 0
    for line in (ROOT / "ip" / f"{cell}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            total += 1
        elif words and words[0][0] in "xX":
            total += device_count(words[-1], counts)
    return total


def test_every_strobe_device_gets_a_draw_of_its_own():
    cells = dll_match.bench_cells()
    sigma_fin = float(spice.corner("tt")["params"]["vtsigma_fin"])
    seeded, draws = dll_match.seeded_cells(cells, 3, sigma_fin)
    expected = device_count("nikel_strobe", {})
    print(f"{len(draws)} draws, {expected} devices in the strobe")
    assert len(draws) == expected == 340
    assert len({name.lower() for _, name, _, _ in draws}) == len(draws)

    # Each delay cell has its own draws
    firsts = [shift for _, name, _, shift in draws
              if name.lower().endswith("_n1") and name.lower().startswith(("nxcell", "nxdummy"))]
    assert len(firsts) == 6 and len(set(firsts)) == 6

    # Sigma over sqrt(nfin), not sigma alone or twice it
    scaled = np.array([shift * math.sqrt(fins) / sigma_fin for _, _, fins, shift in draws])
    print(f"scaled draws: mean {scaled.mean():.3f}, std {scaled.std():.3f}")
    assert 0.85 < scaled.std() < 1.15 and abs(scaled.mean()) < 0.2

    # The PLL's cells stay nominal
    untouched = dll_match.subcircuits(seeded)
    for cell in ("bias", "limiter", "output_buffer"):
        assert untouched[cell] == dll_match.subcircuits(cells)[cell]
        assert not any("delvtrand" in line for line in untouched[cell][1])


def test_draws_follow_the_seed():
    cells = dll_match.bench_cells()
    first, _ = dll_match.seeded_cells(cells, 4, 0.03)
    again, _ = dll_match.seeded_cells(cells, 4, 0.03)
    other, _ = dll_match.seeded_cells(cells, 5, 0.03)
    assert first == again and first != other
    assert "delvtrand" not in dll_match.flatten(cells)


def test_restorers_start_with_their_input_low():
    flat = dll_match.flatten(dll_match.bench_cells())
    words = dll_match.restorer_holds(flat, 0.7).split()
    assert words[0] == ".ic" and len(words) == 21
    assert sum(word.endswith("_coupled)=0") for word in words) == 10
    assert sum(word.endswith("_inverted)=0.7") for word in words) == 10
    assert "v(xstrobe.xrestore_clock_coupled)=0" in words
    with pytest.raises(dll_match.MatchError, match="restorer inputs"):
        dll_match.restorer_holds(flat.replace("_inverted", "_other"), 0.7)


def test_run_length_is_a_count_of_cycles():
    assert dll_match.run_length_ns(0.3125) == pytest.approx(5.0 + dll_match.RUN_CYCLES * 0.3125)
    assert dll_match.run_length_ns(0.5) == pytest.approx(5.0 + dll_match.RUN_CYCLES * 0.5)


def test_a_short_record_is_no_result():
    times = np.linspace(0, 40e-9, 101)
    with pytest.raises(dll_match.measure.MeasureError, match="before 60.000 ns"):
        dll_match.die_figures(times, {}, 0.7, 0.3125e-9, 60e-9)


# Summary

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_summary_known_values_in_both_orders(order):
    rows = [row(1, 1.2, 48.0, 51.5), row(2, -3.5, 49.0, 46.25), row(3, 0.4, 53.75, 50.5)]
    if order == "reverse":
        rows = rows[::-1]
    summary = dll_match.corner_summary(rows, seeds=(1, 2, 3))
    print(order, summary)
    assert summary["quarter_worst"] == (-3.5, 2)
    assert summary["quarter_rms"] == pytest.approx(math.sqrt((1.2 ** 2 + 3.5 ** 2 + 0.4 ** 2) / 3))
    assert summary["duty_min"] == (46.25, 2, "dqs")
    assert summary["duty_max"] == (53.75, 3, "clk_dq")
    assert summary["seeds"] == 3 and summary["locked"] == 3 and summary["failed"] == []
    assert summary["verdict"] == "met"


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_summary_tie_goes_to_the_lower_seed(order):
    rows = [row(4, 2.0, 47.0, 52.0), row(7, -2.0, 52.0, 47.0)]
    if order == "reverse":
        rows = rows[::-1]
    summary = dll_match.corner_summary(rows, seeds=(4, 7))
    assert summary["quarter_worst"] == (2.0, 4)
    assert summary["duty_min"] == (47.0, 4, "clk_dq")
    assert summary["duty_max"] == (52.0, 4, "dqs")


@pytest.mark.parametrize("rows, reason", [
    ([row(1, 4.01), row(2, 0.5)], "quarter-cycle error past 4 %"),
    ([row(1, -4.2), row(2, 0.5)], "quarter-cycle error past 4 %"),
    ([row(1, 0.5, 44.9), row(2, 0.5)], "duty outside 45 to 55 %"),
    ([row(1, 0.5), row(2, 0.5, 50.0, 55.1)], "duty outside 45 to 55 %"),
])
def test_summary_judges_the_limits(rows, reason):
    summary = dll_match.corner_summary(rows, seeds=(1, 2))
    print(summary["verdict"])
    assert summary["verdict"].startswith("not met: ") and reason in summary["verdict"]


def test_summary_of_some_seeds_is_not_judged():
    assert dll_match.corner_summary([row(1, 0.5)], seeds=(1, 2))["verdict"] == "not judged: 1 of the 2 seeds run"
    assert dll_match.corner_summary([row(1, 4.5)], seeds=(1, 2))["verdict"] == (
        "not met: 1 of the 2 seeds run, quarter-cycle error past 4 %")


def test_summary_holds_the_limits_themselves():
    summary = dll_match.corner_summary([row(1, -4.0, 45.0, 55.0), row(2, 4.0)], seeds=(1, 2))
    assert summary["verdict"] == "met"


def test_failed_seed_is_shown_as_failed():
    rows = [row(1, 0.8), failed_row(2), row(3, -1.1, locked=0, status="failed: no lock, line error 7.10 %")]
    summary = dll_match.corner_summary(rows, seeds=(1, 2, 3))
    print(summary)
    assert summary["locked"] == 1 and summary["failed"] == [2, 3]
    assert summary["quarter_worst"] == (-1.1, 3)
    assert summary["verdict"] == "not met: seeds 2, 3 failed"
    lines = dll_match.summary_lines(summary)
    assert "failed = 2, 3" in lines and "locked = 1" in lines
    assert dll_match.row_line(failed_row(2)) == ("tt_0p70v_25c 2 - - - - - - 0.25 "
                                                 "failed: lock run, ngspice failed in build/seed02/lock")


def test_summary_with_every_seed_failed():
    summary = dll_match.corner_summary([failed_row(1), failed_row(2)], seeds=(1, 2))
    lines = dll_match.summary_lines(summary)
    assert "quarter_worst_pct = not measured: no seed has figures" in lines
    assert summary["verdict"] == "not met: seeds 1, 2 failed"
    with pytest.raises(dll_match.MatchError, match="no seeded dies"):
        dll_match.corner_summary([])


# Record

def record_rows():
    return [row(None, 0.765, 48.63, 48.51), row(1, 1.44, 49.06, 47.83), failed_row(2),
            row(3, -0.52, 50.12, 49.9),
            row(None, 1.05, 49.38, 49.21, corner="ss_0p665v_125c"), row(1, 1.21, 50.19, 50.37, corner="ss_0p665v_125c")]


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    dll_match.write_record(path, HEADER, record_rows())
    print(path.read_text())
    header, rows, sections = dll_match.read_record(path)
    assert header == HEADER
    assert [(entry["corner"], entry["die"], entry["status"]) for entry in rows] == [
        (entry["corner"], entry["die"], entry["status"]) for entry in record_rows()]
    assert rows[1]["quarter_pct"] == pytest.approx(1.44) and rows[2]["quarter_pct"] is None
    assert list(sections) == ["tt_0p70v_25c", "ss_0p665v_125c"]
    assert "quarter_worst_pct = +1.440 (seed 1)" in sections["tt_0p70v_25c"]
    assert "duty_min_pct = 47.83 (seed 1, dqs)" in sections["tt_0p70v_25c"]
    assert "failed = 2" in sections["tt_0p70v_25c"]
    assert "verdict = not met: 3 of the 20 seeds run, seed 2 failed" in sections["tt_0p70v_25c"]


def test_record_case_reads():
    header, rows, sections = dll_match.read_record(CASES / "dll_match_record.txt")
    assert header["commit"].endswith("with uncommitted changes")
    assert len(rows) == 4 and rows[0]["die"] is None
    assert rows[2]["status"].startswith("failed: ")


@pytest.mark.parametrize("old, new, message", [
    ("tt_0p70v_25c 1 1 +1.440", "tt_0p70v_25c 1 1 +1.4x0", "not a number"),
    ("tt_0p70v_25c 1 1 +1.440", "tt_0p70v_25c 1 2 +1.440", "neither 0 nor 1"),
    ("tt_0p70v_25c 1 1 +1.440", "tt_0p70v_25c 1 0 +1.440", "without locked = 1"),
    ("tt_0p70v_25c 1 1 +1.440", "tt_0p70v_25c 1 1 nan", "not finite"),
    ("tt_0p70v_25c 1 1 +1.440", "tt_0p70v_25c one 1 +1.440", "neither nominal nor a seed"),
    ("tt_0p70v_25c 1 1 +1.440", "nokit 1 1 +1.440", "unknown corner"),
    ("tt_0p70v_25c 3 1 -0.520", "tt_0p70v_25c 1 1 -0.520", "comes twice"),
    ("12.50 1.50 locked", "12.50 locked", "fields"),
    ("12.50 1.50 locked", "12.50 1.50 done", "neither locked nor a failure"),
    ("- - - - - - 0.25 failed: ", "- - - - - - - failed: ", "no cpu_min"),
    ("- - - - - - 0.25 failed: ", "- - - - - 12.5 0.25 failed: ", "some figures but not all"),
    ("quarter_rms_pct = 1.083", "quarter_rms_pct = 1.084", "does not follow"),
    ("commit = ", "commit = x", "not a commit"),
    ("run = ", "walk = ", "not a header line"),
    ("[tt_0p70v_25c]", "[nokit]", "unknown"),
])
def test_garbled_record_line_fails(tmp_path, old, new, message):
    text = (CASES / "dll_match_record.txt").read_text()
    assert old in text, old
    path = tmp_path / "record.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(dll_match.MatchError, match=message):
        dll_match.read_record(path)


@pytest.mark.parametrize("name, message", [
    ("dll_match_record_garbled.txt", "not a number"),
    ("empty.txt", "title"),
    ("no_such_record.txt", "cannot read"),
])
def test_broken_record_case_fails(name, message):
    with pytest.raises(dll_match.MatchError, match=message):
        dll_match.read_record(CASES / name)


# Failed runs

START = {"band": 6, "vctrl": 0.3472, "vref": 0.4686, "voltages": {"xstrobe.vdl": 0.47}}


def test_die_that_cannot_run_is_a_failure(tmp_path):
    figures = dll_match.run_die("nokit", 1, tmp_path, START)
    print(figures["status"])
    assert figures["status"].startswith("failed: setup, unknown corner nokit")
    assert figures["quarter_pct"] is None and figures["cpu_min"] >= 0


def test_crashed_die_process_is_a_failure(tmp_path):
    start = tmp_path / "start.json"
    start.write_text("{}")
    found = dll_match.spawn_die("nokit", 2, tmp_path / "seed02", start)
    print(found["status"])
    assert found["die"] == 2 and found["status"].startswith("failed: the die's process ended with code 1")
    assert all(found[key] is None for key in dll_match.FIGURES if key != "cpu_min")


def test_corner_without_a_start_fails_every_die(tmp_path):
    rows = dll_match.run_all(["nokit"], (1, 2), tmp_path, 2)
    print([entry["status"] for entry in rows])
    assert [entry["die"] for entry in rows] == [None, 1, 2]
    assert all(entry["status"].startswith("failed: nominal start point, unknown corner nokit") for entry in rows)


# Start point

def test_start_holds_the_restorers_and_takes_the_nominal_point():
    flat = dll_match.flatten(dll_match.bench_cells())
    lines = dll_match.start_lines(0.7, 0.4686, flat, START["voltages"])
    print(lines)
    assert lines[0].startswith(".ic v(xbuffer.coupled)=0") and "v(xstrobe.t0)=0.4686" in lines[0]
    assert lines[1] == dll_match.restorer_holds(flat, 0.7)
    assert lines[2:] == [".nodeset", "+ v(xstrobe.vdl)=0.47"]
    assert dll_match.start_lines(0.7, 0.4686, flat) == lines[:2]


def test_lock_run_and_its_repeat_follow_the_bench(tmp_path, monkeypatch):
    decks = {}

    def no_start(header, cells, vdd, lines, vref, folder, nominal=None):
        decks["nominal"] = nominal
        return {"xstrobe.vdl": 0.47}

    def stop(deck, retry, folder, timeout=None, note=""):
        decks.update(first=deck, retry=retry(), note=note)
        raise RuntimeError("ngspice stopped here")

    monkeypatch.setattr(dll_match, "solve_start", no_start)
    monkeypatch.setattr(dll_match.spice, "run_with_retry", stop)
    figures = dll_match.run_die("tt", 1, tmp_path, START)
    print(figures["status"], decks["note"])
    assert figures["status"] == "failed: lock run, ngspice stopped here"
    assert decks["nominal"] == START["voltages"]
    tran = [line for line in decks["first"].splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 1p {dll_match.run_length_ns(312.5e-3)}n 0 {dll_match.bench.MAX_STEP_PS}p"]
    assert dll_match.bench.RUN_OPTIONS in decks["first"] and "+ v(xstrobe.vdl)=0.47" in decks["first"]
    assert dll_match.bench.RETRY_OPTIONS in decks["retry"]
    assert f"0 {dll_match.bench.RETRY_STEP_PS}p" in decks["retry"]
    assert "delvtrand=" in decks["first"] and "xcell0_middle" in decks["first"]
