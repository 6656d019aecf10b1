"""Tests of the start-up run's timing and offsets"""

import numpy as np
import pytest

from nikel import loop, startup
from nikel.startup import StartupError

SEQUENCER = """
  localparam int SETTLE_CYCLES      = {settle};
  localparam int SETTLE_GAP         = 16;
  localparam int BIAS_START_CYCLES  = 80;
  localparam int PRESET_CYCLES      = 40;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int COUNT_CYCLES       = 32;
"""


def constants(settle=64):
    return startup.sequencer_constants(SEQUENCER.format(settle=settle))


def test_cycles_follow_the_sequencer():
    assert startup.sequencer_cycles(SEQUENCER.format(settle=64)) == (64, 80)
    # A longer settle lengthens the bias wait by the same cycles
    assert startup.sequencer_cycles(SEQUENCER.format(settle=100)) == (100, 116)


def test_cycles_of_the_project_sequencer():
    settle, bias = startup.sequencer_cycles(startup.SEQUENCER.read_text())
    assert 0 < settle < bias


def test_missing_or_repeated_constant_fails():
    with pytest.raises(StartupError):
        startup.sequencer_cycles(SEQUENCER.format(settle=64).replace("SETTLE_GAP", "GAP"))
    with pytest.raises(StartupError):
        startup.sequencer_cycles(SEQUENCER.format(settle=64) * 2)


def test_timing_in_ns():
    times = startup.timing(constants())
    assert times["settle"] == pytest.approx(2.0 + 160.0)
    assert times["regulator"] == pytest.approx(2.0 + 200.0)
    # The first count starts after the 40-cycle preset wait
    assert times["windows"][0][2:] == pytest.approx((302.0, 382.0))
    # Three trials a ratio: 49 cycles between windows of a search, 50 between searches, and the release
    # 51 cycles after the last window's start
    assert times["windows"][1][2] == pytest.approx(302.0 + 49 * 2.5)
    assert times["windows"][3][2] == pytest.approx(302.0 + 98 * 2.5 + 50 * 2.5)
    assert times["release"] == pytest.approx(202.0 + 633 * 2.5)
    # The release moves with the bias wait
    assert startup.timing(constants(100))["release"] == pytest.approx(202.0 + 36 * 2.5 + 633 * 2.5)


def test_band_zero_count_adds_a_window():
    plain = startup.timing(constants())
    zero = startup.timing(constants(), (4, 3, 3, 3))
    assert len(zero["windows"]) == len(plain["windows"]) + 1
    assert zero["release"] - plain["release"] == pytest.approx(49 * 2.5)
    # The extra count belongs to N = 5 and delays every later search
    assert [window[0] for window in zero["windows"][:5]] == [5, 5, 5, 5, 6]
    assert zero["windows"][4][2] - plain["windows"][3][2] == pytest.approx(49 * 2.5)


def test_wrong_window_counts_fail():
    with pytest.raises(StartupError):
        startup.timing(constants(), (3, 3, 3))
    with pytest.raises(StartupError):
        startup.timing(constants(), (3, 2, 3, 3))


def test_survey_gives_the_search_path():
    curve = (np.array([0.2, 0.35, 0.5]), np.array([1.0e9, 1.2e9, 1.4e9]))
    fast = (np.array([0.2, 0.35, 0.5]), np.array([5.0e9, 6.0e9, 7.0e9]))
    # Every band far too fast at vmid: each search ends counting band 0 as well
    survey = {("ss", -40.0, 0.70): {band: fast for band in range(8)}}
    assert startup.search_counts("ss", -40, 0.70, survey) == [4, 4, 4, 4]
    # Every band slow: the trials climb to band 7 and no extra count is needed
    survey = {("ss", -40.0, 0.70): {band: curve for band in range(8)}}
    assert startup.search_counts("ss", -40, 0.70, survey) == [3, 3, 3, 3]
    with pytest.raises(StartupError):
        startup.search_counts("ff", -40, 0.70, survey)


def test_settle_after_the_regulator_fails():
    with pytest.raises(StartupError):
        startup.timing({**constants(), "SETTLE_CYCLES": 80, "BIAS_CYCLES": 80})


def test_step_rises_then_falls():
    levels = startup.step(0.7, 2.0, 162.0).split()
    assert levels == ["0.0000n", "0", "2.0000n", "0", "2.0500n", "0.7", "162.0000n", "0.7", "162.0500n", "0"]
    # Released from high: only a fall
    assert startup.step(0.7, None, 10.0).split()[:2] == ["0.0000n", "0.7"]


