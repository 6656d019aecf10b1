"""Crossing runner tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import crossings  # noqa: E402


def result(deck, condition, measures, error=None):
    return {"deck": deck, "condition": condition, "measures": measures, "error": error}


def all_results(measures_by_deck, failed=()):
    """One result for every deck and condition, failing the (deck, condition) pairs given."""
    results = []
    for _, deck, _, _ in crossings.RUNS:
        for name, _, _ in crossings.conditions():
            error = "ngspice failed" if (deck, name) in failed else None
            results.append(result(deck, name, {} if error else measures_by_deck.get(deck, {}), error))
    return results


# Derived figures

def test_divider_counts_correct_ratios():
    values = {f"ratio_n{ratio}_{mhz}mhz": 1.0 for ratio, mhz in crossings.DIVIDER_CASES}
    values["ratio_n8_4500mhz"] = 0.0
    values["fb_delay_n5_1200mhz_ps"] = 40.0
    values["fb_delay_n8_3200mhz_ps"] = 55.0
    values["duty_n5_1200mhz_pct"] = 40.0
    values["duty_n6_1200mhz_pct"] = 50.0
    derived = crossings.derive("divider_ratio", values)
    assert derived["ratios_correct"] == 11
    assert derived["fb_delay_max_ps"] == 55.0
    assert (derived["duty_min_pct"], derived["duty_max_pct"]) == (40.0, 50.0)


def test_divider_missing_flag_is_not_correct():
    values = {f"ratio_n{ratio}_{mhz}mhz": 1.0 for ratio, mhz in crossings.DIVIDER_CASES[1:]}
    assert crossings.derive("divider_ratio", values)["ratios_correct"] == 11


def test_ring_counts_cases_that_oscillate():
    values = {"start_ns_b0v300": 50.0, "f_b7v600": 3.9, "f_b0v600": 2.1}
    assert crossings.derive("ring_range", values)["starts"] == 2
    assert crossings.derive("ring_range_uic", values)["starts"] == 2


# Power-up form of the ring deck

def test_powerup_form_skips_operating_point():
    text = crossings.deck_text("ring_range_uic", 0.665)
    control = text[text.index(".control"):]
    assert "\nop\n" not in control
    assert 'set supply_text = "0.665"' in control
    assert "tran 1p $&stop 0 4p uic" in control
    assert control.count(" uic") == 1


def test_powerup_form_refuses_a_changed_deck():
    with pytest.raises(RuntimeError):
        crossings.powerup_form("title\n.control\ntran 1p 10n\n.endc\n", 0.665)


def test_pfd_reset_pulse_needs_both_widths():
    assert "reset_pulse_min_ps" not in crossings.derive("pfd_offset", {"up_width_ps_0": 30.0})
    derived = crossings.derive("pfd_offset", {"up_width_ps_0": 30.0, "dn_width_ps_0": 28.0})
    assert (derived["reset_pulse_min_ps"], derived["reset_pulse_max_ps"]) == (28.0, 30.0)


def test_regulator_frequencies_in_mhz():
    derived = crossings.derive("regulator_loop", {"bw_mid": 4.2e8, "fc_heavy": 3.1e8})
    assert derived["bw_mid_mhz"] == 420.0
    assert derived["fc_heavy_mhz"] == 310.0


def test_derive_leaves_input_alone():
    values = {"up_width_ps_0": 30.0, "dn_width_ps_0": 28.0}
    crossings.derive("pfd_offset", values)
    assert values == {"up_width_ps_0": 30.0, "dn_width_ps_0": 28.0}


def test_window_form_names_rails():
    text = crossings.deck_text("ring_window", 0.665, (0.354, 0.514))
    assert "foreach level 0.354 0.514\n" in text and " uic" in text
    values = crossings.window_names({"f_b0v354": 1.2, "f_b7v514": 3.6, "duty_b7v514": 49.0},
                                    (0.354, 0.514))
    assert values == {"floor": 0.354, "ceiling": 0.514, "f_b0vfloor": 1.2, "f_b7vceiling": 3.6,
                      "duty_b7vceiling": 49.0}
    derived = crossings.derive("ring_window", values)
    assert derived["starts"] == 2
    assert derived["divider_margin"] == crossings.DIVIDER_CHECKED_GHZ / 3.6


def test_window_run_without_limiter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    result = crossings.run_one("ring_window", "ss_0p665v_m40c", "ss",
                               crossings.CROSSINGS["ss_0p665v_m40c"]["set"])
    assert "floor and ceiling" in result["error"]
    assert result["measures"] == {}


# Checks

def test_verdicts():
    assert crossings.verdict(0.45, 0.405, 0.495) == "meets"
    assert crossings.verdict(0.53, 0.405, 0.495) == "misses"
    assert crossings.verdict(0.40, 0.405, 0.495) == "misses"
    assert crossings.verdict(12, 12, 12) == "meets"
    assert crossings.verdict(None, None, 3.0) == "no value"
    assert crossings.verdict(float("nan"), None, 3.0) == "no value"


def test_limit_text():
    assert crossings.limit_text(12, 12) == "12"
    assert crossings.limit_text(0.405, 0.495) == "0.405 to 0.495"
    assert crossings.limit_text(None, 0.08) == "<= 0.08"
    assert crossings.limit_text(300.0, None) == ">= 300"


# Conditions

def test_crossings_put_passives_against_transistors():
    slow = crossings.CROSSINGS["ss_0p665v_m40c"]
    fast = crossings.CROSSINGS["ff_0p665v_125c"]
    assert slow["corner"] == "ss" and slow["set"]["temp"] == -40
    assert fast["corner"] == "ff" and fast["set"]["temp"] == 125
    assert slow["set"]["rscale"] == slow["set"]["cscale"] == 0.8
    assert fast["set"]["rscale"] == fast["set"]["cscale"] == 1.2
    for spec in (slow, fast):
        assert spec["set"]["vdd"] == 0.665
        assert spec["set"]["cwire"] == 0.15e-15
        assert spec["set"]["vtsigma_fin"] == 0.030


def test_every_deck_has_a_title():
    for _, deck, _, _ in crossings.RUNS:
        title = crossings.deck_text(deck, 0.665, (0.35, 0.52)).partition("\n")[0]
        assert title and not title.startswith((".", "*"))


# Table

def test_table_marks_failed_run_and_nearest_corner():
    measures = {"limiter_dc": {"gain_at_vmid": 0.53, "ceiling": 0.51}}
    failed = {("limiter_dc", "ff_0p665v_125c"), ("limiter_dc", "ss_0p665v_125c")}
    results = all_results(measures, failed=failed)
    rows = [row for row in crossings.table(results) if row[1] == "limiter_dc"]
    slow = {row[3]: row for row in rows if row[2] == "ss_0p665v_m40c"}
    assert slow["gain_at_vmid"][4:] == ["0.53", "misses", "no value", "no value, partial", "0.405 to 0.495"]
    assert slow["ceiling"][5] == "meets"
    assert slow["floor"][4] == "no value" and slow["floor"][5] == ""
    fast = [row for row in rows if row[2] == "ff_0p665v_125c"]
    assert fast[0][3:] == ["simulation", "failed", "fails", "ran", "", ""]


def test_table_keeps_partial_values_of_a_failed_run():
    results = all_results({}, failed={("pump_match", "ss_0p665v_m40c")})
    for result in results:
        if (result["deck"], result["condition"]) == ("pump_match", "ss_0p665v_m40c"):
            result["measures"] = {"match_worst_pct": 3.45}
    rows = [row for row in crossings.table(results)
            if row[1] == "pump_match" and row[2] == "ss_0p665v_m40c"]
    assert rows[0][3:6] == ["simulation", "failed", "fails"]
    match = next(row for row in rows if row[3] == "match_worst_pct")
    assert match[4:6] == ["3.45", "misses, partial"]


def test_ceiling_not_judged_at_high_supply():
    measures = {"limiter_dc": {"gain_at_vmid": 0.45, "ceiling": 0.578}}
    rows = crossings.table(all_results(measures))
    fast = next(row for row in rows if row[1] == "limiter_dc" and row[2] == "ff_0p665v_125c"
                and row[3] == "ceiling")
    slow = next(row for row in rows if row[1] == "limiter_dc" and row[2] == "ss_0p665v_m40c"
                and row[3] == "ceiling")
    assert fast[5] == "misses" and fast[7] == "n/a"
    assert slow[5] == "misses" and slow[7] == "misses"


def test_render_aligns_columns():
    text = crossings.render([["a", "b", "c", "d", "1", "meets", "2", "", ""]])
    lines = text.splitlines()
    assert lines[0].startswith("block") and lines[1].startswith("a")
    assert lines[0].index("deck") == lines[1].index("b")
