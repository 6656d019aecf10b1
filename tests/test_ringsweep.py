"""Stepped ring sweep tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import ringsweep  # noqa: E402
from nikel.loop import Setup  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402
from nikel.ringsweep import (SweepError, figures_from_file, hold_figures, schedule,  # noqa: E402
                             stepped_circuit, stepped_levels, with_supply, with_temperature)

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def clock(holds, freqs, step_ps=2.0, supply=VDD):
    """Square-ish clock whose frequency is freqs[k] through hold k, phase continuous."""
    stop = holds[-1][2] * 1e-9
    time = np.arange(0.0, stop + step_ps * 1e-12 / 2, step_ps * 1e-12)
    rate = np.zeros_like(time)
    for (step, _, end), freq in zip(holds, freqs):
        rate[(time >= step * 1e-9) & (time <= end * 1e-9)] = freq
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    value = supply / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * phase)))
    return time, value


# hold timing

def test_schedule_adds_start_to_first_hold():
    holds = schedule(3, settle_ns=2.0, window_ns=3.0, start_ns=5.0)
    assert holds == [(0.0, 7.0, 10.0), (10.0, 12.0, 15.0), (15.0, 17.0, 20.0)]


def test_schedule_takes_one_window_a_point():
    holds = schedule(2, settle_ns=1.0, window_ns=[4.0, 2.0], start_ns=0.0)
    assert holds == [(0.0, 1.0, 5.0), (5.0, 6.0, 8.0)]
    with pytest.raises(SweepError):
        schedule(3, window_ns=[1.0, 2.0])


def test_stepped_levels_hold_until_next_step():
    holds = schedule(3, settle_ns=2.0, window_ns=3.0, start_ns=0.0)
    text = stepped_levels([0.2, 0.5, 0.35], holds)
    assert text == "0.0000n 0.2 5.0000n 0.2 5.0250n 0.5 10.0000n 0.5 10.0250n 0.35"


def test_band_bits_follow_points_msb_first():
    holds = schedule(2, settle_ns=1.0, window_ns=1.0, start_ns=0.0)
    lines = {line.split()[0]: line for line in stepped_circuit(VDD, [(1, 0.3), (6, 0.4)], holds)}
    assert lines["vband2"].endswith("pwl(0.0000n 0 2.0000n 0 2.0250n 0.7)")
    assert lines["vband1"].endswith("pwl(0.0000n 0 2.0000n 0 2.0250n 0.7)")
    assert lines["vband0"].endswith("pwl(0.0000n 0.7 2.0000n 0.7 2.0250n 0)")
    assert lines["vctrl"].startswith("vctrl ctrl_source 0 pwl(0.0000n 0.3 ")


def test_settle_falls_only_when_asked():
    holds = schedule(2, settle_ns=1.0, window_ns=1.0, start_ns=0.0)
    held = {line.split()[0]: line for line in stepped_circuit(VDD, [(1, 0.3), (6, 0.4)], holds)}
    dropped = {line.split()[0]: line for line in stepped_circuit(VDD, [(1, 0.3), (6, 0.4)], holds, 36.0)}
    assert held["vsettle"] == f"vsettle settle 0 {VDD}"
    assert dropped["vsettle"] == f"vsettle settle 0 pwl(0 {VDD} 36.0n {VDD} 36.02n 0)"


class DeckSetup:
    vdd = VDD

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


def test_sweep_deck_takes_its_step():
    holds = schedule(2, settle_ns=1.0, window_ns=1.0, start_ns=0.0)
    deck = ringsweep.sweep_deck(DeckSetup(), [(1, 0.3), (6, 0.4)], holds, {"ring": 0.1}, (), "sweep.txt",
                                step_ps=2.5, settle_fall_ns=36.0)
    lines = deck.splitlines()
    assert "tran 1p 4.000000n 0 2.5p" in lines
    assert f"vsettle settle 0 pwl(0 {VDD} 36.0n" in deck
    assert "tran 1p 2.000000n 0 5.0p" in ringsweep.sweep_deck(DeckSetup(), [(1, 0.3)], holds[:1], {}, (),
                                                              "sweep.txt").splitlines()


def test_sweep_deck_starts_from_the_operating_point_with_the_divider_held():
    holds = schedule(1, settle_ns=1.0, window_ns=1.0, start_ns=0.0)
    lines = ringsweep.sweep_deck(DeckSetup(), [(1, 0.3)], holds, {"ring": 0.1, "vref": 0.45}, (),
                                 "sweep.txt").splitlines()
    assert not any(line.startswith("tran") and "uic" in line for line in lines)
    assert "+ v(ring)=0" in lines and "+ v(vref)=0.45" in lines
    assert "+ v(xdivider.next)=0" in lines and "+ v(xdivider.q3)=0" in lines
    assert lines.index(".ic") < lines.index(".control")

# header changes

def test_temperature_replaces_the_header_line():
    header = "* tt\n.include models\n.temp 25\n.param vdd=0.7\n"
    assert with_temperature(header, -40) == "* tt\n.include models\n.temp -40\n.param vdd=0.7\n"
    assert with_temperature("* tt\n", 125).endswith(".temp 125\n")


def test_supply_replaces_vdd_only():
    setup = object.__new__(Setup)
    setup.header = ".temp 25\n.param vdd=0.7\n.param vddio=1.8\n"
    setup.vdd = 0.7
    changed = with_supply(setup, 0.707)
    assert changed.vdd == 0.707 and setup.vdd == 0.7
    assert changed.header == ".temp 25\n.param vdd=0.707\n.param vddio=1.8\n"


# frequency in each hold

def test_known_frequency_in_each_hold():
    holds = schedule(3, settle_ns=1.0, window_ns=3.0, start_ns=1.0)
    freqs = [1.5e9, 3.2e9, 2.2e9]
    time, value = clock(holds, freqs)
    figures = hold_figures(time, value, VDD / 2, holds)
    for figure, freq in zip(figures, freqs):
        assert figure["freq"] == pytest.approx(freq, rel=2e-4)
    assert [figure["edges"] for figure in figures] == pytest.approx([4.5, 9.6, 6.6], abs=1)


def test_recorded_vector_mean_per_hold():
    holds = schedule(2, settle_ns=1.0, window_ns=3.0, start_ns=0.0)
    time, value = clock(holds, [2e9, 2e9])
    vreg = np.where(time < holds[1][0] * 1e-9, 0.45, 0.52)
    figures = hold_figures(time, value, VDD / 2, holds, {"vreg": vreg})
    assert [figure["vreg"] for figure in figures] == pytest.approx([0.45, 0.52], rel=1e-3)


def test_recorded_vector_over_whole_cycles():
    print("current with a ripple at the clock: the window mean keeps part of a cycle, whole cycles do not")
    holds = schedule(2, settle_ns=1.0, window_ns=3.3, start_ns=0.0)
    time, value = clock(holds, [2.5e9, 2.5e9])
    level = np.where(time < holds[1][0] * 1e-9, 2e-3, 3e-3)
    current = level * (1 + 0.5 * np.sin(2 * np.pi * 2.5e9 * time))
    figures = hold_figures(time, value, VDD / 2, holds, {"ring_current": current})
    assert [figure["ring_current_cycles"] for figure in figures] == pytest.approx([2e-3, 3e-3], rel=2e-3)
    assert figures[0]["ring_current"] != pytest.approx(2e-3, rel=2e-3)


def test_meter_sits_between_regulator_and_ring():
    circuit = ["xregulator vref reg_en ibias_amp vreg vdd 0 regulator",
               "xring vreg band2 band1 band0 ring vdd 0 ring"]
    plain = ringsweep.metered(circuit)
    sensed = ringsweep.metered(circuit, sensed=True)
    assert plain[:2] == ["xregulator vref reg_en ibias_amp vreg_pass vdd 0 regulator",
                         "vmeter_ring vreg_pass vreg 0"]
    assert "hmeter_ring ring_current 0 vmeter_ring 1" in sensed and len(sensed) == len(plain) + 1
    assert circuit[1] in plain and circuit[1] in sensed


def test_a_hold_without_edges_raises():
    holds = schedule(3, settle_ns=1.0, window_ns=3.0, start_ns=0.0)
    time, value = clock(holds, [2e9, 0.0, 2e9])
    with pytest.raises(SweepError, match="hold 1"):
        hold_figures(time, value, VDD / 2, holds)


def test_a_slow_hold_with_too_few_edges_raises():
    holds = schedule(2, settle_ns=1.0, window_ns=3.0, start_ns=0.0)
    time, value = clock(holds, [2e9, 0.5e9])
    with pytest.raises(SweepError, match="hold 1"):
        hold_figures(time, value, VDD / 2, holds)


def test_a_run_that_stops_early_raises():
    holds = schedule(2, settle_ns=1.0, window_ns=3.0, start_ns=0.0)
    time, value = clock(holds, [2e9, 2e9])
    keep = time < 6e-9
    with pytest.raises(SweepError, match="stopped"):
        hold_figures(time[keep], value[keep], VDD / 2, holds)


# files

def test_file_with_known_frequencies(tmp_path):
    holds = schedule(2, settle_ns=1.0, window_ns=3.0, start_ns=0.0)
    time, value = clock(holds, [2.4e9, 1.8e9])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([time, value]), header="time v(clk_out)", comments="")
    figures = figures_from_file(path, holds, VDD / 2)
    assert [figure["freq"] for figure in figures] == pytest.approx([2.4e9, 1.8e9], rel=2e-4)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        figures_from_file(tmp_path / "absent.txt", schedule(1), VDD / 2)


def test_garbled_file_raises():
    with pytest.raises(MeasureError):
        figures_from_file(CASES / "garbled.txt", schedule(1), VDD / 2)


# retry at a finer step

class FakeSetup:
    header = ".temp 25\n.param vdd=0.7\n"
    cells = ""
    vdd = VDD

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


def fake_runs(monkeypatch, first_log):
    decks = []

    def run(deck, folder, timeout=None, init=None):
        decks.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (folder / "deck.log").write_text(first_log)
            raise RuntimeError("ngspice failed")
        holds = schedule(2)
        time, value = clock(holds, [2.0e9, 3.0e9])
        np.savetxt(folder / "sweep.txt", np.column_stack([time, value]), header="time v(clk_out)",
                   comments="")
        return ""

    monkeypatch.setattr(ringsweep.spice, "run", run)
    monkeypatch.setattr(ringsweep, "initial_state", lambda *args, **kwargs: {"ring": 0.0})
    return decks


def test_timestep_failure_repeats_at_half_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    freqs = ringsweep.sweep(FakeSetup(), [(7, 0.5), (0, 0.2)], tmp_path)
    assert len(decks) == 2
    assert "tran 1p 13.000000n 0 5.0p" in decks[0].splitlines()
    assert "tran 1p 13.000000n 0 2.5p" in decks[1].splitlines()
    assert freqs == pytest.approx([3.0e9, 2.0e9], rel=1e-3)


def test_other_failure_is_not_repeated(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, "Error: unknown subckt\n")
    with pytest.raises(RuntimeError):
        ringsweep.sweep(FakeSetup(), [(7, 0.5), (0, 0.2)], tmp_path)
    assert len(decks) == 1


def test_header_temperature_reads_the_one_line():
    assert ringsweep.header_temperature("* corner\n.temp -40\n.param vdd=0.7\n") == -40.0
    assert ringsweep.header_temperature(".TEMP 125\n") == 125.0


@pytest.mark.parametrize("header", [".param vdd=0.7\n", ".temp 25\n.temp 125\n", ".temp hot\n"])
def test_header_temperature_missing_or_garbled_raises(header):
    with pytest.raises((SweepError, ValueError)):
        ringsweep.header_temperature(header)
