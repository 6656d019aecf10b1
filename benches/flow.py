#!/usr/bin/env python3
"""nikel_ctrl layout bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "nikel_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600

# Liberty lists of the platform for each judged corner, whatever CORNERS the flow repairs
CORNER_LISTS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class BenchError(RuntimeError):
    pass


# Report parsers

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def route_violations(path):
    """Violations left by the detailed router: the last count that its log gives."""
    text = read_text(path)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise BenchError(f"no violation count in {path}")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing", text):
        raise BenchError(f"{path} does not finish detailed routing")
    return int(counts[-1])


def time_unit_ns(text, path):
    match = re.search(r"^\s*time\s+1(fs|ps|ns|us)\s*$", text, re.M)
    if not match:
        raise BenchError(f"no time unit in {path}")
    return TIME_UNITS_NS[match.group(1)]


def corner_slacks(path):
    """(setup, hold) worst slack in ns from one corner's report."""
    text = read_text(path)
    unit = time_unit_ns(text, path)
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"expected one worst {side} slack in {path}, found {len(found)}")
        try:
            slacks[side] = float(found[0]) * unit
        except ValueError:
            raise BenchError(f"unreadable {side} slack '{found[0]}' in {path}") from None
    return slacks["max"], slacks["min"]


def design_size(path):
    """(standard cells, their area in um2) from one corner's report."""
    text = read_text(path)
    cells = re.search(r"^standard cells (\d+)\s*$", text, re.M)
    area = re.search(r"^cell area ([0-9.]+) um2\s*$", text, re.M)
    if not cells or not area:
        raise BenchError(f"no cell count or design area in {path}")
    return int(cells.group(1)), float(area.group(1))


def judge_corners(reports):
    """Per-corner (setup, hold) in ns, the worst setup and hold of all, and the cell count and area."""
    if not reports:
        raise BenchError("no corner to judge")
    slacks = {corner: corner_slacks(path) for corner, path in reports.items()}
    sizes = {corner: design_size(path) for corner, path in reports.items()}
    if len(set(sizes.values())) != 1:
        raise BenchError(f"the corners see different designs: {sizes}")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return slacks, setup, hold, next(iter(sizes.values()))


# Runs

def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def run(command, log, timeout, env=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout,
                                    env=env, cwd=ROOT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))}: timed out after {timeout} s") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{tail}")


def platform_libs(name, work):
    log = work / f"print_{name}.log"
    run(["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"print-{name}"], log, 120)
    match = re.search(rf"^{name}:\s*(.+)$", read_text(log), re.M)
    if not match or not match.group(1).split():
        raise BenchError(f"the platform gives no {name}")
    libs = match.group(1).split()
    for lib in libs:
        if not Path(lib).is_file():
            raise BenchError(f"missing Liberty {lib}")
    return libs


def empty_run(work):
    """Results and judged folders of a run in work, emptied of any earlier run."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    judged = work / "judged"
    shutil.rmtree(judged, ignore_errors=True)
    judged.mkdir()
    return work / "results" / PLATFORM / DESIGN / VARIANT, judged


def time_corners(work, judged, script, env, what):
    """Report of each judged corner, each timed by script in its own OpenSTA session."""
    reports = {}
    for corner, name in CORNER_LISTS.items():
        libs = platform_libs(name, work)
        reports[corner] = judged / f"{corner}.rpt"
        print(f"timing the {what} block at the {corner} corner ({len(libs)} Liberty files)", flush=True)
        corner_env = dict(os.environ, **env, CTRL_LIBS=" ".join(libs), CTRL_REPORT=str(reports[corner]))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            judged / f"{corner}.log", STA_TIMEOUT_S, corner_env)
    return reports


def main():
    work = Path(os.environ.get("WORK_HOME") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # start from an empty run
    results, judged = empty_run(work)

    print(f"running the flow in {work}", flush=True)
    env = dict(os.environ, WORK_HOME=str(work), FLOW_HOME=str(FLOW_HOME))
    run([str(FLOW / "run.sh")], judged / "flow.log", FLOW_TIMEOUT_S, env)
    print("flow finished", flush=True)

    violations = route_violations(logs / "5_2_route.log")
    print(f"detailed routing left {violations} violations", flush=True)

    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    reports = time_corners(work, judged, FLOW / "corners.tcl",
                           {"CTRL_ODB": str(odb), "CTRL_SPEF": str(spef), "CTRL_SDC": str(FLOW / "nikel_ctrl.sdc")},
                           "routed")
    slacks, setup, hold, (cells, area) = judge_corners(reports)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", flush=True)

    print(f"route_violations = {violations}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ERROR {error}", file=sys.stderr, flush=True)
        sys.exit(1)
