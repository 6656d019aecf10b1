"""Whole IP on transistors"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nikel import dll, loop, measure, spice
from nikel import trim as trim_table
from nikel.die_loop import git_commit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dll as dll_bench  # noqa: E402

STROBE_BLOCKS = ["dll_decode", "dll_cell", "dll_supply", "dll_pump", "dll_detector", "dll_restorer", "dll_driver",
                 "nikel_strobe"]

# dll_en rises 300 ns after the PFD's release, and the run ends at the loop bench's own stop. The typical run
# met the loop bench's lock rule from 258 ns after the release onward, and the record says whether the rule
# held at dll_en.
ENABLE_AFTER_RELEASE_NS = 300.0
ENABLE_NS = loop.PFD_RELEASE_NS + ENABLE_AFTER_RELEASE_NS
AFTER_ENABLE_NS = 80.0
STOP_NS = ENABLE_NS + AFTER_ENABLE_NS
ENABLE_SOURCE_OHM = 100
LOGIC_LOAD_F = 1e-15
# The projection counts points at the loop deck's cost a point, and the strobe adds devices and edges. This
# target runs outside CI, so its hang guard is wider than the loop bench's.
CPU_LIMIT_MIN = 120.0

TITLE = "# Whole IP on transistors at N = 8: the loop bench's closed loop with the strobe DLL on its clk_dll"
HEADER_KEYS = ("command", "commit", "corner")
SECTION_KEYS = {
    "run": ("band", "trim", "vctrl_start_v", "dll_enable_ns", "stop_ns", "pll_cycles", "dll_cycles",
            "projected_cpu_min", "cpu_min"),
    "pll": ("locked", "period_error_pct", "static_phase_error_ps", "offset_drift_ps", "slips", "power_mw",
            "final_vctrl_v", "locked_at_enable", "locked_since_ns"),
    "dll": ("locked", "dithering", "line_error_pct", "quarter_error_pct", "quarter_rise_pct", "quarter_fall_pct",
            "cell_rise_ps", "cell_fall_ps", "cell_spread_pct", "duty_clk_dq_pct", "duty_dqs_pct", "lock_ns",
            "power_mw", "vdll_v", "vdl_v"),
}
LIST_KEYS = ("cell_rise_ps", "cell_fall_ps")
FLAG_KEYS = ("locked", "dithering", "locked_at_enable")
WHOLE_KEYS = ("band", "trim", "pll_cycles", "dll_cycles", "slips", *FLAG_KEYS)
NEVER = "never"
COMMIT = re.compile(r"^[0-9a-f]{40}( with uncommitted changes)?$")


class IpRunError(RuntimeError):
    pass


# Circuit

def ip_circuit(vdd, band, trim, ref_delay_ns, pfd_release_ns, enable_ns=ENABLE_NS):
    """The loop bench's circuit with the strobe on the PLL's clk_dll, vref, ibias_amp, reg_en and band bits."""
    circuit = loop.loop_circuit(vdd, band, trim, ref_delay_ns, pfd_release_ns)

    # Drop the stand-in for the strobe's replica cell
    kept = [line for line in circuit if not line.lower().startswith("cdll_input ")]
    if len(kept) != len(circuit) - 1:
        raise IpRunError("the loop circuit holds no single cdll_input load to replace with the strobe")

    enable_edge_ns = enable_ns + dll_bench.ENABLE_EDGE_PS / 1000
    return kept + [
        # The strobe has a supply of its own so that the loop's power reads as the loop bench reads it
        f"vstrobe_supply vdd_strobe 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 {enable_ns}n 0 {enable_edge_ns:.4f}n {vdd})",
        f"renable enable_source dll_en {ENABLE_SOURCE_OHM}",
        "xstrobe clk_dll vref ibias_amp reg_en dll_en band2 band1 band0 clk_dq dqs dll_early vdd_strobe 0 "
        "nikel_strobe",
        f"cload_dq clk_dq 0 {dll_bench.OUTPUT_LOAD_F:g}",
        f"cload_dqs dqs 0 {dll_bench.OUTPUT_LOAD_F:g}",
        f"clogic dll_early 0 {LOGIC_LOAD_F:g}",
    ]


def ip_setup(corner, folder):
    setup = loop.Setup(corner)
    setup.folder = Path(folder)
    setup.folder.mkdir(parents=True, exist_ok=True)
    setup.cells += "".join((ROOT / "ip" / f"{block}.sp").read_text() + "\n" for block in STROBE_BLOCKS)
    return setup


# Measures

def locked_since(ref_edges, fb_edges, out_edges, t_end, cycles=loop.LOCK_CYCLES):
    """First time from which the loop bench's lock rule holds to the end, or None if it fails at the end.

    The rule is judged over the cycles reference periods before t_end and before a quarter period after
    every ref edge with that much record behind it. The time returned is the end of the first window of
    the final run of locked windows.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size == 0 or not np.all(np.isfinite(ref)):
        raise measure.MeasureError("ref edges must be a non-empty list of finite times")
    if not math.isfinite(t_end):
        raise measure.MeasureError(f"the record's end {t_end} is not finite")
    period = 1 / loop.REF_HZ

    # End the windows between ref edges
    # A window that ends on a ref edge starts on another, and whether that edge counts would then turn on
    # the last bit of the sum.
    ends = ref + period / 4
    ends = [*ends[(ends - cycles * period >= ref[0]) & (ends < t_end)], t_end]
    if ends[0] - cycles * period < ref[0]:
        raise measure.MeasureError(f"the record ends at {t_end:.6g} s, before a window of {cycles} reference "
                                   "cycles")

    flags = [measure.lock_figures(ref, fb_edges, out_edges, end, period, 1 / loop.TARGET_HZ, cycles)["locked"]
             for end in ends]
    if not flags[-1]:
        return None
    unlocked = [index for index, flag in enumerate(flags) if not flag]
    return float(ends[unlocked[-1] + 1] if unlocked else ends[0])


