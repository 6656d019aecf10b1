"""Strobe DLL under mismatch seeds"""

import argparse
import concurrent.futures
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

from nikel import measure, spice
from nikel.die_loop import git_commit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dll as bench  # noqa: E402
import duty  # noqa: E402

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
SEEDS = tuple(range(1, 21))
DIVIDE = 8
TARGET_HZ = 3.2e9
TOP = "nikel_strobe"
STROBE_BLOCKS = ("dll_decode", "dll_cell", "dll_supply", "dll_pump", "dll_detector", "dll_restorer",
                 "dll_driver", "nikel_strobe")
# Cycles of the clock from dll_en to the end of the run, 55 ns at 3.2 GHz. Lock came within 18 ns of dll_en
# on the nominal die and two seeds at each corner, so the 20-cycle window opens 30 ns after that.
RUN_CYCLES = 176
QUARTER_LIMIT_PCT = 4.0
DUTY_LIMITS_PCT = (45.0, 55.0)
JOBS = 6
TIMEOUT_S = 1800
NOMINAL = "nominal"
TITLE = "# Strobe DLL at N = 8 under threshold mismatch seeds, schematic"
HEADER_KEYS = ("command", "commit", "mismatch", "run", "window")
COLUMNS = ("corner", "die", "locked", "quarter_pct", "duty_clk_dq_pct", "duty_dqs_pct", "line_error_pct",
           "lock_ns", "cpu_min", "status")
FIGURES = COLUMNS[2:-1]
NO_FIGURE = "-"
LOCKED = "locked"
FAILED = "failed: "
SUMMARY_KEYS = ("seeds", "locked", "failed", "quarter_worst_pct", "quarter_rms_pct", "duty_min_pct",
                "duty_max_pct", "verdict")
COMMIT = re.compile(r"^[0-9a-f]{40}( with uncommitted changes)?$")


class MatchError(RuntimeError):
    pass


# Netlist

def bench_cells():
    """The dll bench's cells as signoff hands them to it, in the order of its cell list."""
    config = tomllib.loads((ROOT / "signoff" / "nikel-ring.toml").read_text())
    found = [entry for entry in config["bench"] if entry["name"] == "dll"]
    if len(found) != 1:
        raise MatchError(f"{len(found)} dll benches in the signoff configuration, not one")
    return "".join((ROOT / "ip" / f"{cell}.sp").read_text() + "\n" for cell in found[0]["cell"])


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in the text."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if name is not None:
                raise MatchError(f"subcircuit {words[1]} opens inside {name}")
            if any("=" in word for word in words):
                raise MatchError(f"subcircuit {words[1]} has parameters, which flatten does not pass on")
            name = words[1].lower()
            if name in found:
                raise MatchError(f"subcircuit {name} is defined twice")
            found[name] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            if name is None:
                raise MatchError(f"{line.strip()!r} closes no subcircuit")
            name = None
        elif name is not None and words and not first.startswith("*"):
            if first.startswith("+"):
                raise MatchError(f"a continued line in {name}, which flatten does not read: {line.strip()!r}")
            found[name][1].append(line.strip())
    if name is not None:
        raise MatchError(f"subcircuit {name} is never closed")
    return found


