#!/usr/bin/env python3
"""Ring tuning plot"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import ringsweep  # noqa: E402
from nikel.loop import Setup  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BANDS = range(8)
VCTRL_POINTS = np.round(np.linspace(0.10, 0.60, 6), 3)
OPERATING_VCTRL = (0.20, 0.50)
OUTPUT_RANGE_GHZ = (2.0, 3.2)
START_NS = 4.0
SETTLE_NS = 1.5
WINDOW_NS = 2.0
SLOW_WINDOW_NS = 4.0


def corner_curves(corner):
    setup = Setup(corner)
    points = [(band, float(vctrl)) for band in BANDS for vctrl in VCTRL_POINTS]
    windows = [SLOW_WINDOW_NS if vctrl <= OPERATING_VCTRL[0] else WINDOW_NS for _, vctrl in points]
    print(f"{setup.name}: sweeping {len(points)} points", flush=True)
    freqs = ringsweep.sweep(setup, points, ROOT / "build" / "tuning" / setup.name, window_ns=windows,
                            settle_ns=SETTLE_NS, start_ns=START_NS)
    print(f"{setup.name}: done", flush=True)
    return setup.name, np.array(freqs).reshape(len(BANDS), len(VCTRL_POINTS))


def plot(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(11, 4), sharey=True, dpi=90)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(BANDS)))
    for axis, (name, freqs) in zip(np.atleast_1d(axes), curves):
        axis.axhspan(*OUTPUT_RANGE_GHZ, color="0.92", zorder=0)
        for edge in OPERATING_VCTRL:
            axis.axvline(edge, color="0.6", linestyle="--", linewidth=0.8)
        for band in BANDS:
            axis.plot(VCTRL_POINTS, freqs[band] / 1e9, marker="o", markersize=3, color=colours[band],
                      label=f"band {band}")
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    np.atleast_1d(axes)[0].set_ylabel("ring frequency (GHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=7, loc="upper left")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Plot ring frequency against vctrl by band at three corners.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "tuning.png"))
    parser.add_argument("--jobs", type=int, default=3, help="corners run side by side")
    args = parser.parse_args()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        curves = list(pool.map(corner_curves, CORNERS))
    for name, freqs in curves:
        for band in BANDS:
            values = ", ".join(f"{freq / 1e9:.3f}" for freq in freqs[band])
            print(f"{name} band {band}: {values} GHz", flush=True)
    plot(curves, args.output,
         "make tuning: ring frequency against vctrl for every band (schematic)\n"
         "shaded 2.0 to 3.2 GHz, dashed vctrl 0.20 and 0.50 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
