#!/usr/bin/env python3
"""Duty cycle bench"""

import argparse
import concurrent.futures
import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, ringsweep, search, spice  # noqa: E402
from nikel.loop import (OP_SHUNT, PARALLEL_RUNS, RUN_SHUNT, VCTRL_RANGE, Setup, bits,  # noqa: E402
                        operating_copy, start_lines)

SEEDS = range(1, 21)
TARGETS = ((5, 2.0e9), (8, 3.2e9))
MISMATCH_BLOCKS = ("ring", "output_buffer")
START_NS = 4.0
# The second point follows a step of band, ratio and vctrl instead of the kick. 2 ns after the step, the
# duty of each cycle is within 0.05 % of the last cycles of the hold at tt, ss and ff.
STEP_SETTLE_NS = 2.0
WINDOW_CYCLES = 6
MIN_PERIODS = 4
SWING_SHARE = 0.1
PERIOD_SPREAD = 0.1
FREQUENCY_TOLERANCE = 0.1
PROBE_V = 0.05
STEP_PS = 6.25
RETRY_STEP_PS = 3.125
TIMEOUT_S = 900
SWEEP_TIMING = {"start_ns": ringsweep.START_NS, "settle_ns": 1.5, "window_ns": 2.0}
SWEEP_RUNS = 1
JOBS = int(os.environ.get("NIKEL_JOBS", str(PARALLEL_RUNS)))


class DutyError(RuntimeError):
    pass


# Mismatch

def vtsigma_fin(setup):
    """Threshold sigma of one fin in V, from signoff's corner parameter or the corner table."""
    if "SIGNOFF_DIR" in os.environ:
        value = os.environ.get("SIGNOFF_VTSIGMA_FIN")
        if value is None:
            raise DutyError("SIGNOFF_VTSIGMA_FIN is not set")
        return float(value)
    return float(spice.corner(setup.name)["params"]["vtsigma_fin"])


def fin_count(words, line):
    found = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
    if len(found) != 1:
        raise DutyError(f"a device line without exactly one nfin: {line.strip()!r}")
    try:
        count = float(found[0])
    except ValueError:
        raise DutyError(f"nfin is not a number: {line.strip()!r}") from None
    if not count > 0:
        raise DutyError(f"nfin is not positive: {line.strip()!r}")
    return count


def with_mismatch(netlist, seed, sigma_fin, blocks=MISMATCH_BLOCKS):
    """Netlist text with a delvtrand of its own on every MOS line of the named subcircuits.

    Draws are taken in netlist order from one generator per seed, with sigma_fin / sqrt(nfin).
    Returns the text and the list of (block, device, nfin, delvtrand).
    """
    rng = np.random.default_rng(seed)
    wanted = {block.lower() for block in blocks}
    seen = set()
    draws = []
    lines = []
    block = None
    previous_device = False
    for line in netlist.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""

        # Track the subcircuit
        if first == ".subckt":
            block = words[1].lower() if words[1].lower() in wanted else None
            if block:
                seen.add(block)
        elif first == ".ends":
            block = None

        # Draw for each device of a mismatched block
        if block and first.startswith("+") and previous_device:
            raise DutyError(f"a continued device line in {block}: {line.strip()!r}")
        previous_device = False
        if block and first[:1] in ("n", "m"):
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise DutyError(f"a device line with a delvtrand already: {line.strip()!r}")
            fins = fin_count(words, line)
            shift = float(rng.normal(0.0, sigma_fin / math.sqrt(fins)))
            draws.append((block, words[0], fins, shift))
            line = f"{line.rstrip()} delvtrand={shift:.6e}"
            previous_device = True
        elif block and first[:1] == "x":
            raise DutyError(f"an instance inside {block} would get no draw: {line.strip()!r}")
        lines.append(line)
    missing = wanted - seen
    if missing:
        raise DutyError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines) + "\n", draws


# Measures

