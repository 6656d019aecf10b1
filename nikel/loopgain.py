"""Open-loop gain, bandwidth and phase margin"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from nikel import search

REF_HZ = 400e6
DIVIDES = (5, 6, 7, 8)
BANDS = 8
TRIM_CODES = 64
COUNT_SLACK = 1.0
SEARCH_HZ = (1e4, 1e11)


class LoopError(ValueError):
    pass


# Parameter checks

def _number(params, key, low=0.0, high=math.inf):
    if key not in params:
        raise LoopError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"parameter {key} is {value!r}, not a number")
    if not low < value < high:
        raise LoopError(f"parameter {key} = {value} is outside ({low}, {high})")
    return float(value)


def _part(params, key):
    if not isinstance(params.get(key), dict):
        raise LoopError(f"parameter {key} is missing or is not a table")
    return params[key]


def _array(params, key, shape, prefix=""):
    name = prefix + key
    if key not in params:
        raise LoopError(f"parameter {name} is missing")
    try:
        values = np.array(params[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise LoopError(f"parameter {name} is not a table of numbers") from error
    if values.shape != shape:
        raise LoopError(f"parameter {name} has shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LoopError(f"parameter {name} holds a value that is not a positive number")
    return values


def ring_curves(params):
    """One monotone interpolant of frequency against vctrl for every band."""
    table = _part(params, "ring_table")
    if "vctrl_v" not in table:
        raise LoopError("parameter ring_table.vctrl_v is missing")
    voltages = _array(table, "vctrl_v", (len(table["vctrl_v"]),), "ring_table.")
    if voltages.size < 3 or np.any(np.diff(voltages) <= 0):
        raise LoopError("ring_table.vctrl_v must hold three or more rising voltages")
    freqs = _array(table, "freq_hz", (BANDS, voltages.size), "ring_table.")
    return voltages, [PchipInterpolator(voltages, row) for row in freqs]


def delay_seconds(params):
    """Loop delay from fb to pump current, plus half a reference period for the sampling."""
    loop = _number(params, "divider_delay_s", 0.0, 1e-9) + _number(params, "pfd_delay_s", 0.0, 1e-9)
    return loop + 0.5 / REF_HZ


# Operating point of a band

def control_point(voltages, curve, target_hz, vmid):
    """vctrl where the band gives target_hz, nearest vmid, and the slope there in Hz/V."""
    roots = []
    for low, high in zip(voltages[:-1], voltages[1:]):
        below, above = curve(low) - target_hz, curve(high) - target_hz
        if below == 0:
            roots.append(low)
        elif below * above < 0:
            roots.append(brentq(lambda v: curve(v) - target_hz, low, high, xtol=1e-7))
    if curve(voltages[-1]) == target_hz:
        roots.append(voltages[-1])
    if not roots:
        return None, None
    vctrl = min(roots, key=lambda root: abs(root - vmid))
    return float(vctrl), float(curve.derivative()(vctrl))


def candidate_bands(counts):
    """Picked band, then the bands picked when every count reads one higher or one lower.

    The shift flips any decision of the search that lies within one count.
    """
    pick, _, cal_fail = search.pick_band(lambda band: counts[band])
    bands = [pick]
    for shift in (-COUNT_SLACK, COUNT_SLACK):
        other, _, _ = search.pick_band(lambda band: max(counts[band] + shift, 0.0))
        if other not in bands:
            bands.append(other)
    return pick, bands, cal_fail


# Open loop

def open_loop(f, icp, kvco, divide, resistor, c1, c2, pole_hz, delay):
    """L(j 2 pi f) of the charge-pump loop."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))
    return (icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / s / divide / (1 + s / (2 * np.pi * pole_hz))
            * np.exp(-s * delay))


def loop_phase_deg(f, resistor, c1, c2, pole_hz, delay):
    """Phase of L in degrees, summed factor by factor so that it never wraps."""
    omega = 2 * np.pi * f
    series = c1 * c2 / (c1 + c2)
    radians = (-np.pi + np.arctan(omega * resistor * c1) - np.arctan(omega * resistor * series)
               - np.arctan(f / pole_hz) - omega * delay)
    return math.degrees(radians)


