"""Model module tests."""

import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import model  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
US = 1e-6
EVENT_NODES = ["strobe_d", "ratio1_d", "ratio0_d", "lock_d"]


def step_response(length=40):
    values = np.zeros(length)
    values[:3] = [100 * PS, 50 * PS, 25 * PS]
    return values


# Model agreement

def test_agreement_identical_is_zero():
    assert model.model_error_pct(step_response(), step_response()) == 0


def test_agreement_ignores_static_offset():
    assert model.model_error_pct(step_response(), step_response() + 7.4 * PS) == pytest.approx(0, abs=1e-9)


def test_agreement_factor_of_two():
    assert model.model_error_pct(step_response(), 2 * step_response()) == pytest.approx(100)


def test_agreement_sign_flip():
    assert model.model_error_pct(step_response(), -step_response()) == pytest.approx(200)


def test_agreement_takes_largest_difference_either_way():
    base = step_response()
    early = base.copy()
    early[1] += 30 * PS
    early[5] -= 12 * PS
    late = base.copy()
    late[1] -= 12 * PS
    late[5] += 30 * PS
    for other in (early, late):
        assert model.model_error_pct(base, other) == pytest.approx(30)
        assert model.model_error_pct(other, base) == pytest.approx(30)


def test_agreement_uses_each_runs_own_settled_mean():
    # a model that settles 10 ps high over the last 20 cycles, with the same transient
    model_offsets = step_response()
    model_offsets[-20:] += 10 * PS
    assert model.model_error_pct(step_response(), model_offsets) == pytest.approx(10)


@pytest.mark.parametrize("schematic, other", [
    (step_response(40), step_response(39)),
    (step_response(39), step_response(40)),
    (step_response(20), step_response(20)),
    (None, step_response()),
    (step_response(), None),
    (step_response(), np.full(40, np.nan)),
    (step_response(), np.zeros((2, 20))),
])
def test_agreement_rejects_bad_input(schematic, other):
    with pytest.raises(MeasureError):
        model.model_error_pct(schematic, other)


# Ring table interpolation

def test_slopes_of_a_line_are_its_slope():
    x = [0.1, 0.2, 0.35, 0.5]
    np.testing.assert_allclose(model.pchip_slopes(x, [2e9 + 5e9 * value for value in x]), 5e9)


def test_hermite_meets_the_knots_and_stays_monotone():
    x = np.array([0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6])
    y = np.array([1.0, 1.2, 2.0, 2.3, 2.5, 2.55, 2.56]) * 1e9
    slopes = model.pchip_slopes(x, y)
    np.testing.assert_allclose(model.hermite(x, y, slopes, x), y)
    fine = model.hermite(x, y, slopes, np.linspace(0.1, 0.6, 501))
    assert np.all(np.diff(fine) >= 0)
    assert model.hermite(x, y, slopes, 0.05)[0] == pytest.approx(y[0])


def table(points=6):
    voltages = list(np.linspace(0.1, 0.6, points))
    return {"vctrl_v": voltages, "freq_hz": [[(2e9 + 4e9 * v) * 1.14 ** band for v in voltages]
                                             for band in range(8)]}


def test_short_table_is_padded_flat():
    card = model.oscillator_card({"ring_table": table(), "regulator_pole_hz": 400e6,
                                  "divider_delay_s": 60 * PS, "pfd_delay_s": 20 * PS,
                                  "pfd_reset_width_s": 30 * PS}, 0.7, 250 * PS)
    words = dict(word.rstrip(")").split("=") for word in card.replace("\n+ ", " ").split() if "=" in word)
    assert float(words["v11"]) == pytest.approx(0.6 + 0.6)
    assert float(words["f7_11"]) == pytest.approx(float(words["f7_5"]))
    assert float(words["s7_11"]) == 0
    assert float(words["tau"]) == pytest.approx(1 / (2 * np.pi * 400e6))


