#!/usr/bin/env python3
"""Loop filter bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, spice  # noqa: E402

START_HZ = 10e3
STOP_HZ = 10e9
POINTS_PER_DECADE = 100
TIMEOUT_S = 90


def deck(header, cells, vdd):
    """1 A of AC current into vctrl, so v(vctrl) is the impedance that the pump drives."""
    return "\n".join([
        "Loop filter impedance at vctrl",
        header,
        cells,
        f"vsupply vdd 0 {vdd}",
        "ipump 0 vctrl dc 0 ac 1",
        "xfilter vctrl vdd 0 loop_filter",
        # Give vctrl a DC path far below the sweep
        "rdc vctrl 0 1e15",
        ".control",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let zreal = real(v(vctrl))",
        "let zimag = imag(v(vctrl))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata impedance.txt zreal zimag",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def zero_and_pole(freq, impedance):
    """Zero and pole in Hz of Z = (1 + jf/fz) / (j 2 pi f C (1 + jf/fp)), from its two -45 degree points.

    The phase of Z is -45 degrees where f^2 - f (fp - fz) + fz fp = 0, so the two crossings f1 and f2
    give fp - fz = f1 + f2 and fz fp = f1 f2. Two crossings exist while fp/fz exceeds 5.8.
    """
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape:
        raise measure.MeasureError(f"{freq.size} frequencies for {impedance.size} impedance points")
    if freq.size < 10:
        raise measure.MeasureError(f"a sweep needs 10 points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))):
        raise measure.MeasureError("the sweep holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("frequencies must be positive and increasing")

    # Find the phase's rise and fall through -45 degrees on a log axis
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    decades = np.log10(freq)
    rises = measure.crossings(decades, phase, -45.0, "rise")
    falls = measure.crossings(decades, phase, -45.0, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise measure.MeasureError(f"the phase crosses -45 degrees rising {rises.size} and falling {falls.size} "
                                   "times, not once each with the rise first")
    first, second = 10 ** rises[0], 10 ** falls[0]

    # Solve for the zero and the pole
    span, product = first + second, first * second
    pole = (span + math.sqrt(span ** 2 + 4 * product)) / 2
    return pole - span, pole


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    name = os.environ.get("SIGNOFF_CORNER", "signoff")
    print(f"filter bench at {name}, vdd {vdd} V", flush=True)

    # Sweep the impedance
    spice.run(deck(header, cells, vdd), folder, timeout=TIMEOUT_S)
    data = measure.read_wrdata(folder / "impedance.txt", ["zreal", "zimag"])
    zero, pole = zero_and_pole(data["time"], data["zreal"] + 1j * data["zimag"])

    print(f"zero_mhz = {zero / 1e6:.4f}")
    print(f"pole_mhz = {pole / 1e6:.3f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
