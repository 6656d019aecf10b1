"""Start-up of the reference path on transistors"""

import argparse
import concurrent.futures
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from nikel import loop, measure, ringsweep, spice
from nikel import trim as trim_table

REF_PERIOD_NS = 1e9 / loop.REF_HZ
SEQUENCER = loop.ROOT / "rtl" / "nikel_sequencer.sv"
# The PFD's release at N = 8 from cold with an 80-cycle bias wait: the logic bench's reset to lock,
# 2108.5 ns, less its four lock windows of 32 cycles
RELEASE_NS = 1788.5
RELEASE_BIAS_CYCLES = 80
START_NS = 2.0
# Logic outputs switch in 50 ps, as a standard cell driving the analog top does. With 20 ps edges the
# regulator's enable stopped ngspice with timestep too small at slow and cold.
EDGE_NS = 0.05
STEP_PS = 5.0
RETRY_STEP_PS = 2.5
LIMIT_MV = 1.0
CONDITIONS = [(process, temp, vdd) for process in ("ss", "ff") for temp in (-40, 125) for vdd in (0.665, 0.735)]
CSCALE = 1.2
# The band search's first trial. The band the ring runs in moves vref only through the regulator's load,
# so the run holds it there rather than following the search.
BAND = 4
WORKERS = 2


class StartupError(RuntimeError):
    pass


