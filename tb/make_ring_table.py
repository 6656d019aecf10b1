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


def read_csv(path):
    table = [[None] * len(VCTRL) for _ in range(BANDS)]
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            point = VCTRL.index(float(row["vctrl"]))
            table[band][point] = float(row["hz"])
    missing = [(band, VCTRL[point]) for band in range(BANDS) for point in range(len(VCTRL))
               if table[band][point] is None]
    if missing:
        raise SystemExit(f"{path}: no frequency for (band, vctrl) {missing}")
    return table


def render(table, source):
    lines = [f"// Ring frequency by band and vctrl, written by tb/make_ring_table.py from {source}"]
    for point, vctrl in enumerate(VCTRL):
        lines.append(f"ring_vctrl[{point}] = {vctrl:.3f};")
    for band in range(BANDS):
        for point in range(len(VCTRL)):
            lines.append(f"ring_hz[{band * len(VCTRL) + point}] = {table[band][point]:.6e};")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", help="measured table with columns band, vctrl, hz")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    if args.csv:
        table, source = read_csv(args.csv), Path(args.csv).name
    else:
        table, source = default_table(), "the provisional shape (1.95 GHz * 1.16^band at 0.35 V)"
    Path(args.output).write_text(render(table, source))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
