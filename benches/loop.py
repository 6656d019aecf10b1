#!/usr/bin/env python3
"""Loop bench"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, spice  # noqa: E402
from nikel.loop import (DIV_RELEASE_NS, LOCK_CYCLES, PHASE_ERROR_PS, REF_HZ, RUN_NS,  # noqa: E402
                        TARGET_HZ, Setup, find_operating_point, initial_state, loop_circuit,
                        loop_deck, run_timed, start_state)
from nikel import trim as trim_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Closed loop on transistors at N = 8.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    parser.add_argument("--start", nargs=3, type=float, metavar=("BAND", "VCTRL", "GAIN"),
                        help="skip the ring runs and start from a known band, vctrl and gain (Hz/V)")
    args = parser.parse_args()
    setup = Setup(args.corner)
    print(f"loop bench at {setup.name}", flush=True)

    # Find band and control voltage
    if args.start:
        band, vctrl, gain = int(args.start[0]), args.start[1], args.start[2]
    else:
        band, vctrl, gain = find_operating_point(setup)
    trim = trim_table.read_table()[(8, band)]
    print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}", flush=True)

    # Find the operating point with the loop open
    circuit = loop_circuit(setup.vdd, band, trim, 100.0, 100.0)
    voltages = initial_state(setup, circuit, vctrl, setup.folder / "op")
    start = start_state(vctrl)

    # Find the first fb edge with the PFD held in reset
    prerun = spice.run(loop_deck(setup, circuit, voltages, start, DIV_RELEASE_NS + 4.0, False),
                       setup.folder / "prerun", timeout=1800)
    first_fb = spice.measures(prerun).get("first_fb")
    if first_fb is None:
        raise RuntimeError("no fb edge after the divider's reset; see prerun/deck.log")
    ref_delay_ns = first_fb * 1e9 - PHASE_ERROR_PS / 1e3 - 0.0125
    print(f"first fb edge at {first_fb * 1e9:.3f} ns; reference starts at {ref_delay_ns:.3f} ns", flush=True)

    # Run the whole loop
    folder = setup.folder / "loop"
    circuit = loop_circuit(setup.vdd, band, trim, ref_delay_ns, DIV_RELEASE_NS)
    _, projected = run_timed(folder, loop_deck(setup, circuit, voltages, start, RUN_NS, True))
    data = measure.read_wrdata(folder / "loop.txt", ["ref", "fb", "clk_out", "vctrl", "ivdd"])
    level = setup.vdd / 2
    ref_edges = measure.crossings(data["time"], data["ref"], level, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], level, "rise")
    out_edges = measure.crossings(data["time"], data["clk_out"], level, "rise")
    t_end = data["time"][-1]
    figures = measure.lock_figures(ref_edges, fb_edges, out_edges, t_end, 1 / REF_HZ, 1 / TARGET_HZ,
                                   LOCK_CYCLES)
    power = measure.average_power(data["time"], data["ivdd"], setup.vdd,
                                  t_end - LOCK_CYCLES / REF_HZ, t_end)
    first_offset = (fb_edges[fb_edges > ref_edges[0] - 0.5 / REF_HZ][0] - ref_edges[0]) * 1e12
    print(f"initial ref-to-fb offset {first_offset:.1f} ps (fb lags when positive)", flush=True)
    print(f"final vctrl {data['vctrl'][-1]:.4f} V, period error {figures['period_error_pct']:.4f} %, "
          f"offset drift {figures['offset_drift_ps']:.3f} ps", flush=True)

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_start = {vctrl:.4f}")
    print(f"projected_cpu_min = {projected:.2f}")
    print(f"locked = {figures['locked']}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, trim_table.TrimError, subprocess.TimeoutExpired,
            KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
