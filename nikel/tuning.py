"""Ring tuning in the band that the search picks"""

import numpy as np

from nikel import measure, ringsweep, search
from nikel.loop import TARGET_HZ, VCTRL_RANGE

TUNE_STEP_V = 0.035
TUNE_RUNS = 2
BANDS = 8


def tuning_points(vmid, preset_hz, target_hz=TARGET_HZ):
    """vctrl levels TUNE_STEP_V apart: one behind vmid, vmid, and two toward the target."""
    direction = 1 if preset_hz < target_hz else -1
    return [vmid + direction * TUNE_STEP_V * index for index in (-1, 0, 1, 2)]


def further_points(voltages, frequencies, target_hz=TARGET_HZ):
    """Three more levels past the end of the tuning points that the target lies beyond."""
    if target_hz > max(frequencies):
        return [max(voltages) + TUNE_STEP_V * index for index in (1, 2, 3)]
    return [min(voltages) - TUNE_STEP_V * index for index in (1, 2, 3)]


def tuning_crossing(voltages, frequencies, target_hz=TARGET_HZ):
    """(vctrl, gain) where the tuning curve meets target_hz, from the quadratic through three points.

    The two points that bracket the target and the next nearest one set the quadratic, so the gain is
    its slope at the crossing, not a chord.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 3:
        raise measure.MeasureError(f"the tuning needs at least 3 points, not {voltages.size} and "
                                   f"{frequencies.size} values")
    if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("a tuning point is not finite")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("the ring frequency does not rise with vctrl over the tuning points: "
                                   + ", ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise measure.MeasureError(f"{target_hz / 1e9:.4f} GHz lies outside the tuning points "
                                   f"({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz)")

    # Take the bracketing pair and its nearer neighbour
    low = int(min(np.searchsorted(frequencies, target_hz) - 1, voltages.size - 2))
    low = max(low, 0)
    if low == 0:
        chosen = [0, 1, 2]
    elif low == voltages.size - 2:
        chosen = [low - 1, low, low + 1]
    else:
        before = abs(frequencies[low - 1] - target_hz)
        after = abs(frequencies[low + 2] - target_hz)
        chosen = [low - 1, low, low + 1] if before < after else [low, low + 1, low + 2]
    curve = np.polyfit(voltages[chosen], frequencies[chosen], 2)

    # Solve inside the bracket
    roots = np.roots(curve - np.array([0.0, 0.0, target_hz]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12
             and voltages[low] - 1e-9 <= root.real <= voltages[low + 1] + 1e-9]
    if len(roots) != 1:
        raise measure.MeasureError(f"the tuning curve crosses the target {len(roots)} times in its bracket")
    vctrl = roots[0]
    gain = float(np.polyval(np.polyder(curve), vctrl))
    if gain <= 0:
        raise measure.MeasureError(f"the tuning curve falls at the crossing ({gain / 1e9:.3f} GHz/V)")
    return float(vctrl), gain


def locate_target(setup, divide, folder, **options):
    """Band that the logic's search picks at vmid, then vctrl for the target and the gain there.

    options go to the tuning sweeps in the picked band (step, start, windows), so that a bench can
    measure the tuning as its own runs will see it. The band count at vmid keeps the sweep's defaults.
    """
    # Count every band at vmid in one run
    vmid = setup.vdd / 2
    frequencies = ringsweep.sweep(setup, [(band, vmid) for band in range(BANDS)], folder / "preset")
    table = dict(zip(range(BANDS), frequencies))
    counts = {band: search.expected_count(freq, divide) for band, freq in table.items()}
    for band, freq in table.items():
        print(f"band {band} at vmid {setup.vdd / 2:.4f} V: {freq / 1e9:.4f} GHz, count {counts[band]:.2f}",
              flush=True)
    band, _, cal_fail = search.pick_band(lambda trial: counts[trial])
    if cal_fail:
        raise RuntimeError(f"the band search fails at N = {divide}: counts {counts}")
    print(f"search picks band {band} (margin {search.search_margin(lambda trial: counts[trial], band):.2f} "
          "counts)", flush=True)

    # Step vctrl through the band, and once more past the end when the target lies beyond it
    voltages, frequencies = [], []
    trial = tuning_points(vmid, table[band])
    for number in range(TUNE_RUNS):
        if not (VCTRL_RANGE[0] <= min(trial) and max(trial) <= VCTRL_RANGE[1]):
            raise RuntimeError(f"band {band} needs vctrl outside {VCTRL_RANGE}: tuning points "
                               + ", ".join(f"{voltage:.4f}" for voltage in trial) + " V")
        found = ringsweep.sweep(setup, [(band, voltage) for voltage in trial], folder / f"tuning{number}",
                                **options)
        for voltage, freq in zip(trial, found):
            print(f"band {band}: {freq / 1e9:.5f} GHz at vctrl {voltage:.4f} V", flush=True)
        voltages += trial
        frequencies += found
        if min(frequencies) <= TARGET_HZ <= max(frequencies):
            return (band, *tuning_crossing(voltages, frequencies))
        trial = further_points(voltages, frequencies)
    raise RuntimeError(f"band {band} does not reach {TARGET_HZ / 1e9:.2f} GHz at vctrl "
                       + ", ".join(f"{voltage:.4f}" for voltage in voltages) + " V")
