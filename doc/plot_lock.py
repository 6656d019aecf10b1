#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nikel import measure  # noqa: E402

NAMES = ["ref", "fb", "clk_out", "vctrl", "ivdd"]
CYCLES_PER_POINT = 8


def main():
    parser = argparse.ArgumentParser(description="Plot vctrl and output frequency of a loop run.")
    parser.add_argument("data", help="loop.txt written by the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and says model or schematic")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    print(f"reading {args.data}", flush=True)
    data = measure.read_wrdata(args.data, NAMES)
    edges = measure.crossings(data["time"], data["clk_out"], args.vdd / 2, "rise")

    # Average the frequency over one reference period
    count = (len(edges) - 1) // CYCLES_PER_POINT
    starts = edges[: count * CYCLES_PER_POINT: CYCLES_PER_POINT]
    stops = edges[CYCLES_PER_POINT: count * CYCLES_PER_POINT + 1: CYCLES_PER_POINT]
    frequency = CYCLES_PER_POINT / (stops - starts)
    middle = (starts + stops) / 2

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(data["time"] * 1e9, data["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(middle * 1e9, frequency / 1e9, linewidth=0.8)
    lower.axhline(3.2, color="gray", linestyle="--", linewidth=0.8)
    lower.set_ylabel("clk_out (GHz, 8-cycle mean)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
