"""Stepped ring sweep"""

import concurrent.futures
import copy
import math
import re
from pathlib import Path

import numpy as np

from nikel import measure, spice
from nikel.loop import RUN_SHUNT, bits, initial_state, ring_circuit, start_lines

START_NS = 2.0
SETTLE_NS = 2.5
WINDOW_NS = 3.0
EDGE_NS = 0.025
STEP_PS = 5.0
RETRY_STEP_PS = 2.5
MIN_EDGES = 3
CTRL_SOURCE_OHMS = 200
TIMEOUT_S = 1800


class SweepError(RuntimeError):
    pass


# Setup variants

def with_temperature(header, temp):
    """Header with its .temp line set to temp."""
    line = f".temp {temp}"
    if re.search(r"^\.temp\b", header, re.MULTILINE | re.IGNORECASE):
        return re.sub(r"^\.temp\b.*$", line, header, flags=re.MULTILINE | re.IGNORECASE)
    return header.rstrip("\n") + f"\n{line}\n"


def header_temperature(header):
    """Temperature in C of the one .temp line of a header."""
    found = re.findall(r"^\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SweepError(f"{len(found)} .temp lines in the header, not one")
    return float(found[0])


def with_supply(setup, vdd):
    """Copy of a setup at another supply, with its .param vdd line to match."""
    changed = copy.copy(setup)
    changed.vdd = vdd
    line = f".param vdd={vdd}"
    if re.search(r"^\.param\s+vdd\s*=", setup.header, re.MULTILINE | re.IGNORECASE):
        changed.header = re.sub(r"^\.param\s+vdd\s*=.*$", line, setup.header,
                                flags=re.MULTILINE | re.IGNORECASE)
    else:
        changed.header = setup.header.rstrip("\n") + f"\n{line}\n"
    return changed


# Hold timing

def schedule(count, settle_ns=SETTLE_NS, window_ns=WINDOW_NS, start_ns=START_NS):
    """(step, measure from, end) of each hold in ns; window_ns is one length or one a point.

    The first hold is longer by start_ns, while the ring kicked out of its stalled operating point
    builds up to full swing and the divider's nodes leave the levels that the start held them at.
    """
    windows = [float(window_ns)] * count if np.isscalar(window_ns) else [float(w) for w in window_ns]
    if len(windows) != count:
        raise SweepError(f"{len(windows)} windows for {count} points")
    holds = []
    time = 0.0
    for index, window in enumerate(windows):
        settle = settle_ns + (start_ns if index == 0 else 0.0)
        holds.append((time, time + settle, time + settle + window))
        time += settle + window
    return holds


def stepped_levels(values, holds):
    """PWL pairs that hold each value from its step to the next, with EDGE_NS ramps."""
    pairs = [(0.0, values[0])]
    for value, previous, (step, _, _) in zip(values[1:], values, holds[1:]):
        pairs += [(step, previous), (step + EDGE_NS, value)]
    return " ".join(f"{time:.4f}n {level:.6g}" for time, level in pairs)


# Circuit

def dc_circuit(vdd, band, vctrl, settle_fall_ns=math.inf):
    """The ring circuit with vctrl fed through the pump's source impedance and the filter's shunt C2."""
    lines = []
    for line in ring_circuit(vdd, band, vctrl, settle_fall_ns):
        if line.split()[0] == "vctrl":
            lines += [f"vctrl ctrl_source 0 {vctrl}",
                      f"rctrl ctrl_source vctrl {CTRL_SOURCE_OHMS}",
                      "cctrl vctrl 0 {0.2p*cscale}"]
        else:
            lines.append(line)
    return lines


def stepped_circuit(vdd, points, holds, settle_fall_ns=math.inf):
    bands = [band for band, _ in points]
    lines = []
    for line in dc_circuit(vdd, *points[0], settle_fall_ns):
        name = line.split()[0]
        if name == "vctrl":
            levels = stepped_levels([vctrl for _, vctrl in points], holds)
            lines.append(f"vctrl ctrl_source 0 pwl({levels})")
        elif name in ("vband2", "vband1", "vband0"):
            position = 2 - int(name[-1])
            levels = stepped_levels([vdd * bits(band, 3)[position] for band in bands], holds)
            lines.append(f"{name} band{name[-1]} 0 pwl({levels})")
        else:
            lines.append(line)
    return lines


def metered(circuit, sensed=False):
    """Circuit lines with an ammeter between the regulator's output and the ring.

    With sensed, node ring_current carries the ammeter's current in volts, so that a sweep can record it.
    """
    lines = []
    for line in circuit:
        words = line.split()
        if words[0] == "xregulator":
            words[4] = "vreg_pass"
            lines += [" ".join(words), "vmeter_ring vreg_pass vreg 0"]
            if sensed:
                lines.append("hmeter_ring ring_current 0 vmeter_ring 1")
        else:
            lines.append(line)
    return lines


def sweep_deck(setup, points, holds, voltages, record, data_file, step_ps=STEP_PS, meter=False,
               settle_fall_ns=math.inf):
    stop_ns = holds[-1][2]
    vectors = " ".join(f"v({name})" for name in ("clk_out", *record))
    circuit = stepped_circuit(setup.vdd, points, holds, settle_fall_ns)
    body = "\n".join([
        *(metered(circuit, sensed=True) if meter else circuit),
        *start_lines(circuit, voltages, {"ring": 0}),
        RUN_SHUNT,
        ".control",
        f"tran 1p {stop_ns:.6f}n 0 {step_ps}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {vectors}",
        "quit",
        ".endc",
    ])
    return setup.deck(f"stepped ring sweep, {len(points)} points", body)


# Measures

def hold_figures(time, clk_out, level, holds, record=None, min_edges=MIN_EDGES):
    """Frequency and mean of each recorded vector in the measuring part of every hold."""
    edges = measure.crossings(time, clk_out, level, "rise")
    if time[-1] < holds[-1][2] * 1e-9 * (1 - 1e-5):
        raise SweepError(f"run stopped at {time[-1] * 1e9:.3f} ns, before the last hold ends "
                         f"at {holds[-1][2]:.3f} ns")
    figures = []
    for index, (_, start, stop) in enumerate(holds):
        start, stop = start * 1e-9, stop * 1e-9
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < min_edges:
            raise SweepError(f"hold {index} has {inside.size} rising edges between {start * 1e9:.3f} "
                             f"and {stop * 1e9:.3f} ns, fewer than {min_edges}")
        result = {"freq": 1 / measure.mean_period(inside), "edges": int(inside.size)}
        window = (time >= start) & (time <= stop)
        for name, values in (record or {}).items():
            span = time[window]
            result[name] = float(np.trapezoid(values[window], span) / (span[-1] - span[0]))
            result[f"{name}_cycles"] = cycle_mean(time, values, inside[0], inside[-1])
        figures.append(result)
    return figures


def cycle_mean(times, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the run's own steps."""
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    samples = np.interp(grid, times, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def figures_from_file(path, holds, level, record=(), min_edges=MIN_EDGES):
    data = measure.read_wrdata(path, ["clk_out", *record])
    return hold_figures(data["time"], data["clk_out"], level, holds, {name: data[name] for name in record},
                        min_edges)


# Runs

def run_points(setup, points, folder, temp=None, record=(), settle_ns=SETTLE_NS, window_ns=WINDOW_NS,
               start_ns=START_NS, meter=False, step_ps=STEP_PS, settle_fall_ns=math.inf, min_edges=MIN_EDGES):
    """One stepped transient over points in the given order; one dict of figures per point.

    With meter, the ring's supply current can be recorded as ring_current. settle_fall_ns drops the
    limiter's settle input during the run, as the sequencer does before the band search.
    """
    folder = Path(folder)
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise SweepError("no points to sweep")
    if any(not 0 <= band <= 7 for band, _ in points):
        raise SweepError(f"band outside 0 to 7 in {points}")
    if temp is not None:
        setup = copy.copy(setup)
        setup.header = with_temperature(setup.header, temp)
    holds = schedule(len(points), settle_ns, window_ns, start_ns)

    # Find the operating point at the first point
    circuit = dc_circuit(setup.vdd, *points[0], settle_fall_ns)
    voltages = initial_state(setup, metered(circuit, sensed=True) if meter else circuit, points[0][1],
                             folder / "op")

    # Step through the points
    # The floating plates of switched-out MOS capacitors can stop a run with timestep too small in the
    # fastest bands; such a run is repeated once at half the step, and any other failure stands.
    data_file = "sweep.txt"
    retry_ps = min(RETRY_STEP_PS, step_ps / 2)
    spice.run_with_retry(sweep_deck(setup, points, holds, voltages, record, data_file, step_ps, meter,
                                    settle_fall_ns),
                         lambda: sweep_deck(setup, points, holds, voltages, record, data_file, retry_ps, meter,
                                            settle_fall_ns),
                         folder, timeout=TIMEOUT_S, note=f"repeating at {retry_ps} ps")
    return figures_from_file(folder / data_file, holds, setup.vdd / 2, record, min_edges)


def measure_points(setup, points, folder, temp=None, record=(), runs=1, settle_ns=SETTLE_NS,
                   window_ns=WINDOW_NS, start_ns=START_NS, meter=False, step_ps=STEP_PS,
                   settle_fall_ns=math.inf, min_edges=MIN_EDGES):
    """Figures of every point, from runs transients side by side over the points sorted by band and vctrl."""
    order = sorted(range(len(points)), key=lambda index: (points[index][0], points[index][1]))
    if not order:
        raise SweepError("no points to sweep")
    windows = [window_ns] * len(points) if np.isscalar(window_ns) else list(window_ns)
    if len(windows) != len(points):
        raise SweepError(f"{len(windows)} windows for {len(points)} points")
    runs = max(1, min(runs, len(order)))
    chunks = [[int(index) for index in chunk] for chunk in np.array_split(order, runs)]
    folder = Path(folder)

    def one(number):
        chunk = chunks[number]
        return run_points(setup, [points[index] for index in chunk], folder / f"part{number}", temp,
                          record, settle_ns, [windows[index] for index in chunk], start_ns, meter, step_ps,
                          settle_fall_ns, min_edges)

    with concurrent.futures.ThreadPoolExecutor(runs) as pool:
        results = list(pool.map(one, range(runs)))
    figures = [None] * len(points)
    for chunk, result in zip(chunks, results):
        for index, figure in zip(chunk, result):
            figures[index] = figure
    return figures


def sweep(setup, points, folder, temp=None, runs=1, window_ns=WINDOW_NS, settle_ns=SETTLE_NS, start_ns=START_NS,
          step_ps=STEP_PS, settle_fall_ns=math.inf):
    """Ring frequency in Hz at every (band, vctrl) point."""
    figures = measure_points(setup, points, folder, temp, runs=runs, settle_ns=settle_ns, window_ns=window_ns,
                             start_ns=start_ns, step_ps=step_ps, settle_fall_ns=settle_fall_ns)
    return [figure["freq"] for figure in figures]