def _expand(cells, name, nodes, path, blocks, lines, owners, origins):
    """Lines of subcircuit name with its ports on nodes; path names the instance, '' for the top."""
    ports, body = cells[name]
    mapping = dict(zip(ports, nodes))

    def node(word):
        word = word.lower()
        if word in mapping:
            return mapping[word]
        if word == "0":
            return word
        made = f"{path}_{word}" if path else word
        if origins.setdefault(made, (path, word)) != (path, word):
            raise MatchError(f"node {made} of {path or name} is also node {origins[made][1]} of "
                             f"{origins[made][0] or name}")
        return made

    def element(word):
        return word if not path else f"{word[0]}{path}_{word[1:]}"

    for line in body:
        words = line.split()
        kind = words[0][0].lower()

        # Expand an instance in place
        if kind == "x":
            if any("=" in word for word in words):
                raise MatchError(f"{words[0]} in {name} passes parameters, which flatten does not read")
            child = words[-1].lower()
            if child not in blocks or child not in cells:
                raise MatchError(f"{words[0]} in {name} is an instance of {child}, which is not among the "
                                 f"flattened blocks")
            count = len(cells[child][0])
            if len(words) != count + 2:
                raise MatchError(f"{words[0]} in {name} has {len(words) - 2} nodes, {child} has {count} ports")
            inner = words[0].lower() if not path else f"{path}_{words[0].lower()}"
            _expand(cells, child, [node(word) for word in words[1:-1]], inner, blocks, lines, owners,
                    origins)
            continue

        # Rename an element's nodes
        if kind in ("n", "m"):
            count = 4
        elif kind in ("c", "r"):
            count = 2
        else:
            raise MatchError(f"{words[0]} in {name} is an element that flatten does not read: {line!r}")
        if len(words) < count + 2:
            raise MatchError(f"{words[0]} in {name} has too few fields: {line!r}")
        renamed = element(words[0])
        if renamed.lower() in owners:
            raise MatchError(f"element {renamed} comes twice, from {owners[renamed.lower()]} and {name}")
        owners[renamed.lower()] = name
        lines.append(" ".join([renamed, *(node(word) for word in words[1:count + 1]), *words[count + 1:]]))


def flatten(text, top=TOP, blocks=STROBE_BLOCKS):
    """The text with the top subcircuit replaced by one of the same name and ports that holds every
    element of every instance below it, each device on a line of its own.

    Every instance in the hierarchy must be of one of the blocks. An internal node or element of an
    instance is named after the instance path (xcell0_middle, Nxcell0_n1).
    """
    cells = subcircuits(text)
    blocks = {block.lower() for block in blocks}
    top = top.lower()
    if top not in cells:
        raise MatchError(f"no subcircuit {top} in the netlist")
    ports = cells[top][0]
    lines = []
    _expand(cells, top, ports, "", blocks, lines, {}, {})

    # Put the flat top where the original was
    flat = [f".subckt {top} {' '.join(ports)}", *lines, f".ends {top}"]
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and words[1].lower() == top:
            inside = True
            out += flat
        elif inside:
            inside = first != ".ends"
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def seeded_cells(text, seed, sigma_fin):
    """Cells with the seed's draws on every device of the strobe, and the draws.

    The strobe is flattened first, because a draw on a subcircuit's definition would repeat on every
    instance of it, and the delay cells, restorers and drivers would all match exactly.
    """
    flat = flatten(text)
    seeded, draws = duty.with_mismatch(flat, seed, sigma_fin, (TOP,))
    if not draws:
        raise MatchError(f"seed {seed} draws nothing on the strobe")
    return seeded, draws


def restorer_holds(flat_text, vdd, top=TOP, instance="xstrobe"):
    """.ic line holding every restorer of the flat strobe with its input low.

    The bench holds its own output buffer's restorer that way. Under some seeds Newton also fails on the
    strobe's ten restorers, whose self-biased inputs sit at the trip point of three high-gain stages
    each, so every die starts with them held too. The hold ends at the operating point, 5 ns before
    dll_en.
    """
    _, body = subcircuits(flat_text)[top.lower()]
    nodes = sorted({word for line in body for word in line.split()[1:5]
                    if word.endswith(("_coupled", "_inverted"))})
    coupled = [node for node in nodes if node.endswith("_coupled")]
    if not coupled or len(nodes) != 2 * len(coupled):
        raise MatchError(f"the flat strobe has {len(coupled)} restorer inputs and {len(nodes) - len(coupled)} "
                         f"inverted nodes, not one of each a restorer")
    levels = " ".join(f"v({instance}.{node})={0 if node.endswith('_coupled') else vdd}" for node in nodes)
    return f".ic {levels}"


# Start point

