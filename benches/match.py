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
from typing import NamedTuple

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import duty  # noqa: E402
from nikel import measure, middlebrook, ringsweep, search, spice, trim  # noqa: E402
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
# Amplifier loops, each broken at the gate of its input device. A loop is measured in the top in preset
# ("preset"), or in the pump out of preset with one path steered to vctrl ("up", "down") or both parked on
# dump ("parked") at every trim of PUMP_LOOP_TRIMS and the picked one and every vctrl of PUMP_LOOP_VCTRL.
# The dump buffer is judged with both paths parked, as it idles between pulses: with one path steered it
# must absorb the other's whole current and leaves regulation at high trims.
AMPLIFIER_LOOPS = (
    # loop            block          device        gate         circuits
    ("bias",          "bias",        "Namp3",      "vpump",     ("preset",)),
    ("limiter_copy",  "limiter",     "Ncopysense", "sensecopy", ("preset",)),
    ("regulator",     "regulator",   "Nmsense",    "vreg",      ("preset",)),
    ("preset_buffer", "charge_pump", "Nbufn",      "dump",      ("preset",)),
    ("pump_up",       "charge_pump", "Nuinb",      "sx",        ("up",)),
    ("pump_down",     "charge_pump", "Ndinb",      "sy",        ("down",)),
    ("dump_buffer",   "charge_pump", "Nbufn",      "dump",      ("parked",)),
)
PUMP_LOOP_TRIMS = (0, 63)
PUMP_LOOP_VCTRL = (0.20, 0.50)
LOOP_INSTANCES = {"bias": "xbias", "charge_pump": "xpump", "limiter": "xlimiter", "regulator": "xregulator"}
# 20 points a decade give every margin within 0.2 degrees and 0.03 dB of a sweep at 40
LOOP_SWEEP = "dec 20 1k 100g"
# KLU takes about two thirds of the default solver's time on the loop decks, which start from their
# solved point. The pump's own operating points use the default solver, because KLU found the pump with
# its 32-fin references singular at tt with vctrl 0.5 V where the default solver converges.
LOOP_OPTIONS = f"{OP_SHUNT} klu"
STATE = "state"
# The limits of the rows match_phase_margin and match_gain_margin, for the count of seeds short of them
PHASE_MARGIN_LIMIT_DEG = 45.0
GAIN_MARGIN_LIMIT_DB = 6.0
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


def preset_circuit(band, code, name="preset", cells=None):
    """The top's connections in preset: pump buffer on vctrl, filter, limiter, regulator and stalled ring.

    cells maps a block to the subcircuit that stands in for it.
    """
    trims = " ".join(tied(bit) for bit in bits(code, 6))
    bands = " ".join(tied(bit) for bit in bits(band, 3))
    cell = {block: block for block in MISMATCH_BLOCKS} | (cells or {})
    return [
        f"xbias_{name} vdd ibias_amp_{name} ibias_pump_{name} vmid_{name} vpump_{name} vdd 0 {cell['bias']}",
        f"xpump_{name} 0 vdd 0 vdd {trims} vdd ibias_pump_{name} vmid_{name} vctrl_{name} vdd 0 "
        f"{cell['charge_pump']}",
        f"xfilter_{name} vctrl_{name} vdd 0 loop_filter",
        f"xlimiter_{name} vctrl_{name} vmid_{name} vref_{name} ibias_pump_{name} vpump_{name} 0 vdd 0 "
        f"{cell['limiter']}",
        f"xregulator_{name} vref_{name} vdd ibias_amp_{name} vreg_{name} vdd 0 {cell['regulator']}",
        f"xring_{name} vreg_{name} {bands} ring_{name} vdd 0 ring",
    ]


def limiter_circuit(name, vctrl):
    """Bias, limiter with settle low and regulator, vctrl from a source."""
    return [
        f"xbias_{name} vdd ibias_amp_{name} ibias_pump_{name} vmid_{name} vpump_{name} vdd 0 bias",
        f"vctrl_{name} vctrl_{name} 0 {vctrl:.6f}",
        f"xlimiter_{name} vctrl_{name} vmid_{name} vref_{name} ibias_pump_{name} vpump_{name} 0 vdd 0 limiter",
        f"xregulator_{name} vref_{name} vdd ibias_amp_{name} vreg_{name} vdd 0 regulator",
    ]


