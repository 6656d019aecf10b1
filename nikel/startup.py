"""Start-up of the reference path on transistors"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nikel import loop, measure, ringsweep, search, spice
from nikel import trim as trim_table

REF_PERIOD_NS = 1e9 / loop.REF_HZ
SEQUENCER = loop.ROOT / "rtl" / "nikel_sequencer.sv"
CONSTANTS = ("SETTLE_CYCLES", "SETTLE_GAP", "BIAS_START_CYCLES", "PRESET_CYCLES", "BAND_SETTLE_CYCLES",
             "COUNT_CYCLES")
DIVIDES = (5, 6, 7, 8)
START_NS = 2.0
# Logic outputs switch in 50 ps, as a standard cell driving the analog top does. With 20 ps edges the
# regulator's enable stopped ngspice with timestep too small at slow and cold.
EDGE_NS = 0.05
# The run measures slow levels, not the ring's timing, and ngspice's error control still shortens the
# step at every ring edge, so 10 ps serves. The bias wait before reg_en is half the run.
STEP_PS = 10.0
RETRY_STEP_PS = 5.0
WORKERS = 4
LIMIT_MV = 1.0
CONDITIONS = [(process, temp, vdd) for process in ("ss", "ff") for temp in (-40, 125) for vdd in (0.665, 0.735)]
CSCALE = 1.2
# The band search's first trial. The band the ring runs in moves vref only through the regulator's load,
# so the run holds it there rather than following the search.
BAND = 4


class StartupError(RuntimeError):
    pass


def sequencer_constants(text):
    """The sequencer's timing constants in reference cycles, each set exactly once."""
    values = {}
    for name in CONSTANTS:
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise StartupError(f"the sequencer sets {name} {len(found)} times, not once")
        values[name] = int(found[0])
    values["BIAS_CYCLES"] = max(values["SETTLE_CYCLES"] + values["SETTLE_GAP"], values["BIAS_START_CYCLES"])
    return values


def sequencer_cycles(text):
    """settle's length and the bias wait in reference cycles, worked out as the sequencer does."""
    values = sequencer_constants(text)
    return values["SETTLE_CYCLES"], values["BIAS_CYCLES"]


def count_windows(constants, counts_per_ratio):
    """Count windows of the start-up searches and the PFD's release, in cycles after reg_en rises.

    counts_per_ratio gives the windows of each search in turn (3 trials, or 4 when band 0 is counted
    too). The cycles between windows follow the sequencer's states: a count ends in one cycle of band
    decision, a new ratio takes one more, and every count follows its band's settling.
    """
    if len(counts_per_ratio) != len(DIVIDES) or any(count not in (3, 4) for count in counts_per_ratio):
        raise StartupError(f"each of the four searches counts 3 or 4 windows, not {counts_per_ratio}")
    count, settle = constants["COUNT_CYCLES"], constants["BAND_SETTLE_CYCLES"]
    windows = []
    start = constants["PRESET_CYCLES"]
    for divide, counts in zip(DIVIDES, counts_per_ratio):
        for index in range(counts):
            windows.append((divide, index, start, start + count))
            last = index == counts - 1
            start += count + (2 if last else 1) + settle
    release = windows[-1][3] + 3 + settle
    return windows, release


def search_counts(process, temp, vdd, survey=None):
    """Windows of each search at a condition, from the ring survey's bands at vmid and the pick rule."""
    curves = (survey or trim_table.read_survey())
    key = next((known for known in curves if known[0] == process and known[1] == temp
                and abs(known[2] - vdd) < 1e-6), None)
    if key is None:
        raise StartupError(f"the ring survey has no condition {process}, {temp} C, {vdd} V")
    counts = []
    for divide in DIVIDES:
        table = {band: search.expected_count(trim_table.frequency_at(curve, vdd / 2), divide)
                 for band, curve in curves[key].items()}
        _, seen, _ = search.pick_band(lambda trial: table[trial])
        counts.append(len(seen))
    return counts


