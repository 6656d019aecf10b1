#!/usr/bin/env python3
"""Reference path mismatch bench"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import duty  # noqa: E402
from nikel import measure, ringsweep, search, spice, trim  # noqa: E402
from nikel.loop import OP_SHUNT, PARALLEL_RUNS, RUN_SHUNT, Setup, bits, start_lines  # noqa: E402

SEEDS = range(1, 21)
DIVIDE = 8
BANDS = 8
MISMATCH_BLOCKS = ("bias", "charge_pump", "limiter", "regulator", "ring")
GAIN_STEP_V = 0.025
RING_STEP_V = 0.010
DEVICE_SHIFT_V = 0.010
START_EDGES = 2
WINDOW_EDGES = 4
# Two spare periods past the last counted edge cover the slowest run (vreg down, one device shifted).
SPARE_EDGES = 2
STEP_PS = ringsweep.STEP_PS
TIMEOUT_S = 600
SESSION_TIMEOUT_S = 1800
LIMITER_POINTS = ("floor", "below", "above", "ceiling")
PUMP_PATHS = ("up", "down")
NO_CONVERGENCE = re.compile(r"iteration limit reached|gmin stepping failed|source stepping failed",
                            re.IGNORECASE)


class MatchError(RuntimeError):
    pass


# Measures

def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MatchError(f"no rms of {values.size} values, or of a value that is not finite")
    return float(np.sqrt(np.mean(values ** 2)))


def spread(values, nominal):
    """rms of value less nominal over {seed: value}, and the seed farthest from nominal.

    The lower seed wins a tie.
    """
    if not values:
        raise MatchError("no seeds to take an rms over")
    errors = {seed: value - nominal for seed, value in values.items()}
    worst = max(sorted(errors), key=lambda seed: abs(errors[seed]))
    return rms(list(errors.values())), worst, errors[worst]


def relative_spread(values, nominal):
    """As spread, in % of nominal."""
    if not nominal or not math.isfinite(nominal):
        raise MatchError(f"nominal {nominal!r} cannot scale the errors")
    return spread({seed: 100 * (value / nominal - 1) for seed, value in values.items()}, 0.0)


def crossing_ratio(pump, limiter, ring):
    """Crossing of one seed against nominal, from (seed, nominal) pairs of the three gains."""
    product = 1.0
    for seeded, nominal in (pump, limiter, ring):
        if not nominal or not math.isfinite(seeded / nominal):
            raise MatchError(f"gain {seeded!r} against nominal {nominal!r}")
        product *= seeded / nominal
    return product


def slope(low, high, step):
    if not step > 0:
        raise MatchError(f"step {step!r} is not positive")
    return (high - low) / step


def ring_gain(nominal, sensitivities, draws):
    """K0 plus the sum of sensitivity times draw over the ring's devices, matched by name."""
    missing = set(sensitivities) ^ set(draws)
    if missing:
        raise MatchError(f"devices without both a sensitivity and a draw: {', '.join(sorted(missing))}")
    return nominal + sum(sensitivities[name] * draws[name] for name in sensitivities)


def pump_currents(up_branch, down_branch):
    """Iup and Idn from the currents of the held vctrl sources, checked for direction.

    ngspice gives a source's current into its positive node, so the up path shows positive and the
    down path negative.
    """
    if not up_branch > 0:
        raise MatchError(f"the up path delivers {up_branch * 1e6:.3f} uA into vctrl, not a positive current")
    if not down_branch < 0:
        raise MatchError(f"the down path draws {-down_branch * 1e6:.3f} uA from vctrl, not a positive current")
    return up_branch, -down_branch