def duty_cycle(time, value, level, start=0.0, stop=math.inf, min_periods=MIN_PERIODS):
    """Duty in % over the whole periods from start to stop, and the mean frequency in Hz.

    Each period runs from one rising crossing to the next, and its high time ends at the one falling
    crossing between them.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < min_periods + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole periods from {start:.6g} to {stop:.6g} s, "
                                   f"fewer than {min_periods}")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise measure.MeasureError(f"periods of {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps "
                                   f"after {start:.6g} s differ by more than {PERIOD_SPREAD:.0%}")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges between the rising edges at "
                                       f"{first:.6g} and {second:.6g} s")
        high += inside[0] - first
    span = rises[-1] - rises[0]
    return 100 * high / span, (rises.size - 1) / span


def check_swing(time, value, vdd, start=0.0, stop=math.inf):
    time = np.asarray(time)
    window = np.asarray(value)[(time >= start) & (time <= stop)]
    if window.size == 0:
        raise measure.MeasureError(f"no samples from {start:.6g} to {stop:.6g} s")
    low, high = float(window.min()), float(window.max())
    if low > SWING_SHARE * vdd or high < (1 - SWING_SHARE) * vdd:
        raise measure.MeasureError(f"clk_out swings {low:.3f} to {high:.3f} V, short of "
                                   f"{SWING_SHARE * vdd:.3f} to {(1 - SWING_SHARE) * vdd:.3f} V")


def record_duty(path, vdd, start, stop):
    """Duty in % and frequency in Hz of the clk_out record of one run, checked for length and swing."""
    data = measure.read_wrdata(path, ["clk_out"])
    time, clk_out = data["time"], data["clk_out"]
    if time[-1] < stop * (1 - 1e-5):
        raise measure.MeasureError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    check_swing(time, clk_out, vdd, start, stop)
    return duty_cycle(time, clk_out, vdd / 2, start, stop)


def extremes(results):
    """Run of least and of greatest duty; the first one wins a tie."""
    if not results:
        raise DutyError("no runs to pick from")
    least = min(results, key=lambda result: result["duty"])
    greatest = max(results, key=lambda result: result["duty"])
    return least, greatest


# Runs

def duty_circuit(vdd, band, vctrl, divide):
    """Limiter, regulator, ring, buffer into 50 fF and the divider at its ratio, vctrl through 200 ohm.

    The divider stays in reset, as in the ring runs. Its clock inputs load clk_div all the same, and at
    tt the nominal duty moved by 0.02 % when it counted.
    """
    # settle is low, as in lock. Its filter then keeps the gate line off the copy's recovery from the
    # kicked start, which the 4 ns start of these short runs would otherwise see as a 5 % faster ring.
    lines = []
    for line in ringsweep.dc_circuit(vdd, band, vctrl, settle_fall_ns=0):
        name = line.split()[0]
        if name in ("vdiv1", "vdiv0"):
            level = bits(divide - 5, 2)[0 if name == "vdiv1" else 1]
            lines.append(f"{name} {name[1:]} 0 {level * vdd}")
        else:
            lines.append(line)
    return lines


def duty_holds(points):
    """(step, measure from, end) in ns of each point's hold; the first settles from the kick."""
    holds = []
    time = 0.0
    for index, (_, target_hz, _, _) in enumerate(points):
        settle = START_NS if index == 0 else STEP_SETTLE_NS
        window = WINDOW_CYCLES * 1e9 / target_hz
        holds.append((time, time + settle, time + settle + window))
        time += settle + window
    return holds


def stepped_duty_circuit(vdd, points, holds):
    """duty_circuit at the first point, with band, ratio and vctrl stepped to each point at its hold."""
    def levels(values):
        return f"pwl({ringsweep.stepped_levels(values, holds)})"

    divide, _, band, vctrl = points[0]
    lines = []
    for line in duty_circuit(vdd, band, vctrl, divide):
        name = line.split()[0]
        if name == "vctrl":
            lines.append(f"vctrl ctrl_source 0 {levels([point[3] for point in points])}")
        elif name in ("vband2", "vband1", "vband0"):
            position = 2 - int(name[-1])
            lines.append(f"{name} {name[1:]} 0 {levels([vdd * bits(point[2], 3)[position] for point in points])}")
        elif name in ("vdiv1", "vdiv0"):
            position = 0 if name == "vdiv1" else 1
            lines.append(f"{name} {name[1:]} 0 "
                         f"{levels([vdd * bits(point[0] - 5, 2)[position] for point in points])}")
        else:
            lines.append(line)
    return lines


def nodeset_lines(voltages):
    return [".nodeset"] + [f"+ v({node})={value:.6g}" for node, value in voltages.items()]