def start_lines(vdd, vref, cells, nominal=None):
    """The bench's start holds, the restorers held too, and the nominal die's start point as a nodeset.

    The bench's holds alone left Newton without a start point on three seeds at tt, and with the
    restorers held too on three of the 63 dies at the three corners. From the nominal die's point as a
    nodeset every one of the 63 solved within a second.
    """
    lines = [*bench.start_lines(vdd, vref), restorer_holds(cells, vdd)]
    return lines + (duty.nodeset_lines(nominal) if nominal else [])


def solve_start(header, cells, vdd, lines, vref, folder, nominal=None):
    """Every node of one die at its start, solved as the bench solves it."""
    deck = bench.start_deck(header, cells, [*lines, *start_lines(vdd, vref, cells, nominal)])
    spice.run(deck, Path(folder), timeout=TIMEOUT_S)
    return bench.read_start(Path(folder) / "start.txt")


def corner_start(corner, folder):
    """Band, vctrl and vref as the bench finds them, and the nominal die's start point."""
    folder = Path(folder)
    spec = spice.corner(corner)
    vdd = spec["vdd"]
    header = spice.header(corner)
    cells = flatten(bench_cells())
    band, vctrl = bench.operating_point(spec["process"], spec["temp"], vdd, DIVIDE, TARGET_HZ)
    log = spice.run(bench.reference_deck(header, cells, vdd, vctrl), folder / "reference", timeout=TIMEOUT_S)
    vref = spice.measures(log).get("vref_level")
    if vref is None:
        raise MatchError(f"no vref in {folder / 'reference' / 'deck.log'}")
    lines = bench.circuit(vdd, band, vctrl, vref, 1e9 / TARGET_HZ)
    voltages = solve_start(header, cells, vdd, lines, vref, folder / "start")
    return {"band": band, "vctrl": vctrl, "vref": vref, "voltages": voltages}


# One die

def run_length_ns(period_ns):
    return bench.ENABLE_NS + RUN_CYCLES * period_ns


def die_figures(time_points, waves, vdd, period, stop):
    """Figures of one lock record, with the status that the record gives the die."""
    if time_points[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the record ends at {time_points[-1] * 1e9:.3f} ns, before "
                                   f"{stop * 1e9:.3f} ns")
    found = bench.lock_figures(time_points, waves, vdd, period)
    figures = {
        "locked": int(bool(found["locked"])), "quarter_pct": found["quarter_pct"],
        "duty_clk_dq_pct": found["duty"]["clk_dq"], "duty_dqs_pct": found["duty"]["dqs"],
        "line_error_pct": found["line_error_pct"], "lock_ns": found["lock_ns"],
    }
    if figures["locked"]:
        figures["status"] = LOCKED
    else:
        dithering = "dithers" if found["dithering"] else "does not dither"
        figures["status"] = (f"{FAILED}no lock, line error {found['line_error_pct']:.2f} % and the "
                             f"detector {dithering}")
    return figures


