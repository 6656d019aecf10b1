"""Start-up of the reference path on transistors"""

import argparse
import concurrent.futures
import math
import re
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


def startup_deck(setup, lines, voltages, times, step_ps=STEP_PS):
    stop_ns = times["release"]
    probes = " ".join(f"v({net})" for net in NETS.values())
    body = "\n".join([
        *lines,
        *loop.ic_lines(voltages, {}),
        loop.RUN_SHUNT,
        ".control",
        # Keep only the probes, because ngspice holds every saved vector in memory and the whole top over
        # 3 us at 5 ps needs about 4 GB a run
        f"save {probes}",
        f"tran 1p {stop_ns}n 0 {step_ps}p uic",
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


def offsets(data, final, times, window_ns=REF_PERIOD_NS):
    """Mean offset of each probe from its final level over the reference cycle before settle falls and
    before the PFD's release, and over every count window, in mV."""
    result = {}
    for moment in ("settle", "release"):
        end = times[moment]
        for name in NETS:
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


def run_figures(folder, final, times):
    """Offsets of a finished start-up run from the waveform it wrote."""
    name = folder.name
    if not (folder / "startup.txt").exists():
        raise StartupError(f"the start-up run wrote no waveform; see {folder}")
    data = measure.read_wrdata(folder / "startup.txt", list(NETS))
    if data["time"][-1] < times["release"] * 1e-9 * 0.999:
        raise StartupError(f"the start-up run stopped at {data['time'][-1] * 1e9:.1f} ns; see {folder}")
    figures = offsets(data, final, times)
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


def main():
    parser = argparse.ArgumentParser(description="vref's offset from its final level during start-up, "
                                                 "on transistors.")
    parser.add_argument("--out", default=str(loop.ROOT / "build" / "startup"))
    parser.add_argument("--only", help="one condition, as PROCESS,TEMP,VDD")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--workers", type=int, default=WORKERS, help="conditions run side by side")
    parser.add_argument("--table-only", action="store_true",
                        help="print the tables from the runs already in --out, without simulating")
    args = parser.parse_args()
    conditions = CONDITIONS
    if args.only:
        process, temp, vdd = args.only.split(",")
        conditions = [(process, int(temp), float(vdd))]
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
