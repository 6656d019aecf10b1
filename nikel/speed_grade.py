"""Speed-grade relock from N = 7 to N = 8"""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nikel import measure, model, params, spice
from nikel.loop import (DIVIDE, REF_HZ, TARGET_HZ, Setup, initial_state, loop_circuit, loop_deck,
                        run_timed, start_state)

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "speed_grade"

FROM_RATIO = 7
TO_RATIO = 8
WINDOW_CYCLES = 32
GOOD_WINDOWS = 4
WINDOW_SPREAD = 1
LOSS_DRIFT = 2
LOOP_CYCLES = 20
PERIOD_SPREAD = 0.05

# The detector's difference at a rising edge of ref holds the fb count sampled at the falling edge
# 3.5 periods earlier (two flops on the falling edge, the count register and the difference register).
SAMPLE_LAG_CYCLES = 3.5

# The transistor run holds preset and pfd_reset for 20 ns after the kicked start, as the loop bench does,
# so that the regulator has recovered before the release.
LEAD_NS = 20.0

# Release the PFD 50 ps after the reference edge that the logic releases on, not the model's 2 ps, so
# that the edge cannot clock a transistor PFD that is still leaving reset.
RELEASE_AFTER_REF_S = 50e-12

MARGIN_NS = 200.0
PRERUN_NS = 10.0
REF_HALF_EDGE_NS = 0.0125
CYCLES_PER_POINT = 8


class SpeedGradeError(RuntimeError):
    pass


# Edge lists

