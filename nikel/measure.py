"""Waveform measures for loop runs."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _raise_bad_row(path, lines, width):
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: data row {number}: {len(fields)} fields, expected {width}")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}: data row {number}: could not convert {field!r}")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays keyed 'time' and each name."""
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise MeasureError("no vector names given")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"names must be distinct and must not include 'time': {names}")
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Drop the wr_vecnames header
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasureError(f"{path} is empty")
    header = lines[first].split()
    if any(_is_number(field) for field in header):
        header = None
    else:
        first += 1
    lines = [line for line in lines[first:] if line.strip()]
    if not lines:
        raise MeasureError(f"{path} has a header but no data")

    # Parse the numbers
    width = len(lines[0].split())
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} fields, data has {width}")

    # Turn comments off, because loadtxt would otherwise cut a garbled field at '#'
    # and accept what is left of it.
    try:
        data = np.loadtxt(lines, comments=None, ndmin=2)
    except ValueError:
        _raise_bad_row(path, lines, width)
        raise MeasureError(f"{path} cannot be parsed") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} contains a value that is not finite")

    # Pick the layout
    count = len(names)
    if width == 2 * count:
        scales = data[:, 0::2]
        values = data[:, 1::2]
        if not np.all(scales == scales[:, :1]):
            raise MeasureError(f"{path}: the time columns of the pairs differ, "
                               f"so the file does not hold {count} pairs")
    elif width == count + 1:
        if width >= 4 and np.all(data[:, 2::2] == data[:, :1]):
            raise MeasureError(f"{path}: {width} columns look like {width // 2} pairs, "
                               f"not {count} vectors on one scale")
        values = data[:, 1:]
    else:
        raise MeasureError(f"{path}: {width} columns do not fit {count} names "
                           f"({2 * count} in pairs or {count + 1} with one scale)")

    # Key the columns by name
    result = {"time": data[:, 0].copy()}
    for column, name in enumerate(names):
        result[name] = values[:, column].copy()
    return result


def _time_array(time, value=None):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise MeasureError("time must be one-dimensional")
    if value is not None:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError(f"time has {time.size} samples, value has shape {value.shape}")
        if not np.all(np.isfinite(value)):
            raise MeasureError("value contains a sample that is not finite")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time contains a sample that is not finite")

    # Accept repeated time points because wrdata prints 9 digits, so two
    # close steps late in a long run can print alike. Only a step back is an error.
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, value


def crossings(time, value, level, edge):
    """Times where value crosses level on the given edge, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _time_array(time, value)

    # Find the sign changes
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate between samples
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def _edge_array(edges, label="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{label} hold a time that is not finite")
    return edges


def periods(edges):
    edges = _edge_array(edges)
    if edges.size < 2:
        raise MeasureError(f"a period needs 2 edges, got {edges.size}")
    return np.diff(edges)


def mean_period(edges):
    edges = _edge_array(edges)
    if edges.size < 2:
        raise MeasureError(f"a period needs 2 edges, got {edges.size}")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def _nearest_offsets(ref_edges, fb_edges, window):
    """Window's ref edges, fb minus ref to the nearest fb edge of each, and half a reference period."""
    ref_edges = _edge_array(ref_edges, "ref edges")
    fb_edges = _edge_array(fb_edges, "fb edges")
    start, stop = window
    if stop <= start:
        raise MeasureError(f"window ({start}, {stop}) is empty")

    # Estimate the reference period
    if np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("ref edges are not increasing")
    half = mean_period(ref_edges) / 2
    selected = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if selected.size == 0:
        raise MeasureError(f"no ref edge in window ({start}, {stop})")
    if fb_edges.size == 0:
        raise MeasureError("no fb edges")

    # Pick the nearer neighbour
    fb_sorted = np.sort(fb_edges)
    after = np.clip(np.searchsorted(fb_sorted, selected), 0, fb_sorted.size - 1)
    before = np.clip(after - 1, 0, fb_sorted.size - 1)
    late = fb_sorted[after] - selected
    early = fb_sorted[before] - selected
    offsets = np.where(np.abs(early) < np.abs(late), early, late)
    return selected, fb_sorted, offsets, half


