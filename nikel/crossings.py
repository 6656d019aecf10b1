"""Block decks at the corner crossings."""

import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nikel import spice

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "blocks"
OUT = ROOT / "build" / "crossings"
WORKERS = 2

# Each crossing takes the passives to the other extreme of its own corner.
CROSSINGS = {
    "ss_0p665v_m40c": {
        "corner": "ss",
        "set": {"temp": -40, "vdd": 0.665, "rscale": 0.8, "cscale": 0.8,
                "cwire": 0.15e-15, "vtsigma_fin": 0.030},
        "nearest": "ss_0p665v_125c",
    },
    "ff_0p665v_125c": {
        "corner": "ff",
        "set": {"temp": 125, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
                "cwire": 0.15e-15, "vtsigma_fin": 0.030},
        "nearest": "ff_0p735v_m40c",
    },
}

RING_FREQUENCIES = ["f_b0v300", "f_b7v300", "f_b0v600", "f_b7v600"]
RING_STARTS = ["start_ns_b0v300", "start_ns_b7v300", "start_ns_b0v600", "start_ns_b7v600"]
RING_SHAPE = ["swing_b7v600", "duty_b7v600"]
RING_CHECKS = [("starts", 4, 4), ("f_b0v300", None, 2.0), ("f_b7v600", 3.3, None)]
WINDOW_SHOWN = ["floor", "ceiling", "f_b0vfloor", "f_b7vfloor", "f_b0vceiling", "f_b7vceiling",
                "swing_b7vceiling", "duty_b7vceiling", "divider_margin"]
WINDOW_CHECKS = [("starts", 4, 4), ("f_b0vfloor", None, 2.0), ("f_b7vceiling", 3.3, None),
                 ("divider_margin", 1.1, None)]

# Highest clock at which divider_ratio checks the divider, in GHz
DIVIDER_CHECKED_GHZ = 4.5

# Block, deck, measures shown, and checks as (measure, lowest, highest)
RUNS = [
    ("ring with output buffer", "ring_range", RING_FREQUENCIES + RING_STARTS + RING_SHAPE, RING_CHECKS),
    ("ring with output buffer", "ring_range_uic", RING_FREQUENCIES + RING_SHAPE, RING_CHECKS),
    ("ring with output buffer", "ring_window", WINDOW_SHOWN, WINDOW_CHECKS),
    ("divider", "divider_ratio",
     ["ratios_correct", "fb_delay_max_ps", "duty_min_pct", "duty_max_pct"],
     [("ratios_correct", 12, 12)]),
    ("pump", "pump_match",
     ["icp_trim0_ua", "icp_trim63_ua", "worst_trim_step_pct", "worst_match_at_0p35_pct",
      "match_worst_pct"],
     [("match_worst_pct", None, 3.0)]),
    ("PFD", "pfd_offset",
     ["up_width_ps_0", "dn_width_ps_0", "net_ps_p20", "net_ps_m20", "gain_20ps",
      "transfer_monotonic", "ref_to_up_ps", "stop_time_ns"],
     [("reset_pulse_min_ps", 25.0, None), ("reset_pulse_max_ps", None, 40.0),
      ("transfer_monotonic", 1, 1), ("stop_time_ns", 9.99, None)]),
    ("bias", "bias_start",
     ["start_pump_ns", "start_amp_ns", "ipump_ua", "iamp_ua", "off_supply_ua", "last_time_ns"],
     [("start_pump_ns", None, 200.0), ("start_amp_ns", None, 200.0), ("last_time_ns", 199.9, None)]),
    ("limiter", "limiter_dc",
     ["gain_at_vmid", "gain_0v20", "gain_0v50", "floor", "vref_at_vmid", "ceiling", "vmid"],
     [("gain_at_vmid", 0.405, 0.495), ("ceiling", None, 0.57)]),
    ("regulator", "regulator_loop",
     ["bw_light_mhz", "bw_mid_mhz", "bw_heavy_mhz", "fc_light_mhz", "fc_mid_mhz", "fc_heavy_mhz",
      "pm_light", "pm_mid", "pm_heavy"],
     [("bw_light_mhz", 300.0, None), ("bw_mid_mhz", 300.0, None), ("bw_heavy_mhz", 300.0, None),
      ("pm_light", 60.0, None), ("pm_mid", 60.0, None), ("pm_heavy", 60.0, None)]),
    ("regulator", "regulator_dc",
     ["dropout_overdriven_3ma", "shortfall_0v57_3ma", "offset_2ma"],
     [("dropout_overdriven_3ma", None, 0.080)]),
]