def _edges(values, label):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise SpeedGradeError(f"no {label} edges")
    if not np.all(np.isfinite(edges)):
        raise SpeedGradeError(f"{label} edges hold a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise SpeedGradeError(f"{label} edges do not increase")
    return edges


def write_edges(path, release_s, ref_edges, fb_edges):
    lines = ["signal time_s", f"release {release_s:.6e}"]
    lines += [f"ref {value:.6e}" for value in ref_edges]
    lines += [f"fb {value:.6e}" for value in fb_edges]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    """Release time and the ref and fb rising edges of an edge file."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SpeedGradeError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["signal", "time_s"]:
        raise SpeedGradeError(f"{path} does not begin with the header 'signal time_s'")
    values = {"release": [], "ref": [], "fb": []}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 2 or fields[0] not in values:
            raise SpeedGradeError(f"{path}: line {number} is not a signal and a time: {' '.join(fields)!r}")
        try:
            values[fields[0]].append(float(fields[1]))
        except ValueError:
            raise SpeedGradeError(f"{path}: line {number}: cannot read the time {fields[1]!r}") from None
    if len(values["release"]) != 1:
        raise SpeedGradeError(f"{path} gives {len(values['release'])} release times, not one")
    release = values["release"][0]
    if not np.isfinite(release):
        raise SpeedGradeError(f"{path}: the release time is not finite")
    return release, _edges(values["ref"], "ref"), _edges(values["fb"], "fb")


# Lock rule of the logic

def lock_rule(ref_edges, fb_edges, release_s):
    """Windows, lock and loss by the lock detector's rule, from the edges after the release.

    The release edge is the last reference edge at or before release_s. Returns the good flag of every
    window up to lock, the lock time (None if four good windows never came) and the first loss after it.
    """
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")

    # Check that the reference is periodic
    periods = np.diff(ref)
    if periods.size == 0:
        raise SpeedGradeError("a reference period needs two ref edges")
    period = float(np.median(periods))
    if np.any(np.abs(periods / period - 1) > PERIOD_SPREAD):
        first = ref[1:][np.argmax(np.abs(periods / period - 1) > PERIOD_SPREAD)]
        raise SpeedGradeError(f"the reference period breaks at {first:.6g} s, so an edge is missing or extra")

    # Take the difference at every reference edge from the release on
    start = np.flatnonzero(ref <= release_s)
    if start.size == 0:
        raise SpeedGradeError(f"no reference edge at or before the release at {release_s:.6g} s")
    after = ref[start[-1]:]
    if after.size <= WINDOW_CYCLES:
        raise SpeedGradeError(f"the record holds {after.size - 1} reference cycles after the release, "
                              f"less than one window of {WINDOW_CYCLES}")
    counted = np.searchsorted(fb, after - SAMPLE_LAG_CYCLES * period, side="left")
    difference = np.arange(after.size) - counted

    # Count good windows from the anchor
    anchor, low, high, good = difference[0], 0, 0, 0
    windows, lock_index = [], None
    for end in range(WINDOW_CYCLES, after.size, WINDOW_CYCLES):
        offset = difference[end] - anchor
        next_low, next_high = min(low, offset), max(high, offset)
        if next_high - next_low <= WINDOW_SPREAD:
            low, high, good = next_low, next_high, good + 1
            windows.append(True)
            if good == GOOD_WINDOWS:
                lock_index = end
                break
        else:
            anchor, low, high, good = difference[end], 0, 0, 0
            windows.append(False)

    # Look for a loss after lock
    lock_s = lost_s = None
    if lock_index is not None:
        lock_s = float(after[lock_index])
        drift = difference[lock_index + 1:] - difference[lock_index]
        lost = np.flatnonzero(np.abs(drift) >= LOSS_DRIFT)
        if lost.size:
            lost_s = float(after[lock_index + 1 + lost[0]])
    return {"release_edge_s": float(after[0]), "period_s": period, "windows": windows, "lock_s": lock_s,
            "lost_s": lost_s, "end_s": float(after[-1])}


# Release after the write

def release_moment(events, from_ratio=FROM_RATIO, to_ratio=TO_RATIO):
    """Write, release and lock of the first write from one ratio to another in a model event record."""
    writes = model.edges(events, "strobe_d")
    for write in writes:
        before = model.code_at(events, "div", 2, write) + 5
        ratio = model.code_at(events, "ratio", 2, write) + 5
        if before == from_ratio and ratio == to_ratio:
            break
    else:
        raise SpeedGradeError(f"the record holds no write from N = {from_ratio} to N = {to_ratio}")

    # Find the release that follows
    later = writes[writes > write]
    following = later[0] if later.size else np.inf
    preset_falls = model.edges(events, "preset_d", "fall")
    reset_falls = model.edges(events, "pfd_reset_d", "fall")
    reset_rises = model.edges(events, "pfd_reset_d", "rise")
    if not np.any((reset_rises > write) & (reset_rises < following)):
        raise SpeedGradeError(f"pfd_reset never rose after the write at {write:.6g} s")
    releases = reset_falls[(reset_falls > write) & (reset_falls < following)]
    if releases.size == 0:
        raise SpeedGradeError(f"the loop was never released after the write at {write:.6g} s")
    release = releases[0]
    preset = preset_falls[(preset_falls > write) & (preset_falls < following)]
    if preset.size == 0 or abs(preset[0] - release) > 0.5 / REF_HZ:
        raise SpeedGradeError(f"preset did not fall with pfd_reset at {release:.6g} s")

    # Read the state and the lock that follows
    divide = model.code_at(events, "div", 2, release) + 5
    if divide != to_ratio:
        raise SpeedGradeError(f"div is set for N = {divide} at the release, not N = {to_ratio}")
    if model.level_at(events, "lock_d", release) != 0:
        raise SpeedGradeError(f"lock is still high at the release at {release:.6g} s")
    locks = model.edges(events, "lock_d")
    locks = locks[(locks > release) & (locks < following)]
    if locks.size == 0:
        raise SpeedGradeError(f"the model never locked after the release at {release:.6g} s")
    return {"write_s": float(write), "release_s": float(release), "lock_s": float(locks[0]),
            "next_write_s": float(following),
            "band": model.code_at(events, "band", 3, release),
            "trim": model.code_at(events, "trim", 6, release), "from": from_ratio, "to": to_ratio}


def first_edges(ref_edges, fb_edges, release_s):
    """Release edge, first reference edge and first fb edge after the release."""
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")
    before = ref[ref <= release_s]
    first_ref = ref[ref > release_s]
    first_fb = fb[fb > release_s]
    if before.size == 0 or first_ref.size == 0 or first_fb.size == 0:
        raise SpeedGradeError(f"the record lacks a ref or fb edge around the release at {release_s:.6g} s")
    return float(before[-1]), float(first_ref[0]), float(first_fb[0])


# Model run

def model_relock(setup, values, folder):
    """The chained relock run of the model, with C1 recorded, and its state at the 7 to 8 release."""
    model.check_build(chain=True)
    stop = model.COLD_STOP_S + len(model.RELOCK_SEQUENCE) * model.RELOCK_WAIT_S
    deck = model.build(values, setup, stop_s=stop, divide=8, chain=True, record=True)
    recorded = "wrdata analog.txt v(ref) v(fb) v(vctrl)"
    if deck.count(recorded) != 1:
        raise SpeedGradeError("the model deck's record line has changed")
    deck = deck.replace(recorded, recorded + " v(xfilter.nzero)")
    _, cpu = model.simulate(deck, folder)
    names = ["rst_n_d", "strobe_d", "ratio1_d", "ratio0_d", *(name + "_d" for name in model.LOGIC_OUTPUTS)]
    events = model.read_events(Path(folder) / "events.txt", names)
    analog = measure.read_wrdata(Path(folder) / "analog.txt", ["ref", "fb", "vctrl", "nzero"])
    print(f"model relock run took {cpu:.1f} s CPU", flush=True)

    # Read the release and the edges around it
    moment = release_moment(events)
    level = setup.vdd / 2
    ref_edges = measure.crossings(analog["time"], analog["ref"], level, "rise")
    fb_edges = measure.crossings(analog["time"], analog["fb"], level, "rise")
    release_edge, first_ref, first_fb = first_edges(ref_edges, fb_edges, moment["release_s"])
    lead = moment["release_s"] - LEAD_NS * 1e-9

    def at(name, when):
        return float(np.interp(when, analog["time"], analog[name]))

    state = {**moment, "release_edge_s": release_edge, "first_ref_s": first_ref, "first_fb_s": first_fb,
             "phase_s": first_fb - first_ref, "fb_after_edge_s": first_fb - release_edge,
             "c1_v": at("nzero", moment["release_s"]),
             "c2_v": at("vctrl", moment["release_s"]), "c1_lead_v": at("nzero", lead),
             "c2_lead_v": at("vctrl", lead), "cpu_s": cpu}

    # Check the lock rule against the logic's own lock
    shown = (moment["write_s"], min(moment["lock_s"] + 100e-9, moment["next_write_s"]))
    window = (analog["time"] >= shown[0]) & (analog["time"] <= shown[1])
    rule = lock_rule(ref_edges, fb_edges, moment["release_s"])
    if rule["lock_s"] is None or abs(rule["lock_s"] - moment["lock_s"]) > 0.1 / REF_HZ:
        raise SpeedGradeError(f"the lock rule gives lock at {rule['lock_s']} s where the model's logic "
                              f"locked at {moment['lock_s']:.6g} s")
    print(f"lock rule on the model's edges: lock {(rule['lock_s'] - moment['lock_s']) * 1e12:.1f} ps from the "
          "logic's own", flush=True)
    state["trace"] = {"time": analog["time"][window], "vctrl": analog["vctrl"][window],
                      "fb_edges": fb_edges[(fb_edges >= shown[0]) & (fb_edges <= shown[1])]}
    return state


# Transistor run

def preset_circuit(vdd, band, trim, ref_delay_ns, release_ns):
    """The loop bench's circuit with preset held high until the PFD's release."""
    circuit = loop_circuit(vdd, band, trim, ref_delay_ns, release_ns)
    held = [index for index, line in enumerate(circuit) if line.split()[:2] == ["vpreset", "preset"]]
    if len(held) != 1:
        raise SpeedGradeError("the loop circuit has no single preset source")
    circuit[held[0]] = (f"vpreset preset 0 pwl(0 {vdd} {release_ns}n {vdd} {release_ns + 0.02}n 0)")
    return circuit


def recorded_deck(setup, circuit, voltages, start, stop_ns):
    deck = loop_deck(setup, circuit, voltages, start, stop_ns, True, timed=True)
    recorded = "v(xdut.vctrl) i(vdd)"
    if deck.count(recorded) != 1:
        raise SpeedGradeError("the loop deck's record line has changed")
    return deck.replace(recorded, recorded + " v(xdut.xfilter.nzero)")


NAMES = ["ref", "fb", "clk_out", "vctrl", "ivdd", "nzero"]


def transistor_relock(setup, state, stop_after_release_ns, folder):
    """Loop on transistors from the model's state, released with the model's reference phase."""
    folder = Path(folder)
    vdd, band, trim = setup.vdd, state["band"], state["trim"]
    period_ns = 1e9 / REF_HZ
    if state["to"] != DIVIDE:
        raise SpeedGradeError(f"the loop circuit divides by {DIVIDE}, not {state['to']}")

    # Find the operating point with preset held
    held = preset_circuit(vdd, band, trim, 1.0, 1e4)
    voltages = initial_state(setup, held, state["c2_lead_v"], folder / "op")
    start = start_state(state["c1_lead_v"])
    start.update({"xdut.xfilter.nzero": state["c1_lead_v"], "xdut.vctrl": state["c2_lead_v"]})

    # Find the fb edges with the loop held
    spice.run(recorded_deck(setup, held, voltages, start, LEAD_NS + PRERUN_NS), folder / "prerun", timeout=1800)
    data = measure.read_wrdata(folder / "prerun" / "loop.txt", NAMES)
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise") * 1e9
    phase_ns = state["phase_s"] * 1e9
    usable = fb_edges[fb_edges - phase_ns - period_ns >= LEAD_NS]
    if usable.size == 0:
        raise SpeedGradeError(f"no fb edge late enough in the prerun; see {folder / 'prerun'}")
    first_fb = usable[0]

    # Place the reference so that its first edge after the release leads fb as in the model
    first_ref = first_fb - phase_ns
    release_edge = first_ref - period_ns
    release_ns = release_edge + min(RELEASE_AFTER_REF_S * 1e9, (first_fb - release_edge) / 2)
    earlier = fb_edges[fb_edges < first_fb]
    if earlier.size and earlier[-1] > release_ns:
        raise SpeedGradeError(f"an fb edge at {earlier[-1]:.3f} ns falls between the release and the edge "
                              f"at {first_fb:.3f} ns")
    ref_delay_ns = first_ref - REF_HALF_EDGE_NS
    ref_delay_ns -= np.floor((ref_delay_ns - 1.0) / period_ns) * period_ns
    stop_ns = release_ns + stop_after_release_ns
    print(f"first fb edge after the release at {first_fb:.3f} ns; reference from {ref_delay_ns:.4f} ns, "
          f"release at {release_ns:.3f} ns, run to {stop_ns:.1f} ns", flush=True)

    # Run the loop from the release
    circuit = preset_circuit(vdd, band, trim, round(ref_delay_ns, 5), round(release_ns, 5))
    cpu_before = spice.child_cpu_minutes()
    run_timed(folder / "loop", recorded_deck(setup, circuit, voltages, start, stop_ns))
    cpu = spice.child_cpu_minutes() - cpu_before
    data = measure.read_wrdata(folder / "loop" / "loop.txt", NAMES)
    if data["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise SpeedGradeError(f"the loop run stopped at {data['time'][-1] * 1e9:.2f} ns; see {folder / 'loop'}")
    return {"data": data, "release_s": round(release_ns, 5) * 1e-9, "cpu_min": cpu}


def analyse(data, release_s, vdd, folder):
    """Lock by the logic's rule and by the loop bench's rule, from the run's edges."""
    level = vdd / 2
    ref_edges = measure.crossings(data["time"], data["ref"], level, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], level, "rise")
    out_edges = measure.crossings(data["time"], data["clk_out"], level, "rise")

    # Judge lock from the edge file, as a later reader would
    path = Path(folder) / "edges.txt"
    write_edges(path, release_s, ref_edges, fb_edges)
    release, ref_edges, fb_edges = read_edges(path)
    rule = lock_rule(ref_edges, fb_edges, release)
    release_edge, first_ref, first_fb = first_edges(ref_edges, fb_edges, release)
    loop = measure.lock_figures(ref_edges, fb_edges, out_edges, data["time"][-1], 1 / REF_HZ, 1 / TARGET_HZ,
                                LOOP_CYCLES)
    at_release = {name: float(np.interp(release, data["time"], data[name])) for name in ("vctrl", "nzero")}
    return {"rule": rule, "loop": loop, "phase_s": first_fb - first_ref, "release_edge_s": release_edge,
            "fb_after_edge_s": first_fb - release_edge,
            "out_edges": out_edges, **at_release}


