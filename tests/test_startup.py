"""Tests of the start-up run's timing and offsets"""

import numpy as np
import pytest

from nikel import startup
from nikel.startup import StartupError

SEQUENCER = """
  localparam int SETTLE_CYCLES      = {settle};
  localparam int SETTLE_GAP         = 16;
  localparam int BIAS_START_CYCLES  = 80;
"""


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
    times = startup.timing(64, 80)
    assert times["settle"] == pytest.approx(2.0 + 160.0)
    assert times["regulator"] == pytest.approx(2.0 + 200.0)
    assert times["release"] == pytest.approx(1788.5)
    # The release moves with the bias wait
    assert startup.timing(100, 116)["release"] == pytest.approx(1788.5 + 36 * 2.5)


def test_settle_after_the_regulator_fails():
    with pytest.raises(StartupError):
        startup.timing(80, 80)


def test_step_rises_then_falls():
    levels = startup.step(0.7, 2.0, 162.0).split()
    assert levels == ["0.0000n", "0", "2.0000n", "0", "2.0500n", "0.7", "162.0000n", "0.7", "162.0500n", "0"]
    # Released from high: only a fall
    assert startup.step(0.7, None, 10.0).split()[:2] == ["0.0000n", "0.7"]


def test_offsets_take_the_cycle_before_each_moment():
    times = {"settle": 10.0, "release": 20.0}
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


def test_offsets_of_a_short_waveform_fail():
    time = np.linspace(0, 5e-9, 11)
    data = {name: np.zeros_like(time) for name in ("vref", "pgate", "vctrl")}
    data["time"] = time
    with pytest.raises(StartupError):
        startup.offsets(data, {"vref": 0, "pgate": 0, "vctrl": 0}, {"settle": 10.0, "release": 20.0})
