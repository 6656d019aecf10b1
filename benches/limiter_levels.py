#!/usr/bin/env python3
"""Limiter levels bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, spice  # noqa: E402

STEP_V = 0.005
TIMEOUT_S = 90


def deck(header, cells, vdd):
    """Bias, limiter and regulator as nikel_ring connects them, vctrl swept from vss to vdd."""
    return "\n".join([
        "Limiter levels over vctrl",
        header,
        cells,
        f"vsupply vdd 0 {vdd}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        ".nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35",
        "vctrl vctrl 0 0",
        # Hold settle low as in lock, so the gate and vmid filters stay in the path
        "vsettle settle 0 0",
        "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter",
        # The regulator's amplifier is vref's only load; its own output needs no load at DC
        "xregulator vref vdd ibias_amp vreg vdd 0 regulator",
        ".control",
        f"dc vctrl 0 {vdd} {STEP_V}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata levels.txt v(vref)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def levels(vctrl, vref, vdd):
    """vref in V with vctrl at vss (floor) and at vdd (ceiling), as the limit bench runs the ring."""
    vctrl = np.asarray(vctrl, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != vref.shape:
        raise measure.MeasureError(f"{vctrl.size} vctrl points for {vref.size} vref points")
    if vctrl.size < 3:
        raise measure.MeasureError(f"a sweep needs 3 points, got {vctrl.size}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vref))):
        raise measure.MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("vctrl is not increasing")
    if abs(vctrl[0]) > STEP_V / 2 or abs(vctrl[-1] - vdd) > STEP_V / 2:
        raise measure.MeasureError(f"the sweep covers {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, not 0 to {vdd} V")
    return float(vref[0]), float(vref[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    condition = ", ".join(f"{key.lower()} {os.environ[f'SIGNOFF_{key}']}" for key in ("TEMP", "VDD", "RSCALE")
                          if f"SIGNOFF_{key}" in os.environ)
    print(f"limiter levels bench at {os.environ.get('SIGNOFF_CORNER', 'signoff')} ({condition})", flush=True)

    # Sweep vctrl
    spice.run(deck(header, cells, vdd), folder, timeout=TIMEOUT_S)
    data = measure.read_wrdata(folder / "levels.txt", ["vref"])
    floor, ceiling = levels(data["time"], data["vref"], vdd)

    print(f"floor_v = {floor:.4f}")
    print(f"ceiling_v = {ceiling:.4f}")
    print(f"window_mv = {1e3 * (ceiling - floor):.1f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"limiter levels bench failed: {error}", file=sys.stderr)
        sys.exit(1)