# Plot

def frequency_points(edges, cycles):
    count = (len(edges) - 1) // cycles
    if count < 1:
        raise SpeedGradeError(f"a frequency point needs {cycles + 1} edges, got {len(edges)}")
    starts = edges[: count * cycles: cycles]
    stops = edges[cycles: count * cycles + 1: cycles]
    return (starts + stops) / 2, cycles / (stops - starts)


def plot(path, state, run, result, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Put both runs on the time since the write
    model_offset = state["write_s"]
    schematic_offset = result["release_edge_s"] - (state["release_edge_s"] - state["write_s"])
    data = run["data"]
    shown = data["time"] >= run["release_s"]
    out_time, out_freq = frequency_points(result["out_edges"][result["out_edges"] >= run["release_s"]],
                                          CYCLES_PER_POINT)
    fb_time, fb_freq = frequency_points(state["trace"]["fb_edges"], 1)

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5),
                                                  gridspec_kw={"height_ratios": [3, 3, 1]})
    upper.plot((state["trace"]["time"] - model_offset) * 1e6, state["trace"]["vctrl"], color="tab:orange",
               linestyle="--", linewidth=0.9, zorder=3, label="model")
    upper.plot((data["time"][shown] - schematic_offset) * 1e6, data["vctrl"][shown], linewidth=0.8,
               label="schematic")
    upper.set_ylabel("vctrl (V)")
    upper.legend(loc="best", fontsize=8)
    middle.plot((fb_time - model_offset) * 1e6, fb_freq * TO_RATIO / 1e9, color="tab:orange",
                linestyle="--", linewidth=0.9, zorder=3, label=f"model, fb x {TO_RATIO}")
    middle.plot((out_time - schematic_offset) * 1e6, out_freq / 1e9, linewidth=0.8,
                label=f"schematic, clk_out, {CYCLES_PER_POINT}-cycle mean")
    middle.axhline(TARGET_HZ / 1e9, color="black", linestyle=":", linewidth=0.8)
    middle.set_ylabel("output (GHz)")
    middle.legend(loc="best", fontsize=8)

    # Draw lock as the logic's rule gives it
    rule = result["rule"]
    end = (data["time"][-1] - schematic_offset) * 1e6
    start = (run["release_s"] - schematic_offset) * 1e6
    times, levels = [start], [0]
    if rule["lock_s"] is not None:
        times += [(rule["lock_s"] - schematic_offset) * 1e6]
        levels += [1]
        if rule["lost_s"] is not None:
            times += [(rule["lost_s"] - schematic_offset) * 1e6]
            levels += [0]
    times.append(end)
    levels.append(levels[-1])
    lower.step(times, levels, where="post", linewidth=1.0, label="schematic")
    model_end = (state["trace"]["time"][-1] - model_offset) * 1e6
    lower.step([0, (state["lock_s"] - model_offset) * 1e6, model_end], [0, 1, 1], where="post",
               color="tab:orange", linestyle="--", linewidth=0.9, zorder=3, label="model")
    lower.set_yticks([0, 1])
    lower.set_ylabel("lock")
    lower.set_xlabel("time since the write of N = 8 (us)")
    lower.legend(loc="center right", fontsize=8)
    for axis in (upper, middle, lower):
        axis.grid(True, alpha=0.3)
        axis.axvline((state["release_edge_s"] - state["write_s"]) * 1e6, color="black", linewidth=0.5)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Command

