#!/usr/bin/env python3
"""Ring and regulator bench"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, ringsweep, search, spice  # noqa: E402
from nikel.loop import REF_HZ, Setup  # noqa: E402

BANDS = range(8)
DIVIDES = (5, 6, 7, 8)
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
COLD_C = -40
HOT_C = 125
ENDS = {"cold": COLD_C, "hot": HOT_C}
OTHER = {"cold": "hot", "hot": "cold"}
SUPPLY_STEP = 0.01
OUTPUT_RANGE_HZ = (2.0e9, 3.2e9)
START_NS = ringsweep.START_NS
SETTLE_NS = 1.5
WINDOW_NS = 2.0
LOW_WINDOW_NS = 3.5
LOW_EDGES = 3.5
LOW_SHARE = 0.6
JOBS = int(os.environ.get("NIKEL_JOBS", "3"))


# Band figures

def band_table(vmid, points, freqs):
    """{band: (f at VCTRL_LOW, f at vmid, f at VCTRL_HIGH)} from a sweep over table_points."""
    values = dict(zip(points, freqs))
    return {band: tuple(values[(band, vctrl)] for vctrl in (VCTRL_LOW, vmid, VCTRL_HIGH)) for band in BANDS}


def table_points(vmid, bands=BANDS, with_preset=True):
    levels = (VCTRL_LOW, vmid, VCTRL_HIGH) if with_preset else (VCTRL_LOW, VCTRL_HIGH)
    return [(band, vctrl) for band in bands for vctrl in levels]


def table_windows(points, at_preset=None):
    """Longer windows at the low end of vctrl, where the slow bands give few edges.

    Given the frequencies at the preset, a low point's window holds LOW_EDGES periods of LOW_SHARE
    of that frequency, within WINDOW_NS to LOW_WINDOW_NS.
    """
    windows = []
    for band, vctrl in points:
        if vctrl != VCTRL_LOW:
            windows.append(WINDOW_NS)
        elif at_preset is None:
            windows.append(LOW_WINDOW_NS)
        else:
            needed = LOW_EDGES / (LOW_SHARE * at_preset[band]) * 1e9
            windows.append(min(LOW_WINDOW_NS, max(WINDOW_NS, needed)))
    return windows


def timing(window_ns):
    return {"window_ns": window_ns, "settle_ns": SETTLE_NS, "start_ns": START_NS}


def covered_range(table):
    """Ends of the continuous stretch of bands' tuning that overlaps the output range most."""
    spans = sorted((low, high) for low, _, high in table.values())
    pieces = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    bottom, top = OUTPUT_RANGE_HZ

    def shared(piece):
        return min(piece[1], top) - max(piece[0], bottom)

    best = max(pieces, key=shared)
    return best[0], best[1], len(pieces) - 1


def overlap_pct(table):
    """Least overlap of adjacent bands in % of the narrower band's span; negative for a gap."""
    shares = []
    for band in list(BANDS)[:-1]:
        low_a, _, high_a = table[band]
        low_b, _, high_b = table[band + 1]
        overlap = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise ValueError(f"band {band} or {band + 1} does not tune upwards with vctrl")
        shares.append(100 * overlap / narrower)
    return min(shares)


def reach_pct(table):
    """Least tuning from the preset to either end of the vctrl range, in % of f at the preset."""
    reaches = []
    for low, middle, high in table.values():
        reaches += [100 * (1 - low / middle), 100 * (high / middle - 1)]
    return min(reaches)


def counter(table, divide):
    return lambda band: search.expected_count(table[band][1], divide)


def preset_counter(freqs, divide):
    return lambda band: search.expected_count(freqs[band], divide)


def picks(table):
    """{N: (band, counts seen, cal_fail, margin)} by the search rule at the preset."""
    result = {}
    for divide in DIVIDES:
        count = counter(table, divide)
        band, seen, cal_fail = search.pick_band(count)
        result[divide] = (band, seen, cal_fail, search.search_margin(count, band))
    return result


def drift_margin_pct(low, high, divide):
    """Spare tuning in % of the target for a band that spans low to high over the vctrl range."""
    target = divide * REF_HZ
    return 100 * min(high / target - 1, 1 - low / target)