def read_values(text, names):
    """{name: number} from the lines 'name = number' that ngspice printed, exactly one a name."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip():
            found.setdefault(words[0].strip().lower(), []).append(words[1].strip())
    values = {}
    for name in names:
        printed = found.get(name.lower(), [])
        if len(printed) != 1:
            raise MatchError(f"{name} printed {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise MatchError(f"{name} = {printed[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MatchError(f"{name} = {printed[0]} is not finite")
        values[name] = value
    return values


def ring_frequency(path, level):
    """Mean frequency at the ring node over WINDOW_EDGES periods after START_EDGES rising edges.

    Also returns the mean frequency of each half of the window, from which the bench judges its own
    resolution.
    """
    data = measure.read_wrdata(path, ["ring"])
    edges = measure.crossings(data["time"], data["ring"], level, "rise")
    needed = START_EDGES + WINDOW_EDGES + 1
    if edges.size < needed:
        raise measure.MeasureError(f"{path} has {edges.size} rising edges, fewer than {needed}")
    window = edges[START_EDGES:needed]
    middle = WINDOW_EDGES // 2
    return [1 / measure.mean_period(part) for part in (window, window[:middle + 1], window[middle:])]


# Mismatch

def seeded_cells(cells, seed, sigma_fin):
    """Cells with the seed's draws on every device of the mismatched blocks, and the ring's draws."""
    text, draws = duty.with_mismatch(cells, seed, sigma_fin, MISMATCH_BLOCKS)
    ring = {name.lower(): shift for block, name, _, shift in draws if block == "ring"}
    if not ring:
        raise MatchError(f"seed {seed} draws nothing on the ring")
    return text, ring


# Block circuits

def tied(level):
    return "vdd" if level else "0"


def preset_circuit(band, code):
    """The top's connections in preset: pump buffer on vctrl, filter, limiter, regulator and stalled ring."""
    trims = " ".join(tied(bit) for bit in bits(code, 6))
    bands = " ".join(tied(bit) for bit in bits(band, 3))
    return [
        "xbias_preset vdd ibias_amp_preset ibias_pump_preset vmid_preset vpump_preset vdd 0 bias",
        f"xpump_preset 0 vdd 0 vdd {trims} vdd ibias_pump_preset vmid_preset vctrl_preset vdd 0 charge_pump",
        "xfilter_preset vctrl_preset vdd 0 loop_filter",
        "xlimiter_preset vctrl_preset vmid_preset vref_preset ibias_pump_preset vpump_preset 0 vdd 0 limiter",
        "xregulator_preset vref_preset vdd ibias_amp_preset vreg_preset vdd 0 regulator",
        f"xring_preset vreg_preset {bands} ring_preset vdd 0 ring",
    ]


def limiter_circuit(name, vctrl):
    """Bias, limiter with settle low and regulator, vctrl from a source."""
    return [
        f"xbias_{name} vdd ibias_amp_{name} ibias_pump_{name} vmid_{name} vpump_{name} vdd 0 bias",
        f"vctrl_{name} vctrl_{name} 0 {vctrl:.6f}",
        f"xlimiter_{name} vctrl_{name} vmid_{name} vref_{name} ibias_pump_{name} vpump_{name} 0 vdd 0 limiter",
        f"xregulator_{name} vref_{name} vdd ibias_amp_{name} vreg_{name} vdd 0 regulator",
    ]


def pump_circuit(path, code, vctrl):
    """Bias and pump out of preset, vctrl held by a source, one path steered and the other parked."""
    switches = "vdd 0 0 vdd" if path == "up" else "0 vdd vdd 0"
    trims = " ".join(tied(bit) for bit in bits(code, 6))
    return [
        f"xbias_{path} vdd ibias_amp_{path} ibias_pump_{path} vmid_{path} vpump_{path} vdd 0 bias",
        f"vctrl_{path} vctrl_{path} 0 {vctrl:.6f}",
        f"xpump_{path} {switches} {trims} 0 ibias_pump_{path} vmid_{path} vctrl_{path} vdd 0 charge_pump",
    ]


def limiter_levels(vdd):
    vmid = vdd / 2
    return dict(zip(LIMITER_POINTS, (0.0, vmid - GAIN_STEP_V, vmid + GAIN_STEP_V, vdd)))


def block_circuit(vdd, band, code):
    lines = [f"vsupply vdd 0 {vdd}", *preset_circuit(band, code)]
    for name, vctrl in limiter_levels(vdd).items():
        lines += limiter_circuit(name, vctrl)
    for path in PUMP_PATHS:
        lines += pump_circuit(path, code, vdd / 2)
    return lines


def bias_copies(circuit):
    return [line.split()[0].lower()[len("xbias_"):] for line in circuit if line.lower().startswith("xbias_")]


def block_deck(setup, circuit, cells, nodeset):
    """One operating point of every copy, printing every node and source current."""
    # Start each bias core from its conducting state, as the limiter levels bench does
    start = [f"+ v(ibias_amp_{name})=0.35 v(ibias_pump_{name})=0.35 v(xbias_{name}.pgate)=0.35"
             for name in bias_copies(circuit)]
    if nodeset:
        start = [f"+ v({node})={value:.9g}" for node, value in nodeset.items()]
    body = "\n".join([*circuit, ".nodeset", *start, OP_SHUNT, ".control", "set numdgt=9", "op", "print all",
                      "quit", ".endc"])
    return f"reference path operating points\n{setup.header}\n{cells}\n{body}\n.end\n"


