#!/usr/bin/env python3
"""Strobe DLL lock bench"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import duty  # noqa: E402
from nikel import dll, dll_jitter, measure, middlebrook, search, spice, trim  # noqa: E402

TARGETS = ((5, 2.0e9), (8, 3.2e9))
REF_HZ = 400e6
CLOCK_START_NS = 1.0
CLOCK_EDGE_PS = 25.0
CLOCK_SOURCE_OHM = 100
ENABLE_NS = 5.0
ENABLE_EDGE_PS = 20.0
STOP_NS = 35.0
MAX_STEP_PS = 5.0
WINDOW_CYCLES = 20
LOCK_TOLERANCE = 0.02
LOCKED_LINE_ERROR = 0.05
OUTPUT_LOAD_F = 50e-15
TIMEOUT_S = 1800
PARALLEL_RUNS = 2
JITTER_CORNER = "tt_0p70v_25c"
TAPS = ("t0", "t1", "t2", "t3", "t4")
RECORDED = [f"v(xstrobe.{tap})" for tap in TAPS] + [
    "v(clk_dq)", "v(dqs)", "v(xstrobe.vdll)", "v(xstrobe.vdl)", "v(xstrobe.early)", "i(vstrobe_supply)"]
NAMES = list(TAPS) + ["clk_dq", "dqs", "vdll", "vdl", "early", "supply"]

# Line supply loop, broken at its sense gate, at loads that span the line's current at both speed grades
SUPPLY_PORTS = ("vref", "vdll", "vmid", "en", "ibias_amp", "vdl", "vdd", "vss")
SUPPLY_LOADS_A = (0.3e-3, 1.5e-3)
LOOP_SWEEP = "dec 20 1k 100g"
# The same loop on the match bench's 20 seeds, drawn as the duty bench draws them on the loop's own
# devices: the line supply and the pump that holds its vdll. The bias and limiter that set vref and
# ibias_amp stay nominal; the match bench judges their own loops on its seeds.
SUPPLY_SEEDS = tuple(range(1, 21))
SUPPLY_SEED_BLOCKS = ("dll_supply", "dll_pump")
NOMINAL = None

# The kit's devices add no gmin. The start point is solved with 10 Gohm on every node, and the lock run
# starts from it with 1 Tohm, the conductance that gmin would give. With 1 Tohm the fast corner's
# operating point did not solve.
START_OPTIONS = ".options method=trap rshunt=1e10 itl1=1000"
RUN_OPTIONS = ".options method=trap rshunt=1e12"
# At ff and -40 C the trapezoidal run stopped with timestep too small at 2 and 5 ps, at a different edge
# with each small change. It ran at 1 ps, and at order 1 (backward Euler) at 2 ps, whose damping takes out
# the trapezoid's ringing on the detector's stiff nodes; order 1 at 5 ps stopped too. A run stopped so is
# repeated once at order 1 and 2 ps.
RETRY_OPTIONS = ".options method=trap maxord=1 rshunt=1e12"
RETRY_STEP_PS = 2.0


class DllError(RuntimeError):
    pass


def operating_point(process, temp, vdd, divide, target_hz, survey=None):
    """Band that the logic's search picks at vmid and the control voltage for the target, from the survey."""
    survey = survey if survey is not None else trim.read_survey()
    key = (process, float(temp), float(vdd))
    if key not in survey:
        raise DllError(f"the ring survey has no condition {key}")
    curves = survey[key]
    counts = {band: search.expected_count(trim.frequency_at(curve, vdd / 2), divide)
              for band, curve in curves.items()}
    band, _, failed = search.pick_band(lambda trial: counts[trial])
    if failed:
        raise DllError(f"the search fails at N = {divide} at {key}")
    vctrl, freq = curves[band]
    if not freq[0] <= target_hz <= freq[-1]:
        raise DllError(f"band {band} does not reach {target_hz / 1e9:.2f} GHz at {key}")
    return band, float(np.interp(target_hz, freq, vctrl))


def reference_deck(header, cells, vdd, vctrl):
    """vref from the bias and limiter with vctrl held where the loop locks."""
    return "\n".join([
        "Strobe DLL reference level", header, cells,
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump 0 vdd 0 limiter",
        ".options rshunt=1e10",
        ".control", "op", "let vref_level = v(vref)", "print vref_level", "quit", ".endc", ".end", ""])


