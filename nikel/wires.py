"""Margins with doubled wire loads"""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "nikel-ring.toml"
LIMITS = ROOT / "signoff" / "nikel-ring.limits.toml"
BENCHES = ("ring", "limit", "pump", "duty", "model", "loop")
DOUBLED_CWIRE = "0.30e-15"
DEFAULT_OUT = ROOT / "build" / "wires"
TABLE = ROOT / "doc" / "wire_loads_table.rst"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")


class WiresError(RuntimeError):
    pass


# Limits and figures

def read_rows(path=LIMITS):
    """Rows of the specification with a bound: name -> (min, max, unit, stretch)."""
    data = tomllib.loads(Path(path).read_text())
    rows = {}
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise WiresError(f"row {spec.get('name')} has no bound")
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), bool(spec.get("stretch")))
    if not rows:
        raise WiresError(f"no rows in {path}")
    return rows


def read_benches(path=LIMITS):
    """Bench behind each row: name -> bench."""
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec["figure"].split(".")[0] for spec in data.get("spec", [])}


def read_specs(path=LIMITS):
    """Each row's figure, description and the corners that judge it: name -> dict."""
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: {"figure": spec["figure"], "about": spec.get("about", ""),
                           "corners": tuple(spec.get("corners", CORNERS))}
            for spec in data.get("spec", [])}


def read_values(path):
    """Figures of a signoff run: (row, corner) -> list of values over the row's conditions."""
    path = Path(path)
    if not path.is_file():
        raise WiresError(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WiresError(f"{path} has no row, where and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise WiresError(f"{path} line {number}: value {record['value']!r} is not a number") from None
            if not record["where"] or not record["row"]:
                raise WiresError(f"{path} line {number}: no row or corner")
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise WiresError(f"{path} holds no figures")
    return values


def worst(values, low, high):
    """Value nearest its bound: the least against a minimum, the greatest against a maximum."""
    if not values:
        raise WiresError("no values to judge")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    return min(values) if low is not None else max(values)


def margin(value, low, high):
    """Spare to the nearer bound, as a share of that bound; None where the bound is zero."""
    spares = []
    if low is not None:
        spares.append((value - low, low))
    if high is not None:
        spares.append((high - value, high))
    spare, bound = min(spares)
    return None if bound == 0 else spare / abs(bound)


def spare(value, low, high):
    """Spare to the nearer bound, in the row's unit."""
    return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []))


def compare(rows, base, doubled):
    """Per row and corner: worst figure in both runs and both margins."""
    lines = []
    for name, (low, high, unit, stretch) in rows.items():
        for corner in CORNERS:
            first, second = base.get((name, corner)), doubled.get((name, corner))
            if first is None and second is None:
                continue
            entry = {"row": name, "corner": corner, "unit": unit, "stretch": stretch, "low": low, "high": high,
                     "base": None, "doubled": None, "base_margin": None, "doubled_margin": None}
            if first is not None:
                entry["base"] = worst(first, low, high)
                entry["base_margin"] = margin(entry["base"], low, high)
            if second is not None:
                entry["doubled"] = worst(second, low, high)
                entry["doubled_margin"] = margin(entry["doubled"], low, high)
            lines.append(entry)
    return lines


def moved_most(lines, count=3):
    """Rows whose margin moved most between the runs, by the change in points of their limit."""
    moves = {}
    for entry in lines:
        if entry["base_margin"] is None or entry["doubled_margin"] is None:
            continue
        change = entry["doubled_margin"] - entry["base_margin"]
        if abs(change) > abs(moves.get(entry["row"], (0.0, ""))[0]):
            moves[entry["row"]] = (change, entry["corner"])
    ranked = sorted(moves.items(), key=lambda item: -abs(item[1][0]))
    return [(row, change, corner) for row, (change, corner) in ranked[:count]]


def moved_in_unit(lines):
    """Rows with a zero limit whose worst figure changed, with the change in their unit."""
    moves = []
    for entry in lines:
        if entry["base_margin"] is None and entry["doubled_margin"] is None and \
                entry["base"] is not None and entry["doubled"] is not None and entry["base"] != entry["doubled"]:
            moves.append((entry["row"], entry["doubled"] - entry["base"], entry["corner"]))
    return moves


# Report

def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def figure_text(value):
    return "not measured" if value is None else f"{value:.4g}"


def margin_text(share, value, low, high):
    if value is None:
        return ""
    if share is None:
        return f"{spare(value, low, high):+.3g} (unit)"
    return f"{100 * share:+.1f} %"


