#!/usr/bin/env python3
"""Model bench"""

import argparse
import concurrent.futures
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nikel import jitter, loopgain, measure, model, params, spice, trim  # noqa: E402
from nikel.loop import Setup  # noqa: E402

TYPICAL = "tt_0p70v_25c"

# Two ngspice processes at a time, because signoff runs the three corners side by side.
MODEL_RUNS = 2


def main():
    parser = argparse.ArgumentParser(description="Loop dynamics, lock times and jitter on the model.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    args = parser.parse_args()
    setup = Setup(args.corner)
    folder = setup.folder / "model"
    started = time.time()
    print(f"model bench at {setup.name}", flush=True)
    model.check_build(chain=True)

    # Measure the blocks
    values = params.measure(setup, folder / "params")
    print(f"parameters measured after {time.time() - started:.0f} s", flush=True)

    # Run the cold starts and the relock chain
    print(f"running the relock chain and cold starts at N = 5 to 8, {MODEL_RUNS} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(MODEL_RUNS) as pool:
        chain = pool.submit(model.relock, setup, values, folder / "relock")
        starts = {divide: pool.submit(model.cold_start, setup, values, folder / f"cold_{divide}", divide)
                  for divide in model.RATIOS}
        cold = {}
        for divide, job in starts.items():
            cold[divide] = job.result()
            result = cold[divide]
            print(f"cold start at N = {divide}: lock after {result['lock_us']:.3f} us, band {result['band']}, "
                  f"trim {result['trim']}, cal_fail {result['cal_fail']:04b}, {result['cpu_s']:.1f} s CPU",
                  flush=True)
        relock = chain.result()
    for change in relock["changes"]:
        print(f"relock N = {change['from']} to {change['ratio']}: {change['relock_us']:.3f} us, "
              f"band {change['band']}, trim {change['trim']}", flush=True)
    print(f"relock chain took {relock['cpu_s']:.1f} s CPU", flush=True)
    failed = [divide for divide, result in cold.items() if result["cal_fail"]]
    if failed:
        raise model.ModelError(f"cal_fail set at lock for N = {failed}")

    # Compute the loop figures with the logic's own trim table
    loop = loopgain.analyse(values, trims=trim.read_table())
    loopgain.print_cases(loop)

    # Estimate the jitter in the band and trim that the logic chose at N = 8
    # The row is judged at the typical corner only; the other corners print theirs beside it.
    noise = jitter.estimate(setup, values, folder / "jitter", band=cold[8]["band"], trim=cold[8]["trim"])
    print(f"jitter is an {jitter.NOTE}, not from a transient", flush=True)

    print(f"bandwidth_min_mhz = {loop['bandwidth_min_mhz']:.3f}")
    print(f"bandwidth_max_mhz = {loop['bandwidth_max_mhz']:.3f}")
    print(f"phase_margin_min_deg = {loop['phase_margin_min_deg']:.2f}")
    print(f"lock_cold_us = {max(result['lock_us'] for result in cold.values()):.4f}")
    print(f"relock_us = {relock['relock_us']:.4f}")
    print(f"bias_start_ns = {values['bias_start_s'] * 1e9:.2f}")
    if setup.name == TYPICAL:
        print(f"jitter_rms_ps = {noise['jitter_rms_ps']:.4f}")
    print(f"jitter_estimate_ps = {noise['jitter_rms_ps']:.4f}")
    for name, share in noise["by_source"].items():
        print(f"jitter_{name}_ps = {share:.4f}")
    print(f"ring_fom_db = {noise['ring_fom_db']:.2f}")
    for divide, result in cold.items():
        print(f"band_n{divide} = {result['band']}")
        print(f"trim_n{divide} = {result['trim']}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    print(f"bench took {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