def first_definitions(netlist):
    """The netlist with each subcircuit once, where signoff repeats a cell's subcells under the cell.

    A repeat must match the first definition line for line, since ngspice would take one of them.
    """
    kept, seen, block = [], {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if block is not None:
                raise DllError(f"subcircuit {block[0]} has no .ends")
            block = (words[1].lower(), [line])
            continue
        if block is None:
            kept.append(line)
            continue
        block[1].append(line)
        if words[:1] and words[0].lower() == ".ends":
            name, text = block
            if name not in seen:
                seen[name] = text
                kept += text
            elif seen[name] != text:
                raise DllError(f"subcircuit {name} is defined twice, differently")
            block = None
    if block is not None:
        raise DllError(f"subcircuit {block[0]} has no .ends")
    return "\n".join(kept) + "\n"


def renamed_subcircuit(netlist, block, name):
    """Copy of a subcircuit as name, every line kept."""
    lines = middlebrook.subcircuit_text(netlist, block)
    return "\n".join([" ".join([".subckt", name, *lines[0].split()[2:]]), *lines[1:-1], f".ends {name}"]) + "\n"


def die_subcircuits(cells, seed, sigma_fin):
    """The broken line supply and the pump of one die, as (text, supply name, pump name).

    The nominal die (seed None) uses the pump's own subcircuit.
    """
    if seed is NOMINAL:
        return middlebrook.broken_subcircuit(cells, "dll_supply", "Nlsense", "vdl", "dll_supply_broken"), \
            "dll_supply_broken", "dll_pump"
    seeded, draws = duty.with_mismatch(cells, seed, sigma_fin, SUPPLY_SEED_BLOCKS)
    if not draws:
        raise DllError(f"seed {seed} draws nothing on the line supply")
    supply, pump = f"dll_supply_broken_s{seed}", f"dll_pump_s{seed}"
    text = (middlebrook.broken_subcircuit(seeded, "dll_supply", "Nlsense", "vdl", supply)
            + renamed_subcircuit(seeded, "dll_pump", pump))
    return text, supply, pump


def supply_loop_deck(header, cells, vdd, vctrl, vref, seeds=(), sigma_fin=0.0):
    """The line supply in preset, one broken copy a die and load, with a run for each injection.

    The nominal die comes first, then each seed. Returns the deck and [(seed, load index, probe)].
    """
    cells = first_definitions(cells)
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump 0 vdd 0 limiter",
        "vearly early 0 0",
    ]
    made, probes, sources = [], [], []
    for seed in (NOMINAL, *seeds):
        text, supply, pump = die_subcircuits(cells, seed, sigma_fin)
        made.append(text)
        die = "" if seed is NOMINAL else f"s{seed}_"
        for index, load in enumerate(SUPPLY_LOADS_A):
            tag = f"{die}{index}"
            # The pump, disabled, holds vdll at its middle, where the loop starts
            instance = f"xsupply{tag} vref vdll{tag} vmid{tag} vdd ibias_amp vdl{tag} vdd 0 {supply}"
            lines += [f"xpump{tag} early 0 ibias_amp vdll{tag} vmid{tag} vdd 0 {pump}", instance,
                      f"rload{tag} vdl{tag} 0 {vref / load:.4g}"]
            probes.append((seed, index, middlebrook.probe_names(instance, SUPPLY_PORTS, "vdl")))
            sources.append(middlebrook.injection_sources(f"xsupply{tag}"))
    vectors = " ".join(name for _, _, probe in probes for name in probe)
    control = middlebrook.injection_control(sources, LOOP_SWEEP, vectors)
    deck = "\n".join(["Strobe DLL line supply loop", header, cells, *made, *lines,
                       ".options rshunt=1e10 klu", *control, ".end", ""])
    return deck, probes


def supply_margins(header, cells, vdd, vctrl, vref, folder, seeds=(), sigma_fin=0.0):
    """Phase and gain margin of the line supply as {seed: [margins at each load]}, nominal under None."""
    deck, probes = supply_loop_deck(header, cells, vdd, vctrl, vref, seeds, sigma_fin)
    spice.run(deck, folder, timeout=TIMEOUT_S)
    names = [name for _, _, probe in probes for name in probe]
    freq, voltage, current = middlebrook.read_runs(folder / "voltage.raw", folder / "current.raw", names)
    found = {}
    for seed, _, probe in probes:
        gain = middlebrook.loop_gain([voltage[name] for name in probe], [current[name] for name in probe])
        found.setdefault(seed, []).append(middlebrook.margins(freq, gain))
    return found


