"""Closed loop on one mismatch die"""

import argparse
import concurrent.futures
import json
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from nikel import loop, measure, spice
from nikel import trim as trim_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
import match  # noqa: E402

PUMP = ROOT / "ip" / "charge_pump.sp"
PROBE = "vprobe_pump"
PROBE_NODE = "pump_out"
PROBE_VECTOR = f"i(v.xdut.{PROBE})"
PROBE_NAME = "ipump"
# The loop bench stops a run projected past 30 CPU minutes to keep CI inside its budget. This target runs
# outside CI, and a ringing die takes more points than a quiet one, so its guard is wider.
CPU_LIMIT_MIN = 90.0
NOMINAL = "nominal"
TITLE = "# Closed loop on transistors at N = 8 on one mismatch die and on the nominal die"
NOT_MEASURED = "not measured: "
HEADER_KEYS = ("command", "commit", "corner", "mismatch", "cycles")
DIE_KEYS = ("status", "band", "trim", "vctrl_start_v", "gain_ghz_per_v", "projected_cpu_min", "locked",
            "period_error_pct", "static_phase_error_ps", "offset_drift_ps", "power_mw", "charge_min_fc",
            "charge_max_fc", "charge_mean_fc", "vctrl_min_v", "vctrl_max_v", "cpu_min")
LOCK_KEYS = ("locked", "period_error_pct", "static_phase_error_ps", "offset_drift_ps")
WHOLE_KEYS = ("band", "trim", "locked")
COMMIT = re.compile(r"^[0-9a-f]{40}( with uncommitted changes)?$")


class DieLoopError(RuntimeError):
    pass


# Probe

def output_position(pump_text):
    """Position of the pump's vctrl port among its instance's nodes, from the cell's port list."""
    ports = None
    lines = pump_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "charge_pump"]:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            break
    if ports is None or ports.count("vctrl") != 1:
        raise DieLoopError("the pump cell has no subcircuit charge_pump with one vctrl port")
    return ports.index("vctrl")


def probed_top(top_text, pump_text):
    """Top cell text with a 0 V source between the pump's output and the node that it drives."""
    position = output_position(pump_text)
    lines = top_text.splitlines()
    pumps = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == "xpump"]
    if len(pumps) != 1:
        raise DieLoopError(f"{len(pumps)} pump instances in the top, not one")
    index = pumps[0]
    words = lines[index].split()
    if words[-1] != "charge_pump" or len(words) < position + 3:
        raise DieLoopError(f"the pump line is not an instance of charge_pump: {lines[index]!r}")
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise DieLoopError("the pump line is continued, which probed_top does not read")
    node = words[1 + position]
    words[1 + position] = PROBE_NODE
    probe = f"{PROBE} {PROBE_NODE} {node} 0"
    return "\n".join([*lines[:index], " ".join(words), probe, *lines[index + 1:]]) + "\n"


# Measures

