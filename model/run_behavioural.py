#!/usr/bin/env python3
"""Behavioural loop runs"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "pll_behavioural.sp"
SOURCE = ROOT / "model" / "vco.va"
BUILD = ROOT / "build" / "model"
OSDI = BUILD / "vco.osdi"

CASES = {
    "nominal": {},
    "kvco_2g": {"kvco": "2e9"},
    "kvco_5g": {"kvco": "5e9"},
    "icp_20u": {"icp": "20u"},
    "icp_60u": {"icp": "60u"},
}
FIGURES = ["locked", "static_offset_ps", "settling_ns", "initial_offset_ps", "offset_drift_ps",
           "period_error_pct", "vctrl_final", "cpu_s"]
LOCK_CYCLES = 20
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def report(text, stream=sys.stdout):
    stream.write(text + "\n")
    stream.flush()


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a plain number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def compile_model():
    if OSDI.is_file() and OSDI.stat().st_mtime >= SOURCE.stat().st_mtime:
        return
    report(f"compiling {SOURCE.relative_to(ROOT)}")
    BUILD.mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", str(SOURCE), "-o", str(OSDI)], check=True)


def write_deck(name, overrides):
    text = DECK.read_text()
    params = dict(PARAM.findall(text))
    unknown = set(overrides) - set(params)
    if unknown:
        raise SystemExit(f"unknown parameter(s): {', '.join(sorted(unknown))}")

    # rewrite the parameter lines
    def replace(match):
        key = match.group(1)
        return f".param {key}={overrides.get(key, match.group(2))}"

    text = PARAM.sub(replace, text)
    text = text.replace(".include ../ip/", f".include {ROOT / 'ip'}/")
    params.update(overrides)

    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder, params


def run_ngspice(folder):
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)

    # Set returncode by hand because os.wait4 reaped the child behind Popen's back.
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_raw(path):
    data = path.read_bytes()
    start = data.index(b"Binary:\n")
    header = data[:start].decode()
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", header, re.MULTILINE)
    values = np.frombuffer(data, dtype=np.float64, offset=start + len("Binary:\n"),
                           count=points * len(names)).reshape(points, len(names))
    return {name: values[:, index] for index, name in enumerate(names)}


def rising_edges(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def analyse(waves, params):
    vdd = number(params["vdd"])
    reference_period = 1 / number(params["fref"])
    target_period = reference_period / number(params["n"])
    time = waves["time"]

    # pair every reference edge with the nearest divided edge
    reference = rising_edges(time, waves["v(ref)"], vdd / 2)
    divided = rising_edges(time, waves["v(fb)"], vdd / 2)
    output = rising_edges(time, waves["v(out)"], vdd / 2)
    if len(reference) < LOCK_CYCLES + 2 or len(divided) < 2:
        raise RuntimeError("too few reference or divided edges")
    nearest = np.clip(np.searchsorted(divided, reference), 1, len(divided) - 1)
    nearest -= np.abs(divided[nearest - 1] - reference) < np.abs(divided[nearest] - reference)
    offset = divided[nearest] - reference

    # judge lock over the last reference cycles
    window = offset[-(LOCK_CYCLES + 1):]
    start, stop = reference[-(LOCK_CYCLES + 1)], reference[-1]
    inside = output[(output >= start) & (output <= stop)]
    period_error = np.max(np.abs(np.diff(inside) / target_period - 1))
    drift = np.ptp(window)
    static = np.mean(window)
    locked = period_error < 1e-3 and drift < 1e-12

    # settle to within 1 ps of the static offset
    settled = float("nan")
    outside = np.nonzero(np.abs(offset - static) >= 1e-12)[0]
    if locked:
        settled = reference[outside[-1] + 1] if len(outside) else reference[0]

    return {
        "locked": int(locked),
        "static_offset_ps": static * 1e12,
        "settling_ns": settled * 1e9,
        "initial_offset_ps": offset[0] * 1e12,
        "offset_drift_ps": drift * 1e12,
        "period_error_pct": period_error * 100,
        "vctrl_final": float(np.mean(waves["v(vctrl)"][time >= start])),
    }


def simulate(name, overrides):
    folder, params = write_deck(name, overrides)
    report(f"{name}: running in {folder.relative_to(ROOT)}")
    code, cpu = run_ngspice(folder)
    log = (folder / "deck.log").read_text()
    if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", log,
                              re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {folder / 'deck.log'}")
    raw = folder / "behavioural.raw"
    if not raw.is_file():
        raise RuntimeError(f"{name}: no waveforms written")

    # check that the run reached its stop time
    waves = read_raw(raw)
    stop = number(params["tstop"])
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: run ended at {waves['time'][-1]:.4g} s of {stop:.4g} s")

    try:
        figures = analyse(waves, params)
    except RuntimeError as error:
        raise RuntimeError(f"{name}: {error}") from None
    figures["cpu_s"] = cpu
    report(f"{name}: done in {cpu:.1f} s of CPU")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the behavioural loop and print its figures.")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run only this case (repeatable)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a deck parameter in every case")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()

    common = dict(item.split("=", 1) for item in args.set)
    names = args.case or list(CASES)
    compile_model()

    # run the cases side by side
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(simulate, name, {**CASES[name], **common}) for name in names}
    failed = False
    results = {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (RuntimeError, ValueError) as error:
            report(str(error), sys.stderr)
            failed = True

    # print the figures
    for name, figures in results.items():
        for figure in FIGURES:
            value = figures.get(figure)
            if value is None or not np.isfinite(value):
                report(f"{name}: figure {figure} is missing", sys.stderr)
                failed = True
                continue
            report(f"{name}.{figure} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