def least_margins(found):
    """Least phase margin and least gain margin over every die and load, each with its die and load.

    A loop that never crosses unity has no phase margin, which fails.
    """
    phases, gains = [], []
    for seed, margins in found.items():
        for load, figures in zip(SUPPLY_LOADS_A, margins):
            if figures["phase_margin_deg"] is None:
                raise DllError(f"the line supply's loop gain never crosses unity on {die_name(seed)} at "
                               f"{load * 1e3:.1f} mA")
            phases.append((figures["phase_margin_deg"], die_name(seed), load))
            gains.append((figures["gain_margin_db"], die_name(seed), load))
    if not phases:
        raise DllError("no line supply margins to take the least of")
    return min(phases, key=lambda item: item[0]), min(gains, key=lambda item: item[0])


def die_name(seed):
    return "the nominal die" if seed is NOMINAL else f"seed {seed}"


def band_lines(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in (2, 1, 0)]


def circuit(vdd, band, vctrl, vref, period_ns, enable_ns=ENABLE_NS, strobe="nikel_strobe"):
    """The PLL's bias, limiter and output buffer around the strobe, clocked by a source with the ring's swing."""
    high = period_ns / 2 - CLOCK_EDGE_PS / 1000
    return [
        f"vsupply vdd 0 {vdd}",
        # The strobe has a supply of its own so that its power can be read
        f"vstrobe_supply vdd_strobe 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump 0 vdd 0 limiter",
        *band_lines(band, vdd),

        # The ring's clock through its own output buffer, whose DLL tap feeds the strobe
        f"vclock ring_source 0 pulse(0 {vref:.4f} {CLOCK_START_NS}n {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{high:.6f}n {period_ns:.6f}n)",
        f"rclock ring_source ring {CLOCK_SOURCE_OHM}",
        # Wire on the ring node, as in the ring, which a source alone would leave at the buffer's gate
        "cring_wire ring 0 5f",
        "xbuffer ring vref clk_out clk_div clk_dll vdd 0 output_buffer",
        "cload clk_out 0 50f",
        "cdivider clk_div 0 1.5f",

        # dll_en from the logic, after the PLL's lock
        f"venable enable_source 0 pwl(0 0 {enable_ns}n 0 {enable_ns + ENABLE_EDGE_PS / 1000:.4f}n {vdd})",
        "renable enable_source dll_en 100",
        f"xstrobe clk_dll vref ibias_amp vdd dll_en band2 band1 band0 clk_dq dqs dll_early vdd_strobe 0 {strobe}",
        f"cload_dq clk_dq 0 {OUTPUT_LOAD_F:g}",
        f"cload_dqs dqs 0 {OUTPUT_LOAD_F:g}",
        # The synchroniser's first flip-flop
        "clogic dll_early 0 1f",
    ]


def start_lines(vdd, vref):
    """Hold the buffer and the line at one consistent level while the operating point is solved.

    The buffer's self-biased input and the line then sit at the trip points of a dozen high-gain stages,
    where Newton failed. Holding the buffer's input low puts the DLL clock high and every tap at vdl.
    """
    taps = " ".join(f"v(xstrobe.{tap})={vref:.4f}" for tap in TAPS + ("t5",))
    return [f".ic v(xbuffer.coupled)=0 v(xbuffer.restored)={vdd} v(xbuffer.driver1)=0 v(clk_dll)={vdd} {taps}"]


def start_deck(header, cells, lines):
    """Every node of the circuit at its start, from a transient's first point."""
    return "\n".join([
        "Strobe DLL start point", header, cells, START_OPTIONS, *lines,
        ".control", "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
        "tran 0.1p 0.2p", "wrdata start.txt all", "quit", ".endc", ".end", ""])


