"""Duty bench measure tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
duty = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(duty)

from nikel.measure import MeasureError  # noqa: E402

VDD = 0.7
NS = 1e-9


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in ("N", "M")}


def delvtrand(line):
    values = [word.split("=", 1)[1] for word in line.split() if word.startswith("delvtrand=")]
    assert len(values) == 1, line
    return float(values[0])


# duty of a known pulse train

def test_pulse_train_of_30_percent():
    # 500 ps period, 150 ps between the mid-points of 25 ps edges, on steps of 0.5 to 7 ps
    duty_pct, freq = duty.record_duty(CASES / "duty_pulse.txt", VDD, 0.0, 3.19 * NS)
    assert duty_pct == pytest.approx(30.0, abs=0.05)
    assert freq == pytest.approx(2.0e9, rel=1e-4)


def test_inverted_pulse_train_is_70_percent():
    data = duty.measure.read_wrdata(CASES / "duty_pulse.txt", ["clk_out"])
    duty_pct, _ = duty.duty_cycle(data["time"], VDD - data["clk_out"], VDD / 2)
    assert duty_pct == pytest.approx(70.0, abs=0.05)


def test_window_start_drops_earlier_edges():
    data = duty.measure.read_wrdata(CASES / "duty_pulse.txt", ["clk_out"])
    time, value = data["time"], data["clk_out"].copy()
    # stretch the first high time, which lies before the window
    value[(time > 0.2 * NS) & (time < 0.5 * NS)] = VDD
    assert duty.duty_cycle(time, value, VDD / 2, 0.0)[0] > 35
    assert duty.duty_cycle(time, value, VDD / 2, 0.55 * NS)[0] == pytest.approx(30.0, abs=0.05)


def test_short_record_raises():
    with pytest.raises(MeasureError, match="whole periods"):
        duty.record_duty(CASES / "duty_short.txt", VDD, 0.0, 1.19 * NS)


def test_record_that_stops_early_raises():
    with pytest.raises(MeasureError, match="ends at"):
        duty.record_duty(CASES / "duty_pulse.txt", VDD, 0.0, 4.0 * NS)


def test_garbled_record_raises():
    with pytest.raises(MeasureError):
        duty.record_duty(CASES / "duty_garbled.txt", VDD, 0.0, 3.19 * NS)


def test_missing_record_raises():
    with pytest.raises(MeasureError):
        duty.record_duty(CASES / "duty_missing.txt", VDD, 0.0, 3.19 * NS)


def test_short_swing_raises():
    with pytest.raises(MeasureError, match="swings"):
        duty.record_duty(CASES / "duty_runt.txt", VDD, 0.0, 3.19 * NS)


def test_glitch_raises():
    data = duty.measure.read_wrdata(CASES / "duty_pulse.txt", ["clk_out"])
    time, value = data["time"], data["clk_out"].copy()
    value[(time > 1.3 * NS) & (time < 1.4 * NS)] = VDD
    with pytest.raises(MeasureError, match="differ"):
        duty.duty_cycle(time, value, VDD / 2)


# least and greatest run

def test_extremes_in_both_orders():
    runs = [{"seed": 1, "ghz": 2.0, "duty": 50.4}, {"seed": 2, "ghz": 3.2, "duty": 47.9},
            {"seed": 3, "ghz": 2.0, "duty": 53.1}, {"seed": 4, "ghz": 3.2, "duty": 49.0}]
    for order in (runs, runs[::-1]):
        least, greatest = duty.extremes(order)
        assert (least["seed"], least["ghz"], least["duty"]) == (2, 3.2, 47.9)
        assert (greatest["seed"], greatest["ghz"], greatest["duty"]) == (3, 2.0, 53.1)


def test_extremes_of_nothing_raise():
    with pytest.raises(duty.DutyError):
        duty.extremes([])


# threshold mismatch

def test_every_device_of_the_blocks_gets_one_draw():
    text = (CASES / "duty_netlist.sp").read_text()
    changed, draws = duty.with_mismatch(text, 1, 0.030)
    lines = devices(changed)
    for name in ("Nn1", "Np1", "Nsw1", "Nrn", "Nrp"):
        delvtrand(lines[name])
    assert "delvtrand" not in lines["Nb1"]
    assert [name for _, name, _, _ in draws] == ["Nn1", "Np1", "Nsw1", "Nrn", "Nrp"]
    assert [fins for _, _, fins, _ in draws] == [240, 240, 1, 5, 5]

    # passives keep their lines
    kept = [line for line in changed.splitlines() if "delvtrand" not in line]
    assert kept == [line for line in text.splitlines() if not line.startswith(("Nn", "Np", "Nsw", "Nr"))]


def test_draws_follow_the_generator_in_netlist_order():
    _, draws = duty.with_mismatch((CASES / "duty_netlist.sp").read_text(), 7, 0.030)
    normal = np.random.default_rng(7).normal(size=5)
    expected = [0.030 * value / np.sqrt(fins) for value, fins in zip(normal, (240, 240, 1, 5, 5))]
    np.testing.assert_allclose([shift for _, _, _, shift in draws], expected, rtol=1e-12)


@pytest.mark.parametrize("fins", [1, 4, 16])
def test_draw_sigma_scales_with_fins(fins):
    body = "\n".join(f"N{index} d g 0 0 nmos_rvt l=20n nfin={fins}" for index in range(2000))
    text = f".subckt ring d g\n{body}\n.ends ring\n.subckt output_buffer a\n.ends output_buffer\n"
    _, draws = duty.with_mismatch(text, 3, 0.030)
    shifts = np.array([shift for _, _, _, shift in draws])
    assert shifts.size == 2000
    assert np.std(shifts) == pytest.approx(0.030 / np.sqrt(fins), rel=0.05)
    assert abs(np.mean(shifts)) < 4 * 0.030 / np.sqrt(fins) / np.sqrt(2000)


def test_same_seed_same_netlist_and_seeds_differ():
    text = (CASES / "duty_netlist.sp").read_text()
    first, _ = duty.with_mismatch(text, 5, 0.030)
    again, _ = duty.with_mismatch(text, 5, 0.030)
    other, _ = duty.with_mismatch(text, 6, 0.030)
    assert first == again
    assert first != other
    assert all(delvtrand(devices(first)[name]) != delvtrand(devices(other)[name]) for name in ("Nn1", "Nsw1"))


def test_device_without_fins_raises():
    with pytest.raises(duty.DutyError, match="nfin"):
        duty.with_mismatch((CASES / "duty_netlist_nofin.sp").read_text(), 1, 0.030)


def test_device_with_a_draw_already_raises():
    text = (CASES / "duty_netlist.sp").read_text()
    changed, _ = duty.with_mismatch(text, 1, 0.030)
    with pytest.raises(duty.DutyError, match="already"):
        duty.with_mismatch(changed, 1, 0.030)


def test_missing_block_raises():
    text = (CASES / "duty_netlist.sp").read_text().replace("output_buffer", "buffer")
    with pytest.raises(duty.DutyError, match="output_buffer"):
        duty.with_mismatch(text, 1, 0.030)


def test_nested_instance_raises():
    text = (CASES / "duty_netlist.sp").read_text().replace(
        "cw_stage1 stage1 vss {cwire}", "xinner stage1 vss inner")
    with pytest.raises(duty.DutyError, match="no draw"):
        duty.with_mismatch(text, 1, 0.030)


# circuit

def test_circuit_sets_the_ratio_and_feeds_vctrl_through_200_ohm():
    def levels(divide):
        lines = {line.split()[0]: line.split() for line in duty.duty_circuit(VDD, 1, 0.35, divide)}
        return [float(lines[name][3]) for name in ("vdiv1", "vdiv0")], lines

    assert levels(5)[0] == [0, 0]
    assert levels(6)[0] == [0, VDD]
    assert levels(8)[0] == [VDD, VDD]
    lines = {line.split()[0]: line for line in duty.duty_circuit(VDD, 6, 0.35, 8)}
    assert lines["rctrl"] == "rctrl ctrl_source vctrl 200"
    assert lines["cload"] == "cload clk_out 0 50f"


# sweep plan

class FakeSetup:
    def __init__(self, folder):
        self.folder = folder
        self.header = "* fake\n.temp 25\n.param vdd=0.7\n"
        self.vdd = VDD
        self.name = "fake"


def planned_runs(monkeypatch, tmp_path, jobs):
    runs = []

    def run_points(setup, points, folder, temp=None, record=(), settle_ns=1.5, window_ns=2.0, start_ns=30.0,
                   meter=False, step_ps=5.0, settle_fall_ns=None, min_edges=3):
        runs.append((Path(folder).relative_to(tmp_path).as_posix(), list(points), list(window_ns), settle_ns,
                     start_ns))
        return [{"freq": 1.8e9 * 1.1 ** band * (1 + 2.0 * (vctrl - VDD / 2))} for band, vctrl in points]

    monkeypatch.setattr(duty.ringsweep, "run_points", run_points)
    monkeypatch.setattr(duty, "JOBS", jobs)
    points = duty.operating_points(FakeSetup(tmp_path))
    return runs, points


def test_sweep_runs_do_not_follow_the_job_count(monkeypatch, tmp_path):
    runs_one, points_one = planned_runs(monkeypatch, tmp_path, 1)
    runs_four, points_four = planned_runs(monkeypatch, tmp_path, 4)
    assert runs_one == runs_four
    assert points_one == points_four
    assert [len(points) for _, points, *_ in runs_one] == [8, 2]


def test_operating_points_hit_the_targets(monkeypatch, tmp_path):
    _, points = planned_runs(monkeypatch, tmp_path, 2)
    for divide, target_hz, band, vctrl in points:
        freq = 1.8e9 * 1.1 ** band * (1 + 2.0 * (vctrl - VDD / 2))
        assert freq == pytest.approx(target_hz, rel=1e-9)
    assert [point[:3] for point in points] == [(5, 2.0e9, 1), (8, 3.2e9, 6)]


# one run over both points

POINTS = [(5, 2.0e9, 1, 0.353), (8, 3.2e9, 6, 0.347)]


def pwl_level(line, time_ns):
    """Level of a pwl(...) source line at time_ns."""
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    return float(np.interp(time_ns, times, values))


def test_holds_start_from_the_kick_then_settle_after_the_step():
    holds = duty.duty_holds(POINTS)
    assert holds[0] == pytest.approx((0.0, 4.0, 7.0))
    assert holds[1] == pytest.approx((7.0, 7.0 + duty.STEP_SETTLE_NS, 7.0 + duty.STEP_SETTLE_NS + 1.875))


def test_stepped_circuit_holds_each_point_through_its_hold():
    holds = duty.duty_holds(POINTS)
    lines = {line.split()[0]: line for line in duty.stepped_duty_circuit(VDD, POINTS, holds)}
    for (divide, _, band, vctrl), (_, begin, end) in zip(POINTS, holds):
        for time_ns in (begin, end):
            assert pwl_level(lines["vctrl"], time_ns) == pytest.approx(vctrl)
            code = [pwl_level(lines[f"vband{index}"], time_ns) / VDD for index in (2, 1, 0)]
            assert code == [float(bit) for bit in duty.bits(band, 3)]
            ratio = [pwl_level(lines[f"vdiv{index}"], time_ns) / VDD for index in (1, 0)]
            assert ratio == [float(bit) for bit in duty.bits(divide - 5, 2)]
    assert lines["rctrl"] == "rctrl ctrl_source vctrl 200"


def two_duty_train(first_pct, second_pct, period=500e-12, split=6, count=12, step=1e-12):
    time = np.arange(0.0, count * period, step)
    phase = (time % period) / period
    share = np.where(time < split * period, first_pct, second_pct) / 100
    return time, np.where(phase < share, VDD, 0.0)


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_each_hold_measures_its_own_duty(first, second):
    time, value = two_duty_train(first, second)
    assert duty.duty_cycle(time, value, VDD / 2, 0.0, 3.0e-9)[0] == pytest.approx(first, abs=0.3)
    assert duty.duty_cycle(time, value, VDD / 2, 3.0e-9, 6.0e-9)[0] == pytest.approx(second, abs=0.3)


def test_hold_with_too_few_periods_before_its_stop_raises():
    time, value = two_duty_train(30.0, 30.0)
    with pytest.raises(MeasureError, match="whole periods"):
        duty.duty_cycle(time, value, VDD / 2, 0.0, 1.6e-9)


def test_run_reports_each_point_from_its_own_hold(monkeypatch, tmp_path):
    holds = duty.duty_holds(POINTS)
    shares = (40.0, 55.0)

    def run_with_retry(deck, retry, folder, timeout=None, note=""):
        assert "pwl(" in deck
        time = np.arange(4e-9, holds[-1][2] * NS + 2e-12, 1e-12)
        value = np.zeros_like(time)
        phase = np.zeros_like(time)
        for (_, target_hz, _, _), (step, _, end), share in zip(POINTS, holds, shares):
            inside = (time >= step * NS) & (time <= end * NS)
            phase[inside] = ((time[inside] - step * NS) * target_hz) % 1
            value[inside] = np.where(phase[inside] < share / 100, VDD, 0.0)
        rows = "\n".join(f" {t:.8e}  {v:.8e}" for t, v in zip(time, value))
        (Path(folder) / "duty.txt").write_text(" time            v(clk_out)\n" + rows + "\n")

    monkeypatch.setattr(duty, "operating_state", lambda *args: {"vreg": 0.5})
    monkeypatch.setattr(duty.spice, "run_with_retry", run_with_retry)
    setup = FakeSetup(tmp_path)
    setup.deck = lambda title, body: f"{title}\n{body}\n.end\n"
    results = duty.duty_run(setup, POINTS, None, 0.03, tmp_path)
    assert [result["ghz"] for result in results] == [2.0, 3.2]
    assert [result["duty"] for result in results] == pytest.approx(list(shares), abs=0.3)
    assert [result["freq"] for result in results] == pytest.approx([2.0e9, 3.2e9], rel=1e-3)
