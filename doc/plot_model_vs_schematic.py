#!/usr/bin/env python3
"""Plot of the model's phase-step response against the transistors'"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SETTLED_CYCLES = 20
REF_NS = 2.5


def read_offsets(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"{path} holds no offsets")
    try:
        return np.array([float(row[1]) for row in rows]) * 1e12
    except (IndexError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's run folder, with schematic_offsets.txt and model_offsets.txt")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    folder = Path(args.folder)
    schematic = read_offsets(folder / "schematic_offsets.txt")
    model = read_offsets(folder / "model_offsets.txt")
    cycles = np.arange(min(schematic.size, model.size))
    schematic, model = schematic[:cycles.size], model[:cycles.size]

    # Plot both runs as measured and with their own settled offsets removed
    figure, (raw, relative) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    time = cycles * REF_NS
    raw.plot(time, schematic, label="schematic")
    raw.plot(time, model, "--", label="model")
    raw.set_ylabel("fb - ref (ps)")
    raw.legend()
    raw.grid(alpha=0.3)
    schematic_settled = schematic - schematic[-SETTLED_CYCLES:].mean()
    model_settled = model - model[-SETTLED_CYCLES:].mean()
    relative.plot(time, schematic_settled, label="schematic")
    relative.plot(time, model_settled, "--", label="model")
    relative.plot(time, model_settled - schematic_settled, ":", color="black", label="difference")
    relative.set_xlabel("time from the first reference edge (ns)")
    relative.set_ylabel("less settled offset (ps)")
    relative.legend()
    relative.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
