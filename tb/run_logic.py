#!/usr/bin/env python3
"""nikel_ctrl logic bench."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel.search import TraceError, check_trace, read_trace  # noqa: E402

RTL = ROOT / "rtl"
TB = ROOT / "tb"
CASES = ["cold_n5", "cold_n6", "cold_n7", "cold_n8", "cal_fail", "skew", "drift", "slip",
         "relock", "relock_search", "search_edges", "registers", "reset_search", "settle_order",
         "reset_settle", "dll_enable", "dll_ratio", "dll_loss", "dll_short"]
CASE_TIMEOUT_S = 300
WORKERS = 2


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("nikel_*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")
    return sources


def run(command, cwd, timeout=120):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))}: timed out after {timeout} s") from None
    return result


def lint(work):
    warnings = 0
    for top, extra in (("nikel_ctrl", []), ("nikel_ctrl_cosim", [RTL / "nikel_ctrl_cosim.v"])):
        result = run(["verilator", "--lint-only", "-Wall", f"-I{RTL}", "--top-module", top,
                      *map(str, extra), *map(str, rtl_sources())], work)
        found = len(re.findall(r"^%(Warning|Error)", result.stderr, re.M))
        if result.returncode != 0 and found == 0:
            raise BenchError(f"verilator lint of {top} failed:\n{result.stderr}")
        warnings += found
        print(f"lint {top}: {found} warnings or errors", flush=True)
        if found:
            print(result.stderr, flush=True)
    return warnings


def compile_bench(work, name, sources):
    output = work / f"{name}.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{RTL}", f"-I{TB}", "-o", str(output),
                  *map(str, sources)], work)
    if result.returncode != 0:
        raise BenchError(f"iverilog {name} failed:\n{result.stdout}{result.stderr}")
    print(f"compiled {name}", flush=True)
    return output


def run_case(work, image, case):
    started = time.monotonic()
    result = run(["vvp", "-n", str(image), f"+case={case}"], work, timeout=CASE_TIMEOUT_S)
    (work / f"{case}.log").write_text(result.stdout + result.stderr)
    return case, result, time.monotonic() - started


def judge_case(case, result):
    """Return (failures, figures) of one case, or raise when it did not run to its end."""
    text = result.stdout
    done = re.search(r"^done case=(\S+) checks=(\d+) failures=(\d+)$", text, re.M)
    if result.returncode != 0 or not done or done.group(1) != case:
        raise BenchError(f"case {case} did not finish (exit {result.returncode}):\n{text[-2000:]}{result.stderr}")
    failures = int(done.group(3))
    for line in re.findall(r"^FAIL .*$", text, re.M):
        print(f"  {line}", flush=True)
    try:
        problems = check_trace(read_trace(text))
    except TraceError as error:
        problems = [f"unreadable trace: {error}"]
    for problem in problems:
        print(f"  FAIL {case}: search differs from the rule: {problem}", flush=True)
    figures = {}
    for kind, key, value in re.findall(r"^(cold|relock|drift|slip)\b.*?\b(lock_us|loss_us)=(-?[\d.]+)", text, re.M):
        figures.setdefault((kind, key), []).append(float(value))
    return failures + len(problems), int(done.group(2)), figures


def reset_test(work, image):
    result = run(["vvp", "-n", str(image)], work, timeout=CASE_TIMEOUT_S)
    (work / "reset.log").write_text(result.stdout + result.stderr)
    unknown = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not unknown or not failures:
        raise BenchError(f"reset test did not finish (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    for line in re.findall(r"^(?:FAIL|unknown output) .*$", result.stdout, re.M):
        print(f"  {line}", flush=True)
    return int(unknown.group(1)), int(failures.group(1))


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    cases = sys.argv[1:] or CASES

    print("linting rtl/ with Verilator", flush=True)
    failures = lint(work)

    print("compiling with Icarus", flush=True)
    bench = compile_bench(work, "bench", [*rtl_sources(), TB / "nikel_analog_model.sv", TB / "tb_nikel_ctrl.sv"])
    reset = compile_bench(work, "reset", [*rtl_sources(), TB / "tb_reset.sv"])

    print("running the reset test", flush=True)
    unknown_outputs, reset_failures = reset_test(work, reset)
    print(f"reset test: {unknown_outputs} unknown outputs, {reset_failures} failures", flush=True)
    failures += reset_failures

    figures = {}
    ran = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_case, work, bench, case) for case in cases]
        for job in jobs:
            case, result, seconds = job.result()
            case_failures, checks, case_figures = judge_case(case, result)
            ran += 1
            failures += case_failures
            for key, values in case_figures.items():
                figures.setdefault(key, []).extend(values)
            print(f"case {case}: {checks} checks, {case_failures} failures, {seconds:.1f} s", flush=True)

    cold = figures.get(("cold", "lock_us"), [])
    relock = figures.get(("relock", "lock_us"), [])
    if cold:
        print(f"cold_lock_worst_us = {max(cold):.3f}")
    if relock:
        print(f"relock_worst_us = {max(relock):.3f}")
    print(f"cases = {ran}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ERROR {error}", file=sys.stderr, flush=True)
        sys.exit(1)
