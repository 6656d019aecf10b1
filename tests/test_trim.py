"""Tests of the pump trim table and its generator"""

import math

import numpy as np
import pytest

from nikel import search, trim

CASES = trim.ROOT / "tests" / "cases"


def crossing(code, gain, divide):
    return trim.pump_current(code) * trim.FILTER_OHMS * gain / (2 * math.pi * divide)


def test_code_known_answer():
    # 6 GHz/V at N = 8 needs 20.7 uA for 14.83 MHz, the middle of 10 to 22 MHz: 23 units, so code 7
    assert trim.code_for(8, [6e9]) == 7
    assert crossing(7, 6e9, 8) == pytest.approx(14.83e6, rel=0.03)


def test_code_follows_gain_and_ratio():
    # half the gain needs twice the current: 46 units, code 30
    assert trim.code_for(8, [3e9]) == 30
    # N = 5 needs 5/8 of the current of N = 8 at the same gain: 28.8 units, code 13
    assert trim.code_for(5, [3e9]) == 13


def test_code_centres_the_spread_in_either_order():
    assert trim.code_for(8, [3e9, 12e9]) == trim.code_for(8, [6e9])
    assert trim.code_for(8, [12e9, 3e9]) == trim.code_for(8, [6e9])
    code = trim.code_for(8, [3e9, 12e9])
    low, high = crossing(code, 3e9, 8), crossing(code, 12e9, 8)
    assert trim.CENTRE_BANDWIDTH_HZ / low == pytest.approx(high / trim.CENTRE_BANDWIDTH_HZ, rel=0.1)
    # the worst case, not the bulk, sets the code
    assert trim.code_for(8, [3e9, 6e9, 6e9, 6e9, 12e9]) == code


def test_code_clamps():
    assert trim.code_for(8, [1e8]) == 63
    assert trim.code_for(5, [1e11]) == 0


@pytest.mark.parametrize("gains", [[], [0.0], [-5e9], [float("nan")], [6e9, float("inf")]])
def test_code_refuses_bad_gains(gains):
    with pytest.raises(trim.TrimError):
        trim.code_for(8, gains)


def test_pump_current_scales_with_supply():
    assert trim.pump_current(0) == pytest.approx(14.4e-6)
    assert trim.pump_current(63) == pytest.approx(71.1e-6)
    assert trim.pump_current(10, vdd=0.735) == pytest.approx(26 * 0.9e-6 * 1.05)
    with pytest.raises(trim.TrimError):
        trim.pump_current(64)


def survey_text(rows, header="process,temp,vdd,band,vctrl,freq_hz"):
    return "# made for the test\n" + header + "\n" + "\n".join(rows) + "\n"


def plan_rows(scale=1.0, process="tt", temp=25, vdd=0.7):
    """Eight bands 10 % apart, each rising 2.5 GHz/V around its frequency at vmid."""
    rows = []
    for band in range(8):
        centre = 1.8e9 * 1.1 ** band * scale
        for vctrl in (0.20, 0.35, 0.50):
            rows.append(f"{process},{temp},{vdd},{band},{vctrl},{centre * (1 + 2.5 * (vctrl - 0.35)):.6e}")
    return rows


def test_survey_reads_curves(tmp_path):
    path = tmp_path / "survey.csv"
    path.write_text(survey_text(plan_rows()))
    survey = trim.read_survey(path)
    vctrl, freq = survey[("tt", 25.0, 0.7)][3]
    assert list(vctrl) == [0.20, 0.35, 0.50]
    assert freq[1] == pytest.approx(1.8e9 * 1.1 ** 3)


@pytest.mark.parametrize("change", ["garbled", "missing_band", "falling", "repeated", "empty", "header"])
def test_survey_refuses_bad_files(tmp_path, change):
    rows = plan_rows()
    header = "process,temp,vdd,band,vctrl,freq_hz"
    if change == "garbled":
        rows[4] = "tt,25,0.7,1,0.35,fast"
    elif change == "missing_band":
        rows = [row for row in rows if row.split(",")[3] != "5"]
    elif change == "falling":
        rows[0], rows[2] = rows[2].replace(",0.5,", ",0.2,"), rows[0].replace(",0.2,", ",0.5,")
    elif change == "repeated":
        rows.append(rows[0])
    elif change == "empty":
        rows = []
    elif change == "header":
        header = "process,temp,vdd,band,vctrl"
    path = tmp_path / "survey.csv"
    path.write_text(survey_text(rows, header))
    with pytest.raises(trim.TrimError):
        trim.read_survey(path)


def test_missing_survey_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_survey(tmp_path / "none.csv")


def test_gain_at_target():
    curve = (np.array([0.2, 0.35, 0.5]), np.array([2.0e9, 3.0e9, 3.6e9]))
    assert trim.gain_at(curve, 2.5e9) == pytest.approx(1e9 / 0.15)
    assert trim.gain_at(curve, 3.3e9) == pytest.approx(0.6e9 / 0.15)
    assert trim.gain_at(curve, 4.0e9) is None


def test_candidates_include_a_neighbour_within_one_count():
    curves = {}
    for band in range(8):
        centre = 1.8e9 * 1.1 ** band
        curves[band] = (np.array([0.2, 0.35, 0.5]), centre * (1 + 2.5 * (np.array([0.2, 0.35, 0.5]) - 0.35)))
    # N = 8: band 6 counts 31.9 and band 7 35.1, so one count more can pick band 7 but not less
    picked = trim.candidates(curves, 0.7, 8)
    assert 6 in picked
    counts = {band: search.expected_count(curves[band][1][1], 8) for band in range(8)}
    assert counts[6] == pytest.approx(31.89, abs=0.01)
    assert picked <= {5, 6, 7}


def test_table_fills_every_entry(tmp_path):
    path = tmp_path / "survey.csv"
    path.write_text(survey_text(plan_rows() + plan_rows(1.05, "ff", -40, 0.735)))
    codes, products = trim.table(trim.read_survey(path))
    assert sorted(codes) == [(divide, band) for divide in trim.DIVIDES for band in range(8)]
    assert all(0 <= code <= 63 for code in codes.values())
    # a steeper band at the same ratio gets less current
    assert codes[(8, 6)] <= codes[(5, 1)] * 8 / 5 + 16


def test_render_and_read_back(tmp_path):
    codes = {(divide, band): (divide * 8 + band) % 64 for divide in trim.DIVIDES for band in range(8)}
    text = trim.render(codes, {(8, 6): [6e9, 7e9]})
    path = tmp_path / "table.svh"
    path.write_text(text)
    assert trim.read_table(path) == codes
    assert "{2'd3, 3'd6}: trim_entry = 6'd" in text
    path.write_text("\n".join(text.splitlines()[:-5]))
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_committed_table_matches_its_survey():
    codes, products = trim.table()
    assert trim.TABLE.read_text() == trim.render(codes, products)