def sequencer_cycles(text):
    """settle's length and the bias wait in reference cycles, worked out as the sequencer does."""
    values = {}
    for name in ("SETTLE_CYCLES", "SETTLE_GAP", "BIAS_START_CYCLES"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise StartupError(f"the sequencer sets {name} {len(found)} times, not once")
        values[name] = int(found[0])
    bias = max(values["SETTLE_CYCLES"] + values["SETTLE_GAP"], values["BIAS_START_CYCLES"])
    return values["SETTLE_CYCLES"], bias


def timing(settle_cycles, bias_cycles, release_ns=None):
    """Times in ns of bias_en and settle rising, settle falling, reg_en rising and the PFD's release."""
    if settle_cycles >= bias_cycles:
        raise StartupError(f"settle falls {settle_cycles} cycles after bias_en, not before reg_en at "
                           f"{bias_cycles}")
    if release_ns is None:
        release_ns = RELEASE_NS + (bias_cycles - RELEASE_BIAS_CYCLES) * REF_PERIOD_NS
    settle_ns = START_NS + settle_cycles * REF_PERIOD_NS
    regulator_ns = START_NS + bias_cycles * REF_PERIOD_NS
    if release_ns <= regulator_ns:
        raise StartupError(f"the PFD's release at {release_ns} ns comes before reg_en at {regulator_ns} ns")
    return {"bias": START_NS, "settle": settle_ns, "regulator": regulator_ns, "release": release_ns}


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
    voltages = {node: value for node, value in spice.measures(log).items() if not node.endswith("branch")}
    if not voltages or any(math.isnan(value) for value in voltages.values()):
        raise StartupError(f"no final operating point; see {folder}")
    return voltages


NETS = {"vref": "xdut.vref", "pgate": "xdut.xlimiter.pgate", "vctrl": "xdut.vctrl"}


def startup_deck(setup, lines, voltages, times, step_ps=STEP_PS):
    stop_ns = times["release"]
    probes = " ".join(f"v({net})" for net in NETS.values())
    body = "\n".join([
        *lines,
        *loop.ic_lines(voltages, {}),
        loop.RUN_SHUNT,
        ".control",
        f"tran 1p {stop_ns}n 0 {step_ps}p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata startup.txt {probes}",
        "quit",
        ".endc",
    ])
    return setup.deck("start-up from the bias's enable to the PFD's release", body)


def offsets(data, final, times, window_ns=REF_PERIOD_NS):
    """Mean offset of each probe from its final level over the reference cycle before settle falls and
    before the PFD's release, in mV."""
    result = {}
    for moment in ("settle", "release"):
        end = times[moment] * 1e-9
        inside = (data["time"] >= end - window_ns * 1e-9) & (data["time"] < end)
        if inside.sum() < 3:
            raise StartupError(f"fewer than 3 points in the cycle before {moment} at {times[moment]} ns")
        for name in NETS:
            span = data["time"][inside]
            mean = np.trapezoid(data[name][inside], span) / (span[-1] - span[0])
            result[f"{name}_{moment}_mv"] = 1e3 * (mean - final[name])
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


def run_condition(process, temp, vdd, root, band, times):
    name = f"{process}_{temp}c_{vdd:.3f}v"
    folder = Path(root) / name
    setup = condition_setup(process, temp, vdd, folder)
    trim = trim_table.read_table()[(8, band)]
    print(f"{name}: band {band}, trim {trim}, cscale {CSCALE}", flush=True)

    # Solve the state after start-up, then the state before it
    final_nodes = dc_levels(setup, circuit(vdd, band, trim, times, "on"), folder / "final")
    final = {name_: final_nodes[net] for name_, net in NETS.items()}
    lines = circuit(vdd, band, trim, times)
    start = loop.initial_state(setup, circuit(vdd, band, trim, times, "off"), 0.0, folder / "start")

    # Run the start-up
    started = time.time()
    spice.run_with_retry(startup_deck(setup, lines, start, times),
                         lambda: startup_deck(setup, lines, start, times, RETRY_STEP_PS), folder, timeout=10800,
                         note=f"repeating at a {RETRY_STEP_PS} ps step")
    if not (folder / "startup.txt").exists():
        raise StartupError(f"the start-up run wrote no waveform; see {folder}")
    data = measure.read_wrdata(folder / "startup.txt", list(NETS))
    if data["time"][-1] < times["release"] * 1e-9 * 0.999:
        raise StartupError(f"the start-up run stopped at {data['time'][-1] * 1e9:.1f} ns; see {folder}")
    figures = offsets(data, final, times)
    figures["final_vref_v"] = final["vref"]
    figures["final_vctrl_v"] = final["vctrl"]
    figures["seconds"] = time.time() - started
    print(f"{name}: vref {figures['vref_settle_mv']:+.3f} mV when settle falls, "
          f"{figures['vref_release_mv']:+.3f} mV at the PFD's release ({figures['seconds']:.0f} s)", flush=True)
    return name, figures


def main():
    parser = argparse.ArgumentParser(description="vref's offset from its final level during start-up, "
                                                 "on transistors.")
    parser.add_argument("--out", default=str(loop.ROOT / "build" / "startup"))
    parser.add_argument("--only", help="one condition, as PROCESS,TEMP,VDD")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--workers", type=int, default=WORKERS, help="conditions run side by side")
    args = parser.parse_args()
    conditions = CONDITIONS
    if args.only:
        process, temp, vdd = args.only.split(",")
        conditions = [(process, int(temp), float(vdd))]
    times = timing(*sequencer_cycles(SEQUENCER.read_text()))
    print(f"bias_en and settle rise at {times['bias']} ns, settle falls at {times['settle']} ns, reg_en rises "
          f"at {times['regulator']} ns, the PFD is released at {times['release']} ns", flush=True)
    cpu_start = spice.child_cpu_minutes()
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda c: run_condition(*c, args.out, args.band, times), conditions))
    worst = 0.0
    print("offsets from the final level in mV, over the reference cycle before each moment")
    print("condition            vref at settle  vref at release  gate line at settle  gate line at release  "
          "vctrl at settle  vctrl at release")
    for name, figures in results:
        print(f"{name:20s} {figures['vref_settle_mv']:+14.3f} {figures['vref_release_mv']:+16.3f} "
              f"{figures['pgate_settle_mv']:+20.4f} {figures['pgate_release_mv']:+21.4f} "
              f"{figures['vctrl_settle_mv']:+16.3f} {figures['vctrl_release_mv']:+17.3f}")
        worst = max(worst, abs(figures["vref_settle_mv"]), abs(figures["vref_release_mv"]))
    print(f"worst_vref_offset_mv = {worst:.4f}")
    print(f"cpu_min = {spice.child_cpu_minutes() - cpu_start:.2f}")
    return 0 if worst <= LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main())