def test_offsets_take_the_cycle_before_each_moment():
    times = {"settle": 10.0, "release": 20.0, "windows": [(5, 0, 12.0, 18.0)]}
    time = np.linspace(0, 21e-9, 2101)
    # vref sits 2 mV high before settle falls and 0.5 mV low before the release
    vref = np.where(time < 10e-9, 0.452, np.where(time < 20e-9, 0.4495, 0.6))
    data = {"time": time, "vref": vref, "pgate": np.full_like(time, 0.35),
            "vctrl": np.full_like(time, 0.30)}
    final = {"vref": 0.450, "pgate": 0.3501, "vctrl": 0.35}
    result = startup.offsets(data, final, times)
    assert result["vref_settle_mv"] == pytest.approx(2.0, abs=0.02)
    assert result["vref_release_mv"] == pytest.approx(-0.5, abs=0.02)
    assert result["pgate_settle_mv"] == pytest.approx(-0.1, abs=1e-3)
    assert result["vctrl_release_mv"] == pytest.approx(-50.0, abs=1e-3)
    # The count window lies wholly after settle falls
    divide, index, begin, end, vctrl, vref = result["windows"][0]
    assert (divide, index, begin, end) == (5, 0, 12.0, 18.0)
    assert vref == pytest.approx(-0.5, abs=0.02)
    assert vctrl == pytest.approx(-50.0, abs=1e-3)


def test_offsets_of_a_short_waveform_fail():
    time = np.linspace(0, 5e-9, 11)
    data = {name: np.zeros_like(time) for name in ("vref", "pgate", "vctrl")}
    data["time"] = time
    with pytest.raises(StartupError):
        startup.offsets(data, {"vref": 0, "pgate": 0, "vctrl": 0}, {"settle": 10.0, "release": 20.0})