def edge_offsets(ref_edges, fb_edges, window):
    """fb minus ref for each ref edge in window, using the nearest fb edge."""
    selected, _, offsets, half = _nearest_offsets(ref_edges, fb_edges, window)

    # Reject a missing fb edge
    far = np.abs(offsets) >= half
    if np.any(far):
        first = selected[np.argmax(far)]
        raise MeasureError(f"no fb edge within half a reference period of the ref edge "
                           f"at {first:.6g} s")
    return offsets


def slip_offsets(ref_edges, fb_edges, window):
    """fb minus ref for each ref edge in window against its nearest fb edge, and the cycle slips.

    A reference cycle slips when it holds no fb edge within half a reference period of its ref edge
    (fb skipped a cycle) or more than one (fb gained one). Each slip is a (ref edge time, 'skipped' or
    'gained') pair, and the offsets go on from the nearest fb edge, so that the series after a slip
    holds the offset that the loop settles to. The offset of a skipped cycle is its nearest fb edge,
    half a period or more away.
    """
    selected, fb_sorted, offsets, half = _nearest_offsets(ref_edges, fb_edges, window)

    # Reject an fb train that stops or starts inside the window
    # A slip at either end leaves an fb edge in the cycle next to it, so two empty cycles at an end mean
    # a divider that stopped or a cut record, which is no slip.
    if fb_sorted[-1] <= selected[-1] - 3 * half:
        raise MeasureError(f"fb edges stop at {fb_sorted[-1]:.6g} s, more than a reference period "
                           f"before the ref edge at {selected[-1]:.6g} s")
    if fb_sorted[0] >= selected[0] + 3 * half:
        raise MeasureError(f"fb edges start at {fb_sorted[0]:.6g} s, more than a reference period "
                           f"after the ref edge at {selected[0]:.6g} s")

    # Count the fb edges of every reference cycle
    low = np.searchsorted(fb_sorted, selected - half, side="right")
    high = np.searchsorted(fb_sorted, selected + half, side="left")
    counts = high - low
    slips = [(float(moment), "skipped" if count == 0 else "gained")
             for moment, count in zip(selected, counts) if count != 1]
    return offsets, slips


def average_power(time, current, vdd, t0, t1):
    """Mean power delivered by a supply over [t0, t1] from its ngspice current."""
    time, current = _time_array(time, current)
    if time.size < 2:
        raise MeasureError("power needs at least 2 samples")
    if not t0 < t1:
        raise MeasureError(f"window ({t0}, {t1}) is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"window ({t0}, {t1}) lies outside the data "
                           f"({time[0]}, {time[-1]})")

    # Flip the sign, since a source that delivers power carries negative current
    try:
        power = -np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) * current
    except ValueError as error:
        raise MeasureError(f"vdd does not match the time grid: {error}") from error

    # Clip the grid to the window
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, time, power)], power[inside],
                              [np.interp(t1, time, power)]))

    # Integrate by trapezoids
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(energy / (t1 - t0))


def lock_figures(ref_edges, fb_edges, out_edges, t_end, ref_period, target_period, cycles=20):
    """Lock figures over the last cycles reference periods before t_end."""
    if ref_period <= 0 or target_period <= 0:
        raise MeasureError("periods must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles}")
    ref_edges = _edge_array(ref_edges, "ref edges")
    out_edges = _edge_array(out_edges, "output edges")
    start = t_end - cycles * ref_period

    # Check that the run covers the window
    if ref_edges.size == 0 or ref_edges[0] > start:
        raise MeasureError(f"ref edges do not reach back to {start:.6g} s")
    if out_edges.size == 0 or out_edges[0] > start:
        raise MeasureError(f"output edges do not reach back to {start:.6g} s")

    # Measure the output period
    selected = out_edges[(out_edges >= start) & (out_edges <= t_end)]
    period = mean_period(selected)
    period_error = (period - target_period) / target_period * 100

    # Stop half a period short so that the fb edge of the last ref edge
    # cannot fall after the end of the run.
    offsets, slips = slip_offsets(ref_edges, fb_edges, (start, t_end - ref_period / 2))
    drift = float(np.max(offsets) - np.min(offsets)) * 1e12
    static_error = abs(float(np.mean(offsets))) * 1e12

    # Judge the lock, where a slip in the window fails it whatever the offsets do
    locked = int(abs(period_error) <= 0.1 and drift < 1 and not slips)
    return {"locked": locked, "period_error_pct": float(period_error),
            "offset_drift_ps": drift, "static_phase_error_ps": static_error, "slips": len(slips)}
