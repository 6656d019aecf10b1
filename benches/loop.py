#!/usr/bin/env python3
"""Loop bench"""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import measure, model, spice  # noqa: E402
from nikel.loop import (C2_OFFSET_V, PFD_RELEASE_NS, PHASE_ERROR_PS, REF_HZ, RUN_NS,  # noqa: E402
                        TARGET_HZ, Setup, initial_state, locate_target, lock_power, lock_state,
                        loop_circuit, loop_deck, read_record, record_edges, reference_start, run_timed,
                        start_state)
from nikel import trim as trim_table  # noqa: E402


MODEL_VCTRL = (0.15, 0.25, 0.45, 0.55)


def model_parameters(setup, band, vctrl, folder):
    """Model parameters measured in this run, with the start voltage at the target as a point of the ring table.

    The phase-step run never leaves its band, so the table holds that band alone, repeated in every
    row that the oscillator takes.
    """
    from nikel import params, ringsweep

    vmid = setup.vdd / 2
    others = [level for level in MODEL_VCTRL if abs(level - vctrl) > 0.01]
    # Run the parameter runs one at a time, because they hide behind the loop run anyway and the other
    # corners' loop runs time their first 20 ns beside them
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        ring = pool.submit(ringsweep.sweep, setup, [(band, level) for level in others], folder / "ring")
        pump = pool.submit(params.pump_currents, setup, folder / "pump", vmid)
        timing = pool.submit(params.delays, setup, folder / "delays")
        regulator = pool.submit(params.regulator_response, setup, folder / "regulator", band, vctrl)
        points = sorted([*zip(others, ring.result()), (vctrl, TARGET_HZ)])
        result = {"corner": setup.name, "vdd_v": setup.vdd, "vmid_v": vmid, "ref_hz": REF_HZ,
                  **params.filter_values(setup.cells, setup.header), "pump": pump.result(),
                  **timing.result(), **regulator.result()}
    voltages = [level for level, _ in points]
    row = [freq for _, freq in points]
    result["ring_table"] = {"vctrl_v": voltages, "freq_hz": [row] * 8}
    print("model ring table, band {}: {}".format(
        band, ", ".join(f"{level:.4f} V {freq / 1e9:.4f} GHz" for level, freq in points)), flush=True)
    return result


def model_step(setup, band, trim, vctrl):
    """The model's response to the loop bench's own start, from parameters measured here."""
    from nikel import model

    folder = setup.folder / "model"
    values = model_parameters(setup, band, vctrl, folder)
    step = model.phase_step(setup, values, folder / "step", band, trim, vctrl, vctrl + C2_OFFSET_V,
                            PHASE_ERROR_PS * 1e-12, RUN_NS * 1e-9, release_s=PFD_RELEASE_NS * 1e-9)
    for moment, kind in step["slips"]:
        print(f"model slip at {moment * 1e9:.3f} ns: fb {kind} a cycle", flush=True)
    return step["offsets_s"]


def write_offsets(path, offsets):
    lines = ["cycle offset_s"] + [f"{index} {value:.6e}" for index, value in enumerate(offsets)]
    Path(path).write_text("\n".join(lines) + "\n")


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
        band, vctrl, gain = locate_target(setup)
    trim = trim_table.read_table()[(8, band)]
    print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}", flush=True)

    # Find the operating point with the loop open
    circuit = loop_circuit(setup.vdd, band, trim, 100.0, 100.0)
    voltages = initial_state(setup, circuit, vctrl, setup.folder / "op")
    start = start_state(vctrl)

    # Find the first fb edge after the PFD's release, with the PFD held in reset
    first_fb, ref_delay_ns = reference_start(setup, circuit, voltages, start, setup.folder / "prerun")
    print(f"first fb edge at {first_fb * 1e9:.3f} ns; reference starts at {ref_delay_ns:.3f} ns", flush=True)

    # Run the model beside the whole loop
    folder = setup.folder / "loop"
    circuit = loop_circuit(setup.vdd, band, trim, ref_delay_ns, PFD_RELEASE_NS)
    # Start the model's runs once the loop run has timed its first 20 ns alone
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        model_runs = []
        _, projected = run_timed(folder, loop_deck(setup, circuit, voltages, start, RUN_NS, True, timed=True),
                                 on_projected=lambda: model_runs.append(
                                     pool.submit(model_step, setup, band, trim, vctrl)))
        model_offsets = model_runs[0].result()
    data = read_record(folder / "loop.txt")
    ref_edges, fb_edges, _ = record_edges(data, setup.vdd)
    t_end = data["time"][-1]
    figures = lock_state(data, setup.vdd)
    power = lock_power(data, setup.vdd)
    first_offset = (fb_edges[fb_edges > ref_edges[0] - 0.5 / REF_HZ][0] - ref_edges[0]) * 1e12
    print(f"initial ref-to-fb offset {first_offset:.1f} ps (fb lags when positive)", flush=True)
    print(f"final vctrl {data['vctrl'][-1]:.4f} V, period error {figures['period_error_pct']:.4f} %, "
          f"offset drift {figures['offset_drift_ps']:.3f} ps", flush=True)

    # Count the slips of the whole run
    # After a slip each ref edge pairs with its nearest fb edge, so the lock rule still judges the run's end.
    schematic_offsets, slips = measure.slip_offsets(ref_edges, fb_edges, (ref_edges[0], t_end - 0.5 / REF_HZ))
    for moment, kind in slips:
        print(f"slip at {moment * 1e9:.3f} ns: fb {kind} a cycle", flush=True)
    if figures["slips"]:
        print(f"{figures['slips']} of the slips fall in the last {LOCK_CYCLES} reference cycles", flush=True)

    # Compare the phase-step responses
    cycles = min(len(schematic_offsets), len(model_offsets))
    write_offsets(setup.folder / "schematic_offsets.txt", schematic_offsets[:cycles])
    write_offsets(setup.folder / "model_offsets.txt", model_offsets[:cycles])
    error = model.model_error_pct(schematic_offsets[:cycles], model_offsets[:cycles])
    print(f"model against schematic over {cycles} reference cycles: first offsets "
          f"{schematic_offsets[0] * 1e12:.1f} and {model_offsets[0] * 1e12:.1f} ps", flush=True)

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_start = {vctrl:.4f}")
    print(f"projected_cpu_min = {projected:.2f}")
    print(f"locked = {figures['locked']}")
    print(f"slips = {len(slips)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.3f}")
    print(f"model_error_pct = {error:.3f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, trim_table.TrimError, subprocess.TimeoutExpired,
            KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
