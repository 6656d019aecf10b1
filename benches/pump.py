#!/usr/bin/env python3
"""Pump bench"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, spice, tuning  # noqa: E402
from nikel.loop import (REF_HZ, ROOT, RUN_SHUNT, Setup, bits, initial_state,  # noqa: E402
                        settle_source, start_lines)
from nikel import trim as trim_table  # noqa: E402

DIVIDE = 8
SOURCE_OHMS = 200
EDGE_PS = 25.0
FIRST_EDGE_NS = 1.0
RELEASE_NS = 0.5
STEP_PS = 2.5
RETRY_STEP_PS = 2.0
RUN_CYCLES = 10
SETTLE_CYCLES = 4
RIPPLE_CYCLES = 4
HARMONICS = 4
OFFSET_START_PS = (0.0, 10.0)
OFFSET_STEPS = 6
OFFSET_TOLERANCE_PS = 0.25
TIMEOUT_S = 900
JOBS = int(os.environ.get("NIKEL_JOBS", "2"))


# Ripple measures

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise measure.MeasureError(f"time has shape {time.shape}, value has shape {value.shape}")
    if time.size < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise measure.MeasureError("the record is too short or holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time is not increasing")
    return time, value


def cycle_window(time, value, start, period, cycles):
    """Samples of value over whole cycles from start, with both ends interpolated onto the grid."""
    time, value = _record(time, value)
    if int(cycles) != cycles or cycles < 2:
        raise measure.MeasureError(f"the window needs at least 2 whole cycles, not {cycles}")
    if period <= 0:
        raise measure.MeasureError(f"period must be positive, not {period}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window ({start:.6g}, {stop:.6g}) s lies outside the record "
                                   f"({time[0]:.6g}, {time[-1]:.6g}) s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    if np.count_nonzero(np.diff(grid) > 0) < 8 * cycles:
        raise measure.MeasureError(f"{grid.size} samples are too few for {cycles} cycles")
    return grid, samples


def cycle_means(grid, samples, period):
    """Mean of each whole cycle of a window that starts at grid[0]."""
    cycles = int(round((grid[-1] - grid[0]) / period))
    means = []
    for index in range(cycles):
        start, stop = grid[0] + index * period, grid[0] + (index + 1) * period
        inside = (grid > start) & (grid < stop)
        span = np.concatenate(([start], grid[inside], [stop]))
        values = np.concatenate(([np.interp(start, grid, samples)], samples[inside],
                                 [np.interp(stop, grid, samples)]))
        means.append(np.trapezoid(values, span) / period)
    return np.array(means)


def drift_per_cycle(grid, samples, period):
    """Slope of the cycle means, in value per cycle; exact for a periodic wave on a straight line."""
    means = cycle_means(grid, samples, period)
    return float(np.polyfit(np.arange(means.size), means, 1)[0])


def detrended(grid, samples, period):
    """Window with its linear drift taken out."""
    slope = drift_per_cycle(grid, samples, period) / period
    return samples - slope * (grid - grid[0])


def harmonic_amplitudes(grid, samples, period, count=HARMONICS):
    """Peak amplitude of the wave at 1/period to count/period over the whole-cycle window."""
    span = grid[-1] - grid[0]
    amplitudes = []
    for k in range(1, count + 1):
        phasor = np.trapezoid(samples * np.exp(-2j * math.pi * k * grid / period), grid)
        amplitudes.append(2 * abs(phasor) / span)
    return amplitudes


def ripple_amplitudes(time, value, start, period, cycles, count=HARMONICS):
    """Peak ripple at each harmonic of the reference, drift removed, over whole cycles from start."""
    grid, samples = cycle_window(time, value, start, period, cycles)
    return harmonic_amplitudes(grid, detrended(grid, samples, period), period, count)


def sideband_dbc(gain, amplitude, harmonic, ref_hz=REF_HZ):
    """Narrow-band FM sideband of a ripple of peak amplitude (V) at harmonic x ref_hz on a gain (Hz/V)."""
    if gain <= 0 or amplitude <= 0 or harmonic < 1 or ref_hz <= 0:
        raise measure.MeasureError(f"gain {gain}, amplitude {amplitude}, harmonic {harmonic} and "
                                   f"reference {ref_hz} must be positive")
    return 20 * math.log10(gain * amplitude / (2 * harmonic * ref_hz))


def worst_sideband(sidebands):
    """(harmonic, dBc) of the largest sideband in {harmonic: dBc}."""
    if not sidebands:
        raise measure.MeasureError("no sidebands")
    harmonic = max(sidebands, key=lambda k: sidebands[k])
    return harmonic, sidebands[harmonic]


# Circuit

def pump_circuit(vdd, trim, offset_ps):
    period_ns = 1e9 / REF_HZ
    edge_ns = EDGE_PS * 1e-3
    width_ns = period_ns / 2 - edge_ns
    fb_ns = FIRST_EDGE_NS + offset_ps * 1e-3
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        # settle low, as in lock
        settle_source(vdd, 0),
        f"vreg_en reg_en 0 {vdd}",
        "vpreset preset 0 0",
        # Hold the PFD cleared until just before the first edge, because its latches have no unique
        # operating point.
        f"vpfd_reset pfd_reset 0 pwl(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + edge_ns}n 0)",
    ]
    for index, level in zip(range(5, -1, -1), bits(trim, 6)):
        lines.append(f"vtrim{index} trim{index} 0 {level * vdd}")
    lines += [
        # ref and fb with 25 ps edges through 200 ohm
        f"vref_source ref_source 0 pulse(0 {vdd} {FIRST_EDGE_NS}n {edge_ns}n {edge_ns}n {width_ns}n {period_ns}n)",
        f"rref_source ref_source ref {SOURCE_OHMS}",
        f"vfb_source fb_source 0 pulse(0 {vdd} {fb_ns:.6f}n {edge_ns}n {edge_ns}n {width_ns}n {period_ns}n)",
        f"rfb_source fb_source fb {SOURCE_OHMS}",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xpfd ref fb pfd_reset up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd 0 charge_pump",
        "xfilter vctrl vdd 0 loop_filter",
        "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter",
        # The regulator is the limiter's load. Its ring is left out, which lightens the pass device but
        # leaves the input pair that vref drives.
        "xregulator vref reg_en ibias_amp vreg vdd 0 regulator",
    ]
    # Load block-to-block nets as the top does
    for net in ("ref", "fb", "ibias_amp", "ibias_pump", "vmid", "up", "upb", "dn", "dnb", "vctrl", "vref",
                "vreg"):
        lines.append(f"cw_{net} {net} 0 {{cwire}}")
    return lines


def pump_deck(setup, circuit, voltages, vctrl, step_ps=STEP_PS):
    stop_ns = FIRST_EDGE_NS + RUN_CYCLES * 1e9 / REF_HZ
    lines = [
        *circuit,
        *start_lines(circuit, voltages, {"xfilter.nzero": vctrl, "vctrl": vctrl}),
        RUN_SHUNT,
        ".control",
        f"tran 1p {stop_ns:.4f}n 0 {step_ps}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pump.txt v(ref) v(fb) v(vctrl) v(xfilter.nzero)",
        "quit",
        ".endc",
    ]
    return setup.deck("pump in lock", "\n".join(lines))


def pump_run(setup, trim, vctrl, offset_ps, folder):
    """One short run at a source offset: C1 drift per cycle, the record and the offset at the PFD."""
    circuit = pump_circuit(setup.vdd, trim, offset_ps)
    voltages = initial_state(setup, circuit, vctrl, folder / "op")

    # Repeat a run stopped by timestep too small once on another step, as the ring sweep does
    spice.run_with_retry(pump_deck(setup, circuit, voltages, vctrl),
                         lambda: pump_deck(setup, circuit, voltages, vctrl, RETRY_STEP_PS), folder,
                         timeout=TIMEOUT_S, note=f"repeating at {RETRY_STEP_PS} ps")
    data = measure.read_wrdata(folder / "pump.txt", ["ref", "fb", "vctrl", "nzero"])
    period = 1 / REF_HZ
    start = FIRST_EDGE_NS * 1e-9 + SETTLE_CYCLES * period - period / 2
    cycles = RUN_CYCLES - SETTLE_CYCLES
    grid, samples = cycle_window(data["time"], data["nzero"], start, period, cycles)
    drift = drift_per_cycle(grid, samples, period)

    # Measure the offset at the PFD pins
    level = setup.vdd / 2
    ref_edges = measure.crossings(data["time"], data["ref"], level, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], level, "rise")
    offsets = measure.edge_offsets(ref_edges, fb_edges, (start, start + cycles * period))
    pins_ps = float(np.mean(offsets)) * 1e12
    print(f"source offset {offset_ps:8.3f} ps, {pins_ps:8.3f} ps at the PFD: C1 drifts "
          f"{drift * 1e6:9.3f} uV a cycle", flush=True)
    return {"offset_ps": offset_ps, "pins_ps": pins_ps, "drift": drift, "data": data}


def find_lock(setup, trim, vctrl):
    """Offset of zero net pump charge per cycle, by secant steps inside the bracket found so far.

    The drift moves by a few tenths of a microvolt a cycle (about 0.2 ps) with the time grid, so a
    secant through two close runs can point the wrong way. The secant is therefore kept inside the
    bracket, and the tolerance is taken on the slope of the two starting runs, 10 ps apart.
    """
    folder = setup.folder / "lock"
    with concurrent.futures.ThreadPoolExecutor(min(2, JOBS)) as pool:
        runs = list(pool.map(lambda pair: pump_run(setup, trim, vctrl, pair[1], folder / f"run{pair[0]}"),
                             enumerate(OFFSET_START_PS)))
    slope = (runs[1]["drift"] - runs[0]["drift"]) / (runs[1]["offset_ps"] - runs[0]["offset_ps"])
    if slope <= 0:
        raise RuntimeError(f"the C1 drift falls as fb lags ({slope * 1e6:.3f} uV a cycle per ps)")
    for number in range(len(runs), len(runs) + OFFSET_STEPS):
        best = min(runs, key=lambda run: abs(run["drift"]))
        if abs(best["drift"]) < OFFSET_TOLERANCE_PS * slope:
            return best
        low = [run for run in runs if run["drift"] < 0]
        high = [run for run in runs if run["drift"] > 0]
        if low and high:
            first = max(low, key=lambda run: run["drift"])
            second = min(high, key=lambda run: run["drift"])
            estimate = first["offset_ps"] - first["drift"] * (second["offset_ps"] - first["offset_ps"]) / (
                second["drift"] - first["drift"])
        else:
            estimate = best["offset_ps"] - best["drift"] / slope
        runs.append(pump_run(setup, trim, vctrl, estimate, folder / f"run{number}"))
    best = min(runs, key=lambda run: abs(run["drift"]))
    if abs(best["drift"]) < OFFSET_TOLERANCE_PS * slope:
        return best
    raise RuntimeError(f"no offset within {OFFSET_TOLERANCE_PS} ps of zero net charge after "
                       f"{OFFSET_STEPS} steps")


# Bench

def main():
    parser = argparse.ArgumentParser(description="Reference spur from the PFD and pump in lock at N = 8.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    parser.add_argument("--start", nargs=3, type=float, metavar=("BAND", "VCTRL", "GAIN"),
                        help="skip the ring runs and start from a known band, vctrl and gain (Hz/V)")
    args = parser.parse_args()
    setup = Setup(args.corner)
    if args.corner:
        setup.folder = ROOT / "build" / "pump" / setup.name
        setup.folder.mkdir(parents=True, exist_ok=True)
    print(f"pump bench at {setup.name}", flush=True)

    # Find band, control voltage and gain
    if args.start:
        band, vctrl, gain = int(args.start[0]), args.start[1], args.start[2]
    else:
        band, vctrl, gain = tuning.locate_target(setup, DIVIDE, setup.folder)
    trim = trim_table.read_table()[(DIVIDE, band)]
    print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.3f} GHz/V, trim {trim}", flush=True)

    # Find the offset of zero net charge
    locked = find_lock(setup, trim, vctrl)
    print(f"in lock with fb {locked['pins_ps']:.3f} ps after ref at the PFD (fb lags when positive)",
          flush=True)

    # Take the ripple over the last whole cycles
    data, period = locked["data"], 1 / REF_HZ
    start = FIRST_EDGE_NS * 1e-9 + (RUN_CYCLES - RIPPLE_CYCLES) * period - period / 2
    amplitudes = ripple_amplitudes(data["time"], data["vctrl"], start, period, RIPPLE_CYCLES)
    sidebands = {k: sideband_dbc(gain, amplitude, k) for k, amplitude in enumerate(amplitudes, 1)}
    harmonic, worst = worst_sideband(sidebands)
    for k, amplitude in enumerate(amplitudes, 1):
        print(f"harmonic {k}: {amplitude * 1e6:.2f} uV peak, sideband {sidebands[k]:.2f} dBc", flush=True)
    print(f"the worst sideband is at {harmonic} x {REF_HZ / 1e6:.0f} MHz", flush=True)
    print("the gain is the ring's low-frequency Kvco, so the figure overstates the sideband: the limiter "
          "and the regulator attenuate the ripple at 400 MHz", flush=True)

    for k, amplitude in enumerate(amplitudes, 1):
        print(f"ripple_mv_h{k} = {amplitude * 1e3:.5f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"static_offset_ps = {locked['pins_ps']:.3f}")
    print(f"reference_spur_dbc = {worst:.2f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, trim_table.TrimError, subprocess.TimeoutExpired,
            KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