def block_names():
    names = ["vref_preset", "vreg_preset", "vctrl_preset", "vmid_preset"]
    names += [f"vref_{name}" for name in LIMITER_POINTS]
    names += [f"vctrl_{path}#branch" for path in PUMP_PATHS]
    return names


def node_voltages(text):
    """Node voltages of a 'print all', for a nodeset; source currents and device nodes are left out."""
    voltages = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                voltages[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return voltages


def block_figures(values, vdd):
    """Figures of one die from the printed operating point."""
    up, down = pump_currents(values["vctrl_up#branch"], values["vctrl_down#branch"])
    levels = limiter_levels(vdd)
    return {
        "vref": values["vref_preset"], "vreg": values["vreg_preset"],
        "vctrl": values["vctrl_preset"], "vmid": values["vmid_preset"],
        "floor": values["vref_floor"], "ceiling": values["vref_ceiling"],
        "gain": slope(values["vref_below"], values["vref_above"], levels["above"] - levels["below"]),
        "up": up, "down": down, "pump": (up + down) / 2,
    }


def run_blocks(setup, cells, band, code, folder, nominal=None):
    """Figures and node voltages of one die.

    A point that ngspice reports as not converged is solved once more from the nominal die's nodes as a
    nodeset; any other failure stands.
    """
    circuit = block_circuit(setup.vdd, band, code)
    try:
        log = spice.run(block_deck(setup, circuit, cells, None), folder, timeout=TIMEOUT_S)
    except RuntimeError:
        text = (folder / "deck.log").read_text() if (folder / "deck.log").is_file() else ""
        if nominal is None or not NO_CONVERGENCE.search(text):
            raise
        print(f"no convergence in {folder}; solving again from the nominal nodes", flush=True)
        folder = folder / "retry"
        log = spice.run(block_deck(setup, circuit, cells, nominal), folder, timeout=TIMEOUT_S)
    figures = block_figures(read_values(log, block_names()), setup.vdd)
    return figures, node_voltages(log)


# Ring sensitivities

def ring_circuit(vdd, band, vreg):
    bands = " ".join(tied(bit) for bit in bits(band, 3))
    return [
        f"vsupply vdd 0 {vdd}",
        f"vring_supply vreg 0 {vreg:.6f}",
        f"xring vreg {bands} ring vdd 0 ring",
        "xbuffer ring vreg clk_out clk_div vdd 0 output_buffer",
        "cload clk_out 0 50f",
        # The divider's clock inputs, as its stub in the loop's operating point
        "cdivider_stub clk_div 0 1f",
    ]


def ring_runs(devices, vreg):
    """(tag, device or None, vreg) of every run: nominal at both steps and at vreg, then each device."""
    runs = [("nominal_low", None, vreg - RING_STEP_V), ("nominal_high", None, vreg + RING_STEP_V),
            ("nominal", None, vreg)]
    for device in devices:
        runs += [(f"{device}_low", device, vreg - RING_STEP_V), (f"{device}_high", device, vreg + RING_STEP_V)]
    return runs


def session_deck(setup, circuit, voltages, runs, stop_ns):
    held = {node: value for node, value in voltages.items() if node != "vreg"}
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    shifted = None
    for tag, device, vreg in runs:
        if device != shifted:
            if shifted:
                control.append(f"alter @n.xring.{shifted}[delvtrand]=0")
            if device:
                control.append(f"alter @n.xring.{device}[delvtrand]={DEVICE_SHIFT_V}")
            shifted = device
        control += [f"alter vring_supply dc={vreg:.6f}",
                    f"tran 1p {stop_ns:.4f}n 0 {STEP_PS}p",
                    f"wrdata {tag}.txt v(ring)",
                    "destroy all"]
    control += ["quit", ".endc"]
    body = "\n".join([*circuit, *start_lines(circuit, held, {"ring": 0}), RUN_SHUNT, *control])
    return setup.deck(f"ring sensitivities, {len(runs)} runs", body)


def ring_sensitivities(setup, band, vreg, devices, expected_hz, folder):
    """Kvco from vreg at the nominal die, and dK/d(delvtrand) of every ring device, in Hz/V and Hz/V^2."""
    circuit = ring_circuit(setup.vdd, band, vreg)
    log = spice.run(setup.deck("ring operating point", "\n".join([*circuit, OP_SHUNT, ".control", "op",
                                                                   "print all", "quit", ".endc"])),
                    folder / "op", timeout=TIMEOUT_S)
    voltages = {node: value for node, value in spice.measures(log).items() if not node.endswith("branch")}
    if not voltages or any(math.isnan(value) for value in voltages.values()):
        raise MatchError(f"no operating point of the ring; see {folder / 'op'}")

    runs = ring_runs(devices, vreg)
    stop_ns = (START_EDGES + WINDOW_EDGES + SPARE_EDGES) / expected_hz * 1e9
    spice.run(session_deck(setup, circuit, voltages, runs, stop_ns), folder, timeout=SESSION_TIMEOUT_S)
    freqs = {tag: ring_frequency(folder / f"{tag}.txt", vreg / 2) for tag, _, vreg in runs}

    # Whole window, then each half
    found = []
    for part in range(3):
        nominal = slope(freqs["nominal_low"][part], freqs["nominal_high"][part], 2 * RING_STEP_V)
        sensitivities = {device: sensitivity(freqs[f"{device}_low"][part], freqs[f"{device}_high"][part], nominal)
                         for device in devices}
        found.append((nominal, sensitivities))
    (nominal, sensitivities), (_, first), (_, second) = found
    return freqs["nominal"][0], nominal, sensitivities, half_resolution(first, second)


def sensitivity(low, high, nominal_gain):
    return (slope(low, high, 2 * RING_STEP_V) - nominal_gain) / DEVICE_SHIFT_V


def half_resolution(first, second):
    """Resolution of a sensitivity in Hz/V^2: rms over the devices of half the difference between halves.

    The settling that both halves share drops out of every sensitivity, so what is left between them is
    the run's numerical scatter.
    """
    return rms([(first[device] - second[device]) / 2 for device in first])


# Pick

def pick(setup):
    """Band that the logic's search picks at vmid for N = 8, and its trim from the logic's table."""
    vmid = setup.vdd / 2
    frequencies = ringsweep.sweep(setup, [(band, vmid) for band in range(BANDS)], setup.folder / "preset_sweep")
    table = dict(zip(range(BANDS), frequencies))
    counts = {band: search.expected_count(freq, DIVIDE) for band, freq in table.items()}
    for band, freq in table.items():
        print(f"band {band} at vmid {vmid:.4f} V: {freq / 1e9:.4f} GHz, count {counts[band]:.2f}", flush=True)
    band, _, cal_fail = search.pick_band(lambda trial: counts[trial])
    if cal_fail:
        raise MatchError(f"the band search fails at N = {DIVIDE}: counts {counts}")
    code = trim.read_table()[(DIVIDE, band)]
    return band, code, table[band]


# Bench

def seed_line(label, figures):
    return (f"{label}: vref {figures['vref']:.5f} V, vreg {figures['vreg']:.5f} V, vctrl {figures['vctrl']:.5f} V, "
            f"vmid {figures['vmid']:.5f} V, floor {figures['floor']:.5f} V, ceiling {figures['ceiling']:.5f} V, "
            f"limiter gain {figures['gain']:.4f}, Iup {figures['up'] * 1e6:.3f} uA, "
            f"Idn {figures['down'] * 1e6:.3f} uA, Icp {figures['pump'] * 1e6:.3f} uA")


def main():
    parser = argparse.ArgumentParser(description="Mismatch of the reference path and the pump over fixed seeds.")
    parser.add_argument("--corner", help="run outside signoff at this corner (tt, ss, ff)")
    args = parser.parse_args()
    started = time.process_time()
    setup = Setup(args.corner)
    if args.corner:
        setup.folder = setup.folder.parent.parent / "match" / setup.name
        setup.folder.mkdir(parents=True, exist_ok=True)
    sigma_fin = duty.vtsigma_fin(setup)
    print(f"match bench at {setup.name}, vdd {setup.vdd} V; delvtrand on every device of "
          f"{', '.join(MISMATCH_BLOCKS)}, sigma {sigma_fin * 1e3:.1f} mV / sqrt(nfin)", flush=True)

    # Draw every seed
    dies = {seed: seeded_cells(setup.cells, seed, sigma_fin) for seed in SEEDS}
    devices = list(dies[SEEDS[0]][1])
    print(f"{len(devices)} ring devices drawn per seed", flush=True)

    # Pick band and trim on the nominal die
    band, code, band_hz = pick(setup)
    print(f"band_n{DIVIDE} = {band}")
    print(f"trim_n{DIVIDE} = {code}")

    # Solve the nominal die
    nominal, nodes = run_blocks(setup, setup.cells, band, code, setup.folder / "nominal")
    print(seed_line("nominal", nominal), flush=True)

    # Run the ring's sensitivities beside the seeds
    results = {}

    def one(seed):
        cells, _ = dies[seed]
        figures, _ = run_blocks(setup, cells, band, code, setup.folder / f"seed{seed:02d}", nodes)
        print(seed_line(f"seed {seed}", figures), flush=True)
        return figures

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        ring_job = pool.submit(ring_sensitivities, setup, band, nominal["vreg"], devices, band_hz,
                               setup.folder / "ring")
        seed_jobs = {seed: pool.submit(one, seed) for seed in SEEDS}
        failed = []
        for seed, job in seed_jobs.items():
            try:
                results[seed] = job.result()
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                print(f"seed {seed} failed: {error}", flush=True)
                failed.append(seed)
        ring_hz, ring_nominal, sensitivities, resolution = ring_job.result()
    if failed:
        raise MatchError(f"{len(failed)} seeds failed: {failed}")

    # Ring gain of every seed
    print(f"ring in band {band} at vreg {nominal['vreg']:.5f} V: {ring_hz / 1e9:.5f} GHz, "
          f"Kvco_vreg {ring_nominal / 1e9:.4f} GHz/V", flush=True)
    print(f"sensitivity resolution {resolution / 1e9:.4f} GHz/V per V "
          f"({100 * resolution * DEVICE_SHIFT_V / ring_nominal:.4f} % of K for {DEVICE_SHIFT_V * 1e3:.0f} mV)",
          flush=True)
    for device, value in sorted(sensitivities.items(), key=lambda item: -abs(item[1])):
        print(f"ring device {device}: dK/dVt {value / 1e9:.4f} GHz/V per V, "
              f"{100 * value * DEVICE_SHIFT_V / ring_nominal:+.4f} % of K for {DEVICE_SHIFT_V * 1e3:.0f} mV"
              + (", under the resolution" if abs(value) < resolution else ""), flush=True)
    for seed in SEEDS:
        figures = results[seed]
        figures["ring"] = ring_gain(ring_nominal, sensitivities, dies[seed][1])
        figures["crossing"] = crossing_ratio((figures["pump"], nominal["pump"]), (figures["gain"], nominal["gain"]),
                                             (figures["ring"], ring_nominal))
        print(f"seed {seed}: ring gain {figures['ring'] / 1e9:.4f} GHz/V "
              f"({100 * (figures['ring'] / ring_nominal - 1):+.3f} %), crossing "
              f"{100 * (figures['crossing'] - 1):+.3f} %", flush=True)

    # Figures over the seeds
    def over(key):
        return {seed: results[seed][key] for seed in SEEDS}

    print(f"vref_nominal_v = {nominal['vref']:.5f}")
    for name, key in (("vref", "vref"), ("vreg", "vreg"), ("ceiling", "ceiling"), ("floor", "floor")):
        value, worst, error = spread(over(key), nominal[key])
        print(f"{name}_rms_mv = {value * 1e3:.2f}")
        print(f"{name}_worst_mv = {error * 1e3:.2f}")
        print(f"{name}_worst_seed = {worst}")
    for name, key, reference in (("limiter_gain", "gain", nominal["gain"]), ("pump", "pump", nominal["pump"]),
                                 ("pump_up", "up", nominal["up"]), ("pump_down", "down", nominal["down"]),
                                 ("ring_gain", "ring", ring_nominal)):
        value, worst, error = relative_spread(over(key), reference)
        print(f"{name}_rms_pct = {value:.3f}")
        print(f"{name}_worst_pct = {error:.3f}")
        print(f"{name}_worst_seed = {worst}")
    value, worst, error = relative_spread(over("crossing"), 1.0)
    print(f"crossing_rms_pct = {value:.3f}")
    print(f"crossing_worst_pct = {error:.3f}")
    print(f"crossing_worst_seed = {worst}")
    print(f"cpu_min = {spice.child_cpu_minutes() + (time.process_time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"match bench failed: {error}", file=sys.stderr)
        sys.exit(1)