def pump_circuit(path, code, vctrl, name=None, cells=None):
    """Bias and pump out of preset, vctrl held by a source, one path steered and the other parked.

    Path "parked" parks both.
    """
    name = name or path
    switches = {"up": "vdd 0 0 vdd", "down": "0 vdd vdd 0", "parked": "0 vdd 0 vdd"}[path]
    trims = " ".join(tied(bit) for bit in bits(code, 6))
    cell = {block: block for block in MISMATCH_BLOCKS} | (cells or {})
    return [
        f"xbias_{name} vdd ibias_amp_{name} ibias_pump_{name} vmid_{name} vpump_{name} vdd 0 {cell['bias']}",
        f"vctrl_{name} vctrl_{name} 0 {vctrl:.6f}",
        f"xpump_{name} {switches} {trims} 0 ibias_pump_{name} vmid_{name} vctrl_{name} vdd 0 "
        f"{cell['charge_pump']}",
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


# Amplifier loops

class Condition(NamedTuple):
    loop: str
    label: str
    circuit: str
    trim: int
    vctrl: float


def loop_row(loop):
    rows = [row for row in AMPLIFIER_LOOPS if row[0] == loop]
    if len(rows) != 1:
        raise MatchError(f"loop {loop} is in the table {len(rows)} times, not once")
    return rows[0]


def loop_conditions(code):
    """Every loop measurement: preset ones at the picked trim, pump ones at each trim and vctrl."""
    found = []
    for loop, _, _, _, circuits in AMPLIFIER_LOOPS:
        for circuit in circuits:
            if circuit == "preset":
                found.append(Condition(loop, "preset", circuit, code, math.nan))
                continue
            for trim_code in sorted({*PUMP_LOOP_TRIMS, code}):
                for vctrl in PUMP_LOOP_VCTRL:
                    state = "both parked" if circuit == "parked" else f"{circuit} steered"
                    found.append(Condition(loop, f"{state}, trim {trim_code}, vctrl {vctrl:.2f} V",
                                           circuit, trim_code, vctrl))
    return found


def pump_states(conditions):
    """(path, trim, vctrl) of every pump operating point that a loop is measured at."""
    return sorted({(condition.circuit, condition.trim, condition.vctrl) for condition in conditions
                   if condition.circuit != "preset"})


def broken_name(block, device):
    return f"{block}_{device}".lower()


def broken_cells(cells):
    """Every broken subcircuit that the loops need, copied from the die's own cells."""
    made = {}
    for _, block, device, gate, _ in AMPLIFIER_LOOPS:
        name = broken_name(block, device)
        if name not in made:
            made[name] = middlebrook.broken_subcircuit(cells, block, device, gate, name)
    return "".join(made.values())


def loop_circuit(band, condition, tag):
    """The circuit of one condition under the name tag, with its loop's block broken."""
    _, block, device, _, _ = loop_row(condition.loop)
    cells = {block: broken_name(block, device)}
    if condition.circuit == "preset":
        return preset_circuit(band, condition.trim, tag, cells)
    return pump_circuit(condition.circuit, condition.trim, condition.vctrl, tag, cells)


def loop_probes(cells, circuit, condition):
    """The broken instance in one loop circuit, and its return side, gate side and vinj current."""
    _, block, device, gate, _ = loop_row(condition.loop)
    name = broken_name(block, device)
    lines = [line for line in circuit if line.split()[0].lower().startswith(LOOP_INSTANCES[block] + "_")
             and line.split()[-1].lower() == name]
    if len(lines) != 1:
        raise MatchError(f"{len(lines)} instances of {name} in the circuit of {condition.loop}")
    ports = middlebrook.subcircuit_text(cells, block)[0].split()[2:]
    return lines[0].split()[0].lower(), middlebrook.probe_names(lines[0], ports, gate)


def renamed(nodes, old, new):
    """The nodes of the circuit named old, under the name new."""
    pattern = re.compile(rf"_{re.escape(old)}(?=\.|$)")
    return {pattern.sub(f"_{new}", node, count=1): value for node, value in nodes.items() if pattern.search(node)}


def state_deck(setup, cells, state, start):
    path, code, vctrl = state
    circuit = [f"vsupply vdd 0 {setup.vdd}", *pump_circuit(path, code, vctrl, STATE)]
    if start:
        nodeset = [f"+ v({node})={value:.9g}" for node, value in start.items()]
    else:
        nodeset = [f"+ v(ibias_amp_{STATE})=0.35 v(ibias_pump_{STATE})=0.35 v(xbias_{STATE}.pgate)=0.35"]
    body = "\n".join([*circuit, ".nodeset", *nodeset, OP_SHUNT, ".control", "op", "print all", "quit",
                      ".endc"])
    return f"pump operating point\n{setup.header}\n{cells}\n{body}\n.end\n"


def solve_states(setup, cells, conditions, folder, nominal=None):
    """Node voltages of every pump operating point of the loops, each solved on its own.

    A seed starts from the nominal die's point. A point that ngspice reports as not converged is solved
    once more from the bias start alone; any other failure stands.
    """
    states = {}
    for state in pump_states(conditions):
        path, code, vctrl = state
        where = folder / f"{path}_trim{code}_vctrl{vctrl * 1e3:.0f}mv"
        start = nominal[state] if nominal else None
        try:
            log = spice.run(state_deck(setup, cells, state, start), where, timeout=TIMEOUT_S)
        except RuntimeError:
            text = (where / "deck.log").read_text() if (where / "deck.log").is_file() else ""
            if not start or not NO_CONVERGENCE.search(text):
                raise
            print(f"no convergence in {where}; solving again from the bias start", flush=True)
            log = spice.run(state_deck(setup, cells, state, None), where / "retry", timeout=TIMEOUT_S)
        states[state] = renamed(node_voltages(log), STATE, STATE)
        if not states[state]:
            raise MatchError(f"no node voltages in {where}")
    return states


def loop_groups(conditions):
    """Conditions that share one operating point, as {key: [(index, condition)]}."""
    groups = {}
    for index, condition in enumerate(conditions):
        key = "preset" if condition.circuit == "preset" else (condition.circuit, condition.trim, condition.vctrl)
        groups.setdefault(key, []).append((index, condition))
    return groups


def loop_deck(setup, cells, band, items, start, source):
    """Every loop of one operating point, each in its own copy, with two AC runs.

    The first run drives every vinj and the second every iinj. Each AC run solves its own operating
    point, from the nodes of the circuit named source in start.
    """
    lines = [f"vsupply vdd 0 {setup.vdd}"]
    nodeset = {}
    probes = []
    sources = []
    for index, condition in items:
        tag = f"loop{index:02d}"
        circuit = loop_circuit(band, condition, tag)
        instance, probe = loop_probes(cells, circuit, condition)

        # Start the broken gate at its net's level
        nodes = renamed(start, source, tag)
        return_node, gate_node = probe[0][2:-1], probe[1][2:-1]
        if return_node not in nodes:
            raise MatchError(f"no start for {return_node}")
        nodes[gate_node] = nodes[return_node]

        lines += circuit
        nodeset.update(nodes)
        probes.append(probe)
        sources.append(middlebrook.injection_sources(instance))
    vectors = " ".join(name for probe in probes for name in probe)
    control = middlebrook.injection_control(sources, LOOP_SWEEP, vectors)
    body = "\n".join([*lines, ".nodeset", *[f"+ v({node})={value:.9g}" for node, value in nodeset.items()],
                      LOOP_OPTIONS, *control])
    return f"amplifier loops\n{setup.header}\n{cells}\n{broken_cells(cells)}\n{body}\n.end\n", probes


def group_margins(folder, items, probes):
    """{condition index: margins} from the two raw files of one loop deck."""
    names = [name for probe in probes for name in probe]
    freq, voltage, current = middlebrook.read_runs(folder / "voltage.raw", folder / "current.raw", names)
    found = {}
    for (index, condition), probe in zip(items, probes):
        try:
            gain = middlebrook.loop_gain([voltage[name] for name in probe], [current[name] for name in probe])
            found[index] = middlebrook.margins(freq, gain)
        except middlebrook.LoopGainError as error:
            raise MatchError(f"{condition.loop} ({condition.label}) in {folder}: {error}") from None
    return found


def run_loops(setup, cells, band, conditions, block_nodes, states, folder):
    """Margins of every loop condition of one die, as {condition index: margins}."""
    found = {}
    for key, items in loop_groups(conditions).items():
        if key == "preset":
            start, source, where = block_nodes, "preset", folder / "preset"
        else:
            start, source = states[key], STATE
            where = folder / f"{key[0]}_trim{key[1]}_vctrl{key[2] * 1e3:.0f}mv"
        deck, probes = loop_deck(setup, cells, band, items, start, source)
        spice.run(deck, where, timeout=TIMEOUT_S)
        found.update(group_margins(where, items, probes))
    return found


def margin_text(margins):
    if margins["phase_margin_deg"] is None:
        phase = "no unity crossing"
    else:
        phase = f"{margins['phase_margin_deg']:.1f} deg at {margins['crossing_hz'] / 1e6:.4g} MHz"
    gain = f"{margins['gain_margin_db']:.1f} dB at {margins['gain_margin_hz'] / 1e6:.4g} MHz"
    if not margins["phase_reached"]:
        gain += " (phase above -180 deg to the top of the sweep)"
    return f"phase margin {phase}, gain margin {gain}"


def die_loop_lines(label, conditions, margins):
    """One line a loop: its least phase and gain margin over its conditions."""
    lines = []
    for loop, *_ in AMPLIFIER_LOOPS:
        indices = [index for index, condition in enumerate(conditions) if condition.loop == loop]
        crossed = [index for index in indices if margins[index]["phase_margin_deg"] is not None]
        text = f"{label} loop {loop}: "
        if crossed:
            worst = min(crossed, key=lambda index: margins[index]["phase_margin_deg"])
            text += f"phase margin {margins[worst]['phase_margin_deg']:.1f} deg ({conditions[worst].label})"
        else:
            text += "no unity crossing"
        worst = min(indices, key=lambda index: margins[index]["gain_margin_db"])
        text += f", gain margin {margins[worst]['gain_margin_db']:.1f} dB ({conditions[worst].label})"
        missing = len(indices) - len(crossed)
        if crossed and missing:
            text += f", no unity crossing in {missing} of {len(indices)} conditions"
        lines.append(text)
    return lines


def least(values):
    """(value, seed) of the least value over {seed: value or None}; the lower seed wins a tie."""
    known = {seed: value for seed, value in values.items() if value is not None}
    if not known:
        return None, None
    seed = min(sorted(known), key=lambda key: known[key])
    return known[seed], seed


def loop_summary(conditions, seeds, nominal):
    """Lines and figures over the seeds, from {seed: {index: margins}} and the nominal die's margins."""
    lines = []
    worst_phase, worst_gain = (None, None, None), (None, None, None)
    for index, condition in enumerate(conditions):
        phase, phase_seed = least({seed: found[index]["phase_margin_deg"] for seed, found in seeds.items()})
        gain, gain_seed = least({seed: found[index]["gain_margin_db"] for seed, found in seeds.items()})
        uncrossed = [seed for seed, found in seeds.items() if found[index]["phase_margin_deg"] is None]
        reached = all(found[index]["phase_reached"] for found in seeds.values())
        text = f"loop {condition.loop}, {condition.label}: least "
        text += "no unity crossing" if phase is None else f"phase margin {phase:.1f} deg (seed {phase_seed})"
        text += f", least gain margin {gain:.1f} dB (seed {gain_seed})"
        if not reached:
            text += " (on some seeds the phase stays above -180 deg to the top of the sweep)"
        if uncrossed and phase is not None:
            text += f", no unity crossing on seed{'s' if len(uncrossed) > 1 else ''} {', '.join(map(str, uncrossed))}"
        lines.append(text + f"; nominal {margin_text(nominal[index])}")
        if phase is not None and (worst_phase[0] is None or phase < worst_phase[0]):
            worst_phase = (phase, phase_seed, condition)
        if worst_gain[0] is None or gain < worst_gain[0]:
            worst_gain = (gain, gain_seed, condition)
    if worst_phase[0] is None:
        raise MatchError("no loop crosses unity gain on any seed")

    short = sorted(seed for seed, found in seeds.items()
                   if any(margins["gain_margin_db"] < GAIN_MARGIN_LIMIT_DB
                          or (margins["phase_margin_deg"] is not None
                              and margins["phase_margin_deg"] < PHASE_MARGIN_LIMIT_DEG)
                          for margins in found.values()))
    nominal_phase, _ = least({index: margins["phase_margin_deg"] for index, margins in nominal.items()})
    if nominal_phase is None:
        raise MatchError("no loop crosses unity gain on the nominal die")
    nominal_gain = min(margins["gain_margin_db"] for margins in nominal.values())
    lines.append(f"least phase margin: {worst_phase[2].loop}, {worst_phase[2].label}, seed {worst_phase[1]}")
    lines.append(f"least gain margin: {worst_gain[2].loop}, {worst_gain[2].label}, seed {worst_gain[1]}")
    lines.append(f"seeds with a loop under {PHASE_MARGIN_LIMIT_DEG:.0f} deg or {GAIN_MARGIN_LIMIT_DB:.0f} dB: "
                 + (", ".join(map(str, short)) or "none"))
    figures = {
        "loop_phase_margin_min_deg": worst_phase[0], "loop_phase_margin_worst_seed": worst_phase[1],
        "loop_gain_margin_min_db": worst_gain[0], "loop_gain_margin_worst_seed": worst_gain[1],
        "loop_phase_margin_nominal_deg": nominal_phase, "loop_gain_margin_nominal_db": nominal_gain,
        "loop_short_seeds": len(short),
    }
    return lines, figures


# Ring sensitivities

def ring_circuit(vdd, band, vreg):
    bands = " ".join(tied(bit) for bit in bits(band, 3))
    return [
        f"vsupply vdd 0 {vdd}",
        f"vring_supply vreg 0 {vreg:.6f}",
        f"xring vreg {bands} ring vdd 0 ring",
        "xbuffer ring vreg clk_out clk_div clk_dll vdd 0 output_buffer",
        "cload clk_out 0 50f",
        # The strobe DLL's replica cell at its clock input
        "cdll_input clk_dll 0 7f",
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

    # Solve the nominal pump points of the amplifier loops
    conditions = loop_conditions(code)
    print(f"{len(conditions)} amplifier loop conditions at {len(pump_states(conditions))} pump operating points "
          f"and the preset, AC {LOOP_SWEEP}", flush=True)
    nominal_states = solve_states(setup, setup.cells, conditions, setup.folder / "nominal" / "states")

    # Run the ring's sensitivities and the nominal loops beside the seeds
    results = {}
    margins = {}

    def loops(label, cells, block_nodes, states, folder):
        found = run_loops(setup, cells, band, conditions, block_nodes, states, folder)
        for line in die_loop_lines(label, conditions, found):
            print(line, flush=True)
        return found

    def one(seed):
        cells, _ = dies[seed]
        folder = setup.folder / f"seed{seed:02d}"
        figures, block_nodes = run_blocks(setup, cells, band, code, folder, nodes)
        print(seed_line(f"seed {seed}", figures), flush=True)
        states = solve_states(setup, cells, conditions, folder / "states", nominal_states)
        return figures, loops(f"seed {seed}", cells, block_nodes, states, folder / "loops")

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        ring_job = pool.submit(ring_sensitivities, setup, band, nominal["vreg"], devices, band_hz,
                               setup.folder / "ring")
        nominal_job = pool.submit(loops, "nominal", setup.cells, nodes, nominal_states,
                                  setup.folder / "nominal" / "loops")
        seed_jobs = {seed: pool.submit(one, seed) for seed in SEEDS}
        failed = []
        for seed, job in seed_jobs.items():
            try:
                results[seed], margins[seed] = job.result()
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                print(f"seed {seed} failed: {error}", flush=True)
                failed.append(seed)
        ring_hz, ring_nominal, sensitivities, resolution = ring_job.result()
        nominal_margins = nominal_job.result()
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

    # Loop margins over the seeds
    lines, figures = loop_summary(conditions, margins, nominal_margins)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {spice.child_cpu_minutes() + (time.process_time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"match bench failed: {error}", file=sys.stderr)
        sys.exit(1)
