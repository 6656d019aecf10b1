"""Speed-grade lock rule and release tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import model, speed_grade  # noqa: E402
from nikel.speed_grade import SpeedGradeError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9
PS = 1e-12
PERIOD = 2.5 * NS
EVENT_NODES = ["strobe_d", "ratio1_d", "ratio0_d", "preset_d", "pfd_reset_d", "band2_d", "band1_d", "band0_d",
               "trim5_d", "trim4_d", "trim3_d", "trim2_d", "trim1_d", "trim0_d", "div1_d", "div0_d", "lock_d"]


def reference(count):
    return 1 * NS + PERIOD * np.arange(count)


def release_after(ref, index=8):
    return ref[index] + 2 * PS


def aligned(count, skip=()):
    return np.array([1 * NS + PERIOD * index + 5 * PS for index in range(count) if index not in skip])


# Lock rule on the case files

def test_lock_on_the_fourth_window():
    print("aligned fb: lock at the end of the fourth window")
    release, ref, fb = speed_grade.read_edges(CASES / "speed_grade_lock4.txt")
    rule = speed_grade.lock_rule(ref, fb, release)
    assert rule["windows"] == [True] * 4
    assert rule["release_edge_s"] == pytest.approx(21 * NS)
    assert rule["lock_s"] == pytest.approx(21 * NS + 128 * PERIOD)
    assert rule["lost_s"] is None


def test_bad_third_window_restarts_the_count():
    print("two fb edges missing in the third window: lock after window 7")
    release, ref, fb = speed_grade.read_edges(CASES / "speed_grade_bad3.txt")
    rule = speed_grade.lock_rule(ref, fb, release)
    assert rule["windows"] == [True, True, False, True, True, True, True]
    assert rule["lock_s"] == pytest.approx(21 * NS + 224 * PERIOD)


def test_garbled_edge_file_raises():
    print("garbled and missing edge files")
    with pytest.raises(SpeedGradeError, match="cannot read the time"):
        speed_grade.read_edges(CASES / "speed_grade_garbled.txt")
    with pytest.raises(SpeedGradeError, match="cannot read"):
        speed_grade.read_edges(CASES / "speed_grade_absent.txt")
    with pytest.raises(SpeedGradeError, match="header"):
        speed_grade.read_edges(CASES / "empty.txt")


def test_edge_file_round_trip(tmp_path):
    ref, fb = reference(40), aligned(40)
    path = tmp_path / "edges.txt"
    speed_grade.write_edges(path, 21 * NS, ref, fb)
    release, ref_read, fb_read = speed_grade.read_edges(path)
    assert release == pytest.approx(21 * NS)
    assert np.allclose(ref_read, ref, rtol=1e-6) and np.allclose(fb_read, fb, rtol=1e-6)


def test_edge_file_needs_one_release(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("signal time_s\nref 1e-9\nref 3.5e-9\nfb 1e-9\n")
    with pytest.raises(SpeedGradeError, match="0 release"):
        speed_grade.read_edges(path)
    path.write_text("signal time_s\nrelease 1e-9\nref 3.5e-9\nref 1e-9\nfb 1e-9\n")
    with pytest.raises(SpeedGradeError, match="do not increase"):
        speed_grade.read_edges(path)


# Lock rule on built edge lists

def test_spread_of_one_is_tolerated():
    # one fb edge missing in the second window moves the difference by 1 and stays good
    ref = reference(150)
    rule = speed_grade.lock_rule(ref, aligned(150, skip={8 + 40}), release_after(ref))
    assert rule["windows"] == [True] * 4
    assert rule["lock_s"] == pytest.approx(ref[8 + 128])


def test_spread_adds_up_since_the_anchor():
    # one missing edge in window 2 and one in window 3 make a spread of 2 at the end of window 3
    ref = reference(250)
    rule = speed_grade.lock_rule(ref, aligned(250, skip={8 + 40, 8 + 70}), release_after(ref))
    assert rule["windows"][:3] == [True, True, False]
    assert rule["lock_s"] == pytest.approx(ref[8 + 224])


def test_extra_fb_edges_count_either_way():
    ref = reference(250)
    fb = np.sort(np.concatenate([aligned(250), ref[[8 + 70, 8 + 71]] + 1.2 * NS]))
    rule = speed_grade.lock_rule(ref, fb, release_after(ref))
    assert rule["windows"] == [True, True, False, True, True, True, True]


def test_half_rate_fb_never_locks():
    ref = reference(300)
    fb = 1 * NS + 2 * PERIOD * np.arange(150) + 5 * PS
    rule = speed_grade.lock_rule(ref, fb, release_after(ref))
    assert rule["lock_s"] is None
    assert not any(rule["windows"])


def test_slow_drift_locks_late():
    # fb 2 % slow: one count lost every 50 cycles
    ref = reference(700)
    fb = 1 * NS + 5 * PS + PERIOD * 1.02 * np.arange(700)
    rule = speed_grade.lock_rule(ref, fb, release_after(ref))
    assert rule["lock_s"] is None or rule["lock_s"] > ref[8 + 128]


def test_loss_after_lock():
    ref = reference(200)
    rule = speed_grade.lock_rule(ref, aligned(200, skip={8 + 150, 8 + 151}), release_after(ref))
    assert rule["lock_s"] == pytest.approx(ref[8 + 128])
    assert ref[8 + 150] < rule["lost_s"] <= ref[8 + 156]


def test_fb_sampled_at_the_falling_edge():
    # fb 40 % of a period late still counts in the same cycle; half a period after the release it is
    # sampled three and a half periods later
    ref = reference(150)
    late = aligned(150) + 0.4 * PERIOD
    rule = speed_grade.lock_rule(ref, late, release_after(ref))
    assert rule["lock_s"] == pytest.approx(ref[8 + 128])


def test_release_picks_the_edge_at_or_before_it():
    ref = reference(150)
    early = speed_grade.lock_rule(ref, aligned(150), ref[8])
    late = speed_grade.lock_rule(ref, aligned(150), ref[8] + PERIOD - PS)
    assert early["release_edge_s"] == late["release_edge_s"] == pytest.approx(ref[8])


def test_broken_reference_raises():
    ref = np.delete(reference(150), 60)
    with pytest.raises(SpeedGradeError, match="period breaks"):
        speed_grade.lock_rule(ref, aligned(150), release_after(ref))


def test_short_or_empty_records_raise():
    ref = reference(30)
    with pytest.raises(SpeedGradeError, match="less than one window"):
        speed_grade.lock_rule(ref, aligned(30), release_after(ref))
    with pytest.raises(SpeedGradeError, match="no fb edges"):
        speed_grade.lock_rule(reference(150), [], release_after(reference(150)))
    with pytest.raises(SpeedGradeError, match="not finite"):
        speed_grade.lock_rule(reference(150), [1e-9, np.nan], release_after(reference(150)))
    with pytest.raises(SpeedGradeError, match="at or before the release"):
        speed_grade.lock_rule(reference(150), aligned(150), 0.5 * NS)


# Release after the write

def test_release_of_the_write_from_seven_to_eight():
    print("release after the write from N = 7 to N = 8 in a small event record")
    events = model.read_events(CASES / "speed_grade_events.txt", EVENT_NODES)
    moment = speed_grade.release_moment(events)
    assert moment["write_s"] == pytest.approx(5.0025e-6)
    assert moment["release_s"] == pytest.approx(5.185e-6)
    assert moment["lock_s"] == pytest.approx(5.505e-6)
    assert (moment["band"], moment["trim"]) == (6, 9)


def test_release_of_other_writes():
    events = model.read_events(CASES / "speed_grade_events.txt", EVENT_NODES)
    to_five = speed_grade.release_moment(events, 8, 5)
    assert to_five["write_s"] == pytest.approx(2.0025e-6)
    assert to_five["release_s"] == pytest.approx(2.195e-6)
    assert (to_five["band"], to_five["trim"]) == (1, 4)
    from_five = speed_grade.release_moment(events, 5, 8)
    assert from_five["write_s"] == pytest.approx(3.0025e-6)
    assert from_five["trim"] == 7


def test_release_missing_write_raises():
    events = model.read_events(CASES / "speed_grade_events.txt", EVENT_NODES)
    with pytest.raises(SpeedGradeError, match="no write from N = 6"):
        speed_grade.release_moment(events, 6, 8)


def test_garbled_event_record_raises():
    with pytest.raises(model.ModelError, match="cannot read event row"):
        model.read_events(CASES / "speed_grade_events_garbled.txt", EVENT_NODES)


def test_release_without_lock_raises():
    events = model.read_events(CASES / "speed_grade_events.txt", EVENT_NODES)
    times, levels = events["lock_d"]
    events["lock_d"] = (times, np.where(times > 5.1e-6, 0.0, levels))
    with pytest.raises(SpeedGradeError, match="never locked"):
        speed_grade.release_moment(events)


def test_release_without_preset_fall_raises():
    events = model.read_events(CASES / "speed_grade_events.txt", EVENT_NODES)
    times, levels = events["preset_d"]
    events["preset_d"] = (times, np.where(times > 5.1e-6, 1.0, levels))
    with pytest.raises(SpeedGradeError, match="preset did not fall"):
        speed_grade.release_moment(events)


def test_first_edges_give_the_phase():
    ref = np.array([0.0, 2.5, 5.0, 7.5]) * NS
    fb = np.array([1.0, 3.4, 5.9]) * NS
    release_edge, first_ref, first_fb = speed_grade.first_edges(ref, fb, 2.502 * NS)
    assert (release_edge, first_ref, first_fb) == pytest.approx((2.5 * NS, 5.0 * NS, 3.4 * NS))
    assert first_fb - first_ref == pytest.approx(-1.6 * NS)
    _, first_ref, first_fb = speed_grade.first_edges(ref, np.array([1.0, 5.4, 7.9]) * NS, 2.502 * NS)
    assert first_fb - first_ref == pytest.approx(0.4 * NS)
    with pytest.raises(SpeedGradeError, match="lacks"):
        speed_grade.first_edges(ref, fb, 8 * NS)
