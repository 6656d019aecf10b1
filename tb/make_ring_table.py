#!/usr/bin/env python3
"""Write the ring frequency table of the logic bench's analog model."""

import argparse
import csv
import sys
from pathlib import Path

BANDS = 8
VCTRL = (0.15, 0.20, 0.35, 0.50, 0.55)
OUTPUT = Path(__file__).resolve().parent / "nikel_ring_table.svh"


def default_table():
    # band step 1.16, gain 1.5 per volt at the preset, knees at the limiter's floor and ceiling
    shape = (0.76, 0.775, 1.0, 1.225, 1.24)
    return [[1.95e9 * 1.16 ** band * factor for factor in shape] for band in range(BANDS)]


def read_csv(path, condition=None):
    """Table by band from a file of band, vctrl and hz, or from the ring survey at one condition."""
    rows = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if condition is not None:
            if (row["process"], float(row["temp"]), float(row["vdd"])) != condition:
                continue
            hz = row["freq_hz"]
        else:
            hz = row["hz"]
        rows.setdefault(int(row["band"]), {})[round(float(row["vctrl"]), 4)] = float(hz)
    if sorted(rows) != list(range(BANDS)):
        raise SystemExit(f"{path}: bands {sorted(rows)} instead of 0 to {BANDS - 1}")
    points = sorted(rows[0])
    if len(points) != len(VCTRL) or any(sorted(rows[band]) != points for band in rows):
        raise SystemExit(f"{path}: every band needs the same {len(VCTRL)} vctrl points")
    return points, [[rows[band][vctrl] for vctrl in points] for band in range(BANDS)]


def render(points, table, source):
    lines = [f"// Ring frequency by band and vctrl, written by tb/make_ring_table.py from {source}"]
    for point, vctrl in enumerate(points):
        lines.append(f"ring_vctrl[{point}] = {vctrl:.3f};")
    for band in range(BANDS):
        for point in range(len(VCTRL)):
            lines.append(f"ring_hz[{band * len(VCTRL) + point}] = {table[band][point]:.6e};")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", help="measured table with columns band, vctrl, hz")
    parser.add_argument("--survey", help="ring survey file (nikel/ring_survey.csv)")
    parser.add_argument("--condition", default="tt,25,0.7", help="process,temp,vdd of the survey to take")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    if args.survey:
        process, temp, vdd = args.condition.split(",")
        points, table = read_csv(args.survey, (process, float(temp), float(vdd)))
        source = f"the ring survey at {process}, {temp} C, {vdd} V (schematic)"
    elif args.csv:
        points, table = read_csv(args.csv)
        source = Path(args.csv).name
    else:
        points, table = VCTRL, default_table()
        source = "the provisional shape (1.95 GHz * 1.16^band at 0.35 V)"
    Path(args.output).write_text(render(points, table, source))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
