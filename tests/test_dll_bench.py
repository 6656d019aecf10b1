"""Strobe DLL lock bench tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dll_bench", ROOT / "benches" / "dll.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

from nikel import search  # noqa: E402

KEY = ("tt", 25.0, 0.7)


def survey(step=0.1):
    """Eight bands whose frequency rises 2 GHz/V from a base that steps by `step` GHz a band."""
    vctrl = np.array([0.2, 0.35, 0.5])
    return {KEY: {band: (vctrl, 1e9 * (1.6 + step * band + 2.0 * (vctrl - 0.35))) for band in range(8)}}


def test_operating_point_takes_the_searched_band_and_the_target_voltage():
    table = survey()
    band, vctrl = bench.operating_point("tt", 25, 0.7, 5, 2.0e9, table)
    counts = {trial: search.expected_count(np.interp(0.35, *table[KEY][trial]), 5) for trial in range(8)}
    expected, _, _ = search.pick_band(lambda trial: counts[trial])
    assert band == expected
    assert vctrl == pytest.approx(0.35 + (2.0 - 1.6 - 0.1 * band) / 2.0, abs=1e-9)


def test_operating_point_fails_for_a_missing_condition_a_failed_search_or_an_unreached_target():
    with pytest.raises(bench.DllError, match="no condition"):
        bench.operating_point("ss", 125, 0.665, 8, 3.2e9, survey())
    with pytest.raises(bench.DllError, match="search fails"):
        bench.operating_point("tt", 25, 0.7, 8, 3.2e9, survey(step=0.01))

    # A band 5 % fast at vmid whose curve spans only 10 MHz
    vctrl = np.array([0.2, 0.35, 0.5])
    flat = {KEY: {band: (vctrl, 1e9 * (3.36 + 0.03 * (band - 4) + 0.03 * (vctrl - 0.35))) for band in range(8)}}
    with pytest.raises(bench.DllError, match="does not reach"):
        bench.operating_point("tt", 25, 0.7, 8, 3.2e9, flat)


CELL = """* a cell
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xinner a b inner
.ends outer
"""


def test_first_definitions_keeps_one_copy_of_a_repeated_subcircuit():
    repeated = CELL + ".subckt inner a b\nr1 a b 1k\n.ends inner\n"
    kept = bench.first_definitions(repeated)
    assert kept.count(".subckt inner") == 1
    assert kept.count(".subckt outer") == 1
    assert "* a cell" in kept


def test_first_definitions_fails_on_a_repeat_that_differs_or_an_open_block():
    with pytest.raises(bench.DllError, match="differently"):
        bench.first_definitions(CELL + ".subckt inner a b\nr1 a b 2k\n.ends inner\n")
    with pytest.raises(bench.DllError, match="no .ends"):
        bench.first_definitions(".subckt inner a b\nr1 a b 1k\n")


def test_band_lines_set_the_bits_of_the_band():
    lines = bench.band_lines(6, 0.7)
    assert lines == ["vband2 band2 0 0.7", "vband1 band1 0 0.7", "vband0 band0 0 0"]
    assert bench.band_lines(1, 0.7)[2] == "vband0 band0 0 0.7"


def supply_cells():
    return (ROOT / "ip" / "dll_supply.sp").read_text() + (ROOT / "ip" / "dll_pump.sp").read_text()


def test_supply_loop_deck_breaks_each_copy_at_its_sense_gate():
    deck, probes = bench.supply_loop_deck("* header", supply_cells(), 0.7, 0.35, 0.47)
    assert deck.count(".subckt dll_supply_broken") == 1
    assert len(probes) == len(bench.SUPPLY_LOADS_A)
    assert probes[0] == (None, 0, ("v(vdl0)", "v(xsupply0.loop_gate)", "i(v.xsupply0.vinj)"))
    assert "rload1 vdl1 0 313.3" in deck
    assert "delvtrand" not in deck


def test_supply_loop_deck_gives_each_seed_its_own_drawn_supply_and_pump():
    deck, probes = bench.supply_loop_deck("* header", supply_cells(), 0.7, 0.35, 0.47, (3, 4), 0.03)
    assert [(seed, index) for seed, index, _ in probes] == [(None, 0), (None, 1), (3, 0), (3, 1), (4, 0), (4, 1)]
    for seed in (3, 4):
        assert deck.count(f".subckt dll_supply_broken_s{seed} ") == 1
        assert deck.count(f".subckt dll_pump_s{seed} ") == 1
        assert f"xsupplys{seed}_1 vref vdlls{seed}_1 vmids{seed}_1 vdd ibias_amp vdls{seed}_1 vdd 0 " \
               f"dll_supply_broken_s{seed}" in deck
        assert f"xpumps{seed}_0 early 0 ibias_amp vdlls{seed}_0 vmids{seed}_0 vdd 0 dll_pump_s{seed}" in deck
    # Each seed draws its own shifts; the nominal copies carry none
    seeded = [line for line in deck.splitlines() if "delvtrand=" in line]
    assert seeded and len({line.split("delvtrand=")[1] for line in seeded}) == len(seeded)
    nominal = bench.middlebrook.subcircuit_text(deck, "dll_supply_broken")
    assert not any("delvtrand" in line for line in nominal)


def margins(phase, gain):
    return {"phase_margin_deg": phase, "gain_margin_db": gain, "crossing_hz": 1e8}


def test_least_margins_takes_the_worst_die_and_load_in_either_order():
    found = {None: [margins(80, 40), margins(70, 30)], 3: [margins(60, 35), margins(90, 20)]}
    phase, gain = bench.least_margins(found)
    assert phase == (60, "seed 3", bench.SUPPLY_LOADS_A[0])
    assert gain == (20, "seed 3", bench.SUPPLY_LOADS_A[1])
    found = {3: [margins(90, 20), margins(60, 35)], None: [margins(70, 30), margins(50, 45)]}
    phase, gain = bench.least_margins(found)
    assert phase == (50, "the nominal die", bench.SUPPLY_LOADS_A[1])
    assert gain == (20, "seed 3", bench.SUPPLY_LOADS_A[0])


def test_least_margins_fails_without_a_crossing_or_without_dies():
    with pytest.raises(bench.DllError, match="never crosses unity on seed 5"):
        bench.least_margins({None: [margins(80, 40), margins(70, 30)], 5: [margins(None, 40), margins(70, 30)]})
    with pytest.raises(bench.DllError, match="no line supply margins"):
        bench.least_margins({})


def test_read_start_takes_the_first_row_without_internal_nodes(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(" time vdd n.x1.nm1#di vsupply#branch xstrobe.t0\n"
                    " 0.000000e+00 7.0e-01 1.0e-01 -2.0e-03 4.7e-01\n"
                    " 1.000000e-13 7.0e-01 1.1e-01 -2.0e-03 4.6e-01\n")
    assert bench.read_start(path) == {"vdd": 0.7, "xstrobe.t0": 0.47}
    assert bench.ic_lines({"vdd": 0.7}) == [".ic", "+ v(vdd)=0.7"]


@pytest.mark.parametrize("text", [
    "",
    " vdd xstrobe.t0\n 0.7 0.47\n",
    " time vdd\n 0.0 abc\n",
    " time vdd\n 1e-13 0.7\n",
    " time vdd xstrobe.t0\n 0.0 0.7\n",
    " time vdd\n 0.0 nan\n",
])
def test_read_start_fails_on_a_garbled_table(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(bench.DllError):
        bench.read_start(path)


def test_read_start_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.DllError, match="cannot read"):
        bench.read_start(tmp_path / "absent.txt")
