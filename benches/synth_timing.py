#!/usr/bin/env python3
"""nikel_ctrl constraint bench"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SYNTH_TIMEOUT_S = 900


def main():
    work = Path(os.environ.get("WORK_HOME") or ROOT / "build" / "synth_timing").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # start from an empty run
    results, judged = flow.empty_run(work)

    # synthesise with the flow's own settings
    print(f"synthesising in {work}", flush=True)
    env = dict(os.environ, WORK_HOME=str(work), FLOW_HOME=str(flow.FLOW_HOME))
    flow.run([str(flow.FLOW / "run.sh"), "synth"], judged / "synth.log", SYNTH_TIMEOUT_S, env)
    odb = results / "1_synth.odb"
    if not odb.is_file():
        raise flow.BenchError(f"missing {odb}")

    # time both corners against the SDC as written
    reports = flow.time_corners(work, judged, flow.FLOW / "synth_timing.tcl",
                                {"CTRL_ODB": str(odb), "CTRL_SDC": str(flow.FLOW / "nikel_ctrl.sdc"),
                                 "PLATFORM_DIR": str(flow.FLOW_HOME / "platforms" / flow.PLATFORM)},
                                "synthesised")
    slacks = {corner: flow.corner_slacks(path) for corner, path in reports.items()}
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns with ideal clocks", flush=True)

    for corner, (setup, _) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"cpu_min = {flow.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flow.BenchError as error:
        print(f"ERROR {error}", file=sys.stderr, flush=True)
        sys.exit(1)