def timing(constants, counts_per_ratio=(3, 3, 3, 3)):
    """Times in ns of bias_en and settle rising, settle falling, reg_en rising, each count window and
    the PFD's release."""
    if constants["SETTLE_CYCLES"] >= constants["BIAS_CYCLES"]:
        raise StartupError(f"settle falls {constants['SETTLE_CYCLES']} cycles after bias_en, not before reg_en "
                           f"at {constants['BIAS_CYCLES']}")
    regulator_ns = START_NS + constants["BIAS_CYCLES"] * REF_PERIOD_NS
    windows, release = count_windows(constants, counts_per_ratio)
    return {"bias": START_NS, "settle": START_NS + constants["SETTLE_CYCLES"] * REF_PERIOD_NS,
            "regulator": regulator_ns, "release": regulator_ns + release * REF_PERIOD_NS,
            "windows": [(divide, index, regulator_ns + begin * REF_PERIOD_NS, regulator_ns + end * REF_PERIOD_NS)
                        for divide, index, begin, end in windows]}


def step(vdd, rise_ns=None, fall_ns=None, name="v"):
    """PWL of a logic output that rises at rise_ns and falls at fall_ns (either may be None)."""
    points = [(0.0, 0.0 if rise_ns is not None else vdd)]
    level = points[0][1]
    for moment, target in sorted((t, v) for t, v in ((rise_ns, vdd), (fall_ns, 0.0)) if t is not None):
        points += [(moment, level), (moment + EDGE_NS, target)]
        level = target
    return " ".join(f"{moment:.4f}n {value:.6g}" for moment, value in points)


def circuit(vdd, band, trim, times, state="run"):
    """The analog top under the sequencer's start-up, or held in its before ('off') or after ('on') state."""
    lines = [line for line in loop.loop_circuit(vdd, band, trim, 0.5, times["release"] + 100)
             if line.split()[0] not in ("vbias_en", "vsettle", "vreg_en", "vdiv_reset", "vpfd_reset",
                                        "vpreset")]
    if state == "run":
        levels = {"bias_en": step(vdd, times["bias"]), "settle": step(vdd, times["bias"], times["settle"]),
                  "reg_en": step(vdd, times["regulator"]), "div_reset": step(vdd, None, times["regulator"])}
    else:
        high = vdd if state == "on" else 0.0
        levels = {"bias_en": high, "settle": 0.0, "reg_en": high, "div_reset": vdd - high}
    for net, level in levels.items():
        value = f"pwl({level})" if isinstance(level, str) else f"{level}"
        lines.append(f"v{net} {net} 0 {value}")
    lines += [f"vpreset preset 0 {vdd}", f"vpfd_reset pfd_reset 0 {vdd}"]
    return lines


def dc_levels(setup, lines, folder):
    """Node voltages of the top in its final state, with the pump's preset buffer holding vctrl."""
    kept = []
    for line in lines:
        kept += [copy for copy in loop.operating_copy(line, 0.0) if not copy.startswith("vhold_vctrl")]
    log = spice.run(setup.deck("start-up: final operating point",
                               "\n".join([*kept, loop.OP_SHUNT, ".control", "op", "print all", "quit",
                                          ".endc"])), folder, timeout=600)
    return node_voltages(log, folder)


def node_voltages(log, folder):
    voltages = {node: value for node, value in spice.measures(log).items() if not node.endswith("branch")}
    if not voltages or any(math.isnan(value) for value in voltages.values()):
        raise StartupError(f"no final operating point; see {folder}")
    return voltages


NETS = {"vref": "vref", "pgate": "xdut.xlimiter.pgate", "vctrl": "xdut.vctrl"}
# The ramped start also follows the bias divider's vmid and the limiter's filtered copy of it
RAMP_NETS = {**NETS, "vmid": "xdut.vmid", "vmidquiet": "xdut.xlimiter.vmidquiet"}