def strobe_waves(data):
    """The DLL bench's waves, named as its lock_figures reads them, from the columns of the run's record."""
    return {name: data[vector] for name, vector in zip(dll_bench.NAMES, dll_bench.RECORDED)}


def pll_figures(data, vdd, enable_s):
    """The loop bench's lock figures and power at the end, its rule at dll_en, and the time it has held."""
    ref_edges, fb_edges, out_edges = loop.record_edges(data, vdd)
    t_end = float(data["time"][-1])
    figures = loop.lock_state(data, vdd)
    _, slips = measure.slip_offsets(ref_edges, fb_edges, (ref_edges[0], t_end - 0.5 / loop.REF_HZ))
    at_enable = measure.lock_figures(ref_edges, fb_edges, out_edges, enable_s, 1 / loop.REF_HZ,
                                     1 / loop.TARGET_HZ, loop.LOCK_CYCLES)
    since = locked_since(ref_edges, fb_edges, out_edges, t_end)
    return {"locked": figures["locked"], "period_error_pct": figures["period_error_pct"],
            "static_phase_error_ps": figures["static_phase_error_ps"],
            "offset_drift_ps": figures["offset_drift_ps"], "slips": len(slips),
            "power_mw": loop.lock_power(data, vdd) * 1e3, "final_vctrl_v": float(data["vctrl"][-1]),
            "locked_at_enable": at_enable["locked"], "locked_since_ns": NEVER if since is None else since * 1e9}


def strobe_figures(data, vdd, enable_s):
    """The DLL bench's lock figures over the last cycles of the run, with the quarter error by edge."""
    time_s = data["time"]
    waves = strobe_waves(data)
    period = 1 / loop.TARGET_HZ
    figures = dll_bench.lock_figures(time_s, waves, vdd, period, enable_s=enable_s)
    stop = float(time_s[-1])
    quarter = dll.quarter_error_pct(time_s, waves["clk_dq"], waves["dqs"], vdd / 2,
                                    stop - dll_bench.WINDOW_CYCLES * period, stop)
    return {"locked": int(figures["locked"]), "dithering": int(figures["dithering"]),
            "line_error_pct": figures["line_error_pct"], "quarter_error_pct": figures["quarter_pct"],
            "quarter_rise_pct": quarter["rise"], "quarter_fall_pct": quarter["fall"],
            "cell_rise_ps": [value * 1e12 for value in figures["delays"]["rise"]],
            "cell_fall_ps": [value * 1e12 for value in figures["delays"]["fall"]],
            "cell_spread_pct": figures["spread_pct"], "duty_clk_dq_pct": figures["duty"]["clk_dq"],
            "duty_dqs_pct": figures["duty"]["dqs"], "lock_ns": figures["lock_ns"],
            "power_mw": figures["power_mw"], "vdll_v": figures["vdll"], "vdl_v": figures["vdl"]}