def operating_state(setup, circuit, vctrl, folder, nominal=None):
    """Node voltages of the operating point, with the divider replaced by its load as in the ring runs.

    Newton fails for a few seeds at ff, and which start works differs from seed to seed. The point is
    tried from the nominal one as a nodeset, then from no nodeset, then with a 1 Gohm shunt.
    """
    start = nodeset_lines(nominal) if nominal else []
    attempts = [("op", start, OP_SHUNT)]
    if nominal:
        attempts += [("op_plain", [], OP_SHUNT), ("op_shunt", start, ".options rshunt=1e9")]
    for name, nodeset, shunt in attempts:
        lines = [part for line in circuit for part in operating_copy(line, vctrl)]
        lines += [*nodeset, shunt, ".control", "op", "print all", "quit", ".endc"]
        try:
            log = spice.run(setup.deck("operating point", "\n".join(lines)), folder / name, timeout=TIMEOUT_S)
        except RuntimeError:
            print(f"no operating point in {folder / name}", flush=True)
            continue
        voltages = {node: value for node, value in spice.measures(log).items() if not node.endswith("branch")}
        if voltages and not any(math.isnan(value) for value in voltages.values()):
            return voltages
    raise DutyError(f"no operating point in {len(attempts)} attempts; see {folder}")


def duty_deck(setup, circuit, voltages, stop_ns, step_ps):
    body = "\n".join([
        *circuit,
        *start_lines(circuit, voltages, {"ring": 0}),
        RUN_SHUNT,
        ".control",
        "save clk_out",
        f"tran 1p {stop_ns:.6f}n {START_NS:.6f}n {step_ps}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata duty.txt v(clk_out)",
        "quit",
        ".endc",
    ])
    return setup.deck("duty run", body)


def duty_run(setup, points, seed, sigma_fin, folder, nominal=None):
    """Duty and frequency at clk_out for one seed (None for no mismatch) at every operating point, in one run.

    The run starts from the operating point at the first point, and steps band, ratio and vctrl to the next.
    """
    if seed is not None:
        setup = copy.copy(setup)
        setup.cells, _ = with_mismatch(setup.cells, seed, sigma_fin)
    holds = duty_holds(points)
    divide, _, band, vctrl = points[0]
    voltages = operating_state(setup, duty_circuit(setup.vdd, band, vctrl, divide), vctrl, folder, nominal)
    circuit = stepped_duty_circuit(setup.vdd, points, holds)
    stop_ns = holds[-1][2]

    # Repeat a run stopped by timestep too small once at half the step, as the ring sweep does
    spice.run_with_retry(duty_deck(setup, circuit, voltages, stop_ns, STEP_PS),
                         lambda: duty_deck(setup, circuit, voltages, stop_ns, RETRY_STEP_PS), folder,
                         timeout=TIMEOUT_S, note=f"repeating at {RETRY_STEP_PS} ps")

    results = []
    for (_, target_hz, _, _), (_, begin, end) in zip(points, holds):
        duty, freq = record_duty(folder / "duty.txt", setup.vdd, begin * 1e-9, end * 1e-9)
        if abs(freq / target_hz - 1) > FREQUENCY_TOLERANCE:
            raise DutyError(f"clk_out runs at {freq / 1e9:.4f} GHz, more than {FREQUENCY_TOLERANCE:.0%} "
                            f"off {target_hz / 1e9:.1f} GHz; see {folder}")
        results.append({"seed": seed, "ghz": target_hz / 1e9, "duty": duty, "freq": freq, "voltages": voltages})
    return results