def startup_deck(setup, lines, voltages, times, step_ps=STEP_PS, nets=NETS, uic=True):
    """The start-up from the bias's enable to the PFD's release.

    With uic every node of voltages is set and every device's internal node starts at 0 V. Without it
    the first point is solved with every node of voltages held, as the loop bench starts.
    """
    stop_ns = times["release"]
    probes = " ".join(f"v({net})" for net in nets.values())
    body = "\n".join([
        *lines,
        *loop.ic_lines(voltages, {}),
        loop.RUN_SHUNT,
        ".control",
        # Keep only the probes, because ngspice holds every saved vector in memory and the whole top over
        # 3 us at 5 ps needs about 4 GB a run
        f"save {probes}",
        f"tran 1p {stop_ns}n 0 {step_ps}p" + (" uic" if uic else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata startup.txt {probes}",
        "quit",
        ".endc",
    ])
    return setup.deck("start-up from the bias's enable to the PFD's release", body)


def mean_offset(data, final, name, begin_ns, end_ns):
    """Mean of one probe over a span less its final level, in mV."""
    inside = (data["time"] >= begin_ns * 1e-9) & (data["time"] < end_ns * 1e-9)
    if inside.sum() < 3:
        raise StartupError(f"fewer than 3 points from {begin_ns} to {end_ns} ns")
    span = data["time"][inside]
    return 1e3 * (np.trapezoid(data[name][inside], span) / (span[-1] - span[0]) - final[name])


def offsets(data, final, times, window_ns=REF_PERIOD_NS, nets=NETS):
    """Mean offset of each probe from its final level over the reference cycle before settle falls and
    before the PFD's release, and over every count window, in mV."""
    result = {}
    for moment in ("settle", "release"):
        end = times[moment]
        for name in nets:
            result[f"{name}_{moment}_mv"] = mean_offset(data, final, name, end - window_ns, end)
    result["windows"] = [(divide, index, begin, end, mean_offset(data, final, "vctrl", begin, end),
                          mean_offset(data, final, "vref", begin, end))
                         for divide, index, begin, end in times.get("windows", [])]
    return result


def condition_setup(process, temp, vdd, folder):
    setup = loop.Setup(process)
    setup = ringsweep.with_supply(setup, vdd)
    setup.header = ringsweep.with_temperature(setup.header, temp)
    setup.header = with_parameter(setup.header, "cscale", CSCALE)
    setup.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    return setup


def with_parameter(header, name, value):
    line = f".param {name}={value}"
    pattern = rf"^\.param\s+{name}\s*=.*$"
    if not re.search(pattern, header, re.MULTILINE | re.IGNORECASE):
        raise StartupError(f"the corner header sets no {name}")
    return re.sub(pattern, line, header, flags=re.MULTILINE | re.IGNORECASE)


def run_condition(process, temp, vdd, root, band, constants):
    name = f"{process}_{temp}c_{vdd:.3f}v"
    folder = Path(root) / name
    setup = condition_setup(process, temp, vdd, folder)
    trim = trim_table.read_table()[(8, band)]
    counts = search_counts(process, temp, vdd)
    times = timing(constants, counts)
    print(f"{name}: band {band}, trim {trim}, cscale {CSCALE}, windows {counts} for N = 5 to 8, "
          f"PFD released at {times['release']:.1f} ns", flush=True)

    # Solve the state after start-up, then the state before it
    final_nodes = dc_levels(setup, circuit(vdd, band, trim, times, "on"), folder / "final")
    final = {name_: final_nodes[net] for name_, net in NETS.items()}
    lines = circuit(vdd, band, trim, times)
    start = loop.initial_state(setup, circuit(vdd, band, trim, times, "off"), 0.0, folder / "start")

    # Run the start-up
    spice.run_with_retry(startup_deck(setup, lines, start, times),
                         lambda: startup_deck(setup, lines, start, times, RETRY_STEP_PS), folder, timeout=10800,
                         note=f"repeating at a {RETRY_STEP_PS} ps step")
    return name, run_figures(folder, final, times)


def run_figures(folder, final, times, nets=NETS):
    """Offsets of a finished start-up run from the waveform it wrote."""
    name = folder.name
    if not (folder / "startup.txt").exists():
        raise StartupError(f"the start-up run wrote no waveform; see {folder}")
    data = measure.read_wrdata(folder / "startup.txt", list(nets))
    if data["time"][-1] < times["release"] * 1e-9 * 0.999:
        raise StartupError(f"the start-up run stopped at {data['time'][-1] * 1e9:.1f} ns; see {folder}")
    figures = offsets(data, final, times, nets=nets)
    figures["final_vref_v"] = final["vref"]
    figures["final_vctrl_v"] = final["vctrl"]
    print(f"{name}: vref {figures['vref_settle_mv']:+.3f} mV when settle falls, "
          f"{figures['vref_release_mv']:+.3f} mV at the PFD's release", flush=True)
    return figures


def saved_condition(process, temp, vdd, root, constants):
    """Figures of a condition from the final operating point and waveform that its run left in root."""
    folder = Path(root) / f"{process}_{temp}c_{vdd:.3f}v"
    times = timing(constants, search_counts(process, temp, vdd))
    log = folder / "final" / "deck.log"
    if not log.is_file():
        raise StartupError(f"no final operating point in {folder}")
    nodes = node_voltages(log.read_text(), folder / "final")
    final = {name: nodes[net] for name, net in NETS.items()}
    return folder.name, run_figures(folder, final, times)


# Start from a supply ramp
# vdd rises from 0 V with no initial condition, and rst_n is held low for a time after vdd is within its
# range. In reset the bias block's core is off, and its always-on divider alone charges the limiter's vmid
# filter through 400 kohm, with the filter's bypass open. The hold runs first, at a coarse step since the
# ring is stopped, and the start-up from the release then runs as above from the hold's last node
# voltages. The logic outputs that are high in reset rise with vdd. The reference starts at the release: in
# reset it reaches only the PFD, held cleared, so during the hold its source sits at 0 V behind its 200 ohm.
RAMP_NS = 200.0
RAMP_CONDITION = ("ss", -40, 0.665)
HOLDS_US = (10, 25, 35, 40, 45, 50, 55, 70)
# vdd's ramp runs at 10 ps, because at 50 ps ngspice stopped with timestep too small when the output
# buffer's outputs moved near the end of the ramp. The ramp's run ends RAMP_TAIL_NS after the ramp, and the
# rest of the hold, where only slow nodes move, runs from its last state at 2 ns.
RAMP_STEP_PS = 10.0
RAMP_TAIL_NS = 200.0
HOLD_STEP_NS = 2.0
# The datasheet's start-up figures for a start from reset, in mV from the final level: vref over the cycle
# before settle falls and before the PFD's release, vref over every count window, and the gate line when
# settle falls
DATASHEET_MV = {"vref_settle_mv": 0.33, "vref_release_mv": 0.33, "windows": 0.55, "pgate_settle_mv": 0.06}
RAW_POINT = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


def hold_line(line, vdd, ramp_ns=None):
    """A source line of the analog top as it stands in reset: the reference's pulse source sits at 0 V,
    and with ramp_ns a level of vdd rises with vdd from 0 V while a level of 0 V stays."""
    words = line.split()
    if not words or words[0][0].lower() != "v":
        return line
    if words[0].lower() == "vref_source":
        return f"{words[0]} {words[1]} {words[2]} 0"
    if ramp_ns is None:
        return line
    if len(words) != 4:
        raise StartupError(f"the ramp cannot take the source '{line}'")
    try:
        level = float(words[3])
    except ValueError as error:
        raise StartupError(f"the ramp cannot take the source '{line}'") from error
    if abs(level) < 1e-12:
        return line
    if abs(level - vdd) > 1e-9:
        raise StartupError(f"the source '{line}' is neither 0 V nor vdd")
    return f"{words[0]} {words[1]} {words[2]} pwl(0 0 {ramp_ns}n {vdd})"


def hold_deck(setup, lines, stop_ns, step_ns, voltages=None, ramp_ns=RAMP_NS):
    """The top in reset up to stop_ns, writing every vector over the last nanosecond.

    Without voltages vdd ramps from 0 V and every node starts at 0 V. With them the supply stands at its
    level and the first point is solved with every node of voltages held.
    """
    body = "\n".join([
        *(hold_line(line, setup.vdd, None if voltages else ramp_ns) for line in lines),
        *(loop.ic_lines(voltages, {}) if voltages else []),
        loop.RUN_SHUNT,
        ".control",
        f"tran 1n {stop_ns}n {stop_ns - 1.0}n {step_ns}n" + ("" if voltages else " uic"),
        "set filetype=ascii",
        "write hold.raw",
        "quit",
        ".endc",
    ])
    return setup.deck("the hold in reset" if voltages else "vdd's ramp from 0 V in reset", body)


def raw_last_voltages(path):
    """Node voltages at the last point of an ascii raw file, keyed as an operating point prints them.

    Branch currents and the devices' internal nodes (named with '#', which .ic cannot name) are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        variables_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise StartupError(f"{path} is not an ascii raw file") from error
    variables = [line.split() for line in lines[variables_at + 1:values_at]]
    if len(variables) != count or any(len(fields) != 3 for fields in variables):
        raise StartupError(f"{path}: {len(variables)} variables against {count} declared")
    values = [line.strip() for line in lines[values_at + 1:] if line.strip()]
    if not values or len(values) % count:
        raise StartupError(f"{path}: {len(values)} values for {count} variables")
    last = values[-count:]
    first = RAW_POINT.match(last[0])
    if first is None:
        raise StartupError(f"{path}: the last point does not start with its index")
    numbers = [first.group(2), *last[1:]]
    result = {}
    for (_, name, kind), text in zip(variables, numbers):
        try:
            value = float(text)
        except ValueError as error:
            raise StartupError(f"{path}: '{text}' is not a number") from error
        if math.isnan(value):
            raise StartupError(f"{path}: {name} is not a number")
        if kind == "voltage" and "#" not in name and name.startswith("v(") and name.endswith(")"):
            result[name[2:-1]] = value
    if not result:
        raise StartupError(f"{path} has no node voltage")
    return result


def misses(figures, limits=DATASHEET_MV):
    """The datasheet's start-up figures that a run's offsets miss, as text; empty when all are met."""
    found = []
    for key, limit in limits.items():
        if key == "windows":
            worst = max((abs(window[5]) for window in figures["windows"]), default=math.nan)
        else:
            worst = abs(figures[key])
        if not worst <= limit:
            found.append(f"{key} {worst:.3f} > {limit}")
    return found


def least_hold(verdicts):
    """The least hold from which every longer hold tried meets too, from (hold, met) pairs; None when
    the longest misses."""
    ordered = sorted(verdicts)
    if not ordered:
        raise StartupError("no hold was run")
    least = None
    for hold, met in reversed(ordered):
        if not met:
            break
        least = hold
    return least


def ramp_start(setup, reset, folder):
    """Node voltages RAMP_TAIL_NS after vdd's ramp from 0 V, with the top in reset."""
    spice.run(hold_deck(setup, reset, RAMP_NS + RAMP_TAIL_NS, RAMP_STEP_PS * 1e-3), folder, timeout=10800)
    return raw_last_voltages(Path(folder) / "hold.raw")


def run_hold(setup, folder, reset, lines, times, ramp_end, hold_us, final):
    """The rest of the hold of hold_us in reset from the ramp's run, then the start-up from the release to
    the PFD's."""
    if hold_us * 1e3 <= RAMP_TAIL_NS:
        raise StartupError(f"a hold of {hold_us} us ends inside the ramp's run")
    spice.run(hold_deck(setup, reset, hold_us * 1e3 - RAMP_TAIL_NS, HOLD_STEP_NS, ramp_end), folder / "hold",
              timeout=10800)
    start = raw_last_voltages(folder / "hold" / "hold.raw")
    run_folder = folder / "run"
    spice.run_with_retry(startup_deck(setup, lines, start, times, nets=RAMP_NETS, uic=False),
                         lambda: startup_deck(setup, lines, start, times, RETRY_STEP_PS, RAMP_NETS, uic=False),
                         run_folder, timeout=10800, note=f"repeating at a {RETRY_STEP_PS} ps step")
    figures = run_figures(run_folder, final, times, RAMP_NETS)
    figures["deficit_mv"] = 1e3 * (start["xdut.vmid"] - start["xdut.xlimiter.vmidquiet"])
    print(f"hold {hold_us:g} us: vmid filter {figures['deficit_mv']:.3f} mV short at the release", flush=True)
    return hold_us, figures


def commit():
    """The checkout's commit, marked when its files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=loop.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=loop.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def parse_condition(text):
    """PROCESS,TEMP,VDD as a condition."""
    process, temp, vdd = text.split(",")
    return process, int(temp), float(vdd)


def header_parameter(header, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise StartupError(f"the corner header sets {name} {len(found)} times, not once")
    return found[0]


def ramp_main(args, constants):
    process, temp, vdd = parse_condition(args.only) if args.only else RAMP_CONDITION
    holds = [float(hold) for hold in args.holds.split(",")]
    name = f"{process}_{temp}c_{vdd:.3f}v"
    folder = Path(args.out) / "ramp" / name
    setup = condition_setup(process, temp, vdd, folder)
    print(f"Generated by python3 -m nikel.startup --ramp (make startup-ramp) at commit {commit()}; schematic, "
          f"rscale {header_parameter(setup.header, 'rscale')} and cscale {header_parameter(setup.header, 'cscale')}",
          flush=True)
    trim = trim_table.read_table()[(8, args.band)]
    times = timing(constants, search_counts(process, temp, vdd))
    print(f"{name}: vdd from 0 V in {RAMP_NS:g} ns, holds of {', '.join(f'{hold:g}' for hold in holds)} us after "
          f"it, band {args.band}, trim {trim}, cscale {CSCALE}; after the release bias_en and settle rise at "
          f"{times['bias']} ns, settle falls at {times['settle']} ns, reg_en rises at {times['regulator']} ns, "
          f"the PFD is released at {times['release']:.1f} ns", flush=True)
    final_nodes = dc_levels(setup, circuit(vdd, args.band, trim, times, "on"), folder / "final")
    final = {name_: final_nodes[net] for name_, net in RAMP_NETS.items()}
    cpu_start = spice.child_cpu_minutes()
    # Every hold starts from the same ramp
    reset = circuit(vdd, args.band, trim, times, "off")
    ramp_end = ramp_start(setup, reset, folder / "ramp")
    lines = circuit(vdd, args.band, trim, times)
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda hold: run_hold(setup, folder / f"hold_{hold:g}us", reset, lines, times,
                                                      ramp_end, hold, final), holds))
    print("offsets of vref and the gate line from the final level in mV; the datasheet's figures are "
          + ", ".join(f"{key} {limit}" for key, limit in DATASHEET_MV.items()))
    print("hold (us)  vmid filter short (mV)  vref at settle  vref at release  worst window  gate line at settle"
          "  misses")
    verdicts = []
    for hold, figures in results:
        missed = misses(figures)
        worst_window = max(abs(window[5]) for window in figures["windows"])
        print(f"{hold:9g} {figures['deficit_mv']:23.3f} {figures['vref_settle_mv']:+15.3f} "
              f"{figures['vref_release_mv']:+16.3f} {worst_window:13.3f} {figures['pgate_settle_mv']:+20.4f}  "
              f"{'; '.join(missed) or 'none'}")
        verdicts.append((hold, not missed))
    print("mean vref offset over each count window in mV")
    print("hold (us)  " + " ".join(f"N={divide}/{index + 1}" for divide, index, *_ in results[0][1]["windows"]))
    for hold, figures in results:
        print(f"{hold:9g}  " + " ".join(f"{window[5]:+7.3f}" for window in figures["windows"]))
    least = least_hold(verdicts)
    print(f"cpu_min = {spice.child_cpu_minutes() - cpu_start:.2f}")
    if least is None:
        print("least_hold_us = none: the longest hold tried misses")
        return 1
    print(f"least_hold_us = {least:g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="vref's offset from its final level during start-up, "
                                                 "on transistors.")
    parser.add_argument("--out", default=str(loop.ROOT / "build" / "startup"))
    parser.add_argument("--only", help="one condition, as PROCESS,TEMP,VDD")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--workers", type=int, default=WORKERS, help="conditions run side by side")
    parser.add_argument("--table-only", action="store_true",
                        help="print the tables from the runs already in --out, without simulating")
    parser.add_argument("--ramp", action="store_true",
                        help="start from vdd's ramp at one condition (--only, by default ss,-40,0.665) and find "
                             "the least hold of rst_n among --holds")
    parser.add_argument("--holds", default=",".join(str(hold) for hold in HOLDS_US),
                        help="holds of rst_n after vdd's ramp in us, comma separated")
    args = parser.parse_args()
    if args.ramp:
        return ramp_main(args, sequencer_constants(SEQUENCER.read_text()))
    conditions = CONDITIONS
    if args.only:
        conditions = [parse_condition(args.only)]
    constants = sequencer_constants(SEQUENCER.read_text())
    times = timing(constants)
    print(f"bias_en and settle rise at {times['bias']} ns, settle falls at {times['settle']} ns, reg_en rises "
          f"at {times['regulator']} ns, the first count starts at {times['windows'][0][2]} ns", flush=True)
    cpu_start = spice.child_cpu_minutes()
    if args.table_only:
        results = [saved_condition(*condition, args.out, constants) for condition in conditions]
    else:
        with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda c: run_condition(*c, args.out, args.band, constants), conditions))
    worst = 0.0
    print("offsets from the final level in mV, over the reference cycle before each moment")
    print("condition            vref at settle  vref at release  gate line at settle  gate line at release  "
          "vctrl at settle  vctrl at release")
    for name, figures in results:
        print(f"{name:20s} {figures['vref_settle_mv']:+14.3f} {figures['vref_release_mv']:+16.3f} "
              f"{figures['pgate_settle_mv']:+20.4f} {figures['pgate_release_mv']:+21.4f} "
              f"{figures['vctrl_settle_mv']:+16.3f} {figures['vctrl_release_mv']:+17.3f}")
        worst = max(worst, abs(figures["vref_settle_mv"]), abs(figures["vref_release_mv"]))
    print("mean offsets over each count window of the searches in mV")
    print("condition             N  window  from (ns)  to (ns)    vctrl      vref")
    worst_window = 0.0
    for name, figures in results:
        for divide, index, begin, end, vctrl, vref in figures["windows"]:
            print(f"{name:20s} {divide:2d} {index + 1:7d} {begin:10.1f} {end:8.1f} {vctrl:+9.3f} {vref:+9.3f}")
            worst_window = max(worst_window, abs(vref))
    print(f"worst_vref_offset_mv = {worst:.4f}")
    print(f"worst_window_vref_offset_mv = {worst_window:.4f}")
    print(f"cpu_min = {spice.child_cpu_minutes() - cpu_start:.2f}")
    return 0 if max(worst, worst_window) <= LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main())