@pytest.mark.parametrize("broken", [
    {"vctrl_v": [0.1, 0.2], "freq_hz": [[1e9, 2e9]] * 7},
    {"vctrl_v": [0.2, 0.1], "freq_hz": [[1e9, 2e9]] * 8},
    {"vctrl_v": [0.1, 0.2], "freq_hz": [[1e9, float("nan")]] * 8},
    {"vctrl_v": [0.1, 0.2], "freq_hz": [[1e9, -2e9]] * 8},
    {"freq_hz": [[1e9, 2e9]] * 8},
])
def test_ring_table_rejects_bad_tables(broken):
    with pytest.raises(model.ModelError):
        model.ring_knots({"ring_table": broken})


def test_pump_table_must_cover_every_code():
    codes = list(range(32))
    pump = {"trim": codes, "up_a": [1e-6] * 32, "down_a": [1e-6] * 32}
    with pytest.raises(model.ModelError):
        model.pump_currents({"pump": pump})


# Events

def test_read_events_case():
    events = model.read_events(CASES / "model_events.txt", EVENT_NODES)
    np.testing.assert_allclose(model.edges(events, "strobe_d"), [2.0025 * US, 4.0025 * US])
    np.testing.assert_allclose(model.edges(events, "lock_d", "fall"), [2.01 * US, 4.02 * US])
    assert model.code_at(events, "ratio", 2, 2.5 * US) == 1
    assert model.code_at(events, "ratio", 2, 4.5 * US) == 2


@pytest.mark.parametrize("path, names", [
    (CASES / "model_events_garbled.txt", EVENT_NODES),
    (CASES / "model_events.txt", EVENT_NODES[::-1]),
    (CASES / "missing_events.txt", EVENT_NODES),
    (CASES / "empty.txt", EVENT_NODES),
])
def test_read_events_rejects_bad_files(path, names):
    with pytest.raises(model.ModelError):
        model.read_events(path, names)


def test_relock_times_case():
    changes = model.relock_times(model.read_events(CASES / "model_events.txt", EVENT_NODES))
    assert [change["ratio"] for change in changes] == [6, 7]
    assert [change["relock_us"] for change in changes] == pytest.approx([0.7975, 1.2])


def events_from(rows):
    data = np.array(rows, dtype=float)
    return {name: (data[:, 0], data[:, index + 1]) for index, name in enumerate(EVENT_NODES)}


def chain(first_us, second_us, lock_falls=True):
    rows = [[0, 0, 0, 0, 0], [1 * US, 0, 0, 0, 1]]
    for start, relock in ((2 * US, first_us * US), (5 * US, second_us * US)):
        rows += [[start, 1, 0, 1, 1], [start + 5e-9, 0, 0, 1, 1]]
        if lock_falls:
            rows.append([start + 10e-9, 0, 0, 1, 0])
        rows.append([start + relock, 0, 0, 1, 1])
    return events_from(rows)


@pytest.mark.parametrize("first, second", [(0.6, 1.4), (1.4, 0.6)])
def test_relock_worst_in_either_order(first, second):
    changes = model.relock_times(chain(first, second))
    assert max(change["relock_us"] for change in changes) == pytest.approx(1.4)


def test_relock_needs_lock_to_fall():
    with pytest.raises(model.ModelError):
        model.relock_times(chain(0.6, 1.4, lock_falls=False))


def test_relock_needs_lock_before_next_write():
    with pytest.raises(model.ModelError):
        model.relock_times(chain(3.5, 0.6))


def test_relock_needs_a_write():
    with pytest.raises(model.ModelError):
        model.relock_times(events_from([[0, 0, 0, 0, 0], [1 * US, 0, 0, 0, 1]]))


# Deck

def setup_for(cells):
    return types.SimpleNamespace(vdd=0.7, header=".param rscale=1 cscale=1 cwire=0.15f\n", cells=cells)


