import pytest

from nikel import pump_gm2


POINTS = [(0.2, 60.0, 9.0), (0.4, 80.0, 15.0), (1.0, 90.0, 30.0), (2.5, 93.0, 40.0), (4.0, 95.0, 45.0)]


def test_least_within_takes_only_the_range():
    assert pump_gm2.least_within(POINTS, 0.4, 2.5) == (80.0, 15.0)


def test_least_within_in_both_orders():
    inside = [(0.1, 10.0, 1.0), (0.5, 70.0, 20.0), (1.0, 50.0, 25.0), (3.0, 99.0, 60.0)]
    assert pump_gm2.least_within(inside, 0.4, 2.5) == (50.0, 20.0)
    assert pump_gm2.least_within(list(reversed(inside)), 0.4, 2.5) == (50.0, 20.0)


@pytest.mark.parametrize("points", [POINTS[2:], POINTS[:-2], []])
def test_least_within_fails_on_an_uncovered_range(points):
    with pytest.raises(pump_gm2.SweepError, match="cover"):
        pump_gm2.least_within(points, 0.45, 2.5)


def test_least_within_fails_without_a_crossing():
    with pytest.raises(pump_gm2.SweepError, match="crossing"):
        pump_gm2.least_within([(0.3, 80.0, 20.0), (1.0, None, 30.0), (3.0, 90.0, 40.0)], 0.4, 2.5)


def test_shift_lands_on_one_device():
    text = "Nusink gu nrefu vss vss nmos_slvt l=40n nfin=1024\nNusecond gu ufirst vdd vdd pmos_rvt l=120n nfin=8192\n"
    lines = pump_gm2.shifted(text, "Nusink", -0.025).splitlines()
    assert lines[0].endswith("delvtrand=-0.0250")
    assert "delvtrand" not in lines[1]
    with pytest.raises(pump_gm2.SweepError):
        pump_gm2.shifted(text, "Nmissing", 0.01)