def read_start(path):
    """{node: volts} at time 0 from a wrdata file of every vector, without internal device nodes and branches.

    .ic cannot name the OSDI devices' internal nodes ('#' in their names), so they start from their own solution.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DllError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or lines[0][:1] != ["time"] or len(lines[1]) != len(lines[0]):
        raise DllError(f"{path} is not a wrdata table with a header")
    try:
        row = [float(word) for word in lines[1]]
    except ValueError as error:
        raise DllError(f"{path}: the first row does not parse: {error}") from error
    if row[0] != 0.0:
        raise DllError(f"{path}: the first row is at {row[0]} s, not 0")
    values = {name: value for name, value in zip(lines[0][1:], row[1:]) if "#" not in name}
    if not values or not all(np.isfinite(list(values.values()))):
        raise DllError(f"{path} holds no finite node voltages")
    return values


def ic_lines(values):
    return [".ic"] + [f"+ v({node})={value:.6g}" for node, value in values.items()]


def lock_deck(header, cells, lines, stop_ns=STOP_NS, options=RUN_OPTIONS, step_ps=MAX_STEP_PS):
    return "\n".join([
        "Strobe DLL lock from enable", header, cells, options, *lines,
        ".control",
        "set filetype=ascii",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop_ns}n 0 {step_ps}p",
        f"wrdata lock.txt {' '.join(RECORDED)}",
        "quit", ".endc", ".end", ""])


def read_lock(path):
    data = measure.read_wrdata(path, RECORDED)
    return data["time"], {name: data[vector] for name, vector in zip(NAMES, RECORDED)}


def lock_figures(time, waves, vdd, period, enable_s=ENABLE_NS * 1e-9):
    """Figures of one lock run: line error, lock time, quarter error, cell delays, duty and power."""
    stop = float(time[-1])
    start = stop - WINDOW_CYCLES * period
    if start <= enable_s:
        raise DllError(f"the run ends {stop * 1e9:.1f} ns, too short for a {WINDOW_CYCLES}-cycle window")
    vdl = float(np.mean(waves["vdl"][time >= start]))
    taps = [waves[tap] for tap in TAPS]

    # Lock at one period, not two
    delays = dll.cell_delays(time, taps, vdl / 2, start, stop)
    line_error = abs(dll.line_delay(delays)["rise"] / period - 1)
    early = waves["early"][time >= start]
    dithering = early.min() < vdd / 2 < early.max()
    locked = line_error <= LOCKED_LINE_ERROR and dithering

    # Lock time against the settled line; a line that never settles is not locked and has no lock time
    edges, errors = dll.line_error_track(time, waves["t0"], waves["t4"], vdl / 2, period)
    settled = float(np.median(errors[edges >= start]))
    try:
        settle = dll.settle_time(edges, errors - settled, LOCK_TOLERANCE * period, enable_s)
    except measure.MeasureError as error:
        print(f"  line not settled: {error}", flush=True)
        settle, locked = None, False

    quarter = dll.quarter_error_pct(time, waves["clk_dq"], waves["dqs"], vdd / 2, start, stop)
    duty = dll.duty_pct(time, waves["clk_dq"], waves["dqs"], vdd / 2, start, stop)
    power = measure.average_power(time, waves["supply"], vdd, start, stop)
    return {
        "locked": locked, "dithering": dithering, "line_error_pct": 100 * line_error,
        "lock_ns": None if settle is None else (settle - enable_s) * 1e9, "quarter_pct": quarter["worst"],
        "spread_pct": dll.delay_spread_pct(delays), "delays": delays, "duty": duty,
        "power_mw": power * 1e3, "vdll": float(np.mean(waves["vdll"][time >= start])), "vdl": vdl,
    }


def run_target(header, cells, corner, vdd, divide, target_hz, folder):
    band, vctrl = operating_point(corner["process"], corner["temp"], vdd, divide, target_hz)

    # Find vref where the loop locks
    log = spice.run(reference_deck(header, cells, vdd, vctrl), folder / "reference", timeout=TIMEOUT_S)
    vref = spice.measures(log).get("vref_level")
    if vref is None:
        raise DllError(f"no vref in {folder / 'reference' / 'deck.log'}")

    # Line supply loop at the same vref, on the nominal die and the seeds
    sigma_fin = duty.vtsigma_fin(argparse.Namespace(name=corner["name"]))
    figures_loop = supply_margins(header, cells, vdd, vctrl, vref, folder / "supply_loop", SUPPLY_SEEDS,
                                  sigma_fin)

    # Lock from enable
    period_ns = 1e9 / target_hz
    lines = circuit(vdd, band, vctrl, vref, period_ns)
    spice.run(start_deck(header, cells, lines + start_lines(vdd, vref)), folder / "start", timeout=TIMEOUT_S)
    lines += ic_lines(read_start(folder / "start" / "start.txt"))
    spice.run_with_retry(lock_deck(header, cells, lines),
                         lambda: lock_deck(header, cells, lines, options=RETRY_OPTIONS, step_ps=RETRY_STEP_PS),
                         folder / "lock", timeout=TIMEOUT_S, note=f"repeating at order 1 and {RETRY_STEP_PS} ps")
    time, waves = read_lock(folder / "lock" / "lock.txt")
    figures = lock_figures(time, waves, vdd, period_ns * 1e-9)
    figures.update(band=band, vctrl=vctrl, vref=vref, supply=figures_loop)

    # Estimate the line's jitter at tt, on a locked line only
    if corner["name"] == JITTER_CORNER and figures["locked"]:
        figures["jitter"] = dll_jitter.line_jitter(header, cells, vdd, band, vctrl, vref, period_ns * 1e-9,
                                                   (time, waves), folder / "jitter")
    return figures


def margin_text(margins):
    if margins["phase_margin_deg"] is None:
        return "no unity crossing"
    return (f"phase margin {margins['phase_margin_deg']:.1f} deg at {margins['crossing_hz'] / 1e6:.4g} MHz, "
            f"gain margin {margins['gain_margin_db']:.1f} dB")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    name = os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c")
    corner = spice.corner(name)
    print(f"dll bench at {name}, vdd {vdd} V", flush=True)

    # Lock at both speed grades
    jobs = int(os.environ.get("NIKEL_JOBS", str(PARALLEL_RUNS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {divide: pool.submit(run_target, header, cells, corner, vdd, divide, target,
                                       folder / f"n{divide}")
                   for divide, target in TARGETS}
        results = {divide: future.result() for divide, future in futures.items()}

    for divide, result in results.items():
        delays = result["delays"]
        print(f"N = {divide}: band {result['band']}, vctrl {result['vctrl']:.4f} V, vref {result['vref']:.4f} V, "
              f"vdll {result['vdll']:.4f} V, vdl {result['vdl']:.4f} V", flush=True)
        lock = "none" if result["lock_ns"] is None else f"{result['lock_ns']:.1f} ns"
        print(f"  line error {result['line_error_pct']:.2f} %, detector dithering {result['dithering']}, "
              f"lock {lock}, quarter {result['quarter_pct']:+.3f} %", flush=True)
        print("  cell delays rise " + " ".join(f"{value * 1e12:.2f}" for value in delays["rise"])
              + " ps, fall " + " ".join(f"{value * 1e12:.2f}" for value in delays["fall"]) + " ps", flush=True)
        print(f"  duty clk_dq {result['duty']['clk_dq']:.2f} %, dqs {result['duty']['dqs']:.2f} %, "
              f"power {result['power_mw']:.3f} mW", flush=True)
        for load, margins in zip(SUPPLY_LOADS_A, result["supply"][NOMINAL]):
            print(f"  line supply at {load * 1e3:.1f} mA: {margin_text(margins)}", flush=True)
        phase, gain = least_margins({seed: found for seed, found in result["supply"].items() if seed is not NOMINAL})
        print(f"  line supply over {len(SUPPLY_SEEDS)} seeds: least phase margin {phase[0]:.1f} deg ({phase[1]}, "
              f"{phase[2] * 1e3:.1f} mA), least gain margin {gain[0]:.1f} dB ({gain[1]}, {gain[2] * 1e3:.1f} mA)",
              flush=True)
        print(f"power_n{divide}_mw = {result['power_mw']:.4f}")

    values = list(results.values())
    print(f"locked = {int(all(result['locked'] for result in values))}")
    print(f"line_error_max_pct = {max(result['line_error_pct'] for result in values):.3f}")
    print(f"quarter_error_max_pct = {max(abs(result['quarter_pct']) for result in values):.3f}")
    print(f"cell_spread_max_pct = {max(result['spread_pct'] for result in values):.3f}")
    if all(result["lock_ns"] is not None for result in values):
        print(f"lock_max_ns = {max(result['lock_ns'] for result in values):.2f}")
    print(f"power_mw = {results[8]['power_mw']:.4f}")
    if all("jitter" in result for result in values):
        for divide, result in results.items():
            jitter = result["jitter"]
            print(f"line_jitter_n{divide}_ps = {jitter['jitter_ps']:.4f}")
            print(f"  limit cycle, deterministic and not in the estimate: {jitter['dither_rms_ps']:.3f} ps rms, "
                  f"{jitter['dither_peak_to_peak_ps']:.3f} ps peak to peak", flush=True)
        print(f"line_jitter_ps = {max(result['jitter']['jitter_ps'] for result in values):.4f}")
    least = [least_margins(result["supply"]) for result in values]
    phase = min((found[0] for found in least), key=lambda item: item[0])
    gain = min((found[1] for found in least), key=lambda item: item[0])
    print(f"supply_phase_margin_min_deg = {phase[0]:.2f}")
    print(f"supply_gain_margin_min_db = {gain[0]:.2f}")
    print(f"cpu_min = {spice.child_cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired,
            measure.MeasureError) as error:
        print(f"dll bench failed: {error}", file=sys.stderr)
        sys.exit(1)