def crossing(icp, kvco, divide, resistor, c1, c2, pole_hz, delay):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def log_gain(f):
        return math.log(abs(open_loop(f, icp, kvco, divide, resistor, c1, c2, pole_hz, delay)))

    low, high = SEARCH_HZ
    if not log_gain(low) > 0 > log_gain(high):
        raise LoopError(f"|L| does not cross 1 between {low:.0e} and {high:.0e} Hz")
    fc = brentq(log_gain, low, high, xtol=1.0, rtol=1e-10)
    return fc, 180.0 + loop_phase_deg(fc, resistor, c1, c2, pole_hz, delay)


# Cases

def load_trims():
    """The trim table that the logic holds."""
    from nikel import trim
    return trim.read_table()


def analyse(params, trims=None, divides=DIVIDES):
    """Bandwidth and phase margin of every picked band and its near candidates, over divide ratios."""
    if trims is None:
        trims = load_trims()
    voltages, curves = ring_curves(params)
    vmid = _number(params, "vmid_v", voltages[0], voltages[-1] + 1e-12)
    resistor = _number(params, "filter_r_ohm")
    c1 = _number(params, "filter_c1_f")
    c2 = _number(params, "filter_c2_f")
    # The limiter and regulator have more than one pole. The single pole with their phase lag at 20 MHz
    # stands for them, because only the phase near the crossing matters here.
    pole_hz = _number(params, "regulator_phase_pole_hz")
    delay = delay_seconds(params)
    pump = _part(params, "pump")
    up = _array(pump, "up_a", (TRIM_CODES,), "pump.")
    down = _array(pump, "down_a", (TRIM_CODES,), "pump.")

    cases = []
    for divide in divides:
        target_hz = divide * REF_HZ
        counts = [search.expected_count(float(curve(vmid)), divide) for curve in curves]
        pick, bands, cal_fail = candidate_bands(counts)
        for band in bands:
            vctrl, kvco = control_point(voltages, curves[band], target_hz, vmid)
            if vctrl is None:
                raise LoopError(f"N = {divide}: band {band} does not reach {target_hz / 1e9:.2f} GHz "
                                f"between {voltages[0]} and {voltages[-1]} V")
            if kvco <= 0:
                raise LoopError(f"N = {divide}: band {band} has a gain of {kvco:.3g} Hz/V")
            code = trims.get((divide, band))
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
                raise LoopError(f"no trim entry for N = {divide}, band {band}: {code!r}")
            icp = (up[code] + down[code]) / 2
            fc, margin = crossing(icp, kvco, divide, resistor, c1, c2, pole_hz, delay)
            cases.append({
                "divide": divide, "band": band, "picked": band == pick, "cal_fail": bool(cal_fail),
                "count": counts[band], "trim": int(code), "icp_a": float(icp), "vctrl_v": vctrl,
                "kvco_hz_per_v": kvco, "bandwidth_mhz": fc / 1e6, "phase_margin_deg": margin,
            })

    if not cases:
        raise LoopError("no divide ratio to analyse")
    return {
        "bandwidth_min_mhz": min(case["bandwidth_mhz"] for case in cases),
        "bandwidth_max_mhz": max(case["bandwidth_mhz"] for case in cases),
        "phase_margin_min_deg": min(case["phase_margin_deg"] for case in cases),
        "cases": cases,
    }


def print_cases(result):
    print("N band pick count trim icp_ua vctrl_v kvco_ghz_per_v bandwidth_mhz margin_deg", flush=True)
    for case in result["cases"]:
        print(f"{case['divide']} {case['band']} {'yes' if case['picked'] else 'no'} {case['count']:.2f} "
              f"{case['trim']} {case['icp_a'] * 1e6:.2f} {case['vctrl_v']:.4f} {case['kvco_hz_per_v'] / 1e9:.3f} "
              f"{case['bandwidth_mhz']:.2f} {case['phase_margin_deg']:.1f}", flush=True)
