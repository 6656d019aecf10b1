#!/usr/bin/env python3
"""nikel_ctrl constraint bench"""

import importlib.util
import os
import shutil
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
    results = work / "results" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    judged = work / "judged"

    # start from an empty run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / flow.PLATFORM / flow.DESIGN / flow.VARIANT, ignore_errors=True)
    shutil.rmtree(judged, ignore_errors=True)
    judged.mkdir()

    # synthesise with the flow's own settings
    print(f"synthesising in {work}", flush=True)
    env = dict(os.environ, WORK_HOME=str(work), FLOW_HOME=str(flow.FLOW_HOME))
    flow.run([str(flow.FLOW / "run.sh"), "synth"], judged / "synth.log", SYNTH_TIMEOUT_S, env)
    odb = results / "1_synth.odb"
    if not odb.is_file():
        raise flow.BenchError(f"missing {odb}")

    # time both corners against the SDC as written
    reports = {}
    for corner, name in flow.CORNER_LISTS.items():
        libs = flow.platform_libs(name, work)
        reports[corner] = judged / f"{corner}.rpt"
        print(f"timing the synthesised block at the {corner} corner ({len(libs)} Liberty files)", flush=True)
        corner_env = dict(os.environ, CTRL_LIBS=" ".join(libs), CTRL_ODB=str(odb),
                          CTRL_SDC=str(flow.FLOW / "nikel_ctrl.sdc"), CTRL_REPORT=str(reports[corner]),
                          PLATFORM_DIR=str(flow.FLOW_HOME / "platforms" / flow.PLATFORM))
        flow.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                  str(flow.FLOW / "synth_timing.tcl")], judged / f"{corner}.log", flow.STA_TIMEOUT_S, corner_env)
        setup, hold = flow.corner_slacks(reports[corner])
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns with ideal clocks", flush=True)
    slacks = {corner: flow.corner_slacks(path) for corner, path in reports.items()}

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
