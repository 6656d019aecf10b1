"""Measure module tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel.measure import (MeasureError, average_power, crossings, edge_offsets,  # noqa: E402
                           lock_figures, mean_period, periods, read_wrdata, slip_offsets)

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9


# wrdata reading

def test_read_pairs():
    data = read_wrdata(CASES / "clock_pair.txt", ["ref", "ivdd"])
    assert sorted(data) == ["ivdd", "ref", "time"]
    np.testing.assert_array_equal(data["time"], [0, 1 * PS, 2 * PS, 3 * PS])
    np.testing.assert_array_equal(data["ref"], [0, 0.35, 0.7, 0.7])
    np.testing.assert_array_equal(data["ivdd"], [-1e-3, -1.5e-3, -2e-3, -2.5e-3])


def test_read_single_scale_with_header():
    pairs = read_wrdata(CASES / "clock_pair.txt", ["ref", "ivdd"])
    single = read_wrdata(CASES / "clock_single.txt", ["ref", "ivdd"])
    for name in ("time", "ref", "ivdd"):
        np.testing.assert_array_equal(single[name], pairs[name])


def test_read_keeps_name_order():
    data = read_wrdata(CASES / "clock_pair.txt", ["ivdd", "ref"])
    np.testing.assert_array_equal(data["ivdd"], [0, 0.35, 0.7, 0.7])
    np.testing.assert_array_equal(data["ref"], [-1e-3, -1.5e-3, -2e-3, -2.5e-3])


def test_read_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-12  2.0e+00 \n\n")
    data = read_wrdata(path, ["out"])
    np.testing.assert_array_equal(data["time"], [0, 1 * PS])
    np.testing.assert_array_equal(data["out"], [1, 2])


@pytest.mark.parametrize("names, message", [
    (["ref"], "columns do not fit"),
    (["ref", "ivdd", "extra"], "look like 2 pairs"),
    (["ref", "ivdd", "a", "b"], "columns do not fit"),
])
def test_read_rejects_wrong_name_count(names, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / "clock_pair.txt", names)


def test_read_rejects_single_scale_read_as_pairs():
    # Four columns fit two pairs, but columns 0 and 2 are not a common scale.
    with pytest.raises(MeasureError, match="time columns"):
        read_wrdata(CASES / "three_single.txt", ["a", "b"])
    data = read_wrdata(CASES / "three_single.txt", ["a", "b", "c"])
    np.testing.assert_array_equal(data["c"], [3.0, 3.1])


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "could not convert"),
    ("ragged.txt", "3 fields, expected 4"),
    ("empty.txt", "is empty"),
    ("header_only.txt", "no data"),
    ("missing.txt", "cannot read"),
])
def test_read_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["ref", "ivdd"])


def test_read_rejects_blank_file(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n   \n\n")
    with pytest.raises(MeasureError, match="is empty"):
        read_wrdata(path, ["out"])


def test_read_rejects_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-12  nan \n")
    with pytest.raises(MeasureError, match="not finite"):
        read_wrdata(path, ["out"])


def test_read_rejects_header_mismatch(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(out)  i(vdd) \n 0.0e+00  1.0e+00 \n")
    with pytest.raises(MeasureError, match="header has 3 fields"):
        read_wrdata(path, ["out"])


@pytest.mark.parametrize("names", [[], ["time", "ref"], ["ref", "ref"]])
def test_read_rejects_bad_names(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "clock_pair.txt", names)


# Crossings

def trapezoid_clock(period=312.5 * PS, cycles=4):
    """Clock of 0.7 V with 20 ps edges, rising at 50 ps and falling at 170 ps."""
    corners = np.array([0, 50, 70, 170, 190]) * PS
    levels = np.array([0, 0, 0.7, 0.7, 0])
    time = np.concatenate([corners + k * period for k in range(cycles)] + [[cycles * period]])
    value = np.concatenate([levels] * cycles + [[0]])
    return time, value


def test_crossings_trapezoid_clock():
    period = 312.5 * PS
    time, value = trapezoid_clock(period)
    start = np.arange(4) * period
    np.testing.assert_allclose(crossings(time, value, 0.35, "rise"), start + 60 * PS,
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(crossings(time, value, 0.35, "fall"), start + 180 * PS,
                               rtol=0, atol=1e-6 * PS)

    # Use an off-centre level, where a reversed interpolation would land 10 ps off
    np.testing.assert_allclose(crossings(time, value, 0.175, "rise"), start + 55 * PS,
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(crossings(time, value, 0.175, "fall"), start + 185 * PS,
                               rtol=0, atol=1e-6 * PS)


def test_crossings_sine_on_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0, 5 * NS], rng.uniform(0, 5 * NS, 20000))))
    value = np.sin(2 * np.pi * time / NS)
    cycle = np.arange(5) * NS
    np.testing.assert_allclose(crossings(time, value, 0.5, "rise"), cycle + NS / 12,
                               rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(crossings(time, value, 0.5, "fall"), cycle + 5 * NS / 12,
                               rtol=0, atol=0.01 * PS)


def test_crossings_on_a_sample():
    time = np.arange(5.0)
    value = np.array([0, 0.5, 1, 0.5, 0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "fall"), [3.0])


def test_crossings_touch_gives_a_pair():
    time = np.arange(3.0)
    value = np.array([0, 0.5, 0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "fall"), [1.0])


def test_crossings_accept_repeated_time():
    time = np.array([0, 1, 1, 2.0])
    value = np.array([0, 0.4, 0.6, 1])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "rise"), [1.0])


def test_crossings_none():
    time = np.arange(4.0)
    assert crossings(time, np.zeros(4), 0.5, "rise").size == 0


@pytest.mark.parametrize("edge", ["up", "Rise", "both", None])
def test_crossings_reject_edge(edge):
    with pytest.raises(MeasureError, match="edge"):
        crossings(np.arange(3.0), np.arange(3.0), 1.5, edge)


def test_crossings_reject_bad_time():
    with pytest.raises(MeasureError, match="not increasing"):
        crossings([0, 2, 1, 3.0], [0, 1, 0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="samples"):
        crossings([0, 1, 2.0], [0, 1.0], 0.5, "rise")


# Periods

def test_periods():
    np.testing.assert_array_equal(periods([0, 1, 3, 6.0]), [1, 2, 3])
    assert mean_period([0, 1, 3, 6.0]) == 2.0


@pytest.mark.parametrize("edges", [[], [1.0]])
def test_periods_need_two_edges(edges):
    with pytest.raises(MeasureError):
        periods(edges)
    with pytest.raises(MeasureError):
        mean_period(edges)


# ref to fb offsets

REF_PERIOD = 2.5 * NS


def reference(count=11, start=1 * NS):
    return start + REF_PERIOD * np.arange(count)


@pytest.mark.parametrize("lag", [12.3 * PS, -12.3 * PS])
def test_offsets_sign(lag):
    ref = reference()
    offsets = edge_offsets(ref, ref + lag, (0, 30 * NS))
    np.testing.assert_allclose(offsets, lag, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("early, late, expected", [
    (-3 * PS, 5 * PS, -3 * PS),
    (-5 * PS, 3 * PS, 3 * PS),
    (-0.4 * REF_PERIOD, 0.45 * REF_PERIOD, -0.4 * REF_PERIOD),
    (-0.45 * REF_PERIOD, 0.4 * REF_PERIOD, 0.4 * REF_PERIOD),
])
def test_offsets_pick_nearest(early, late, expected):
    ref = reference(4)
    fb = np.sort(np.concatenate((ref + early, ref + late)))
    offsets = edge_offsets(ref, fb, (0, 30 * NS))
    np.testing.assert_allclose(offsets, expected, rtol=0, atol=1e-6 * PS)


def test_offsets_only_in_window():
    ref = reference()
    fb = ref + np.arange(ref.size) * PS
    offsets = edge_offsets(ref, fb, (ref[2], ref[4]))
    np.testing.assert_allclose(offsets, [2 * PS, 3 * PS, 4 * PS], rtol=0, atol=1e-6 * PS)


def test_offsets_reject_missing_fb():
    ref = reference()
    fb = np.delete(ref + 10 * PS, 5)
    with pytest.raises(MeasureError, match="no fb edge within"):
        edge_offsets(ref, fb, (0, 30 * NS))
    offsets = edge_offsets(ref, fb, (ref[6], ref[-1]))
    assert offsets.size == 5


@pytest.mark.parametrize("lag", [0.6 * REF_PERIOD, -0.6 * REF_PERIOD])
def test_offsets_reject_far_fb(lag):
    ref = reference()
    with pytest.raises(MeasureError, match="no fb edge within"):
        edge_offsets(ref, ref[:1] + lag, (ref[3], ref[5]))


def test_offsets_reject_bad_input():
    ref = reference()
    with pytest.raises(MeasureError, match="no ref edge"):
        edge_offsets(ref, ref, (100 * NS, 110 * NS))
    with pytest.raises(MeasureError, match="empty"):
        edge_offsets(ref, ref, (10 * NS, 5 * NS))
    with pytest.raises(MeasureError, match="2 edges"):
        edge_offsets(ref[:1], ref, (0, 30 * NS))
    with pytest.raises(MeasureError, match="no fb edges"):
        edge_offsets(ref, [], (0, 30 * NS))


# Cycle slips

SETTLED = 12.3 * PS
RAMP_STEP = 110 * PS


def ramp_train(step, cycles=None, count=160):
    """ref every 2.5 ns, and fb lagging 100 ps until cycle 10 and then by step more each cycle.

    The lag stops a period plus 12.3 ps late (step above 0) or a period less 12.3 ps early, so that fb
    settles a whole cycle from where it began. With cycles the ramp turns back after that many cycles
    and returns to 100 ps.
    """
    # Give fb one more edge, which the last ref edge pairs with once fb runs a cycle ahead
    ref = reference(count + 1)
    ramp = np.clip(np.arange(count + 1) - 10, 0, None).astype(float)
    if cycles is not None:
        ramp = np.clip(np.minimum(ramp, 2 * cycles - ramp), 0, None)
    lag = 100 * PS + step * ramp
    if cycles is None:
        lag = np.clip(lag, -REF_PERIOD + SETTLED, REF_PERIOD + SETTLED)
    return ref[:-1], ref + lag


def test_slip_none_on_clean_train():
    ref = reference(40)
    offsets, slips = slip_offsets(ref, ref + SETTLED, (0, 200 * NS))
    assert slips == []
    np.testing.assert_allclose(offsets, SETTLED, rtol=0, atol=1e-6 * PS)


def test_slip_offsets_equal_edge_offsets_without_a_slip():
    rng = np.random.default_rng(3)
    ref = reference(160)
    fb = ref + rng.uniform(-0.45, 0.45, ref.size) * REF_PERIOD
    window = (ref[0], T_END - REF_PERIOD / 2)
    offsets, slips = slip_offsets(ref, fb, window)
    assert slips == []
    np.testing.assert_array_equal(offsets, edge_offsets(ref, fb, window))


def test_slip_fb_skips_one_edge():
    ref = reference(40)
    fb = np.delete(ref + SETTLED, 17)
    offsets, slips = slip_offsets(ref, fb, (0, 200 * NS))
    assert slips == [(pytest.approx(ref[17], abs=1e-18), "skipped")]

    # Pair the skipped cycle with the fb edge a period early, and the rest as before
    assert offsets[17] == pytest.approx(SETTLED - REF_PERIOD, abs=1e-6 * PS)
    np.testing.assert_allclose(np.delete(offsets, 17), SETTLED, rtol=0, atol=1e-6 * PS)


def test_slip_fb_gains_one_edge():
    ref = reference(40)
    fb = np.sort(np.append(ref + SETTLED, ref[23] - 0.3 * REF_PERIOD))
    offsets, slips = slip_offsets(ref, fb, (0, 200 * NS))
    assert slips == [(pytest.approx(ref[23], abs=1e-18), "gained")]
    np.testing.assert_allclose(offsets, SETTLED, rtol=0, atol=1e-6 * PS)


def test_slip_as_fb_falls_behind():
    # The lag passes half a period between cycles 20 (1200 ps) and 21 (1310 ps), so cycle 21 holds
    # no fb edge and cycle 22 pairs with fb edge 21, 1310 - 2500 ps away.
    ref, fb = ramp_train(RAMP_STEP)
    offsets, slips = slip_offsets(ref, fb, (ref[0], T_END - REF_PERIOD / 2))
    assert slips == [(pytest.approx(ref[21], abs=1e-18), "skipped")]
    np.testing.assert_allclose(offsets[:21], fb[:21] - ref[:21], rtol=0, atol=1e-6 * PS)
    assert offsets[21] == pytest.approx(-1300 * PS, abs=1e-6 * PS)
    np.testing.assert_allclose(offsets[22:26], np.array([-1190, -1080, -970, -860]) * PS,
                               rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(offsets[40:], SETTLED, rtol=0, atol=1e-6 * PS)


def test_slip_as_fb_runs_ahead():
    # The lag passes minus half a period between cycles 22 (-1220 ps) and 23 (-1330 ps), so cycle 22
    # holds fb edge 22 and fb edge 23, 2500 - 1330 ps after it.
    ref, fb = ramp_train(-RAMP_STEP)
    offsets, slips = slip_offsets(ref, fb, (ref[0], T_END - REF_PERIOD / 2))
    assert slips == [(pytest.approx(ref[22], abs=1e-18), "gained")]
    np.testing.assert_allclose(offsets[:22], fb[:22] - ref[:22], rtol=0, atol=1e-6 * PS)
    assert offsets[22] == pytest.approx(1170 * PS, abs=1e-6 * PS)
    np.testing.assert_allclose(offsets[23:26], np.array([1060, 950, 840]) * PS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(offsets[40:], SETTLED, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("step, cycles, peak", [(RAMP_STEP, 10, 1200 * PS), (-RAMP_STEP, 12, -1220 * PS)])
def test_slip_none_when_ramp_turns_short(step, cycles, peak):
    ref, fb = ramp_train(step, cycles)
    offsets, slips = slip_offsets(ref, fb, (ref[0], T_END - REF_PERIOD / 2))
    assert slips == []
    np.testing.assert_allclose(offsets, fb[:-1] - ref, rtol=0, atol=1e-6 * PS)
    assert offsets[np.argmax(np.abs(offsets))] == pytest.approx(peak, abs=1e-6 * PS)
    np.testing.assert_allclose(offsets[40:], 100 * PS, rtol=0, atol=1e-6 * PS)


def test_slip_at_last_cycle():
    ref = reference(40)
    fb = (ref + SETTLED)[:-1]
    _, slips = slip_offsets(ref, fb, (0, 200 * NS))
    assert slips == [(pytest.approx(ref[-1], abs=1e-18), "skipped")]


def test_slip_rejects_bad_input():
    ref = reference(40)
    fb = ref + SETTLED
    with pytest.raises(MeasureError, match="no fb edges"):
        slip_offsets(ref, [], (0, 200 * NS))
    with pytest.raises(MeasureError, match="fb edges stop"):
        slip_offsets(ref, fb[:-2], (0, 200 * NS))
    with pytest.raises(MeasureError, match="fb edges start"):
        slip_offsets(ref, fb[2:], (0, 200 * NS))
    with pytest.raises(MeasureError, match="not finite"):
        slip_offsets(ref, np.where(np.arange(40) == 5, np.nan, fb), (0, 200 * NS))
    with pytest.raises(MeasureError, match="not increasing"):
        slip_offsets(ref[::-1], fb, (0, 200 * NS))
    with pytest.raises(MeasureError, match="one-dimensional"):
        slip_offsets(ref, np.stack([fb, fb]), (0, 200 * NS))
    with pytest.raises(MeasureError, match="2 edges"):
        slip_offsets(ref[:1], fb, (0, 200 * NS))
    with pytest.raises(MeasureError, match="no ref edge"):
        slip_offsets(ref, fb, (300 * NS, 400 * NS))


def test_slip_from_recorded_waveforms():
    data = read_wrdata(CASES / "loop_slip.txt", ["ref", "fb"])
    ref = crossings(data["time"], data["ref"], 0.35, "rise")
    fb = crossings(data["time"], data["fb"], 0.35, "rise")
    offsets, slips = slip_offsets(ref, fb, (ref[0], data["time"][-1] - REF_PERIOD / 2))
    assert ref.size == 12 and fb.size == 11
    assert slips == [(pytest.approx(ref[6], abs=1e-3 * PS), "skipped")]
    np.testing.assert_allclose(np.delete(offsets, 6), SETTLED, rtol=0, atol=1e-3 * PS)


@pytest.mark.parametrize("name, message", [("loop_slip_garbled.txt", "could not convert"),
                                           ("loop_slip_missing.txt", "cannot read")])
def test_slip_waveforms_reject_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["ref", "fb"])


# Average power

def test_power_constant():
    time = np.array([0, 1, 2.0]) * NS
    current = np.full(3, -1e-3)
    assert average_power(time, current, 0.7, 0.2 * NS, 1.7 * NS) == pytest.approx(0.7e-3, rel=1e-12)


def test_power_sign():
    time = np.array([0, 1, 2.0]) * NS
    current = np.full(3, 1e-3)
    assert average_power(time, current, 0.7, 0, 2 * NS) == pytest.approx(-0.7e-3, rel=1e-12)


def test_power_trapezoid_in_window():
    time = np.array([0, 1, 3, 4.0]) * NS
    current = np.array([0, -2, -2, 0]) * 1e-3
    assert average_power(time, current, 0.7, 0, 4 * NS) == pytest.approx(1.05e-3, rel=1e-12)

    # Cut the ramps mid-sample, 5.5 mA ns over 3 ns
    expected = 0.7 * 5.5e-3 / 3
    assert average_power(time, current, 0.7, 0.5 * NS, 3.5 * NS) == pytest.approx(expected, rel=1e-12)


def test_power_vdd_waveform():
    time = np.array([0, 1, 2.0]) * NS
    current = np.full(3, -1e-3)
    vdd = np.array([0.6, 0.7, 0.8])
    assert average_power(time, current, vdd, 0, 2 * NS) == pytest.approx(0.7e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 1 * NS), (1 * NS, 5 * NS), (2 * NS, 2 * NS),
                                         (3 * NS, 1 * NS)])
def test_power_rejects_window(start, stop):
    time = np.array([0, 1, 4.0]) * NS
    with pytest.raises(MeasureError, match="window"):
        average_power(time, np.full(3, -1e-3), 0.7, start, stop)


# Lock figures

T_END = 400 * NS
TARGET = 312.5 * PS


def loop_edges(offset=12.3 * PS, out_period=TARGET, drift=0.0, early_offset=None):
    """ref every 2.5 ns from 1 ns, so the last 20 edges (351 to 398.5 ns) form the window."""
    ref = reference(160)
    offsets = np.full(ref.size, offset)
    offsets[-20:] += np.linspace(0, drift, 20)
    if early_offset is not None:
        offsets[:-20] = early_offset
    out = 0.05 * NS + out_period * np.arange(int(T_END / out_period))
    return ref, ref + offsets, out


def test_lock_clean():
    figures = lock_figures(*loop_edges(), T_END, REF_PERIOD, TARGET)
    assert figures["locked"] == 1
    assert figures["period_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_drift_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["static_phase_error_ps"] == pytest.approx(12.3, abs=1e-6)


def test_lock_leading_fb():
    figures = lock_figures(*loop_edges(offset=-7.5 * PS), T_END, REF_PERIOD, TARGET)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("out_period, error, locked", [
    (312.7 * PS, 0.064, 1),
    (312.3 * PS, -0.064, 1),
    (312.9 * PS, 0.128, 0),
    (312.1 * PS, -0.128, 0),
])
def test_lock_period_error(out_period, error, locked):
    figures = lock_figures(*loop_edges(out_period=out_period), T_END, REF_PERIOD, TARGET)
    assert figures["period_error_pct"] == pytest.approx(error, abs=1e-9)
    assert figures["locked"] == locked


@pytest.mark.parametrize("drift, locked", [(0.8 * PS, 1), (1.5 * PS, 0), (-1.5 * PS, 0)])
def test_lock_drift(drift, locked):
    figures = lock_figures(*loop_edges(drift=drift), T_END, REF_PERIOD, TARGET)
    assert figures["offset_drift_ps"] == pytest.approx(abs(drift) / PS, abs=1e-6)
    assert figures["static_phase_error_ps"] == pytest.approx(12.3 + drift / PS / 2, abs=1e-6)
    assert figures["locked"] == locked


def test_lock_ignores_edges_before_window():
    figures = lock_figures(*loop_edges(early_offset=300 * PS), T_END, REF_PERIOD, TARGET)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(12.3, abs=1e-6)


def test_lock_cycles_sets_window():
    ref, fb, out = loop_edges()
    fb[-30] += 5 * PS
    assert lock_figures(ref, fb, out, T_END, REF_PERIOD, TARGET)["locked"] == 1
    figures = lock_figures(ref, fb, out, T_END, REF_PERIOD, TARGET, cycles=40)
    assert figures["offset_drift_ps"] == pytest.approx(5, abs=1e-6)
    assert figures["locked"] == 0


def test_lock_ref_edge_at_run_end():
    # The fb edge of a ref edge at t_end lies beyond the run and must not be looked for
    ref = REF_PERIOD * np.arange(161)
    fb = ref[:-1] + 12.3 * PS
    out = TARGET * np.arange(1281)
    figures = lock_figures(ref, fb, out, T_END, REF_PERIOD, TARGET)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(12.3, abs=1e-6)


def test_lock_rejects_short_run():
    ref, fb, out = loop_edges()
    with pytest.raises(MeasureError, match="reach back"):
        lock_figures(ref, fb, out[out > 360 * NS], T_END, REF_PERIOD, TARGET)
    with pytest.raises(MeasureError, match="reach back"):
        lock_figures(ref[ref > 360 * NS], fb, out, T_END, REF_PERIOD, TARGET)
    with pytest.raises(MeasureError, match="fb edges stop"):
        lock_figures(ref, fb[:-5], out, T_END, REF_PERIOD, TARGET)


def test_lock_fails_on_slip_in_window():
    # The extra fb edge leaves every nearest offset at 12.3 ps, so only the slip can fail the lock
    ref, fb, out = loop_edges()
    extra = np.sort(np.append(fb, ref[-6] + 0.4 * REF_PERIOD))
    figures = lock_figures(ref, extra, out, T_END, REF_PERIOD, TARGET)
    assert figures["slips"] == 1
    assert figures["offset_drift_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["locked"] == 0


@pytest.mark.parametrize("index, slips, locked", [(-21, 0, 1), (-20, 1, 0), (-2, 1, 0), (60, 0, 1)])
def test_lock_judges_only_slips_in_window(index, slips, locked):
    ref, fb, out = loop_edges()
    figures = lock_figures(ref, np.delete(fb, index), out, T_END, REF_PERIOD, TARGET)
    assert figures["slips"] == slips
    assert figures["locked"] == locked
    if locked:
        assert figures["static_phase_error_ps"] == pytest.approx(12.3, abs=1e-6)


def test_lock_after_acquisition_slip():
    ref, fb = ramp_train(RAMP_STEP)
    out = 0.05 * NS + TARGET * np.arange(int(T_END / TARGET))
    figures = lock_figures(ref, fb, out, T_END, REF_PERIOD, TARGET)
    assert figures["slips"] == 0
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(12.3, abs=1e-6)


# ngspice output

def rc_pulse_output(time):
    """Exact RC response to the trapezoid pulse of rc_pulse.sp, summed from ramps."""
    tau, delay, edge, width, period = 200 * PS, 0.1 * NS, 20 * PS, 0.6 * NS, 1.2 * NS
    corners = []
    for k in range(3):
        start = delay + k * period
        corners += [(start, 1 / edge), (start + edge, -1 / edge),
                    (start + edge + width, -1 / edge), (start + 2 * edge + width, 1 / edge)]
    output = np.zeros_like(time)
    for corner, slope in corners:
        elapsed = np.maximum(time - corner, 0)
        output += slope * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    return output


def rc_pulse_crossings(level, edge):
    grid = np.linspace(0, 2.5 * NS, 2501)
    output = rc_pulse_output(grid)
    if edge == "rise":
        index = np.flatnonzero((output[:-1] < level) & (output[1:] >= level))
    else:
        index = np.flatnonzero((output[:-1] >= level) & (output[1:] < level))

    # Bisect each bracket
    times = []
    for low, high in zip(grid[index], grid[index + 1]):
        for _ in range(60):
            middle = (low + high) / 2
            if (rc_pulse_output(np.array([middle]))[0] >= level) == (edge == "rise"):
                high = middle
            else:
                low = middle
        times.append((low + high) / 2)
    return np.array(times)


@pytest.fixture(scope="module")
def rc_pulse():
    return [read_wrdata(CASES / name, ["out", "ivdd"])
            for name in ("rc_pulse_pair.txt", "rc_pulse_single.txt")]


def test_ngspice_layouts_agree(rc_pulse):
    pairs, single = rc_pulse
    assert pairs["time"].size == 282
    for name in ("time", "out", "ivdd"):
        np.testing.assert_array_equal(pairs[name], single[name])


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ngspice_rc_crossings(rc_pulse, level, edge):
    data = rc_pulse[0]
    expected = rc_pulse_crossings(level, edge)
    assert expected.size == 2
    measured = crossings(data["time"], data["out"], level, edge)
    np.testing.assert_allclose(measured, expected, rtol=0, atol=0.1 * PS)


def test_ngspice_supply_power(rc_pulse):
    data = rc_pulse[1]
    power = average_power(data["time"], data["ivdd"], 0.7, 0.5 * NS, 2.0 * NS)
    assert power == pytest.approx(70e-6, rel=1e-6)
