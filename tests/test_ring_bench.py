"""Ring bench figure tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

GHZ = 1e9
VMID = 0.35


def ladder(step=1.16, reach=0.2, bottom=1.6 * GHZ):
    """Eight bands in equal steps, each tuning reach either way of its preset frequency."""
    table = {}
    for band in range(8):
        middle = bottom * step ** band
        table[band] = (middle * (1 - reach), middle, middle * (1 + reach))
    return table


# table assembly

def test_table_from_points_in_any_order():
    points = ring.table_points(VMID)
    freqs = [band * GHZ + vctrl for band, vctrl in points]
    table = ring.band_table(VMID, points[::-1], freqs[::-1])
    assert table[3] == (3 * GHZ + 0.2, 3 * GHZ + VMID, 3 * GHZ + 0.5)


def test_missing_point_fails():
    points = ring.table_points(VMID)[:-1]
    with pytest.raises(KeyError):
        ring.band_table(VMID, points, [GHZ] * len(points))


def test_longer_window_only_at_low_vctrl():
    windows = ring.table_windows([(0, 0.2), (0, VMID), (0, 0.5)])
    assert windows == [ring.LOW_WINDOW_NS, ring.WINDOW_NS, ring.WINDOW_NS]


def test_low_window_from_the_preset_frequency():
    at_preset = {0: 2.0 * GHZ, 1: 2.2 * GHZ, 2: 4.0 * GHZ, 3: 0.5 * GHZ}
    windows = ring.table_windows([(0, 0.2), (1, 0.2), (1, 0.5), (2, 0.2), (3, 0.2)], at_preset)
    assert windows[0] == pytest.approx(3.5 / (0.6 * 2.0))
    assert windows[1] == pytest.approx(3.5 / (0.6 * 2.2))
    assert windows[2] == ring.WINDOW_NS
    assert windows[3] == ring.WINDOW_NS
    assert windows[4] == ring.LOW_WINDOW_NS


# range and overlap

def test_range_of_a_continuous_ladder():
    table = ladder()
    low, high, gaps = ring.covered_range(table)
    assert gaps == 0
    assert low == pytest.approx(1.28 * GHZ)
    assert high == pytest.approx(1.6 * GHZ * 1.16 ** 7 * 1.2)


def test_range_stops_at_a_gap_above_the_output_range():
    table = ladder()
    table[7] = (6.0 * GHZ, 6.5 * GHZ, 7.0 * GHZ)
    low, high, gaps = ring.covered_range(table)
    assert gaps == 1
    assert high == pytest.approx(table[6][2])


def test_range_stops_at_a_gap_inside_the_output_range():
    table = {band: (0.5 * GHZ, 0.6 * GHZ, 0.7 * GHZ) for band in range(8)}
    table[0] = (1.5 * GHZ, 1.8 * GHZ, 2.1 * GHZ)
    table[1] = (2.2 * GHZ, 2.8 * GHZ, 3.4 * GHZ)
    low, high, gaps = ring.covered_range(table)
    assert gaps == 2
    assert (low, high) == (2.2 * GHZ, 3.4 * GHZ)


def test_overlap_in_share_of_the_narrower_band():
    table = {band: (1.8 * GHZ, 2.0 * GHZ, 2.2 * GHZ) for band in range(4)}
    table[4] = (2.0 * GHZ, 2.5 * GHZ, 3.0 * GHZ)
    table[5] = (2.9 * GHZ, 3.0 * GHZ, 3.1 * GHZ)
    for band in range(6, 8):
        table[band] = table[5]
    assert ring.overlap_pct(table) == pytest.approx(50.0)


def test_overlap_worst_pair_in_both_orders():
    for first, second in ((10.0, 40.0), (40.0, 10.0)):
        table = {}
        low = 1.0 * GHZ
        for band, share in enumerate([first, second, 80, 80, 80, 80, 80]):
            table[band] = (low, low, low + GHZ)
            low += GHZ * (1 - share / 100)
        table[7] = (low, low, low + GHZ)
        assert ring.overlap_pct(table) == pytest.approx(10.0)


def test_gap_gives_negative_overlap():
    table = ladder(step=1.5, reach=0.1)
    assert ring.overlap_pct(table) < 0


# reach

def test_reach_takes_the_shorter_side():
    table = ladder(reach=0.2)
    table[2] = (0.9 * table[2][1], table[2][1], 1.3 * table[2][1])
    table[5] = (0.7 * table[5][1], table[5][1], 1.12 * table[5][1])
    assert ring.reach_pct(table) == pytest.approx(10.0)
    table[5] = (0.88 * table[5][1], table[5][1], 1.3 * table[5][1])
    assert ring.reach_pct(table) == pytest.approx(10.0)
    table[2] = (0.95 * table[2][1], table[2][1], 1.3 * table[2][1])
    assert ring.reach_pct(table) == pytest.approx(5.0)


# band picks and drift

def test_picks_follow_the_search_rule():
    table = ladder(step=1.16, bottom=1.95 * GHZ)
    chosen = ring.picks(table)
    assert chosen[5][0] == 0
    assert chosen[8][0] == 3
    assert chosen[8][3] == pytest.approx(3 - abs(32 * 1.95 * 1.16 ** 3 / 3.2 - 32))


def test_drift_margin_low_and_high_sides():
    assert ring.drift_margin_pct(2.8 * GHZ, 3.52 * GHZ, 8) == pytest.approx(10.0)
    assert ring.drift_margin_pct(2.88 * GHZ, 3.84 * GHZ, 8) == pytest.approx(10.0)
    assert ring.drift_margin_pct(3.3 * GHZ, 3.84 * GHZ, 8) == pytest.approx(-3.125)


# pushing

def test_control_for_interpolates_inside_the_band():
    table = {2: (1.6 * GHZ, 2.0 * GHZ, 2.6 * GHZ)}
    assert ring.control_for(table, 2, 1.8 * GHZ, VMID) == pytest.approx(0.275)
    assert ring.control_for(table, 2, 2.3 * GHZ, VMID) == pytest.approx(0.425)


def test_control_for_rejects_a_band_that_does_not_tune():
    with pytest.raises(ValueError):
        ring.control_for({2: (2.0 * GHZ, 1.9 * GHZ, 2.6 * GHZ)}, 2, 1.8 * GHZ, VMID)


def test_pushing_worst_point_in_both_orders():
    raised = [2.004 * GHZ, 3.2032 * GHZ]
    lowered = [1.996 * GHZ, 3.1968 * GHZ]
    assert ring.pushing_pct(raised, lowered) == pytest.approx(0.2, rel=1e-3)
    assert ring.pushing_pct(raised[::-1], lowered[::-1]) == pytest.approx(0.2, rel=1e-3)
    raised[1] = 3.2096 * GHZ
    lowered[1] = 3.1904 * GHZ
    assert ring.pushing_pct(raised, lowered) == pytest.approx(0.3, rel=1e-3)


def test_pushing_sign_does_not_hide_a_fall():
    assert ring.pushing_pct([2.376 * GHZ], [2.424 * GHZ]) == pytest.approx(1.0, rel=1e-3)


# sweep plan

def model_frequency(band, vctrl, temp, vdd):
    """Ladder that slows by 8 % from -40 to 125 C and speeds up by 0.5 % per % of supply."""
    preset = 1.6 * GHZ * 1.16 ** band * (1 + 2.0 * (vctrl - VMID))
    return preset * (1 - 0.08 * (temp + 40) / 165) * (1 + 0.5 * (vdd / 0.7 - 1))


class FakeSetup:
    def __init__(self, folder, temp, vdd=0.7):
        self.folder = folder
        self.header = f"* fake\n.temp {temp}\n.param vdd={vdd}\n"
        self.vdd = vdd
        self.name = f"fake_{temp}"


def run_bench(monkeypatch, capsys, tmp_path, temp):
    calls = []

    def sweep(setup, points, folder, temp=None, runs=1, window_ns=2.0, settle_ns=1.5, start_ns=30.0):
        at = ring.ringsweep.header_temperature(setup.header) if temp is None else temp
        windows = [window_ns] * len(points) if isinstance(window_ns, float) else list(window_ns)
        assert len(windows) == len(points)
        calls.append((Path(folder).name, at, setup.vdd, list(points)))
        return [model_frequency(band, vctrl, at, setup.vdd) for band, vctrl in points]

    monkeypatch.setattr(ring, "Setup", lambda corner: FakeSetup(tmp_path, temp))
    monkeypatch.setattr(ring.ringsweep, "sweep", sweep)
    monkeypatch.setattr(ring.sys, "argv", ["ring.py"])
    assert ring.main() == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return calls, figures


def expected_drift(vdd=0.7):
    margins = []
    ends = {"cold": -40, "hot": 125}
    for divide in ring.DIVIDES:
        for source, check in (("cold", "hot"), ("hot", "cold")):
            at_preset = {band: model_frequency(band, VMID, ends[source], vdd) for band in range(8)}
            band = ring.search.pick_band(ring.preset_counter(at_preset, divide))[0]
            low, high = (model_frequency(band, vctrl, ends[check], vdd) for vctrl in (0.2, 0.5))
            margins.append(ring.drift_margin_pct(low, high, divide))
    return min(margins)


@pytest.mark.parametrize("temp, runs", [(25, 6), (125, 4), (-40, 4)])
def test_sweep_plan_and_drift_at_each_corner_temperature(monkeypatch, capsys, tmp_path, temp, runs):
    calls, figures = run_bench(monkeypatch, capsys, tmp_path, temp)
    assert len(calls) == runs
    assert figures["drift_reach_margin_min_pct"] == pytest.approx(expected_drift(), abs=0.006)
    assert figures["pushing_pct_per_pct"] == pytest.approx(0.5, rel=1e-3)
    for end in (-40, 125):
        at_end = [call for call in calls if call[1] == end and call[2] == 0.7]
        assert at_end
        if end == temp:
            assert [call[0] for call in at_end] == ["main"]


def test_corner_drift_differs_between_end_temperatures():
    cold = {band: model_frequency(band, VMID, -40, 0.7) for band in range(8)}
    hot = {band: model_frequency(band, VMID, 125, 0.7) for band in range(8)}
    assert ring.picks_at(cold) != ring.picks_at(hot)


def test_end_order_follows_the_corner_temperature():
    assert ring.end_order(25.0) == ("hot", "cold")
    assert ring.end_order(125.0) == (None, "cold")
    assert ring.end_order(-40.0) == (None, "hot")