# The limiter's ceiling limit holds at 0.665 V only.
LOW_SUPPLY_ONLY = {("limiter_dc", "ceiling")}

RING_CASES = ["b0v300", "b7v300", "b0v600", "b7v600"]
DIVIDER_CASES = [(ratio, mhz) for mhz in (1200, 3200, 4500) for ratio in (5, 6, 7, 8)]


def powerup_form(text, vdd):
    """ring_range started from zero with uic, for conditions where its operating point fails."""
    balanced = 'op\nlet operating = v(vdd)\nset supply_text = "$&operating"\ndestroy\n'
    step = "tran 1p $&stop 0 4p\n"
    if balanced not in text or step not in text:
        raise RuntimeError("ring_range no longer has the lines that the uic form replaces")
    text = text.replace(balanced, f'set supply_text = "{vdd}"\n')
    return text.replace(step, "tran 1p $&stop 0 4p uic\n")


def window_form(text, vdd, window):
    """ring_range from power-up at the limiter's floor and ceiling instead of its fixed rails."""
    rails = "foreach level 0.30 0.60\n"
    if rails not in text:
        raise RuntimeError("ring_range no longer has the vreg rails that the window form replaces")
    floor, ceiling = window
    return powerup_form(text, vdd).replace(rails, f"foreach level {floor:.3f} {ceiling:.3f}\n")


# Decks run in another form, made from a deck in benches/blocks
FORMS = {"ring_range_uic": ("ring_range", powerup_form), "ring_window": ("ring_range", window_form)}

# Runs that take the limiter's floor and ceiling at the same condition
NEEDS_WINDOW = {"ring_window"}


def deck_text(deck, vdd, window=None):
    source, form = FORMS.get(deck, (deck, None))
    text = (DECKS / f"{source}.sp").read_text()
    if form is None:
        return text
    return form(text, vdd, window) if deck in NEEDS_WINDOW else form(text, vdd)


def window_names(values, window):
    """Name the window runs' measures by floor and ceiling instead of millivolts."""
    floor_tag, ceiling_tag = (f"v{math.floor(1000 * level + 0.5)}" for level in window)
    renamed = {"floor": window[0], "ceiling": window[1]}
    for name, value in values.items():
        if name.endswith(floor_tag) and floor_tag != ceiling_tag:
            name = name[:-len(floor_tag)] + "vfloor"
        elif name.endswith(ceiling_tag):
            name = name[:-len(ceiling_tag)] + "vceiling"
        renamed[name] = value
    return renamed


def derive(deck, values):
    """Add the figures that the checks need and the deck does not print."""
    values = dict(values)
    if deck in ("ring_range", "ring_range_uic"):
        values["starts"] = sum(f"f_{case}" in values for case in RING_CASES)
    elif deck == "ring_window":
        values["starts"] = sum(f"f_b{code}v{rail}" in values for code in (0, 7)
                               for rail in ("floor", "ceiling"))
        if "f_b7vceiling" in values and values["f_b7vceiling"] > 0:
            values["divider_margin"] = DIVIDER_CHECKED_GHZ / values["f_b7vceiling"]
    elif deck == "divider_ratio":
        flags = [values.get(f"ratio_n{ratio}_{mhz}mhz") for ratio, mhz in DIVIDER_CASES]
        values["ratios_correct"] = sum(flag == 1 for flag in flags)
        delays = [values[f"fb_delay_n{ratio}_{mhz}mhz_ps"] for ratio, mhz in DIVIDER_CASES
                  if f"fb_delay_n{ratio}_{mhz}mhz_ps" in values]
        duties = [values[f"duty_n{ratio}_{mhz}mhz_pct"] for ratio, mhz in DIVIDER_CASES
                  if f"duty_n{ratio}_{mhz}mhz_pct" in values]
        if delays:
            values["fb_delay_max_ps"] = max(delays)
        if duties:
            values["duty_min_pct"] = min(duties)
            values["duty_max_pct"] = max(duties)
    elif deck == "pfd_offset":
        widths = [values.get("up_width_ps_0"), values.get("dn_width_ps_0")]
        if None not in widths:
            values["reset_pulse_min_ps"] = min(widths)
            values["reset_pulse_max_ps"] = max(widths)
    elif deck == "regulator_loop":
        for case in ("light", "mid", "heavy"):
            for name in ("bw", "fc"):
                if f"{name}_{case}" in values:
                    values[f"{name}_{case}_mhz"] = values[f"{name}_{case}"] / 1e6
    return values


