"""ngspice runs outside signoff: corner headers, run folders, measures."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nikel-ring.limits.toml"
BLOCKS = ["bias", "pfd", "charge_pump", "loop_filter", "limiter", "regulator",
          "ring", "output_buffer", "divider"]
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
SHORT_NAMES = {"tt": "tt_0p70v_25c", "ss": "ss_0p665v_125c", "ff": "ff_0p735v_m40c"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def osdi_path():
    path = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def corner(name):
    table = corners()
    name = SHORT_NAMES.get(name, name)
    if name not in table:
        raise RuntimeError(f"unknown corner {name}; known: {', '.join(table)}")
    return table[name]


def header(name, overrides=None):
    """Model include, temperature and parameters of one corner, as signoff writes them."""
    spec = corner(name)
    params = {"vdd": spec["vdd"], **spec.get("params", {})}
    temp = spec["temp"]
    for key, value in (overrides or {}).items():
        if key == "temp":
            temp = value
        else:
            params[key] = value
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[spec["process"]]
    lines = [f"* {spec['name']}", f".include {model}", f".temp {temp}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def netlist(blocks=BLOCKS):
    return "".join(f".include {ROOT / 'ip' / (block + '.sp')}\n" for block in blocks)


def write_spiceinit(folder, init=None):
    """One thread and the kit's OSDI model, unless the caller gives its own lines."""
    if init is None:
        init = f"set num_threads=1\nosdi {osdi_path()}\n"
    (Path(folder) / ".spiceinit").write_text(init)


def compose(deck_text, corner_name, overrides=None, blocks=BLOCKS):
    """Put the corner header and the blocks after the deck's title line."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{header(corner_name, overrides)}{netlist(blocks)}{body}"


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def measures(text):
    """Lines 'name = number' of an ngspice log; a failed measure is absent."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def run(deck_text, folder, timeout=None, init=None):
    """Run one deck in its own folder; returns the log. Raises on an ngspice failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, init)
    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}; see {folder / 'deck.log'}")
    return log


def run_with_retry(deck_text, retry_deck, folder, timeout=None, note="repeating on a finer step"):
    """Run a deck, and once more as retry_deck() when ngspice stopped with timestep too small."""
    try:
        return run(deck_text, folder, timeout=timeout)
    except RuntimeError:
        log = Path(folder) / "deck.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
        print(f"timestep too small in {folder}; {note}", flush=True)
        return run(retry_deck(), folder, timeout=timeout)


def child_cpu_minutes():
    """CPU minutes of every finished child process, ngspice runs included."""
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def main():
    parser = argparse.ArgumentParser(description="Run a block deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a corner parameter or temp")
    parser.add_argument("--out", help="run folder (default build/runs/DECK-CORNER)")
    args = parser.parse_args()

    overrides = dict(item.split("=", 1) for item in args.set)
    deck = Path(args.deck)
    folder = Path(args.out) if args.out else ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}"
    log = run(compose(deck.read_text(), args.corner, overrides), folder)
    for name, value in measures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
