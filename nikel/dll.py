"""Strobe DLL measures"""

import functools
import importlib.util
import math
from pathlib import Path

import numpy as np

from nikel import measure
from nikel.measure import MeasureError

EDGES = ("rise", "fall")
LEAST_EDGES = 3
PERIOD_SPREAD = 0.1
SETTLE_POINTS = 10


def _window(start, stop):
    if math.isnan(start) or math.isnan(stop) or not start < stop:
        raise MeasureError(f"window ({start}, {stop}) is empty")


def _record(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time must be one-dimensional with at least 2 samples, got shape {time.shape}")
    return time


def _edges(time, value, level, kind, start, stop, name):
    """Every crossing of the given kind, and those inside the window."""
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    try:
        edges = measure.crossings(time, value, level, kind)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < LEAST_EDGES:
        raise MeasureError(f"{name} crosses {level:.4g} V on {inside.size} {kind} edges from {start:.6g} "
                           f"to {stop:.6g} s, fewer than {LEAST_EDGES}")
    return edges, inside


def _lags(earlier, earlier_inside, later_inside, kind, names):
    """Each later edge minus the latest earlier edge before it, which must be less than a period.

    The earlier edge may lie before the window. A line locked to one period has one of its cells
    straddling any window start, so a pair wholly inside the window would leave that cell unmeasured.
    """
    first, second = names
    period = float(np.median(np.diff(earlier_inside)))
    index = np.searchsorted(earlier, later_inside, side="left") - 1
    if np.any(index < 0):
        moment = later_inside[np.argmax(index < 0)]
        raise MeasureError(f"the {second} {kind} edge at {moment:.6g} s has no {first} {kind} edge before it")
    lags = later_inside - earlier[index]

    # Reject a pair a period or more apart, which means a missing edge on the earlier node
    long = lags >= period
    if np.any(long):
        moment = later_inside[np.argmax(long)]
        raise MeasureError(f"the {second} {kind} edge at {moment:.6g} s lags the latest {first} {kind} edge by "
                           f"{lags[np.argmax(long)] * 1e12:.2f} ps, not less than the {first} period of "
                           f"{period * 1e12:.2f} ps")
    return lags


def cell_delays(time, taps, level, start, stop):
    """Mean rise and fall delay of each cell of the line over the window, in seconds.

    taps holds t0 to the last tap, and cell k delays t(k-1) to t(k). Every tap edge in the window is
    paired with the latest edge of the same kind on the tap before it. The cells are non-inverting and
    each must delay less than a period. Returns {"rise": [d1, ...], "fall": [d1, ...]}.
    """
    time = _record(time)
    _window(start, stop)
    if len(taps) < 2:
        raise MeasureError(f"a line needs at least 2 taps, got {len(taps)}")

    delays = {}
    for kind in EDGES:
        edges = [_edges(time, value, level, kind, start, stop, f"t{index}") for index, value in enumerate(taps)]
        delays[kind] = [float(np.mean(_lags(edges[index - 1][0], edges[index - 1][1], edges[index][1], kind,
                                            (f"t{index - 1}", f"t{index}"))))
                        for index in range(1, len(taps))]
    return delays


def _delay_values(delays):
    try:
        rise, fall = delays["rise"], delays["fall"]
    except (KeyError, TypeError):
        raise MeasureError("delays must hold a 'rise' and a 'fall' list") from None
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.ndim != 1 or rise.size == 0 or rise.shape != fall.shape:
        raise MeasureError(f"rise and fall delays must be equal, non-empty lists, got {rise.shape} and {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("a cell delay is not finite")
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise MeasureError("a cell delay is not positive")
    return rise, fall


def delay_spread_pct(delays):
    """Largest distance of a cell's rise or fall delay from the mean of them all, in % of that mean."""
    values = np.concatenate(_delay_values(delays))
    mean = float(np.mean(values))
    return float(np.max(np.abs(values - mean)) / mean * 100)


def line_delay(delays):
    """Delay from t0 to the last tap for each edge kind, in seconds.

    Each cell delay is measured against its own tap's neighbour, so the sum tells a line locked at one
    period from one locked at two, which the phase detector cannot.
    """
    rise, fall = _delay_values(delays)
    return {"rise": float(np.sum(rise)), "fall": float(np.sum(fall))}


def quarter_error_pct(time, clk_dq, dqs, level, start, stop):
    """Lag of dqs behind clk_dq less a quarter period, in % of the clk_dq period.

    Each dqs edge in the window is paired with the latest clk_dq edge of the same kind before it.
    Returns {"rise": ..., "fall": ..., "worst": ...}, where worst is the one of larger magnitude with its
    sign. A positive error means that dqs is late.
    """
    time = _record(time)
    _window(start, stop)

    errors = {}
    for kind in EDGES:
        reference, reference_inside = _edges(time, clk_dq, level, kind, start, stop, "clk_dq")
        _, strobe_inside = _edges(time, dqs, level, kind, start, stop, "dqs")

        # Check the clk_dq periods
        periods = np.diff(reference_inside)
        if periods.size < 3:
            raise MeasureError(f"clk_dq has {periods.size} {kind} periods from {start:.6g} to {stop:.6g} s, "
                               f"fewer than 3")
        median = np.median(periods)
        if np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
            raise MeasureError(f"clk_dq {kind} periods of {periods.min() * 1e12:.2f} to "
                               f"{periods.max() * 1e12:.2f} ps differ by more than {PERIOD_SPREAD:.0%} "
                               f"from their median")
        period = measure.mean_period(reference_inside)

        lags = _lags(reference, reference_inside, strobe_inside, kind, ("clk_dq", "dqs"))
        errors[kind] = float((np.mean(lags) - period / 4) / period * 100)

    errors["worst"] = max(errors["rise"], errors["fall"], key=abs)
    return errors


def line_error_track(time, t0, t4, level, period):
    """Times of the rising t4 edges, and the line's delay less one period at each, in seconds.

    Each t4 edge is paired with the latest rising t0 edge before it, and the difference less the period
    is wrapped into the half period either side of zero. Without the wrap, a locked line whose delay
    moves a little either side of one period would read alternately zero and minus one period.

    Note that the error is the same for a line at one period and a line at two (or any whole number),
    so this track alone cannot show a harmonic lock. Use line_delay on the cell delays for that.
    """
    time = _record(time)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} must be positive")
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    try:
        starts = measure.crossings(time, t0, level, "rise")
        ends = measure.crossings(time, t4, level, "rise")
    except MeasureError as error:
        raise MeasureError(f"line track: {error}") from None
    if ends.size == 0:
        raise MeasureError(f"t4 never rises through {level:.4g} V")

    # Pair each t4 edge with its t0 edge
    index = np.searchsorted(starts, ends, side="left") - 1
    if np.any(index < 0):
        raise MeasureError(f"the t4 rising edge at {ends[np.argmax(index < 0)]:.6g} s has no t0 rising edge "
                           f"before it")
    errors = ends - starts[index] - period
    errors = (errors + period / 2) % period - period / 2
    return ends, errors


def settle_time(times, errors, tolerance, start, least=SETTLE_POINTS):
    """Time of the first point at or after start from which |error| stays within tolerance to the end.

    At least `least` points must lie in that final run, and the last point must be inside.
    """
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError(f"times and errors must be one-dimensional and alike, got {times.shape} "
                           f"and {errors.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a time or error is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not increasing")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance {tolerance} must be positive")
    if math.isnan(start):
        raise MeasureError("start is not a number")

    # Keep the points from start
    keep = times >= start
    times, errors = times[keep], errors[keep]
    if times.size == 0:
        raise MeasureError(f"no points at or after {start:.6g} s")
    outside = np.abs(errors) > tolerance
    if outside[-1]:
        raise MeasureError(f"the error at the last point, {times[-1]:.6g} s, is {errors[-1]:.4g}, "
                           f"outside ±{tolerance:.4g}")

    # Find the final run inside tolerance
    first = int(np.flatnonzero(outside)[-1]) + 1 if np.any(outside) else 0
    count = times.size - first
    if count < least:
        raise MeasureError(f"only {count} points stay within ±{tolerance:.4g} after {times[first]:.6g} s, "
                           f"fewer than {least}")
    return float(times[first])


@functools.lru_cache(maxsize=None)
def _duty_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "duty.py"
    spec = importlib.util.spec_from_file_location("nikel_duty_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def duty_pct(time, clk_dq, dqs, level, start, stop):
    """Duty in % of clk_dq and of dqs over the window, from the duty bench's duty_cycle."""
    time = _record(time)
    _window(start, stop)
    duty_cycle = _duty_bench().duty_cycle
    result = {}
    for name, value in (("clk_dq", clk_dq), ("dqs", dqs)):
        try:
            result[name] = float(duty_cycle(time, value, level, start, stop)[0])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return result