def render(lines, base_name, doubled_name):
    """reStructuredText tables of every row at every corner, and the rows that moved most."""
    text = [
        ".. Generated by python3 -m nikel.wires report; do not edit.",
        "",
        f"Figures at 0.15 fF come from {base_name}. Figures at 0.30 fF come from {doubled_name}. "
        "Both are schematic figures. A margin is the spare to the limit as a share of the limit, "
        "and a row whose limit is zero gives its spare in its own unit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        "     - 0.15 fF",
        "     - Margin",
        "     - 0.30 fF",
        "     - Margin",
    ]
    for entry in lines:
        unit = f" {entry['unit']}" if entry["unit"] else ""
        row = entry["row"] + (" (stretch)" if entry["stretch"] else "")
        text += [
            f"   * - {row}",
            f"     - {entry['corner']}",
            f"     - {limit_text(entry['low'], entry['high'])}{unit}",
            f"     - {figure_text(entry['base'])}",
            f"     - {margin_text(entry['base_margin'], entry['base'], entry['low'], entry['high'])}",
            f"     - {figure_text(entry['doubled'])}",
            f"     - {margin_text(entry['doubled_margin'], entry['doubled'], entry['low'], entry['high'])}",
        ]
    text += ["", "Largest moves of margin, in points of the limit:", ""]
    for row, change, corner in moved_most(lines):
        text.append(f"- {row} at {corner}: {100 * change:+.1f} points")
    moves = moved_in_unit(lines)
    if moves:
        text += ["", "Moves of rows whose limit is zero, in their own unit:", ""]
        for row, change, corner in moves:
            unit = next(entry["unit"] for entry in lines if entry["row"] == row)
            text.append(f"- {row} at {corner}: {change:+.4g} {unit}")
    return "\n".join(text) + "\n"


def worst_margins(rows, values):
    """Per row: the corner with the least margin, its worst figure and that margin."""
    result = {}
    for name, (low, high, unit, stretch) in rows.items():
        best = None
        for corner in CORNERS:
            if (name, corner) not in values:
                continue
            value = worst(values[(name, corner)], low, high)
            share = margin(value, low, high)
            key = share if share is not None else spare(value, low, high)
            if best is None or key < best[0]:
                best = (key, corner, value, share)
        if best is not None:
            result[name] = best[1:]
    return result


# Runs

def run_doubled(out, benches, cores):
    """Every bench at every corner with cwire doubled."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--at", f"cwire={DOUBLED_CWIRE}",
               "-j", str(cores), "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    values = Path(out) / "spec" / "values.csv"
    if not values.is_file():
        raise WiresError(f"signoff sim exited with {result.returncode} and left no {values}")
    return values


def main():
    parser = argparse.ArgumentParser(description="Margins with every wire load doubled.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run every bench at every corner with cwire = 0.30 fF")
    run.add_argument("--out", default=str(DEFAULT_OUT))
    run.add_argument("--bench", action="append", help="only this bench (repeatable)")
    run.add_argument("-j", "--cores", type=int, default=8)
    margins = commands.add_parser("margins", help="worst-corner margin of every row in one run")
    margins.add_argument("values", help="values.csv of a signoff run")
    report = commands.add_parser("report", help="write the table from two runs' values.csv")
    report.add_argument("base", help="values.csv of a run at 0.15 fF")
    report.add_argument("doubled", nargs="+", help="values.csv of the runs at 0.30 fF")
    report.add_argument("--base-name", required=True, help="words that name the run at 0.15 fF")
    report.add_argument("--doubled-name", required=True, help="words that name the run at 0.30 fF")
    report.add_argument("--output", default=str(TABLE))
    args = parser.parse_args()

    if args.command == "run":
        values = run_doubled(Path(args.out), args.bench or BENCHES, args.cores)
        print(f"figures with doubled wire loads in {values}", flush=True)
        return 0

    rows = read_rows()
    if args.command == "margins":
        for name, (corner, value, share) in worst_margins(rows, read_values(args.values)).items():
            low, high, unit, _ = rows[name]
            print(f"{name}: {margin_text(share, value, low, high)} at {corner} ({value:.4g} {unit})")
        return 0

    benches = read_benches()
    rows = {name: row for name, row in rows.items() if benches[name] in BENCHES}
    base = read_values(args.base)
    doubled = {}
    for path in args.doubled:
        doubled.update(read_values(path))
    lines = compare(rows, base, doubled)
    missing = [f"{entry['row']} at {entry['corner']}" for entry in lines
               if entry["base"] is None or entry["doubled"] is None]
    for item in missing:
        print(f"not measured in one run: {item}", flush=True)
    Path(args.output).write_text(render(lines, args.base_name, args.doubled_name))
    print(f"wrote {args.output} ({len(lines)} rows and corners)", flush=True)
    for row, change, corner in moved_most(lines):
        print(f"moved most: {row} at {corner}, {100 * change:+.1f} points", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WiresError, tomllib.TOMLDecodeError) as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
