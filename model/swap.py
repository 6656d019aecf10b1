#!/usr/bin/env python3
"""Block-by-block swap from the behavioural loop to transistors"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import loop, measure, spice  # noqa: E402

OSDI = ROOT / "build" / "model" / "vco.osdi"
CORNER = "tt"

# Each stage names the blocks that are transistors; the rest stay behavioural.
STAGES = {
    "pfd": ["pfd"],
    "pump": ["pfd", "charge_pump", "bias"],
    "divider": ["pfd", "charge_pump", "bias", "divider"],
}


def stage_circuit(setup, transistors, band, trim, vctrl, gain, ref_delay_ns, pfd_release_ns):
    vdd = setup.vdd
    period_ns = 1e9 / loop.REF_HZ
    icp = (16 + trim) * loop.PUMP_UNIT_A
    lines = [
        f"vdd vdd 0 {vdd}",
        *loop.control_sources(vdd, band, trim),
        f"vdiv_reset div_reset 0 pwl(0 {vdd} {loop.DIV_RELEASE_NS}n {vdd} {loop.DIV_RELEASE_NS + 0.02}n 0)",
        f"vpfd_reset pfd_reset 0 pwl(0 {vdd} {pfd_release_ns}n {vdd} {pfd_release_ns + 0.02}n 0)",
        f"vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns}n 25p 25p {period_ns / 2 - 0.025}n {period_ns}n)",
        "rref_source ref_source ref 200",
        "xpfd ref fb pfd_reset up upb dn dnb vdd 0 pfd",
        "xfilter vctrl vdd 0 loop_filter",
    ]

    # pump
    if "charge_pump" in transistors:
        lines += ["xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
                  "xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd 0 "
                  "charge_pump"]
    else:
        lines += [f"bup 0 vctrl i={icp / vdd}*v(up)", f"bdn vctrl 0 i={icp / vdd}*v(dn)",
                  "cup up 0 1f", "cdn dn 0 1f", "cupb upb 0 1f", "cdnb dnb 0 1f"]

    # oscillator and divider
    # Start the divided output at its low point, a quarter period before a rising edge, so that it has no
    # edge at t = 0.
    lines += [
        "nvco vctrl clk_source vco_div phase vco_model",
        "rclk_source clk_source clk_div 100",
        f".model vco_model vco(vdd={vdd} f0={loop.TARGET_HZ} v0={vctrl:.5f} kvco={gain:.4g} n={loop.DIVIDE} "
        f"fmin=1e9 fmax=6e9 phase0={-loop.DIVIDE * 0.25} sharpness=10)",
        "ccd clk_div 0 1f",
    ]
    if "divider" in transistors:
        lines.append("xdivider clk_div div1 div0 div_reset fb vdd 0 divider")
        lines.append("rvco_div vco_div 0 1meg")
    else:
        lines.append("rvco_div vco_div fb 1")
        lines.append("cfb fb 0 1f")
    lines.append("rphase phase 0 1meg")
    return lines


def run_stage(name, band, trim, vctrl, gain):
    setup = loop.Setup(CORNER)
    setup.folder = ROOT / "build" / "swap" / name
    setup.folder.mkdir(parents=True, exist_ok=True)
    transistors = STAGES[name]
    init = f"set num_threads=1\nosdi {spice.osdi_path()}\nosdi {OSDI}\n"

    circuit = stage_circuit(setup, transistors, band, trim, vctrl, gain, 100.0, 100.0)
    voltages = loop.initial_state(setup, circuit, vctrl, setup.folder / "op", init)
    start = loop.start_state(vctrl, prefix="", ring=False)

    def stage_deck(circuit, stop_ns, record):
        return loop.loop_deck(setup, circuit, voltages, start, stop_ns, record, prefix="", output="clk_div")

    prerun = spice.run(stage_deck(circuit, loop.DIV_RELEASE_NS + 4.0, False),
                       setup.folder / "prerun", timeout=1800, init=init)
    first_fb = spice.measures(prerun).get("first_fb")
    if first_fb is None:
        raise RuntimeError(f"{name}: no fb edge in the prerun")
    ref_delay_ns = first_fb * 1e9 - loop.PHASE_ERROR_PS / 1e3 - 0.0125
    folder = setup.folder / "loop"
    circuit = stage_circuit(setup, transistors, band, trim, vctrl, gain, ref_delay_ns, loop.DIV_RELEASE_NS)
    _, projected = loop.run_timed(folder, stage_deck(circuit, loop.RUN_NS, True), init)
    data = measure.read_wrdata(folder / "loop.txt", ["ref", "fb", "clk", "vctrl", "ivdd"])
    level = setup.vdd / 2
    edges = {key: measure.crossings(data["time"], data[key], level, "rise") for key in ("ref", "fb", "clk")}
    figures = measure.lock_figures(edges["ref"], edges["fb"], edges["clk"], data["time"][-1],
                                   1 / loop.REF_HZ, 1 / loop.TARGET_HZ, loop.LOCK_CYCLES)
    return name, figures, projected


def main():
    parser = argparse.ArgumentParser(description="Run the swap stages at the typical corner.")
    parser.add_argument("--start", nargs=3, type=float, required=True, metavar=("BAND", "VCTRL", "GAIN"),
                        help="band, vctrl and gain (Hz/V) found by the loop bench's ring runs")
    parser.add_argument("--stages", nargs="*", default=list(STAGES))
    args = parser.parse_args()
    band, vctrl, gain = int(args.start[0]), args.start[1], args.start[2]
    trim = loop.trim_code(gain)
    print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}", flush=True)

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(len(args.stages)) as pool:
        jobs = {pool.submit(run_stage, name, band, trim, vctrl, gain): name for name in args.stages}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                _, figures, projected = job.result()
            except (RuntimeError, measure.MeasureError) as error:
                print(f"{name}: failed: {error}", flush=True)
                failed += 1
                continue
            print(f"{name}: locked {figures['locked']}, static phase error "
                  f"{figures['static_phase_error_ps']:.2f} ps, period error {figures['period_error_pct']:.4f} %, "
                  f"offset drift {figures['offset_drift_ps']:.3f} ps, {projected:.1f} CPU minutes", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