def run_die(corner, seed, folder, start):
    """Lock run from enable on one die, the nominal one for seed None; a failure is the die's result."""
    started = time.process_time()
    folder = Path(folder)
    figures = {key: None for key in FIGURES}
    stage = "setup"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        spec = spice.corner(corner)
        vdd = spec["vdd"]
        header = spice.header(corner)
        cells = bench_cells()
        if seed is None:
            cells = flatten(cells)
        else:
            sigma_fin = duty.vtsigma_fin(argparse.Namespace(name=spec["name"]))
            cells, draws = seeded_cells(cells, seed, sigma_fin)
            print(f"seed {seed}: {len(draws)} strobe devices drawn, sigma {sigma_fin * 1e3:.1f} mV / sqrt(nfin)",
                  flush=True)

        # Solve the die's own start point
        stage = "start point"
        lines = bench.circuit(vdd, start["band"], start["vctrl"], start["vref"], 1e9 / TARGET_HZ)
        voltages = solve_start(header, cells, vdd, lines, start["vref"], folder / "start", start["voltages"])

        # Lock from enable
        stage = "lock run"
        stop_ns = run_length_ns(1e9 / TARGET_HZ)
        lines += bench.ic_lines(voltages)
        spice.run_with_retry(bench.lock_deck(header, cells, lines, stop_ns),
                             lambda: bench.lock_deck(header, cells, lines, stop_ns, options=bench.RETRY_OPTIONS,
                                                     step_ps=bench.RETRY_STEP_PS),
                             folder / "lock", timeout=TIMEOUT_S,
                             note=f"repeating at order 1 and {bench.RETRY_STEP_PS} ps")
        stage = "lock record"
        time_points, waves = bench.read_lock(folder / "lock" / "lock.txt")
        figures.update(die_figures(time_points, waves, vdd, 1 / TARGET_HZ, stop_ns * 1e-9))
    except (RuntimeError, measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        figures["status"] = f"{FAILED}{stage}, {error}".replace("\n", " ")
    figures["cpu_min"] = (time.process_time() - started) / 60 + spice.child_cpu_minutes()
    print(f"{die_label(seed)} at {corner}: {figures['status']}", flush=True)
    return figures


def die_label(seed):
    return NOMINAL if seed is None else f"seed {seed}"


# Summary

def rms(values):
    if not values:
        raise MatchError("no values for an rms")
    return math.sqrt(sum(value * value for value in values) / len(values))


def corner_summary(rows, seeds=SEEDS):
    """Summary of one corner's seeded dies: counts, the worst and rms quarter error and the duty range.

    rows are the corner's seeded rows in any order. The worst quarter error keeps its sign, and on a tie
    in magnitude the lower seed wins, so the order of the rows never matters. Figures come from every
    die that was measured; a die without figures is a failure and stays in the count.
    """
    if not rows:
        raise MatchError("no seeded dies to summarise")
    rows = sorted(rows, key=lambda row: row["die"])
    measured = [row for row in rows if row["quarter_pct"] is not None]
    failed = [row["die"] for row in rows if row["status"] != LOCKED]
    summary = {"seeds": len(rows), "locked": sum(row["status"] == LOCKED for row in rows), "failed": failed}
    if measured:
        worst = max(measured, key=lambda row: (abs(row["quarter_pct"]), -row["die"]))
        duties = [(row[f"duty_{name}_pct"], row["die"], name) for row in measured for name in ("clk_dq", "dqs")]
        least = min(duties, key=lambda item: (item[0], item[1]))
        greatest = max(duties, key=lambda item: (item[0], -item[1]))
        summary.update(quarter_worst=(worst["quarter_pct"], worst["die"]),
                       quarter_rms=rms([row["quarter_pct"] for row in measured]),
                       duty_min=least, duty_max=greatest)

    # Judge the corner
    reasons = []
    missing = sorted(set(seeds) - {row["die"] for row in rows})
    if failed:
        reasons.append(f"seed{'s' if len(failed) > 1 else ''} {', '.join(map(str, failed))} failed")
    if measured and abs(summary["quarter_worst"][0]) > QUARTER_LIMIT_PCT:
        reasons.append(f"quarter-cycle error past {QUARTER_LIMIT_PCT:g} %")
    if measured and (summary["duty_min"][0] < DUTY_LIMITS_PCT[0] or summary["duty_max"][0] > DUTY_LIMITS_PCT[1]):
        reasons.append(f"duty outside {DUTY_LIMITS_PCT[0]:g} to {DUTY_LIMITS_PCT[1]:g} %")
    if reasons:
        counted = [f"{len(rows)} of the {len(seeds)} seeds run"] if missing else []
        summary["verdict"] = "not met: " + ", ".join(counted + reasons)
    elif missing:
        summary["verdict"] = f"not judged: {len(rows)} of the {len(seeds)} seeds run"
    else:
        summary["verdict"] = "met"
    return summary


def summary_lines(summary):
    """key = value lines of a corner summary, in the record's order."""
    failed = ", ".join(map(str, summary["failed"])) or "none"
    if "quarter_worst" in summary:
        value, seed = summary["quarter_worst"]
        worst = f"{value:+.3f} (seed {seed})"
        spread = f"{summary['quarter_rms']:.3f}"
        least = "{:.2f} (seed {}, {})".format(*summary["duty_min"])
        greatest = "{:.2f} (seed {}, {})".format(*summary["duty_max"])
    else:
        worst = spread = least = greatest = "not measured: no seed has figures"
    values = (str(summary["seeds"]), str(summary["locked"]), failed, worst, spread, least, greatest,
              summary["verdict"])
    return [f"{key} = {value}" for key, value in zip(SUMMARY_KEYS, values)]


# Record

def format_figure(key, value):
    if value is None:
        return NO_FIGURE
    if key == "locked":
        return str(int(value))
    if key == "quarter_pct":
        return f"{value:+.3f}"
    if key == "cpu_min":
        return f"{value:.2f}"
    return f"{value:.3f}" if key == "line_error_pct" else f"{value:.2f}"


def row_line(row):
    die = NOMINAL if row["die"] is None else str(row["die"])
    return " ".join([row["corner"], die, *(format_figure(key, row[key]) for key in FIGURES), row["status"]])


def write_record(path, header, rows):
    """Header, one line a die in the order given, then a summary of each corner's seeds."""
    lines = [TITLE, *(f"{key} = {header[key]}" for key in HEADER_KEYS), "", " ".join(COLUMNS)]
    lines += [row_line(row) for row in rows]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        seeded = [row for row in rows if row["corner"] == corner and row["die"] is not None]
        lines += ["", f"[{corner}]", *summary_lines(corner_summary(seeded))]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_row(line, where):
    words = line.split(maxsplit=len(COLUMNS) - 1)
    if len(words) != len(COLUMNS):
        raise MatchError(f"{where}: {len(words)} fields, not {len(COLUMNS)}: {line!r}")
    row = {"corner": words[0]}
    if words[0] not in CORNERS:
        raise MatchError(f"{where}: unknown corner {words[0]!r}")
    if words[1] == NOMINAL:
        row["die"] = None
    elif re.fullmatch(r"[1-9]\d*", words[1]):
        row["die"] = int(words[1])
    else:
        raise MatchError(f"{where}: die {words[1]!r} is neither nominal nor a seed")
    for key, text in zip(FIGURES, words[2:-1]):
        if text == NO_FIGURE:
            row[key] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise MatchError(f"{where}: {key} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MatchError(f"{where}: {key} {text!r} is not finite")
        row[key] = value
    status = words[-1]
    row["status"] = status

    # Check the row against its status
    if row["cpu_min"] is None:
        raise MatchError(f"{where}: no cpu_min")
    if row["locked"] not in (None, 0, 1):
        raise MatchError(f"{where}: locked {row['locked']} is neither 0 nor 1")
    if row["locked"] is not None:
        row["locked"] = int(row["locked"])
    measured = [row[key] is not None for key in FIGURES if key != "cpu_min"]
    if any(measured) and not all(measured):
        raise MatchError(f"{where}: some figures but not all")
    if status == LOCKED:
        if row["locked"] != 1:
            raise MatchError(f"{where}: status locked without locked = 1")
    elif not (status.startswith(FAILED) and status[len(FAILED):].strip()):
        raise MatchError(f"{where}: status {status!r} is neither locked nor a failure")
    elif row["locked"] == 1:
        raise MatchError(f"{where}: a failure with locked = 1")
    return row


def read_record(path):
    """(header, rows, {corner: summary lines}); a missing, doubled, garbled or inconsistent line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != TITLE:
        raise MatchError(f"{path} does not begin with the record's title")
    header, rows, sections, section, table = {}, [], {}, None, False
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if not line.strip():
            continue
        found = re.fullmatch(r"\[(.+)\]", line.strip())
        if found:
            section = found.group(1)
            if section not in CORNERS or section in sections:
                raise MatchError(f"{where}: section [{section}] is unknown or comes again")
            sections[section] = []
        elif section is not None:
            sections[section].append(line)
        elif line.split() == list(COLUMNS):
            if table:
                raise MatchError(f"{where}: the column line comes again")
            table = True
        elif table:
            rows.append(parse_row(line, where))
        else:
            key, sep, value = line.partition(" = ")
            if not sep or key not in HEADER_KEYS or key in header or not value.strip():
                raise MatchError(f"{where}: {line!r} is not a header line")
            header[key] = value

    # Check what the record must hold
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise MatchError(f"{path}: no {', '.join(missing)}")
    if not COMMIT.match(header["commit"]):
        raise MatchError(f"{path}: commit {header['commit']!r} is not a commit")
    if not rows:
        raise MatchError(f"{path}: no dies")
    dies = [(row["corner"], row["die"]) for row in rows]
    if len(set(dies)) != len(dies):
        raise MatchError(f"{path}: a die comes twice")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    if list(sections) != corners:
        raise MatchError(f"{path}: summaries of {list(sections)}, dies at {corners}")
    for corner in corners:
        seeded = [row for row in rows if row["corner"] == corner and row["die"] is not None]
        if not seeded:
            raise MatchError(f"{path}: no seeds at {corner}")
        if sections[corner] != summary_lines(corner_summary(seeded)):
            raise MatchError(f"{path}: the summary of {corner} does not follow from its dies")
    return header, rows, sections


# Every die

def relay(stream, label):
    for line in stream:
        print(f"[{label}] {line.rstrip()}", flush=True)


def spawn_die(corner, seed, folder, start_path):
    """Run one die in a process of its own, so that its CPU time is its own; a crash is its failure."""
    label = f"{corner} {die_label(seed)}"
    result = Path(folder) / "figures.json"
    result.unlink(missing_ok=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "nikel.dll_match", "--corner", corner,
               "--die", NOMINAL if seed is None else str(seed), "--folder", str(folder), "--start", str(start_path)]
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        reader = threading.Thread(target=relay, args=(process.stdout, label))
        reader.start()
        code = process.wait()
        reader.join()
    if code != 0 or not result.is_file():
        return failed_die(corner, seed, f"the die's process ended with code {code} and no figures")
    return {"corner": corner, "die": seed, **json.loads(result.read_text())}


def failed_die(corner, seed, reason, cpu_min=0.0):
    return {"corner": corner, "die": seed, **{key: None for key in FIGURES}, "cpu_min": cpu_min,
            "status": f"{FAILED}{reason}"}


def prepare_corner(corner, folder):
    """Write the corner's start for its dies; returns its path, or the reason that it failed."""
    path = Path(folder) / "start.json"
    path.unlink(missing_ok=True)
    try:
        start = corner_start(corner, folder)
    except (RuntimeError, measure.MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        reason = f"nominal start point, {error}".replace("\n", " ")
        print(f"{corner}: {reason}", flush=True)
        return None, reason
    path.write_text(json.dumps(start, indent=1) + "\n")
    print(f"{corner}: band {start['band']}, vctrl {start['vctrl']:.4f} V, vref {start['vref']:.4f} V, "
          f"{len(start['voltages'])} nodes in the nominal start point", flush=True)
    return path, None


def run_all(corners, seeds, base, jobs):
    """Rows of every die: each corner's nominal die, then its seeds in order."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        # Solve each corner's nominal start point
        starts = dict(zip(corners, pool.map(lambda corner: prepare_corner(corner, base / corner), corners)))
        print(f"nominal start points solved in {spice.child_cpu_minutes():.2f} CPU minutes", flush=True)

        # Run every die
        futures = []
        for corner in corners:
            path, reason = starts[corner]
            for seed in (None, *seeds):
                if path is None:
                    futures.append(failed_die(corner, seed, reason))
                    continue
                folder = base / corner / ("nominal" if seed is None else f"seed{seed:02d}")
                futures.append(pool.submit(spawn_die, corner, seed, folder, path))
        return [entry if isinstance(entry, dict) else entry.result() for entry in futures]


def mismatch_text(corners):
    sigmas = sorted({float(spice.corner(corner)["params"]["vtsigma_fin"]) for corner in corners})
    sigma = " and ".join(f"{value * 1e3:.1f}" for value in sigmas)
    return (f"delvtrand on every device of {', '.join(STROBE_BLOCKS)}, sigma {sigma} mV / sqrt(nfin), "
            f"drawn as the duty bench draws its seeds on the flattened strobe; bias, limiter and output_buffer "
            f"nominal")


def main():
    parser = argparse.ArgumentParser(description="Strobe DLL lock at N = 8 on fixed mismatch seeds and on the "
                                                 "nominal die, at every corner.")
    parser.add_argument("--corner", action="append", help="corner to run (default all three); may repeat")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="seeds (default 1 to 20)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"dies run side by side (default {JOBS})")
    parser.add_argument("--record", default=str(ROOT / "doc" / "dll_match_run.txt"))
    parser.add_argument("--command", help="command to name in the record (default this one)")
    parser.add_argument("--die", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    parser.add_argument("--start", help=argparse.SUPPRESS)
    args = parser.parse_args()

    # Run one die in this process
    if args.die is not None:
        corner = spice.corner(args.corner[0])["name"]
        seed = None if args.die == NOMINAL else int(args.die)
        start = json.loads(Path(args.start).read_text())
        figures = run_die(corner, seed, Path(args.folder), start)
        (Path(args.folder) / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
        return 0

    corners = [spice.corner(name)["name"] for name in (args.corner or CORNERS)]
    if not args.seeds or min(args.seeds) < 1 or len(set(args.seeds)) != len(args.seeds):
        raise MatchError("give distinct seeds of 1 or more")
    if args.jobs < 1:
        raise MatchError("give at least one job")
    command = args.command or "python3 -m nikel.dll_match " + " ".join(sys.argv[1:])
    commit = git_commit()
    period_ns = 1e9 / TARGET_HZ
    print(f"strobe DLL match at {', '.join(corners)}: seeds {', '.join(map(str, args.seeds))} and the nominal "
          f"die, {args.jobs} jobs, commit {commit}", flush=True)

    # Run every die
    rows = run_all(corners, args.seeds, ROOT / "build" / "dll_match", args.jobs)
    header = {
        "command": command, "commit": commit, "mismatch": mismatch_text(corners),
        "run": f"{TARGET_HZ / 1e9:.1f} GHz (N = {DIVIDE}), dll_en at {bench.ENABLE_NS:g} ns, {RUN_CYCLES} "
               f"cycles to the end at {run_length_ns(period_ns):.2f} ns",
        "window": f"the last {bench.WINDOW_CYCLES} cycles; limits {QUARTER_LIMIT_PCT:g} % of the period "
                  f"for the quarter-cycle error and {DUTY_LIMITS_PCT[0]:g} to {DUTY_LIMITS_PCT[1]:g} % duty",
    }
    record = Path(args.record)
    write_record(record, header, rows)
    _, _, sections = read_record(record)

    # Report
    for row in rows:
        print(row_line(row), flush=True)
    for corner, lines in sections.items():
        print(f"[{corner}]", *lines, sep="\n", flush=True)
    seeded = [row["cpu_min"] for row in rows if row["die"] is not None]
    print(f"dies {sum(row['cpu_min'] for row in rows):.2f} CPU minutes ({sum(seeded) / len(seeded):.2f} a seed), "
          f"{spice.child_cpu_minutes():.2f} in all", flush=True)
    print(f"record written to {record}", flush=True)

    # Fail on a failed die or a missed limit
    nominal_failed = [row["corner"] for row in rows if row["die"] is None and row["status"] != LOCKED]
    missed = [corner for corner, lines in sections.items() if "verdict = not met" in " ".join(lines)]
    if nominal_failed or missed:
        print(f"dll match: nominal die failed at {', '.join(nominal_failed) or 'no corner'}, not met at "
              f"{', '.join(missed) or 'no corner'}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MatchError, RuntimeError, OSError, subprocess.CalledProcessError) as error:
        print(f"dll match failed: {error}", file=sys.stderr)
        sys.exit(1)