def loop_params():
    codes = list(range(64))
    return {"ring_table": table(), "vmid_v": 0.35, "regulator_pole_hz": 400e6, "divider_delay_s": 60 * PS,
            "pfd_delay_s": 20 * PS, "pfd_reset_width_s": 30 * PS,
            "pump": {"trim": codes, "up_a": [(16 + code) * 0.9e-6 for code in codes],
                     "down_a": [(16 + code) * 0.9e-6 for code in codes]}}


def test_deck_takes_the_filter_from_the_netlist():
    cells = (ROOT / "ip" / "loop_filter.sp").read_text()
    deck = model.build(loop_params(), setup_for(cells), stop_s=100e-9, static=(5, 8), start=(0.35, 0.37))
    assert "rzero vctrl nzero {6k*rscale}" in deck
    assert ".ic v(xfilter.nzero)=0.35 v(vctrl)=0.37" in deck
    assert "cosim" not in deck


def test_deck_fails_without_the_filter():
    with pytest.raises(model.ModelError):
        model.build(loop_params(), setup_for("* no filter here\n"), stop_s=100e-9)


def test_logic_run_waits_for_the_measured_bias_start():
    cells = (ROOT / "ip" / "loop_filter.sp").read_text()
    params = {**loop_params(), "bias_start_s": 27e-9}
    deck = model.build(params, setup_for(cells), stop_s=100e-9)
    assert ".model bias_start d_buffer(rise_delay=2.7e-08 " in deck
    assert "aenable [bias_up_d reg_en_d] enable_d enable_gate" in deck
    assert "v(bias_up_a)" in deck


def test_static_run_starts_with_the_bias_up():
    cells = (ROOT / "ip" / "loop_filter.sp").read_text()
    deck = model.build(loop_params(), setup_for(cells), stop_s=100e-9, static=(5, 8), start=(0.35, 0.37))
    assert ".model bias_start d_buffer(rise_delay=1e-12 " in deck


@pytest.mark.parametrize("value", [None, "slow", 0.0, -5e-9])
def test_logic_run_needs_a_bias_start(value):
    cells = (ROOT / "ip" / "loop_filter.sp").read_text()
    params = loop_params()
    if value is not None:
        params["bias_start_s"] = value
    with pytest.raises(model.ModelError):
        model.build(params, setup_for(cells), stop_s=100e-9)


@pytest.mark.skipif(not model.OSCILLATOR.is_file(), reason="run make model first")
def test_phase_step_settles(tmp_path):
    # band 0 of the test table gives 3.2 GHz at 0.3 V
    cells = (ROOT / "ip" / "loop_filter.sp").read_text()
    print("running a 300 ns phase step on the model", flush=True)
    result = model.phase_step(setup_for(cells), loop_params(), tmp_path, 0, 8, 0.3, 0.3, 100 * PS, 300e-9)
    offsets = result["offsets_s"]
    assert offsets[0] == pytest.approx(100 * PS, abs=3 * PS)
    assert abs(offsets[-1]) < 2 * PS
    assert np.min(offsets) > -40 * PS


def test_ring_point_moves_only_its_band():
    base = {"ring_table": table()}
    moved = model.with_ring_point(base, 3, 0.345, 3.0e9)
    voltages, freq = model.ring_knots(moved)
    index = list(voltages).index(0.345)
    assert voltages.size == 7
    assert freq[3, index] == 3.0e9
    assert freq[4, index] == pytest.approx((2e9 + 4e9 * 0.345) * 1.14 ** 4)
    np.testing.assert_allclose(np.delete(freq, index, axis=1), model.ring_knots(base)[1])


def test_ring_point_on_a_knot_replaces_it():
    moved = model.with_ring_point({"ring_table": table()}, 0, 0.3, 2.5e9)
    voltages, freq = model.ring_knots(moved)
    assert voltages.size == 6
    assert freq[0, 2] == 2.5e9


@pytest.mark.parametrize("band, freq", [(8, 3e9), (-1, 3e9), (2, 0.0), (2, float("nan"))])
def test_ring_point_rejects_bad_points(band, freq):
    with pytest.raises(model.ModelError):
        model.with_ring_point({"ring_table": table()}, band, 0.345, freq)