def operating_points(setup):
    """(N, target, band, vctrl) of each target without mismatch.

    The band is the one the logic's search picks at vmid, and vctrl comes from a straight line through
    vmid and a probe 50 mV toward the target in that band.
    """
    vmid = setup.vdd / 2

    # Sweep the preset in one run
    # Every run starts with its own kick, so splitting the points over more runs would move the figures;
    # the split is therefore fixed, and never follows the job count.
    frequencies = ringsweep.sweep(setup, [(band, vmid) for band in range(8)], setup.folder / "preset_sweep",
                                  runs=SWEEP_RUNS, **SWEEP_TIMING)
    table = dict(zip(range(8), frequencies))
    for band, freq in table.items():
        print(f"band {band} at vmid {vmid:.4f} V: {freq / 1e9:.4f} GHz", flush=True)

    # Pick the band of each ratio
    picks = []
    for divide, target_hz in TARGETS:
        band, _, cal_fail = search.pick_band(lambda trial: search.expected_count(table[trial], divide))
        if cal_fail:
            raise DutyError(f"the band search fails at N = {divide}")
        probe = vmid + (PROBE_V if table[band] < target_hz else -PROBE_V)
        picks.append((divide, target_hz, band, probe))

    # Probe each picked band
    probes = ringsweep.sweep(setup, [(band, probe) for _, _, band, probe in picks], setup.folder / "probe_sweep",
                             runs=SWEEP_RUNS, **SWEEP_TIMING)
    points = []
    for (divide, target_hz, band, probe), at_probe in zip(picks, probes):
        slope = (at_probe - table[band]) / (probe - vmid)
        if not slope > 0:
            raise DutyError(f"band {band} does not tune upward between {vmid:.4f} and {probe:.4f} V")
        vctrl = vmid + (target_hz - table[band]) / slope
        if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
            raise DutyError(f"band {band} needs vctrl {vctrl:.3f} V for {target_hz / 1e9:.1f} GHz, "
                            f"outside {VCTRL_RANGE}")
        print(f"ratio {divide}: band {band}, {at_probe / 1e9:.4f} GHz at {probe:.4f} V, "
              f"vctrl {vctrl:.4f} V for {target_hz / 1e9:.1f} GHz", flush=True)
        points.append((divide, target_hz, band, vctrl))
    return points


# Bench

def main():
    parser = argparse.ArgumentParser(description="Duty cycle at clk_out over fixed mismatch seeds.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    args = parser.parse_args()
    setup = Setup(args.corner)
    if args.corner:
        setup.folder = setup.folder.parent.parent / "duty" / setup.name
        setup.folder.mkdir(parents=True, exist_ok=True)
    sigma_fin = vtsigma_fin(setup)
    print(f"duty bench at {setup.name}, vdd {setup.vdd} V; delvtrand on every device of "
          f"{' and '.join(MISMATCH_BLOCKS)}, sigma {sigma_fin * 1e3:.1f} mV / sqrt(nfin)", flush=True)
    print(f"sigma_mv_per_fin = {sigma_fin * 1e3:.2f}")
    _, draws = with_mismatch(setup.cells, SEEDS[0], sigma_fin)
    print(f"{len(draws)} devices drawn per seed", flush=True)

    # Find band and control voltage without mismatch
    points = operating_points(setup)
    print(f"operating points found, {spice.child_cpu_minutes():.2f} CPU minutes so far", flush=True)

    def one(job):
        seed, nominal = job
        tag = "nominal" if seed is None else f"seed{seed:02d}"
        try:
            found = duty_run(setup, points, seed, sigma_fin, setup.folder / tag, nominal)
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            found = [{"seed": seed, "ghz": point[1] / 1e9, "error": str(error)} for point in points]
        label = "nominal" if seed is None else f"seed {seed}"
        for result in found:
            if "error" in result:
                print(f"{label} at {result['ghz']:.1f} GHz failed: {result['error']}", flush=True)
            else:
                print(f"{label} at {result['ghz']:.1f} GHz: duty {result['duty']:.2f} %, "
                      f"{result['freq'] / 1e9:.4f} GHz", flush=True)
        return found

    # Run both points without mismatch, then every seed from there
    results = one((None, None))
    start = results[0].get("voltages")
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        if start:
            for found in pool.map(one, [(seed, start) for seed in SEEDS]):
                results += found

    failed = [result for result in results if "error" in result]
    if failed or len(results) != len(points) * (1 + len(SEEDS)):
        print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
        raise DutyError(f"{len(failed)} runs failed, {len(results)} of {len(points) * (1 + len(SEEDS))} ran")
    seeded = [result for result in results if result["seed"] is not None]
    least, greatest = extremes(seeded)
    print(f"duty_min_pct = {least['duty']:.3f}")
    print(f"duty_min_seed = {least['seed']}")
    print(f"duty_min_ghz = {least['ghz']:.1f}")
    print(f"duty_max_pct = {greatest['duty']:.3f}")
    print(f"duty_max_seed = {greatest['seed']}")
    print(f"duty_max_ghz = {greatest['ghz']:.1f}")
    for result in results:
        if result["seed"] is None:
            print(f"duty_nominal_{result['ghz']:.1f}ghz_pct = {result['duty']:.3f}".replace(".", "p", 1))
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