def main():
    parser = argparse.ArgumentParser(description="Relock from N = 7 to N = 8 on transistors from the model's "
                                                 "state at the release.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--params", help="reuse model parameters saved by an earlier run")
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args()
    started = time.time()
    setup = Setup(args.corner)
    setup.folder = Path(args.folder)
    setup.folder.mkdir(parents=True, exist_ok=True)
    print(f"speed grade at {setup.name}: relock from N = {FROM_RATIO} to N = {TO_RATIO}", flush=True)

    # Measure the model parameters as the model bench does, two ngspice runs at a time, or load them
    if args.params:
        values = json.loads(Path(args.params).read_text())
        if values.get("corner") != setup.name:
            raise SpeedGradeError(f"{args.params} holds parameters of {values.get('corner')}, not {setup.name}")
        print(f"model parameters from {args.params}", flush=True)
    else:
        values = params.measure(setup, setup.folder / "params", ring_runs=1)
        (setup.folder / "params.json").write_text(json.dumps(values, indent=1) + "\n")

    # Take the state at the release from the model
    state = model_relock(setup, values, setup.folder / "model")
    release_after_write = state["release_edge_s"] - state["write_s"]
    lock_after_release = state["lock_s"] - state["release_edge_s"]
    print(f"model: write at {state['write_s'] * 1e6:.4f} us, release {release_after_write * 1e9:.1f} ns later, "
          f"lock {lock_after_release * 1e9:.1f} ns after the release", flush=True)
    print(f"model at the release: band {state['band']}, trim {state['trim']}, C1 {state['c1_v']:.4f} V, "
          f"C2 {state['c2_v']:.4f} V, first fb edge {state['fb_after_edge_s'] * 1e12:.1f} ps after the release "
          f"edge and {state['phase_s'] * 1e12:.1f} ps from the next reference edge", flush=True)
    print(f"model {LEAD_NS:.0f} ns before the release: C1 {state['c1_lead_v']:.4f} V, "
          f"C2 {state['c2_lead_v']:.4f} V", flush=True)

    # Run the transistor loop for the model's lock time and a margin
    stop_after_release_ns = lock_after_release * 1e9 + MARGIN_NS
    run = transistor_relock(setup, state, stop_after_release_ns, setup.folder / "schematic")
    result = analyse(run["data"], run["release_s"], setup.vdd, setup.folder / "schematic")
    rule, loop = result["rule"], result["loop"]
    print(f"schematic at the release: C1 {result['nzero']:.4f} V, C2 {result['vctrl']:.4f} V, first fb edge "
          f"{result['fb_after_edge_s'] * 1e12:.1f} ps after the release edge and "
          f"{result['phase_s'] * 1e12:.1f} ps from the next reference edge", flush=True)
    print("windows after the release: " + " ".join("good" if flag else "bad" for flag in rule["windows"]),
          flush=True)

    # Plot before judging, so that a failed run can be looked at
    title = (f"make speed-grade: relock from N = {FROM_RATIO} to N = {TO_RATIO} at {setup.name}, "
             "schematic from the release,\nmodel (dashed) from the write")
    plot(args.plot, state, run, result, title)
    print(f"wrote {args.plot}", flush=True)

    schematic_us = None
    if rule["lock_s"] is not None:
        schematic_us = (release_after_write + rule["lock_s"] - result["release_edge_s"]) * 1e6
    model_us = (state["lock_s"] - state["write_s"]) * 1e6
    print(f"band = {state['band']}")
    print(f"trim = {state['trim']}")
    print(f"c1_release_v = {state['c1_v']:.4f}")
    print(f"c2_release_v = {state['c2_v']:.4f}")
    print(f"c1_release_schematic_v = {result['nzero']:.4f}")
    print(f"c2_release_schematic_v = {result['vctrl']:.4f}")
    print(f"phase_release_ps = {state['phase_s'] * 1e12:.1f}")
    print(f"phase_release_schematic_ps = {result['phase_s'] * 1e12:.1f}")
    print(f"relock_schematic_us = {schematic_us:.4f}" if schematic_us is not None
          else "relock_schematic_us = none")
    print(f"relock_model_us = {model_us:.4f}")
    print(f"loop_period_error_pct = {loop['period_error_pct']:.4f}")
    print(f"loop_offset_drift_ps = {loop['offset_drift_ps']:.3f}")
    print(f"static_phase_error_ps = {loop['static_phase_error_ps']:.3f}")
    print(f"schematic_cpu_min = {run['cpu_min']:.2f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    print(f"run took {time.time() - started:.0f} s", flush=True)

    # Fail unless lock holds by both rules
    if rule["lock_s"] is None:
        raise SpeedGradeError(f"no lock by the logic's rule within {stop_after_release_ns:.0f} ns of the release")
    if rule["lost_s"] is not None:
        raise SpeedGradeError(f"lock was lost at {rule['lost_s'] * 1e9:.2f} ns")
    if not loop["locked"]:
        raise SpeedGradeError("the loop bench's rule does not show lock over the last "
                              f"{LOOP_CYCLES} reference cycles")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpeedGradeError, model.ModelError, params.ParamsError, measure.MeasureError, RuntimeError,
            subprocess.TimeoutExpired, OSError, ValueError, KeyError) as error:
        print(f"speed grade failed: {error}", file=sys.stderr)
        sys.exit(1)