def verdict(value, lowest, highest):
    """Meets, misses, or no value when the measure did not run."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "no value"
    if lowest is not None and value < lowest:
        return "misses"
    if highest is not None and value > highest:
        return "misses"
    return "meets"


def limit_text(lowest, highest):
    if lowest is not None and highest is not None:
        return f"{lowest:g}" if lowest == highest else f"{lowest:g} to {highest:g}"
    if lowest is not None:
        return f">= {lowest:g}"
    if highest is not None:
        return f"<= {highest:g}"
    return ""


def conditions():
    """Every condition a deck runs at, crossings first, as (name, corner, overrides)."""
    named = [(name, spec["corner"], spec["set"]) for name, spec in CROSSINGS.items()]
    nearest = [(spec["nearest"], spec["nearest"], {}) for spec in CROSSINGS.values()]
    return named + nearest


CHECK_DECK = """supply and temperature check
vsupply vdd 0 {vdd}
rcheck vdd 0 1k tc1=0.01
.control
op
let supply = v(vdd)
let current_ua = -i(vsupply)*1e6
echo supply = $&supply
echo current_ua = $&current_ua
.endc
.end
"""


def check_header(name, corner, overrides):
    """Run a resistor with a temperature coefficient to show that vdd and temp reach the deck."""
    wanted = spice.corner(corner)
    vdd = float(overrides.get("vdd", wanted["vdd"]))
    temp = float(overrides.get("temp", wanted["temp"]))
    try:
        log = spice.run(spice.compose(CHECK_DECK, corner, overrides, blocks=[]), OUT / "check" / name)
    except RuntimeError as problem:
        print(f"check {name}: FAILED: {problem}", flush=True)
        return False
    values = spice.measures(log)
    expected_ua = vdd / (1e3 * (1 + 0.01 * (temp - 27))) * 1e6
    good = (abs(values.get("supply", 0) - vdd) < 1e-6
            and abs(values.get("current_ua", 0) / expected_ua - 1) < 1e-3)
    print(f"check {name}: vdd {values.get('supply')} V (want {vdd}), "
          f"current {values.get('current_ua')} uA (want {expected_ua:.4g} at {temp:g} C): "
          f"{'ok' if good else 'WRONG'}", flush=True)
    return good


def run_one(deck, name, corner, overrides, window=None):
    """One deck at one condition; returns its measures or the failure."""
    folder = OUT / f"{deck}-{name}"
    started = time.time()
    print(f"start {deck} at {name}", flush=True)
    vdd = overrides.get("vdd", spice.corner(corner)["vdd"])
    try:
        if deck in NEEDS_WINDOW and window is None:
            raise RuntimeError("the limiter gave no floor and ceiling at this condition")
        log = spice.run(spice.compose(deck_text(deck, vdd, window), corner, overrides), folder)
        values = spice.measures(log)
        error = None
    except (RuntimeError, OSError) as problem:
        error = str(problem)

        # Keep what a failed run printed, marked as partial
        log_file = folder / "deck.log"
        values = spice.measures(log_file.read_text()) if log_file.is_file() else {}
    if window is not None:
        values = window_names(values, window)
    result = {"deck": deck, "condition": name, "corner": corner,
              "overrides": {key: str(value) for key, value in overrides.items()},
              "measures": values, "error": error, "wall_s": round(time.time() - started, 1)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "measures.json").write_text(json.dumps(result, indent=1) + "\n")
    state = "FAILED: " + error if error else f"{len(values)} measures"
    print(f"done {deck} at {name} in {result['wall_s']:.0f} s, {state}", flush=True)
    return result


def table(results):
    """Rows of block, deck, crossing, measure, value, check, nearest corner's value and check, limit."""
    by_key = {(result["deck"], result["condition"]): result for result in results}
    rows = []
    for block, deck, shown, checks in RUNS:
        limits = {measure: (lowest, highest) for measure, lowest, highest in checks}
        names = shown + [measure for measure in limits if measure not in shown]
        for crossing, spec in CROSSINGS.items():
            here = by_key[(deck, crossing)]
            there = by_key[(deck, spec["nearest"])]
            low_supply = float(spice.corner(spec["nearest"])["vdd"]) == 0.665
            if here["error"]:
                rows.append([block, deck, crossing, "simulation", "failed", "fails",
                             "failed" if there["error"] else "ran", "fails" if there["error"] else "", ""])
            here_values = derive(deck, here["measures"])
            there_values = derive(deck, there["measures"])
            for measure in names:
                lowest, highest = limits.get(measure, (None, None))
                checked = measure in limits
                value = here_values.get(measure)
                other = there_values.get(measure)
                check = verdict(value, lowest, highest) if checked else ""
                other_check = verdict(other, lowest, highest) if checked else ""
                if checked and (deck, measure) in LOW_SUPPLY_ONLY and not low_supply:
                    other_check = "n/a"
                if here["error"] and check:
                    check += ", partial"
                if there["error"] and other_check:
                    other_check += ", partial"
                rows.append([block, deck, crossing, measure, format_value(value), check,
                             format_value(other), other_check, limit_text(lowest, highest)])
    return rows