def saved_run(root, vref_after_settle):
    """A finished condition's folder: its final operating point log and a flat waveform."""
    folder = root / "ss_-40c_0.700v"
    (folder / "final").mkdir(parents=True)
    (folder / "final" / "deck.log").write_text(
        "vref = 4.500000e-01\nxdut.xlimiter.pgate = 3.000000e-01\nxdut.vctrl = 3.500000e-01\n"
        "vdd#branch = -1.0e-03\n")
    times = startup.timing(constants(), (3, 3, 3, 3))
    time = np.linspace(0, times["release"] * 1e-9 * 1.001, 40001)
    vref = np.where(time < times["settle"] * 1e-9, 0.4400, vref_after_settle)
    rows = ["time v(vref) v(xdut.xlimiter.pgate) v(xdut.vctrl)"]
    rows += [f"{t:.6e} {v:.6e} 3.0e-01 3.5e-01" for t, v in zip(time, vref)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_saved_run_gives_its_figures(tmp_path, monkeypatch):
    survey = {("ss", -40.0, 0.70): {band: (np.array([0.2, 0.35, 0.5]), np.array([1.0e9, 1.2e9, 1.4e9]))
                                    for band in range(8)}}
    monkeypatch.setattr(startup.trim_table, "read_survey", lambda: survey)
    saved_run(tmp_path, 0.4502)
    name, figures = startup.saved_condition("ss", -40, 0.70, tmp_path, constants())
    assert name == "ss_-40c_0.700v"
    # 10 mV low while settle is high, 0.2 mV high in every count window after it
    assert figures["vref_settle_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["vref_release_mv"] == pytest.approx(0.2, abs=0.01)
    assert len(figures["windows"]) == 12
    assert all(window[5] == pytest.approx(0.2, abs=0.01) for window in figures["windows"])


def test_saved_run_without_its_operating_point_fails(tmp_path, monkeypatch):
    survey = {("ss", -40.0, 0.70): {band: (np.array([0.2, 0.35, 0.5]), np.array([1.0e9, 1.2e9, 1.4e9]))
                                    for band in range(8)}}
    monkeypatch.setattr(startup.trim_table, "read_survey", lambda: survey)
    folder = saved_run(tmp_path, 0.45)
    (folder / "final" / "deck.log").unlink()
    with pytest.raises(StartupError):
        startup.saved_condition("ss", -40, 0.70, tmp_path, constants())
    (folder / "final" / "deck.log").write_text("no voltages here\n")
    with pytest.raises(StartupError):
        startup.saved_condition("ss", -40, 0.70, tmp_path, constants())


def test_deck_saves_only_the_probes():
    setup = loop.Setup("tt")
    times = startup.timing(startup.sequencer_constants(startup.SEQUENCER.read_text()))
    deck = startup.startup_deck(setup, ["r1 a 0 1k"], {}, times)
    lines = deck.splitlines()
    saves = [line for line in lines if line.startswith("save ")]
    assert saves == ["save " + " ".join(f"v({net})" for net in startup.NETS.values())]
    assert lines.index(saves[0]) < next(index for index, line in enumerate(lines) if line.startswith("tran "))


def test_deck_without_uic_starts_from_held_nodes():
    setup = loop.Setup("tt")
    times = startup.timing(startup.sequencer_constants(startup.SEQUENCER.read_text()))
    deck = startup.startup_deck(setup, ["r1 a 0 1k"], {"a": 0.3}, times, nets=startup.RAMP_NETS, uic=False)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert not tran.endswith("uic")
    assert "+ v(a)=0.3" in deck.splitlines()
    assert "v(xdut.xlimiter.vmidquiet)" in next(line for line in deck.splitlines() if line.startswith("save "))
    # The start from reset keeps uic
    reset = startup.startup_deck(setup, ["r1 a 0 1k"], {}, times).splitlines()
    assert next(line for line in reset if line.startswith("tran ")).endswith(" uic")


def test_hold_line_ramps_the_high_levels_only():
    assert startup.hold_line("vdd vdd 0 0.665", 0.665, 200.0) == "vdd vdd 0 pwl(0 0 200.0n 0.665)"
    assert startup.hold_line("vband1 band1 0 0.0", 0.665, 200.0) == "vband1 band1 0 0.0"
    # The reference sits at 0 V through the whole hold, ramped or not
    pulse = "vref_source ref_source 0 pulse(0 0.665 0.5n 25p 25p 1.225n 2.5n)"
    assert startup.hold_line(pulse, 0.665, 200.0) == "vref_source ref_source 0 0"
    assert startup.hold_line(pulse, 0.665) == "vref_source ref_source 0 0"
    # After the ramp every other line stands as it is
    assert startup.hold_line("vdd vdd 0 0.665", 0.665) == "vdd vdd 0 0.665"
    assert startup.hold_line("rref_source ref_source ref 200", 0.665, 200.0) == "rref_source ref_source ref 200"


def test_hold_line_refuses_a_level_it_cannot_ramp():
    with pytest.raises(StartupError):
        startup.hold_line("vbias bias 0 0.3", 0.665, 200.0)
    with pytest.raises(StartupError):
        startup.hold_line("vsettle settle 0 pwl(0 0.665 2n 0.665 2.05n 0)", 0.665, 200.0)


def test_hold_decks():
    setup = loop.Setup("tt")
    ramp = startup.hold_deck(setup, ["vdd vdd 0 0.7", "r1 vdd 0 1k"], 400.0, 0.01).splitlines()
    assert "vdd vdd 0 pwl(0 0 200.0n 0.7)" in ramp
    assert "tran 1n 400.0n 399.0n 0.01n uic" in ramp
    assert not any(line.startswith(".ic") for line in ramp)
    hold = startup.hold_deck(setup, ["vdd vdd 0 0.7", "r1 vdd 0 1k"], 9800.0, 2.0, {"vdd": 0.7}).splitlines()
    assert "vdd vdd 0 0.7" in hold
    assert "tran 1n 9800.0n 9799.0n 2.0n" in hold
    assert "+ v(vdd)=0.7" in hold
    assert "write hold.raw" in hold


RAW = """Title: hold
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(xdut.xlimiter.vmidquiet)\tvoltage
\t4\tv(n.xdut.xlimiter.n1#t)\tvoltage
Values:
 0\t9.999e-06
\t6.650000000000000e-01
\t-1.0e-04
\t3.000000000000000e-01
\t1.0e-03

 1\t1.000e-05
\t6.650000000000000e-01
\t-1.1e-04
\t3.100000000000000e-01
\t2.0e-03
"""


def test_raw_gives_the_last_point_of_each_node(tmp_path):
    path = tmp_path / "hold.raw"
    path.write_text(RAW)
    # The second point, without the branch current and the device's internal node
    assert startup.raw_last_voltages(path) == {"vdd": 0.665, "xdut.xlimiter.vmidquiet": 0.31}


def test_missing_raw_fails(tmp_path):
    with pytest.raises(StartupError):
        startup.raw_last_voltages(tmp_path / "hold.raw")


@pytest.mark.parametrize("garbled", [
    RAW.rstrip().rsplit("\n", 1)[0] + "\n",  # the last point cut short
    RAW.replace("3.100000000000000e-01", "nan"),
    RAW.replace("3.100000000000000e-01", "x"),
    RAW.replace("No. Variables: 5", "No. Variables: 4"),
    RAW.replace("Values:", "Data:"),
])
def test_garbled_raw_fails(tmp_path, garbled):
    path = tmp_path / "hold.raw"
    path.write_text(garbled)
    with pytest.raises(StartupError):
        startup.raw_last_voltages(path)


def ramp_figures(settle=0.1, release=0.1, windows=(0.2, 0.3), gate=0.01):
    return {"vref_settle_mv": settle, "vref_release_mv": release, "pgate_settle_mv": gate,
            "windows": [(5, index, 0.0, 1.0, 0.0, vref) for index, vref in enumerate(windows)]}


def test_misses_take_each_figure_by_its_size():
    assert startup.misses(ramp_figures()) == []
    # A low vref misses as a high one does
    assert startup.misses(ramp_figures(settle=-0.34)) == ["vref_settle_mv 0.340 > 0.33"]
    assert startup.misses(ramp_figures(release=0.34)) == ["vref_release_mv 0.340 > 0.33"]
    # The worst window, in either order and of either sign
    assert startup.misses(ramp_figures(windows=(0.5, -0.6))) == ["windows 0.600 > 0.55"]
    assert startup.misses(ramp_figures(windows=(-0.6, 0.5))) == ["windows 0.600 > 0.55"]
    assert startup.misses(ramp_figures(windows=(0.54, -0.53))) == []
    # The gate line's figure is tenfold tighter than vref's
    assert startup.misses(ramp_figures(gate=-0.07)) == ["pgate_settle_mv 0.070 > 0.06"]
    # A run with no window cannot meet
    assert startup.misses(ramp_figures(windows=())) == ["windows nan > 0.55"]


def test_least_hold_is_met_by_every_longer_hold():
    assert startup.least_hold([(10, False), (25, True), (35, True)]) == 25
    assert startup.least_hold([(35, True), (10, False), (25, True)]) == 25
    # A shorter hold that meets below a longer one that misses does not count
    assert startup.least_hold([(10, True), (25, False), (35, True)]) == 35
    assert startup.least_hold([(25, True), (35, False)]) is None
    with pytest.raises(StartupError):
        startup.least_hold([])


def test_condition_and_header_parameter():
    assert startup.parse_condition("ss,-40,0.665") == ("ss", -40, 0.665)
    header = ".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n"
    assert startup.header_parameter(header, "rscale") == "1.2"
    with pytest.raises(StartupError):
        startup.header_parameter(header, "cwire")
    with pytest.raises(StartupError):
        startup.header_parameter(header * 2, "rscale")


def test_ramp_runs_once_for_every_hold(tmp_path, monkeypatch, capsys):
    ramps, holds = [], []
    final = {net: 0.3 for net in startup.RAMP_NETS.values()}
    monkeypatch.setattr(startup, "dc_levels", lambda setup, lines, folder: final)
    monkeypatch.setattr(startup, "ramp_start", lambda setup, reset, folder: ramps.append(folder) or {"vdd": 0.665})

    def hold(setup, folder, reset, lines, times, ramp_end, hold_us, final_levels):
        holds.append((folder.name, ramp_end["vdd"]))
        # Longer holds meet; 10 us misses in its first window
        first = -1.0 if hold_us < 20 else 0.1
        return hold_us, {**ramp_figures(windows=(first, 0.1)), "deficit_mv": 1.0}

    monkeypatch.setattr(startup, "run_hold", hold)
    args = type("Args", (), {"only": None, "holds": "10,25,40", "out": str(tmp_path), "band": 4, "workers": 2})
    assert startup.ramp_main(args, startup.sequencer_constants(startup.SEQUENCER.read_text())) == 0
    assert len(ramps) == 1
    assert sorted(holds) == [("hold_10us", 0.665), ("hold_25us", 0.665), ("hold_40us", 0.665)]
    out = capsys.readouterr().out
    assert "rscale 1.2 and cscale 1.2" in out
    assert out.splitlines()[-1] == "least_hold_us = 25"
