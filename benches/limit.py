#!/usr/bin/env python3
"""Limiter bench"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, ringsweep, spice  # noqa: E402
from nikel.loop import RUN_SHUNT, Setup, bits  # noqa: E402

FASTEST_BAND = 7
SLOWEST_BAND = 0
FLOOR_WINDOW_NS = 6.0
CEILING_WINDOW_NS = 3.0
DIVIDES = (5, 6, 7, 8)
SOURCE_OHMS = 200
EDGE_PS = 25.0
START_NS = 3.0
START_CYCLES = 3
WINDOW_FB = 2
STEPS_PER_CYCLE = 25
MAX_STEP_PS = 5.0
HIGH_SEARCH_RATIO = 3.0
HIGH_SEARCH_STEPS = 5
LOW_SEARCH_RATIO = 1.25
LOW_SEARCH_STEPS = 2
PERIOD_TOLERANCE = 0.3
TIMEOUT_S = 900
JOBS = int(os.environ.get("NIKEL_JOBS", "2"))


class DividerError(RuntimeError):
    pass


# Divider run

def sections(freq):
    """(N, section start, window start, end) in s for every ratio, after the start with reset held.

    A new ratio takes effect at the next terminal count of the old one, so each section settles for
    the old ratio and two cycles before its window.
    """
    period = 1 / freq
    start = max(START_NS * 1e-9, START_CYCLES * period)
    result = []
    previous = DIVIDES[0]
    for divide in DIVIDES:
        settle = (previous + 2) * period
        previous = divide
        window = WINDOW_FB * divide * period
        result.append((divide, start, start + settle, start + settle + window))
        start += settle + window
    return start, result


def ratio_levels(vdd, reset_ns, parts):
    """PWL text of the reset and both ratio bits, stepped at each section start."""
    edge = EDGE_PS * 1e-3
    reset = f"pwl(0 {vdd} {reset_ns:.4f}n {vdd} {reset_ns + edge:.4f}n 0)"
    levels = {}
    for position, name in enumerate(("div1", "div0")):
        pairs = [(0.0, vdd * bits(parts[0][0] - 5, 2)[position])]
        for (divide, step, _, _), (previous, _, _, _) in zip(parts[1:], parts):
            pairs += [(step * 1e9, vdd * bits(previous - 5, 2)[position]),
                      (step * 1e9 + edge, vdd * bits(divide - 5, 2)[position])]
        levels[name] = "pwl(" + " ".join(f"{time:.4f}n {level:.6g}" for time, level in pairs) + ")"
    return reset, levels


def divider_deck(setup, freq, swing, step_scale=1.0):
    """Clock into the output buffer's ring input, the divider on its clk_div tap, every ratio in turn."""
    vdd = setup.vdd
    period = 1 / freq
    edge = min(EDGE_PS * 1e-12, period / 4)
    stop, parts = sections(freq)
    reset, levels = ratio_levels(vdd, parts[0][1] * 1e9, parts)
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {swing:.6g} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} "
        f"{period:.6g})",
        f"rclock clock_source ring {SOURCE_OHMS}",
        "cw_ring ring 0 {cwire}",
        # The buffer does not use its vreg pin inside, so the pin is tied to the clock's top level.
        f"vreg_pin vreg 0 {swing:.6g}",
        "xbuffer ring vreg clk_out clk_div clk_dll vdd 0 output_buffer",
        "cload clk_out 0 50f",
        # The strobe DLL's replica cell at its clock input
        "cdll_input clk_dll 0 7f",
        f"vreset div_reset 0 {reset}",
        f"vdiv1 div1 0 {levels['div1']}",
        f"vdiv0 div0 0 {levels['div0']}",
        "xdivider clk_div div1 div0 div_reset fb vdd 0 divider",
        # The fb inputs of the PFD and of nikel_ctrl, about 1 fF each
        "cfb fb 0 2f",
        RUN_SHUNT,
        ".control",
        f"tran 1p {stop:.9g} 0 {step_scale * min(MAX_STEP_PS * 1e-12, period / STEPS_PER_CYCLE):.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata divider.txt v(clk_div) v(fb)",
        "quit",
        ".endc",
    ])
    return setup.deck(f"divider at {freq / 1e9:.4f} GHz", body), stop, parts