def control_for(table, band, target, vmid):
    """vctrl that gives target in band, by straight lines through the three points, held in range."""
    freqs = table[band]
    if not freqs[0] < freqs[1] < freqs[2]:
        raise ValueError(f"band {band} does not tune upwards with vctrl: {freqs}")
    return float(np.interp(target, freqs, (VCTRL_LOW, vmid, VCTRL_HIGH)))


def pushing_pct(raised, lowered):
    """Worst frequency change in % for 1 % of supply over the points, from steps of +-SUPPLY_STEP."""
    worst = 0.0
    for up, down in zip(raised, lowered):
        worst = max(worst, abs(up - down) / (up + down))
    return 100 * worst / (100 * SUPPLY_STEP)


# Bench

def end_order(corner_temp):
    """(end whose preset runs on its own first or None, end whose preset runs with the other's bands).

    A corner at one end's temperature measures that end in its own sweep, and only the other end is run.
    """
    covered = [name for name, temp in ENDS.items() if temp == corner_temp]
    if covered:
        return None, OTHER[covered[0]]
    return "hot", "cold"


def presets_at(values, vmid):
    return {band: values[(band, vmid)] for band in BANDS}


def picks_at(at_preset):
    return {divide: search.pick_band(preset_counter(at_preset, divide))[0] for divide in DIVIDES}