def window_integral(time, value, start, stop):
    """Integral of value from start to stop, by the trapezoid rule on the run's own steps."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def cycle_charges(time, current, ref_edges, period, cycles):
    """Charge in C that current carries in each of the last cycles reference cycles of the record, and
    the span in s that those cycles cover.

    A cycle runs from half a period before its ref edge to half a period after it, so the up and down
    pulses of one comparison fall into the same cycle whichever edge leads.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(ref_edges, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 2:
        raise measure.MeasureError(f"time has {time.size} samples and current has shape {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(edges))):
        raise measure.MeasureError("a time, current or edge is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time is not increasing")
    if not period > 0 or int(cycles) != cycles or cycles < 1:
        raise measure.MeasureError(f"period {period} or cycles {cycles} is not usable")

    # Keep the cycles that the record covers whole
    slack = 1e-6 * period
    whole = edges[(edges - period / 2 >= time[0] - slack) & (edges + period / 2 <= time[-1] + slack)]
    if whole.size < cycles:
        raise measure.MeasureError(f"the record covers {whole.size} whole reference cycles, fewer than {cycles}")
    chosen = whole[-cycles:]
    if np.any(np.diff(chosen) < 0.9 * period) or np.any(np.diff(chosen) > 1.1 * period):
        raise measure.MeasureError("the ref edges of the last cycles are not a period apart")
    charges = [window_integral(time, current, max(edge - period / 2, time[0]), min(edge + period / 2, time[-1]))
               for edge in chosen]
    return np.array(charges), (chosen[0] - period / 2, chosen[-1] + period / 2)


def charge_figures(data, vdd, cycles=loop.LOCK_CYCLES):
    """Least, greatest and mean charge into vctrl a reference cycle in fC, and vctrl's span over those cycles."""
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    charges, (start, stop) = cycle_charges(data["time"], data[PROBE_NAME], ref_edges, 1 / loop.REF_HZ, cycles)
    window = (data["time"] >= start) & (data["time"] <= stop)
    return {"charge_min_fc": float(charges.min()) * 1e15, "charge_max_fc": float(charges.max()) * 1e15,
            "charge_mean_fc": float(charges.mean()) * 1e15,
            "vctrl_min_v": float(data["vctrl"][window].min()), "vctrl_max_v": float(data["vctrl"][window].max())}


# Record

def format_value(key, value):
    if isinstance(value, str):
        return value
    if key in WHOLE_KEYS:
        return str(int(value))
    return f"{value:.6g}" if key in ("vctrl_start_v", "vctrl_min_v", "vctrl_max_v") else f"{value:.4g}"


def write_record(path, header, dies):
    """Write the record: header values, then one section a die, in the order given."""
    lines = [TITLE]
    for key in HEADER_KEYS:
        lines.append(f"{key} = {header[key]}")
    for label, figures in dies.items():
        lines += ["", f"[{label}]"]
        for key in DIE_KEYS:
            lines.append(f"{key} = {format_value(key, figures[key])}")
    Path(path).write_text("\n".join(lines) + "\n")


def parse_value(key, text, where):
    if key == "status":
        if text == "completed" or (text.startswith("failed ") and len(text) > len("failed ")):
            return text
        raise DieLoopError(f"{where}: status {text!r} is neither completed nor a failure")
    if text.startswith(NOT_MEASURED) and text[len(NOT_MEASURED):].strip():
        return text
    try:
        value = float(text)
    except ValueError:
        raise DieLoopError(f"{where}: {key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DieLoopError(f"{where}: {key} = {text!r} is not finite")
    if key in WHOLE_KEYS and value != int(value):
        raise DieLoopError(f"{where}: {key} = {text!r} is not a whole number")
    if key == "locked" and value not in (0, 1):
        raise DieLoopError(f"{where}: locked = {text!r} is neither 0 nor 1")
    return int(value) if key in WHOLE_KEYS else value


def read_record(path):
    """(header, {label: figures}) of a record; anything missing, doubled, unknown or unparsed fails."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DieLoopError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    if not lines or lines[0] != TITLE:
        raise DieLoopError(f"{path} does not begin with the record's title")
    header, dies, section = {}, {}, None
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if not line.strip():
            continue
        found = re.fullmatch(r"\[(.+)\]", line.strip())
        if found:
            section = found.group(1)
            if section in dies:
                raise DieLoopError(f"{where}: section [{section}] again")
            dies[section] = {}
            continue
        key, sep, value = line.partition(" = ")
        if not sep or not value.strip():
            raise DieLoopError(f"{where}: {line!r} is not 'key = value'")
        key, value = key.strip(), value.strip()
        target, known = (header, HEADER_KEYS) if section is None else (dies[section], DIE_KEYS)
        if key not in known:
            raise DieLoopError(f"{where}: unknown key {key!r}")
        if key in target:
            raise DieLoopError(f"{where}: {key} again")
        target[key] = value if section is None else parse_value(key, value, where)

    # Check what the record must hold
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise DieLoopError(f"{path}: no {', '.join(missing)}")
    if not COMMIT.match(header["commit"]):
        raise DieLoopError(f"{path}: commit {header['commit']!r} is not a commit")
    if len(dies) != 2 or NOMINAL not in dies or not any(re.fullmatch(r"seed [1-9]\d*", label) for label in dies):
        raise DieLoopError(f"{path}: sections {list(dies)}, expected one seed and the nominal die")
    for label, figures in dies.items():
        missing = [key for key in DIE_KEYS if key not in figures]
        if missing:
            raise DieLoopError(f"{path}: [{label}] has no {', '.join(missing)}")
    return header, dies


# One die

def failure_line(log_path):
    """The first line of an ngspice log that says why it stopped, or ''."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return ""
    found = re.search(r"^.*(?:Timestep too small|simulation\(s\) aborted|^\s*Error).*$", text,
                      re.MULTILINE | re.IGNORECASE)
    return found.group(0).strip() if found else ""


def die_setup(corner, seed, folder):
    """Setup of one die: its cells carry the match bench's draws for the seed, or none for the nominal die."""
    setup = loop.Setup(corner)
    setup.folder = Path(folder)
    setup.folder.mkdir(parents=True, exist_ok=True)
    if seed is not None:
        sigma_fin = duty.vtsigma_fin(setup)
        setup.cells, ring = match.seeded_cells(setup.cells, seed, sigma_fin)
        print(f"seed {seed}: delvtrand on every device of {', '.join(match.MISMATCH_BLOCKS)}, sigma "
              f"{sigma_fin * 1e3:.1f} mV / sqrt(nfin), {len(ring)} ring devices drawn", flush=True)
    return setup


def record_measures(data, vdd, figures):
    """Lock figures, power and pump charge of a loop record; a measure that cannot be made says why."""
    try:
        lock = loop.lock_state(data, vdd)
        figures.update({key: lock[key] for key in LOCK_KEYS})
    except measure.MeasureError as error:
        for key in LOCK_KEYS:
            figures[key] = f"{NOT_MEASURED}{error}"
    try:
        figures["power_mw"] = loop.lock_power(data, vdd) * 1e3
    except measure.MeasureError as error:
        figures["power_mw"] = f"{NOT_MEASURED}{error}"
    try:
        figures.update(charge_figures(data, vdd))
    except measure.MeasureError as error:
        for key in ("charge_min_fc", "charge_max_fc", "charge_mean_fc", "vctrl_min_v", "vctrl_max_v"):
            figures[key] = f"{NOT_MEASURED}{error}"


def run_die(corner, seed, folder, limit_min=CPU_LIMIT_MIN):
    """Figures of the loop bench's run on one die, with every figure that could not be made saying why."""
    started = time.process_time()
    figures = {key: None for key in DIE_KEYS}
    stage = "setup"
    try:
        setup = die_setup(corner, seed, folder)

        # Find band and control voltage on this die
        stage = "band search and tuning"
        band, vctrl, gain = loop.locate_target(setup)
        trim = trim_table.read_table()[(loop.DIVIDE, band)]
        figures.update(band=band, trim=trim, vctrl_start_v=vctrl, gain_ghz_per_v=gain / 1e9)
        print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}", flush=True)

        # Probe the pump's output in this run's copy of the top
        top = (setup.folder / "nikel_ring_probed.sp").resolve()
        top.write_text(probed_top(loop.TOP.read_text(), PUMP.read_text()))

        # Find the operating point with the loop open, then the first fb edge
        stage = "operating point"
        circuit = loop.loop_circuit(setup.vdd, band, trim, 100.0, 100.0, top)
        voltages = loop.initial_state(setup, circuit, vctrl, setup.folder / "op")
        start = loop.start_state(vctrl)
        stage = "run to the first fb edge"
        first_fb, ref_delay_ns = loop.reference_start(setup, circuit, voltages, start, setup.folder / "prerun")
        print(f"first fb edge at {first_fb * 1e9:.3f} ns; reference starts at {ref_delay_ns:.3f} ns", flush=True)

        # Run the loop
        stage = "loop run"
        circuit = loop.loop_circuit(setup.vdd, band, trim, ref_delay_ns, loop.PFD_RELEASE_NS, top)
        deck = loop.loop_deck(setup, circuit, voltages, start, loop.RUN_NS, True, timed=True,
                              probes=(PROBE_VECTOR,))
        _, figures["projected_cpu_min"] = loop.run_timed(setup.folder / "loop", deck, limit_min=limit_min)
        stage = "loop record"
        data = loop.read_record(setup.folder / "loop" / "loop.txt", (PROBE_NAME,))
        figures["status"] = "completed"
        record_measures(data, setup.vdd, figures)
    except (RuntimeError, measure.MeasureError, trim_table.TrimError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        detail = failure_line(Path(folder) / "loop" / "deck.log") if stage == "loop run" else ""
        figures["status"] = f"failed at the {stage}: {error}" + (f" ({detail})" if detail else "")
        print(figures["status"], flush=True)
    for key, value in figures.items():
        if value is None:
            figures[key] = f"{NOT_MEASURED}{figures['status']}"
    figures["cpu_min"] = (time.process_time() - started) / 60 + spice.child_cpu_minutes()
    return figures


# Both dies

def git_commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def relay(stream, label):
    for line in stream:
        print(f"[{label}] {line.rstrip()}", flush=True)


def spawn_die(corner, seed, folder, limit_min):
    """Run one die in a process of its own, so that its CPU time is its own; returns its figures."""
    label = NOMINAL if seed is None else f"seed {seed}"
    result = Path(folder) / "figures.json"
    result.unlink(missing_ok=True)
    command = [sys.executable, "-m", "nikel.die_loop", "--corner", corner,
               "--die", NOMINAL if seed is None else str(seed), "--folder", str(folder),
               "--limit-min", str(limit_min)]
    Path(folder).mkdir(parents=True, exist_ok=True)
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        reader = threading.Thread(target=relay, args=(process.stdout, label))
        reader.start()
        code = process.wait()
        reader.join()
    if code != 0 or not result.is_file():
        raise DieLoopError(f"the {label} run ended with code {code} and no figures; see its lines above")
    return json.loads(result.read_text())


def run_both(corner, seed, base, limit_min):
    folders = {f"seed {seed}": base / f"seed{seed:02d}", NOMINAL: base / NOMINAL}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {label: pool.submit(spawn_die, corner, None if label == NOMINAL else seed, folder, limit_min)
                for label, folder in folders.items()}
        return {label: job.result() for label, job in jobs.items()}


def summary(label, figures):
    parts = [f"{key} {format_value(key, figures[key])}" for key in DIE_KEYS
             if not str(figures[key]).startswith(NOT_MEASURED)]
    return f"{label}: " + ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="The loop bench's closed loop on one mismatch die and on the "
                                                 "nominal die at one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", type=int, help="seed of the die, drawn as the match bench draws it")
    parser.add_argument("--record", help="record to write (default doc/die_loop_CORNER_seedN.txt)")
    parser.add_argument("--command", help="command to name in the record (default this one)")
    parser.add_argument("--limit-min", type=float, default=CPU_LIMIT_MIN,
                        help="stop a loop run projected past this many CPU minutes")
    parser.add_argument("--die", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args()
    corner = spice.corner(args.corner)["name"]

    # Run one die in this process
    if args.die is not None:
        seed = None if args.die == NOMINAL else int(args.die)
        figures = run_die(corner, seed, Path(args.folder), args.limit_min)
        (Path(args.folder) / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
        return 0

    if args.seed is None or args.seed < 1:
        raise DieLoopError("give a seed of 1 or more with --seed")
    record = Path(args.record) if args.record else ROOT / "doc" / f"die_loop_{corner}_seed{args.seed}.txt"
    command = args.command or "python3 -m nikel.die_loop " + " ".join(sys.argv[1:])
    commit = git_commit()
    print(f"die loop at {corner}: seed {args.seed} and the nominal die, at commit {commit}", flush=True)

    # Run the die and the nominal die side by side
    dies = run_both(corner, args.seed, ROOT / "build" / "die_loop" / corner, args.limit_min)
    sigma_fin = float(spice.corner(corner)["params"]["vtsigma_fin"])
    header = {"command": command, "commit": commit, "corner": corner,
              "mismatch": f"delvtrand on every device of {', '.join(match.MISMATCH_BLOCKS)}, sigma "
                          f"{sigma_fin * 1e3:.1f} mV / sqrt(nfin), drawn as the match bench draws its seeds",
              "cycles": str(loop.LOCK_CYCLES)}
    write_record(record, header, dies)
    read_record(record)
    for label, figures in dies.items():
        print(summary(label, figures), flush=True)
    print(f"record written to {record}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DieLoopError, RuntimeError, OSError, subprocess.CalledProcessError) as error:
        print(f"die loop failed: {error}", file=sys.stderr)
        sys.exit(1)
