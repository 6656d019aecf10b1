"""Pump trim table by divide ratio and band"""

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from nikel import search

ROOT = Path(__file__).resolve().parent.parent
SURVEY = ROOT / "nikel" / "ring_survey.csv"
TABLE = ROOT / "rtl" / "trim_table.svh"

BANDWIDTH_WINDOW_HZ = (10e6, 22e6)
CENTRE_BANDWIDTH_HZ = math.sqrt(BANDWIDTH_WINDOW_HZ[0] * BANDWIDTH_WINDOW_HZ[1])
FILTER_OHMS = 6e3
PUMP_UNIT_A = 0.9e-6
PUMP_BASE_UNITS = 16
NOMINAL_VDD = 0.7
DIVIDES = (5, 6, 7, 8)
BANDS = range(8)
CODE_MAX = 63


class TrimError(ValueError):
    pass


def pump_current(trim, vdd=NOMINAL_VDD):
    """Nominal pump current; the bias makes it a fraction of vdd over a resistor of the filter's type."""
    if not 0 <= trim <= CODE_MAX:
        raise TrimError(f"trim {trim} outside 0 to {CODE_MAX}")
    return (PUMP_BASE_UNITS + trim) * PUMP_UNIT_A * vdd / NOMINAL_VDD


def code_for(divide, gain_products):
    """Code whose crossings over the conditions stay nearest, in ratio, to the middle of the window.

    fc = Icp R Kvco / (2 pi N), with each condition's Kvco given as Kvco x vdd/0.7 because Icp follows
    vdd. Icp R does not move with rscale. The code is the one whose worst crossing lies least far, as a
    ratio, from the geometric middle of the bandwidth window.
    """
    products = np.asarray(gain_products, dtype=float)
    if products.size == 0 or np.any(~np.isfinite(products)) or np.any(products <= 0):
        raise TrimError(f"gains must be positive numbers: {gain_products}")
    codes = np.arange(CODE_MAX + 1)
    currents = (PUMP_BASE_UNITS + codes) * PUMP_UNIT_A
    crossings = np.outer(currents, products) * FILTER_OHMS / (2 * math.pi * divide)
    worst = np.max(np.abs(np.log(crossings / CENTRE_BANDWIDTH_HZ)), axis=1)
    return int(np.argmin(worst))


# Survey

def read_survey(path=SURVEY):
    """Tuning curves {(process, temp, vdd): {band: (vctrl array, Hz array)}} from the survey file."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    rows = list(csv.DictReader(lines))
    if not rows:
        raise TrimError(f"{path} holds no survey points")
    curves = defaultdict(lambda: defaultdict(list))
    for number, row in enumerate(rows, 1):
        try:
            key = (row["process"], float(row["temp"]), float(row["vdd"]))
            point = (float(row["vctrl"]), float(row["freq_hz"]))
            band = int(row["band"])
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"{path}: row {number} is not a survey point: {row}") from error
        if any(abs(point[0] - known[0]) < 1e-6 for known in curves[key][band]):
            raise TrimError(f"{path}: row {number} repeats band {band} at {point[0]} V for {key}")
        curves[key][band].append(point)
    result = {}
    for key, bands in curves.items():
        if sorted(bands) != list(BANDS):
            raise TrimError(f"{path}: condition {key} lacks bands {sorted(set(BANDS) - set(bands))}")
        result[key] = {}
        for band, points in bands.items():
            points.sort()
            vctrl, freq = (np.array(values) for values in zip(*points))
            if vctrl.size < 3 or np.any(np.diff(freq) <= 0):
                raise TrimError(f"{path}: band {band} at {key} is not a rising curve of 3 or more points")
            result[key][band] = (vctrl, freq)
    return result


def frequency_at(curve, vctrl):
    return float(np.interp(vctrl, *curve))


def gain_at(curve, target_hz):
    """Kvco in Hz/V where the band makes target_hz, or None outside the curve."""
    vctrl, freq = curve
    if not freq[0] <= target_hz <= freq[-1]:
        return None
    index = min(max(int(np.searchsorted(freq, target_hz)), 1), freq.size - 1)
    return float((freq[index] - freq[index - 1]) / (vctrl[index] - vctrl[index - 1]))


def candidates(curves, vdd, divide):
    """Bands the search can pick at vmid with the count off by up to one either way."""
    vmid = vdd / 2
    counts = {band: search.expected_count(frequency_at(curves[band], vmid), divide) for band in BANDS}
    picked = set()
    for shift in (-1.0, 0.0, 1.0):
        band, _, _ = search.pick_band(lambda trial, shift=shift: counts[trial] + shift)
        picked.add(band)
    return picked


def table(survey=None):
    """{(divide, band): code} for every ratio and band."""
    survey = read_survey() if survey is None else survey
    products = defaultdict(list)
    for (_, _, vdd), curves in survey.items():
        for divide in DIVIDES:
            target = divide * search.REF_HZ
            for band in candidates(curves, vdd, divide):
                gain = gain_at(curves[band], target)
                if gain is None:
                    raise TrimError(f"band {band} picked for N = {divide} at vdd {vdd} cannot reach "
                                    f"{target / 1e9:.1f} GHz in the survey's vctrl range")
                products[(divide, band)].append(gain * vdd / NOMINAL_VDD)

    codes = {key: code_for(key[0], values) for key, values in products.items()}

    # Fill entries that no condition picks from the nearest picked band of the same ratio
    for divide in DIVIDES:
        picked = sorted(band for (ratio, band) in codes if ratio == divide)
        if not picked:
            raise TrimError(f"no band is ever picked for N = {divide}")
        for band in BANDS:
            if (divide, band) not in codes:
                nearest = min(picked, key=lambda known: (abs(known - band), known))
                codes[(divide, band)] = codes[(divide, nearest)]
    return codes, products


def render(codes, products):
    lines = ["// Generated by nikel/trim.py from nikel/ring_survey.csv (make trim); do not edit.",
             "// Entries no condition picks repeat the nearest picked band of the same ratio."]
    for divide in DIVIDES:
        for band in BANDS:
            code = codes[(divide, band)]
            spread = products.get((divide, band))
            note = (f"  // N = {divide}, {len(spread)} conditions, Kvco {min(spread) / 1e9:.2f} to "
                    f"{max(spread) / 1e9:.2f} GHz/V" if spread else f"  // N = {divide}, never picked")
            lines.append(f"{{2'd{divide - 5}, 3'd{band}}}: trim_entry = 6'd{code};{note}")
    lines.append("default: trim_entry = 6'd0;")
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    """{(divide, band): code} from the generated include."""
    pattern = re.compile(r"^\{2'd(\d), 3'd(\d)\}: trim_entry = 6'd(\d+);")
    codes = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            codes[(int(match.group(1)) + 5, int(match.group(2)))] = int(match.group(3))
    if len(codes) != len(DIVIDES) * len(BANDS):
        raise TrimError(f"{path} holds {len(codes)} entries, not {len(DIVIDES) * len(BANDS)}")
    return codes


def main():
    parser = argparse.ArgumentParser(description="Write the pump trim table from the ring survey.")
    parser.add_argument("--survey", default=str(SURVEY))
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args()
    codes, products = table(read_survey(args.survey))
    Path(args.out).write_text(render(codes, products))
    for divide in DIVIDES:
        print(f"N = {divide}: " + " ".join(f"{codes[(divide, band)]:2d}" for band in BANDS))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