def main():
    parser = argparse.ArgumentParser(description="Ring and regulator bench.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    args = parser.parse_args()
    setup = Setup(args.corner)
    if args.corner:
        setup.folder = setup.folder.parent.parent / "ring" / setup.name
        setup.folder.mkdir(parents=True, exist_ok=True)
    vmid = setup.vdd / 2
    corner_temp = ringsweep.header_temperature(setup.header)
    points = table_points(vmid)
    windows = table_windows(points)
    presets = [(band, vmid) for band in BANDS]
    alone, joint = end_order(corner_temp)
    print(f"ring bench at {setup.name}, vdd {setup.vdd} V, {corner_temp:g} C, vmid {vmid:.4f} V", flush=True)

    # Sweep every band at the corner, and the preset alone at an end that the corner is not at
    print(f"sweeping {len(points)} points at the corner"
          + (f" and the preset in every band at {ENDS[alone]} C" if alone else ""), flush=True)
    measured = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        main_run = pool.submit(ringsweep.sweep, setup, points, setup.folder / "main", **timing(windows))
        if alone:
            alone_run = pool.submit(ringsweep.sweep, setup, presets, setup.folder / f"{alone}_preset",
                                    ENDS[alone], **timing(WINDOW_NS))
        main_values = dict(zip(points, main_run.result()))
        if alone:
            measured[alone] = dict(zip(presets, alone_run.result()))
    table = band_table(vmid, points, [main_values[point] for point in points])
    if OTHER[joint] != alone:
        measured[OTHER[joint]] = main_values
        print(f"the corner's own sweep serves {ENDS[OTHER[joint]]} C", flush=True)
    print(f"first sweeps done, {spice.child_cpu_minutes():.2f} CPU minutes so far", flush=True)

    # Print the frequency table
    for band, freqs in table.items():
        print(f"band {band}: " + ", ".join(
            f"{freq / 1e9:.4f} GHz at {vctrl:.4f} V"
            for freq, vctrl in zip(freqs, (VCTRL_LOW, vmid, VCTRL_HIGH))), flush=True)
    for band, (low, middle, high) in table.items():
        print(f"f_b{band}_low_ghz = {low / 1e9:.4f}")
        print(f"f_b{band}_mid_ghz = {middle / 1e9:.4f}")
        print(f"f_b{band}_high_ghz = {high / 1e9:.4f}")

    # Find range, overlap and reach
    range_low, range_high, gaps = covered_range(table)
    print(f"{gaps} gap(s) in the bands' joint tuning", flush=True)
    overlap = overlap_pct(table)
    reach = reach_pct(table)

    # Pick bands by the search rule
    chosen = picks(table)
    for divide, (band, seen, cal_fail, margin) in chosen.items():
        print(f"ratio {divide}: band {band}, counts "
              + ", ".join(f"{count:.2f} in band {tried}" for tried, count in seen)
              + f", margin {margin:.2f}" + (", cal_fail" if cal_fail else ""), flush=True)
        print(f"band_n{divide} = {band}")
        for tried, count in seen:
            print(f"count_n{divide}_b{tried} = {count:.3f}")
        print(f"cal_fail_n{divide} = {int(cal_fail)}")
    search_margin = min(margin for _, _, _, margin in chosen.values())

    # Choose the points for pushing
    push_points = []
    for divide in DIVIDES:
        band = chosen[divide][0]
        vctrl = control_for(table, band, divide * REF_HZ, vmid)
        push_points.append((band, vctrl))
        print(f"pushing point for {divide * REF_HZ / 1e9:.1f} GHz: band {band}, vctrl {vctrl:.4f} V", flush=True)
    supplies = {"push_up": setup.vdd * (1 + SUPPLY_STEP), "push_down": setup.vdd * (1 - SUPPLY_STEP)}

    # Sweep the other end's preset with the bands picked at the first end, and step the supply
    first = OTHER[joint]
    first_bands = sorted(set(picks_at(presets_at(measured[first], vmid)).values()))
    joint_ends = table_points(None, first_bands, with_preset=False)
    joint_points = sorted(set(presets + joint_ends))
    print(f"tuning bands {first_bands} and the preset in every band at {ENDS[joint]} C; stepping the supply "
          f"to {supplies['push_down']:.5f} and {supplies['push_up']:.5f} V", flush=True)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        joint_run = pool.submit(ringsweep.sweep, setup, joint_points, setup.folder / f"{joint}_sweep", ENDS[joint],
                                **timing(table_windows(joint_points)))
        push_runs = {name: pool.submit(ringsweep.sweep, ringsweep.with_supply(setup, vdd), push_points,
                                       setup.folder / name, **timing(WINDOW_NS))
                     for name, vdd in supplies.items()}
        measured[joint] = dict(zip(joint_points, joint_run.result()))
        pushed = {name: run.result() for name, run in push_runs.items()}
    print(f"second sweeps done, {spice.child_cpu_minutes():.2f} CPU minutes so far", flush=True)
    at_preset = {name: presets_at(values, vmid) for name, values in measured.items()}
    picked = {name: picks_at(freqs) for name, freqs in at_preset.items()}
    for name in ENDS:
        print(f"at {ENDS[name]} C and vmid: " + ", ".join(
            f"band {band} {freq / 1e9:.4f} GHz" for band, freq in at_preset[name].items()), flush=True)

    # Tune the bands picked at the other end where the first sweeps held only the preset
    if alone:
        alone_bands = sorted(set(picked[joint].values()))
        alone_ends = table_points(None, alone_bands, with_preset=False)
        print(f"tuning bands {alone_bands} at {ENDS[alone]} C", flush=True)
        freqs = ringsweep.sweep(setup, alone_ends, setup.folder / f"{alone}_ends", ENDS[alone],
                                **timing(table_windows(alone_ends, at_preset[alone])))
        measured[alone].update(zip(alone_ends, freqs))
        print(f"third sweep done, {spice.child_cpu_minutes():.2f} CPU minutes so far", flush=True)

    # Check drift between the temperature ends
    margins = []
    for divide in DIVIDES:
        for source, check in (("cold", "hot"), ("hot", "cold")):
            band = picked[source][divide]
            margin = drift_margin_pct(measured[check][(band, VCTRL_LOW)], measured[check][(band, VCTRL_HIGH)],
                                      divide)
            print(f"ratio {divide}: band {band} picked at {ENDS[source]} C, {margin:.2f} % spare at "
                  f"{ENDS[check]} C", flush=True)
            margins.append(margin)
    drift_margin = min(margins)

    # Work out the pushing
    for index, (band, vctrl) in enumerate(push_points):
        print(f"band {band} at {vctrl:.4f} V: " + ", ".join(
            f"{pushed[name][index] / 1e9:.5f} GHz at {supplies[name]:.5f} V" for name in supplies), flush=True)
    pushing = pushing_pct(pushed["push_up"], pushed["push_down"])

    print(f"range_low_ghz = {range_low / 1e9:.4f}")
    print(f"range_high_ghz = {range_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"band_reach_min_pct = {reach:.2f}")
    print(f"pushing_pct_per_pct = {pushing:.4f}")
    print(f"search_margin_min_counts = {search_margin:.3f}")
    print(f"drift_reach_margin_min_pct = {drift_margin:.2f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