# Record

def format_value(key, value):
    if isinstance(value, str):
        return value
    if key in LIST_KEYS:
        return " ".join(f"{item:.2f}" for item in value)
    if key in WHOLE_KEYS:
        return str(int(value))
    if key.endswith("_ns"):
        return f"{value:.3f}"
    return f"{value:.6g}" if key.endswith("_v") else f"{value:.4g}"


def write_record(path, header, sections):
    lines = [TITLE] + [f"{key} = {header[key]}" for key in HEADER_KEYS]
    for name, keys in SECTION_KEYS.items():
        lines += ["", f"[{name}]"] + [f"{key} = {format_value(key, sections[name][key])}" for key in keys]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_value(key, text, where):
    if key == "locked_since_ns" and text == NEVER:
        return text
    try:
        values = [float(item) for item in text.split()]
    except ValueError:
        raise IpRunError(f"{where}: {key} = {text!r} is not a number") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise IpRunError(f"{where}: {key} = {text!r} is not finite")
    if key in LIST_KEYS:
        if any(value <= 0 for value in values):
            raise IpRunError(f"{where}: {key} = {text!r} holds a delay that is not positive")
        return values
    if len(values) != 1:
        raise IpRunError(f"{where}: {key} = {text!r} is not one number")
    value = values[0]
    if key in WHOLE_KEYS and value != int(value):
        raise IpRunError(f"{where}: {key} = {text!r} is not a whole number")
    if key in FLAG_KEYS and value not in (0, 1):
        raise IpRunError(f"{where}: {key} = {text!r} is neither 0 nor 1")
    return int(value) if key in WHOLE_KEYS else value


def read_record(path):
    """(header, {section: figures}) of a record; anything missing, doubled, unknown or unparsed fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise IpRunError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != TITLE:
        raise IpRunError(f"{path} does not begin with the record's title")
    header, sections, section = {}, {}, None
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if not line.strip():
            continue
        found = re.fullmatch(r"\[(.+)\]", line.strip())
        if found:
            section = found.group(1)
            if section not in SECTION_KEYS:
                raise IpRunError(f"{where}: unknown section [{section}]")
            if section in sections:
                raise IpRunError(f"{where}: section [{section}] again")
            sections[section] = {}
            continue
        key, sep, value = line.partition(" = ")
        key, value = key.strip(), value.strip()
        if not sep or not value:
            raise IpRunError(f"{where}: {line!r} is not 'key = value'")
        target, known = (header, HEADER_KEYS) if section is None else (sections[section], SECTION_KEYS[section])
        if key not in known:
            raise IpRunError(f"{where}: unknown key {key!r}")
        if key in target:
            raise IpRunError(f"{where}: {key} again")
        target[key] = value if section is None else parse_value(key, value, where)

    # Check what the record must hold
    missing = [key for key in HEADER_KEYS if key not in header]
    missing += [f"[{name}]" for name in SECTION_KEYS if name not in sections]
    missing += [f"[{name}] {key}" for name, keys in SECTION_KEYS.items() if name in sections
                for key in keys if key not in sections[name]]
    if missing:
        raise IpRunError(f"{path}: no {', '.join(missing)}")
    if not COMMIT.match(header["commit"]):
        raise IpRunError(f"{path}: commit {header['commit']!r} is not a commit")
    return header, sections


# Run

def run(corner, folder, limit_min=CPU_LIMIT_MIN):
    """Band, trim and start as the loop bench finds them, then the whole run; returns the run's figures."""
    setup = ip_setup(corner, folder)
    vdd = setup.vdd

    # Find band, control voltage and trim
    band, vctrl, gain = loop.locate_target(setup)
    trim = trim_table.read_table()[(loop.DIVIDE, band)]
    print(f"band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}", flush=True)

    # Find the operating point with the loop open and dll_en low
    # Under 10 Gohm Newton, gmin and source stepping all fail with the strobe's 20-fin restorer inputs, and
    # ngspice's transient start ran past the 10-minute guard, so the point is solved under 1 Gohm only
    circuit = ip_circuit(vdd, band, trim, 100.0, 100.0)
    voltages = loop.initial_state(setup, circuit, vctrl, setup.folder / "op", shunts=(loop.OP_RETRY_SHUNT,))
    start = loop.start_state(vctrl)

    # Find the first fb edge after the PFD's release
    first_fb, ref_delay_ns = loop.reference_start(setup, circuit, voltages, start, setup.folder / "prerun")
    print(f"first fb edge at {first_fb * 1e9:.3f} ns; reference starts at {ref_delay_ns:.3f} ns", flush=True)

    # Run the whole IP
    circuit = ip_circuit(vdd, band, trim, ref_delay_ns, loop.PFD_RELEASE_NS)
    deck = loop.loop_deck(setup, circuit, voltages, start, STOP_NS, True, timed=True, probes=dll_bench.RECORDED)
    _, projected = loop.run_timed(setup.folder / "loop", deck, limit_min=limit_min)
    data = loop.read_record(setup.folder / "loop" / "loop.txt", dll_bench.RECORDED)

    enable_s = ENABLE_NS * 1e-9
    return {
        "run": {"band": band, "trim": trim, "vctrl_start_v": vctrl, "dll_enable_ns": ENABLE_NS,
                "stop_ns": STOP_NS, "pll_cycles": loop.LOCK_CYCLES, "dll_cycles": dll_bench.WINDOW_CYCLES,
                "projected_cpu_min": projected},
        "pll": pll_figures(data, vdd, enable_s),
        "dll": strobe_figures(data, vdd, enable_s),
    }