def nearest(crossing):
    return CROSSINGS[crossing]["nearest"]


def format_value(value):
    return "no value" if value is None else f"{value:.4g}"


def render(rows):
    header = ["block", "deck", "crossing", "measure", "value", "check", "corner value", "corner check",
              "limit"]
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Confirm that each condition's supply and temperature reach a deck
    headers_good = all([check_header(*condition) for condition in conditions()])

    # Run the limiter first, since the window runs start from its floor and ceiling
    limiter = {condition[0]: run_one("limiter_dc", *condition) for condition in conditions()}
    windows = {}
    for name, result in limiter.items():
        if not result["error"] and {"floor", "ceiling"} <= set(result["measures"]):
            windows[name] = (round(result["measures"]["floor"], 3), round(result["measures"]["ceiling"], 3))

    # Run every other deck at every condition, two at a time
    jobs = [(deck, *condition, windows.get(condition[0]) if deck in NEEDS_WINDOW else None)
            for _, deck, _, _ in RUNS if deck != "limiter_dc" for condition in conditions()]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(limiter.values()) + list(pool.map(lambda job: run_one(*job), jobs))

    # Write the table and the raw results
    rows = table(results)
    text = render(rows)
    (OUT / "table.txt").write_text(text)
    (OUT / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(text, end="")

    # Report failures, misses and CPU time
    failed = [f"{result['deck']} at {result['condition']}: {result['error']}"
              for result in results if result["error"]]
    bad = ("misses", "no value", "fails")
    misses = [row for row in rows if row[5].split(",")[0] in bad]
    for row in misses:
        print(f"{row[5]}: {row[1]} at {row[2]}, {row[3]} = {row[4]} (limit {row[8]})")
    corner_misses = {(row[1], nearest(row[2]), row[3], row[6], row[7], row[8]) for row in rows
                     if row[7].split(",")[0] in bad}
    for deck, corner, measure, value, check, limit in sorted(corner_misses):
        print(f"{check} at the corner: {deck} at {corner}, {measure} = {value} (limit {limit})")
    for line in failed:
        print(f"failed to simulate: {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    print(f"runs = {len(results)}")
    print(f"failed_runs = {len(failed)}")
    print(f"checks_missed = {len(misses)}")
    print(f"corner_checks_missed = {len(corner_misses)}")
    print(f"cpu_min = {cpu_min:.1f}")
    if not headers_good:
        print("supply or temperature check failed; the figures above are not at the named conditions")
    return 1 if failed or not headers_good else 0


if __name__ == "__main__":
    sys.exit(main())
