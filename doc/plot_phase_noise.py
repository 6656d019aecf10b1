#!/usr/bin/env python3
"""Phase noise plot by source"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nikel import jitter, loop, trim  # noqa: E402

PLOT_HZ = (1e6, 1e9)
COLORS = {"ring": "tab:blue", "regulator": "tab:orange", "limiter": "tab:green", "bias": "tab:red",
          "bias_filters": "tab:pink", "filter": "tab:purple", "pump": "tab:brown", "reference": "tab:gray"}


def read_table(path):
    """Frequency and dBc/Hz columns of the estimate's phase_noise.txt, keyed by the header's names."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise jitter.JitterError(f"{path} has no header line")
    names = lines[0].lstrip("# ").split("(")[0].split()
    data = np.loadtxt(lines[1:], comments=None, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise jitter.JitterError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Estimate the loop's phase noise at tt and plot it by source.")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--start", nargs=3, type=float, metavar=("BAND", "VCTRL", "GAIN"),
                        help="skip the ring runs and use a known band, vctrl and gain (Hz/V)")
    parser.add_argument("--run", default="make phase-noise", help="the command named in the title")
    args = parser.parse_args()

    # Find the operating point
    setup = loop.Setup("tt")
    print(f"phase noise at {setup.name}", flush=True)
    if args.start:
        band, vctrl, gain = int(args.start[0]), args.start[1], args.start[2]
    else:
        band, vctrl, gain = loop.locate_target(setup)
    folder = loop.ROOT / "build" / "jitter" / setup.name

    # Run the estimate
    result = jitter.estimate(setup, folder=folder, band=band, vctrl=vctrl, kvco_hz_per_v=gain,
                             trim=trim.read_table()[(loop.DIVIDE, band)])
    table = read_table(result["spectra"])
    freq = table["frequency_hz"]
    shown = (freq >= PLOT_HZ[0] * 0.999) & (freq <= PLOT_HZ[1] * 1.001)

    # Draw each source and the total
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for name in jitter.SOURCES:
        axes.semilogx(freq[shown], table[name][shown], color=COLORS[name], linewidth=1.1,
                      label=f"{name}, {result['by_source'][name]:.2f} ps")
    axes.semilogx(freq[shown], table["total"][shown], color="black", linewidth=2.2,
                  label=f"total, {result['jitter_rms_ps']:.2f} ps")
    axes.axvspan(*jitter.BAND_HZ, color="0.92", zorder=0)
    axes.set_xlim(*PLOT_HZ)
    top = np.ceil(np.max(table["total"][shown]) / 10) * 10 + 5
    axes.set_ylim(top - 100, top)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="rms jitter, 1 to 200 MHz (shaded)", title_fontsize=8, loc="upper right")
    axes.set_title(f"{args.run}: {setup.name}, band {band}, vctrl {vctrl:.4f} V, N = 8, closed loop\n"
                   "model estimate from schematic .noise and simulated sensitivities, not a noise "
                   "simulation of the loop", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