def main():
    parser = argparse.ArgumentParser(description="The whole IP on transistors at N = 8: the loop bench's closed "
                                                 "loop with the strobe DLL enabled after lock.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", required=True, help="record to write")
    parser.add_argument("--command", help="command to name in the record (default this one)")
    parser.add_argument("--limit-min", type=float, default=CPU_LIMIT_MIN,
                        help="stop a run projected past this many CPU minutes")
    args = parser.parse_args()
    started = time.process_time()
    corner = spice.corner(args.corner)["name"]
    command = args.command or "python3 -m nikel.ip_run " + " ".join(sys.argv[1:])
    commit = git_commit()
    print(f"whole IP at {corner}, N = {loop.DIVIDE}, dll_en at {ENABLE_NS:.0f} ns, stop at {STOP_NS:.0f} ns, "
          f"at commit {commit}", flush=True)

    sections = run(corner, ROOT / "build" / "ip" / corner, args.limit_min)
    sections["run"]["cpu_min"] = (time.process_time() - started) / 60 + spice.child_cpu_minutes()
    write_record(args.record, {"command": command, "commit": commit, "corner": corner}, sections)
    read_record(args.record)

    # Print the loop bench's figures, then the strobe's
    pll, strobe = sections["pll"], sections["dll"]
    print(f"final vctrl {pll['final_vctrl_v']:.4f} V, period error {pll['period_error_pct']:.4f} %, "
          f"offset drift {pll['offset_drift_ps']:.3f} ps", flush=True)
    print(f"locked = {pll['locked']}")
    print(f"slips = {pll['slips']}")
    print(f"power_mw = {pll['power_mw']:.4f}")
    print(f"static_phase_error_ps = {pll['static_phase_error_ps']:.3f}")
    print(f"loop rule at dll_en: locked = {pll['locked_at_enable']}; held since "
          f"{format_value('locked_since_ns', pll['locked_since_ns'])} ns", flush=True)
    print(f"dll: locked {strobe['locked']}, line error {strobe['line_error_pct']:.2f} %, lock "
          f"{strobe['lock_ns']:.1f} ns after dll_en, quarter {strobe['quarter_error_pct']:+.3f} % (rise "
          f"{strobe['quarter_rise_pct']:+.3f}, fall {strobe['quarter_fall_pct']:+.3f})", flush=True)
    print("dll: cell delays rise " + format_value("cell_rise_ps", strobe["cell_rise_ps"]) + " ps, fall "
          + format_value("cell_fall_ps", strobe["cell_fall_ps"]) + " ps", flush=True)
    print(f"dll: duty clk_dq {strobe['duty_clk_dq_pct']:.2f} %, dqs {strobe['duty_dqs_pct']:.2f} %, power "
          f"{strobe['power_mw']:.3f} mW", flush=True)
    print(f"cpu_min = {sections['run']['cpu_min']:.2f}")
    print(f"record written to {args.record}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, trim_table.TrimError, KeyError, OSError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"ip run failed: {error}", file=sys.stderr)
        sys.exit(1)