def ratio_faults(time, fb, vdd, freq, parts, stop):
    """Reasons why fb fails to divide in each ratio's window; empty when every ratio works."""
    if time[-1] < stop * (1 - 1e-5):
        raise DividerError(f"run stopped at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    period = 1 / freq
    edges = {fraction: measure.crossings(time, fb, fraction * vdd, "rise") for fraction in (0.2, 0.5, 0.8)}
    falls = measure.crossings(time, fb, 0.5 * vdd, "fall")
    faults = []
    for divide, _, start, end in parts:
        def inside(values):
            return values[(values >= start) & (values <= end)]

        rises = inside(edges[0.5])
        if rises.size < WINDOW_FB:
            faults.append(f"ratio {divide}: {rises.size} fb edges in {WINDOW_FB} periods")
            continue
        if not inside(edges[0.2]).size == rises.size == inside(edges[0.8]).size:
            faults.append(f"ratio {divide}: a runt pulse (edge counts at 20, 50 and 80 % differ)")
            continue
        cycles = np.diff(rises) / period
        if np.any(np.abs(cycles - divide) > PERIOD_TOLERANCE):
            faults.append(f"ratio {divide}: fb periods of {', '.join(f'{c:.2f}' for c in cycles)} cycles")
            continue
        if (rises[0] - start) / period > divide + PERIOD_TOLERANCE or \
                (end - rises[-1]) / period > divide + PERIOD_TOLERANCE:
            faults.append(f"ratio {divide}: an fb edge is missing at the end of the window")
            continue
        for first, second in zip(rises[:-1], rises[1:]):
            span = (time >= first) & (time <= second)
            if np.count_nonzero((falls > first) & (falls < second)) != 1:
                faults.append(f"ratio {divide}: not one falling edge between rising edges")
                break
            if fb[span].max() < 0.9 * vdd or fb[span].min() > 0.1 * vdd:
                faults.append(f"ratio {divide}: fb swings {fb[span].min():.3f} to {fb[span].max():.3f} V")
                break
    return faults


def divider_works(setup, freq, swing, folder):
    deck, stop, parts = divider_deck(setup, freq, swing)

    # Repeat a run stopped by timestep too small once at half the step, as the ring sweep does
    try:
        spice.run(deck, folder, timeout=TIMEOUT_S)
    except RuntimeError:
        log = Path(folder) / "deck.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
        print(f"timestep too small at {freq / 1e9:.4f} GHz; repeating at half the step", flush=True)
        deck, stop, parts = divider_deck(setup, freq, swing, 0.5)
        spice.run(deck, folder, timeout=TIMEOUT_S)
    data = measure.read_wrdata(Path(folder) / "divider.txt", ["clk_div", "fb"])
    faults = ratio_faults(data["time"], data["fb"], setup.vdd, freq, parts, stop)
    verdict = "divides at every ratio" if not faults else "; ".join(faults)
    print(f"divider at {freq / 1e9:.4f} GHz: {verdict}", flush=True)
    return not faults


# Frequency search

def search_limit(works, near, far, steps):
    """Working frequency nearest the limit beyond near, toward far, by a fixed number of geometric halvings.

    Returns (frequency, bounded). bounded is True when far itself works, so the limit lies beyond it.
    """
    if works(far):
        return far, True
    good, bad = near, far
    if not works(near):
        bad, good = near, near * near / far
        if not works(good):
            raise DividerError(f"the divider fails at {near / 1e9:.4f} and {good / 1e9:.4f} GHz")
    for _ in range(steps):
        middle = math.sqrt(good * bad)
        if works(middle):
            good = middle
        else:
            bad = middle
    return good, False


# Bench

def main():
    parser = argparse.ArgumentParser(description="Limiter bench: ceiling and floor against the divider.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="outside signoff, override temp, vdd or a corner parameter")
    args = parser.parse_args()
    setup = Setup(args.corner)
    if args.corner:
        overrides = dict(item.split("=", 1) for item in args.set)
        setup.header = spice.header(args.corner, overrides)
        setup.vdd = float(overrides.get("vdd", setup.vdd))
        tag = "_".join(f"{key}{value}" for key, value in overrides.items())
        setup.folder = setup.folder.parent.parent / "limit" / f"{setup.name}{'_' + tag if tag else ''}"
        setup.folder.mkdir(parents=True, exist_ok=True)
    condition = ", ".join(f"{key.lower()} {os.environ[f'SIGNOFF_{key}']}" for key in ("TEMP", "VDD", "RSCALE")
                          if f"SIGNOFF_{key}" in os.environ) or ", ".join(args.set)
    print(f"limit bench at {setup.name} ({condition}), vdd {setup.vdd} V", flush=True)

    # Run the ring at its floor and its ceiling
    points = [(SLOWEST_BAND, 0.0), (FASTEST_BAND, setup.vdd)]
    floor_run, ceiling_run = ringsweep.measure_points(setup, points, setup.folder / "ring", record=("vreg",),
                                                      window_ns=[FLOOR_WINDOW_NS, CEILING_WINDOW_NS])
    ceiling, floor = ceiling_run["freq"], floor_run["freq"]
    dropout = setup.vdd - ceiling_run["vreg"]
    print(f"ceiling {ceiling / 1e9:.4f} GHz in band {FASTEST_BAND} at vctrl = vdd, "
          f"vreg {ceiling_run['vreg']:.4f} V", flush=True)
    print(f"floor {floor / 1e9:.4f} GHz in band {SLOWEST_BAND} at vctrl = 0, vreg {floor_run['vreg']:.4f} V",
          flush=True)

    # Search the divider's limits from the ring's own ends
    def highest():
        return search_limit(lambda freq: divider_works(setup, freq, ceiling_run["vreg"],
                                                       setup.folder / f"high_{freq / 1e6:.0f}mhz"),
                            ceiling, ceiling * HIGH_SEARCH_RATIO, HIGH_SEARCH_STEPS)

    def lowest():
        return search_limit(lambda freq: divider_works(setup, freq, floor_run["vreg"],
                                                       setup.folder / f"low_{freq / 1e6:.0f}mhz"),
                            floor, floor / LOW_SEARCH_RATIO, LOW_SEARCH_STEPS)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        high_run, low_run = pool.submit(highest), pool.submit(lowest)
        (divider_high, high_bounded), (divider_low, low_bounded) = high_run.result(), low_run.result()
    if high_bounded:
        print(f"the divider works at {divider_high / 1e9:.4f} GHz, the top of the search, "
              "so its headroom is at least the figure below", flush=True)
    if low_bounded:
        print(f"the divider works at {divider_low / 1e9:.4f} GHz, the bottom of the search, "
              "so the floor's headroom is at least the figure below", flush=True)

    print(f"ceiling_ghz = {ceiling / 1e9:.4f}")
    print(f"floor_ghz = {floor / 1e9:.4f}")
    print(f"dropout_mv = {dropout * 1e3:.1f}")
    print(f"divider_high_ghz = {divider_high / 1e9:.4f}")
    print(f"divider_low_ghz = {divider_low / 1e9:.4f}")
    print(f"divider_headroom_pct = {100 * (divider_high / ceiling - 1):.2f}")
    print(f"floor_headroom_pct = {100 * (floor / divider_low - 1):.2f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"limit bench failed: {error}", file=sys.stderr)
        sys.exit(1)
