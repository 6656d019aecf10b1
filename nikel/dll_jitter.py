"""Strobe DLL line jitter"""

import math
from pathlib import Path

import numpy as np

from nikel import dll, jitter, measure, params, spice
from nikel.jitter import JitterError
from nikel.measure import MeasureError

NOTE = "estimate from .noise and simulated sensitivities"
BAND_LOW_HZ = 1e6
NOISE_SWEEP = "dec 10 1e5 1e12"
EDGES = ("rise", "fall")

# Open line runs
VDL_STEP_V = 0.005
# The restorers' self-bias settles for about 3 ns after the clock starts, and moves the cell delays by up
# to 2 ps meanwhile. Runs at either side of the locked vdl settle alike, so their difference holds.
SETTLE_NS = 4.0
SIDE_SETTLE_NS = 3.0
WINDOW_PERIODS = 4
MAX_STEP = "1p"
CLOCK_START_NS = 0.2
CLOCK_EDGE_PS = 25.0
CLOCK_SOURCE_OHM = 100
OUTPUT_LOAD_F = 50e-15
RUN_OPTIONS = ".options method=trap rshunt=1e12"
NOISE_OPTIONS = ".options rshunt=1e12"
TIMEOUT_S = 1800
LINE_DELAY_TOLERANCE = 0.1
VDL_TOLERANCE_V = 0.01
VREF_TOLERANCE_V = 0.002

# Lock record
LOCK_WINDOW_CYCLES = 20

# Open line nodes, as a deck that instantiates it as xline sees them
LINE = "xline"
TAPS = [f"{LINE}.t{index}" for index in range(6)]
MIDDLES = [f"{LINE}.xcell{index}.middle" for index in range(5)] + [f"{LINE}.xdummy.middle"]
DRIVERS = {"driver_dq": (f"{LINE}.xout_dq", "clk_dq"), "driver_dqs": (f"{LINE}.xout_dqs", "dqs")}
COUPLED = {source: f"{prefix}.xrestore.coupled" for source, (prefix, _) in DRIVERS.items()}

# Switching nodes from t0 to the outputs, with their sense against the tap edge
STAGES = [("cell", f"{LINE}.xcell1.middle", -1), ("cell", f"{LINE}.t1", 1)] + [
    (source, node, sense) for source, (prefix, output) in DRIVERS.items()
    for node, sense in ((f"{prefix}.xrestore.inverted", -1), (f"{prefix}.restored", 1), (output, -1))]
HELD = list(dict.fromkeys(["clk_dll", *TAPS, *MIDDLES, *COUPLED.values(), *[node for _, node, _ in STAGES]]))

# Noise sources, in the order they are printed
SUPPLY_BLOCKS = {"xbias": "bias", "xlimiter": "limiter", "xsupply": "line_supply", "xpump": "pump_middle"}
LOOP_SOURCES = (*SUPPLY_BLOCKS.values(), "pump_current")
SOURCES = (*LOOP_SOURCES, "cell", *DRIVERS)
# The resistor that stands for the running line in the supply deck
LOAD = "rline"


class LineJitterError(RuntimeError):
    pass


# Edge noise

def edge_sigma(freq, current_density, current, window_s, low=BAND_LOW_HZ):
    """Timing error of one edge from the noise current into its node, in seconds.

    The node's own noise current is integrated over the window in which the edge slews towards its
    crossing, and the charge it leaves is divided by the current that charges the node there. The
    density is single-sided (A^2/Hz), taken from low to the top of the grid and held flat beyond it.
    """
    freq, density = _spectrum(freq, current_density)
    if not (math.isfinite(current) and current != 0):
        raise LineJitterError(f"charging current {current!r} A must be finite and not zero")
    if not (math.isfinite(window_s) and window_s > 0):
        raise LineJitterError(f"window {window_s!r} s must be positive")
    top = float(freq[-1])
    if not freq[0] <= low < top:
        raise LineJitterError(f"{low:.4g} Hz is not inside the grid {freq[0]:.4g} to {top:.4g} Hz")

    # Sum the window's response where it still oscillates slowly
    corner = min(10 / window_s, top)
    dense = np.logspace(math.log10(low), math.log10(corner), 4001)
    values = np.exp(np.interp(np.log(dense), np.log(freq), np.log(density)))
    response = (np.sin(math.pi * dense * window_s) / (math.pi * dense)) ** 2
    charge = float(np.sum(0.5 * (values[1:] * response[1:] + values[:-1] * response[:-1]) * np.diff(dense)))

    # Take its mean, 1/(2 pi^2 f^2), above that
    if corner < top:
        charge += jitter.integrate(freq, density / (2 * math.pi ** 2 * freq ** 2), corner, top)
    charge += density[-1] / (2 * math.pi ** 2 * top)
    return math.sqrt(charge) / abs(current)


def node_sigma(freq, voltage_density, slew, low=BAND_LOW_HZ):
    """Timing error of one edge from the noise voltage on its node (V^2/Hz) and its slew (V/s)."""
    freq, density = _spectrum(freq, voltage_density)
    if not (math.isfinite(slew) and slew != 0):
        raise LineJitterError(f"slew {slew!r} V/s must be finite and not zero")
    return math.sqrt(_integrate(freq, density, low, float(freq[-1]))) / abs(slew)


def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise LineJitterError("frequency and density must be 1-D arrays of one length, 2 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise LineJitterError("a noise spectrum holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LineJitterError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise LineJitterError("a noise density is not positive")
    return freq, density


def _integrate(freq, density, low, high):
    try:
        return jitter.integrate(freq, density, low, high)
    except JitterError as error:
        raise LineJitterError(str(error)) from None


# Loop

def high_pass(freq, bandwidth_hz):
    """|1 - H|^2 of a first-order loop with the given bandwidth."""
    if not (math.isfinite(bandwidth_hz) and bandwidth_hz > 0):
        raise LineJitterError(f"loop bandwidth {bandwidth_hz!r} Hz must be positive")
    ratio = (np.asarray(freq, dtype=float) / bandwidth_hz) ** 2
    return ratio / (1 + ratio)


def loop_integral(freq, density, bandwidth_hz, low, high):
    """Integral of a density from low to high after the loop's correction, 1 - H of a first-order loop."""
    freq, density = _spectrum(freq, density)
    return _integrate(freq, density * high_pass(freq, bandwidth_hz), low, high)


def loop_bandwidth(slew, amplitude_s):
    """Bandwidth of a bang-bang loop linearised by its own limit cycle, in Hz.

    The limit cycle dithers the detector's input by amplitude_s either way, so a slow error e turns
    into a mean pump current of Ip e / amplitude_s. With the line's delay slewing at `slew` (s/s) under
    the full pump current, the first-order loop crosses at slew / amplitude_s rad/s.
    """
    if not (math.isfinite(slew) and slew > 0):
        raise LineJitterError(f"line slew {slew!r} s/s must be positive")
    if not (math.isfinite(amplitude_s) and amplitude_s > 0):
        raise LineJitterError(f"limit cycle amplitude {amplitude_s!r} s must be positive")
    return slew / (2 * math.pi * amplitude_s)


# Lock record

def tap_lags(time, earlier, later, level, kind, start, stop):
    """Each later edge in the window less the latest earlier edge of the same kind before it, in seconds."""
    try:
        first = measure.crossings(time, earlier, level, kind)
        second = measure.crossings(time, later, level, kind)
    except MeasureError as error:
        raise LineJitterError(str(error)) from None
    inside = second[(second >= start) & (second <= stop)]
    if inside.size < 3 or first.size < 3:
        raise LineJitterError(f"{inside.size} {kind} edges of the later tap in the window, fewer than 3")
    index = np.searchsorted(first, inside, side="left") - 1
    if np.any(index < 0):
        raise LineJitterError(f"a later {kind} edge at {inside[np.argmax(index < 0)]:.6g} s has no earlier "
                              "edge before it")
    lags = inside - first[index]
    period = float(np.median(np.diff(first)))
    if np.any(lags >= period):
        raise LineJitterError(f"a {kind} lag of {lags.max() * 1e12:.2f} ps is not less than the "
                              f"{period * 1e12:.2f} ps period, so an edge is missing")
    return lags


def dither(time, waves, period_s, cycles=LOCK_WINDOW_CYCLES):
    """The bang-bang loop's limit cycle over the last cycles of a lock record.

    waves holds t0, t1, t4 and vdl. Returns the line error's amplitude (half its peak to peak, which
    the detector sees) and the rms and peak to peak of the t0 to t1 lag for each edge kind, all in
    seconds, with the worse kind by rms.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise LineJitterError("the lock record's time must be one-dimensional")
    if not (math.isfinite(period_s) and period_s > 0):
        raise LineJitterError(f"period {period_s!r} s must be positive")
    try:
        t0, t1, t4, vdl = (np.asarray(waves[name], dtype=float) for name in ("t0", "t1", "t4", "vdl"))
    except KeyError as error:
        raise LineJitterError(f"the lock record has no {error.args[0]}") from None
    stop = float(time[-1])
    start = stop - cycles * period_s
    if start <= time[0]:
        raise LineJitterError(f"the lock record ends at {stop * 1e9:.2f} ns, short of {cycles} cycles")
    level = float(np.mean(vdl[time >= start])) / 2

    # Measure the detector's limit cycle
    try:
        edges, errors = dll.line_error_track(time, t0, t4, level, period_s)
    except MeasureError as error:
        raise LineJitterError(str(error)) from None
    inside = errors[edges >= start]
    if inside.size < cycles // 2:
        raise LineJitterError(f"{inside.size} t4 edges in the last {cycles} cycles")
    result = {"amplitude_s": float(np.ptp(inside)) / 2}

    # Measure the t1 lag
    for kind in EDGES:
        lags = tap_lags(time, t0, t1, level, kind, start, stop)
        result[kind] = {"rms_s": float(np.std(lags)), "peak_to_peak_s": float(np.ptp(lags))}
    result["worst"] = max(EDGES, key=lambda kind: result[kind]["rms_s"])
    return result


def worst_edge(totals):
    """Edge kind with the larger total, from {"rise": seconds, "fall": seconds}."""
    for kind in EDGES:
        value = totals.get(kind)
        if value is None or not math.isfinite(value) or value < 0:
            raise LineJitterError(f"the {kind} total {value!r} is not a non-negative number")
    return max(EDGES, key=lambda kind: totals[kind])


# Netlists

def open_line(cells):
    """The strobe as a subcircuit dll_open_line without its line supply and pump, vdl as its last port."""
    try:
        ports, body = params.subcircuit(cells, "nikel_strobe")
    except params.ParamsError as error:
        raise LineJitterError(str(error)) from None
    kept = [line for line in body if line.split()[0].lower() not in ("xsupply", "xpump")]
    if len(body) - len(kept) != 2:
        raise LineJitterError("nikel_strobe must hold exactly one xsupply and one xpump")
    if "vdl" in ports or not any("vdl" in line.lower().split() for line in kept):
        raise LineJitterError("vdl must be a node of nikel_strobe's line and not one of its ports")
    return "\n".join([f".subckt dll_open_line {' '.join(ports)} vdl", *kept, ".ends dll_open_line", ""])


def line_instance(cells):
    """The open line's instance with the deck's nets on its ports."""
    try:
        ports, _ = params.subcircuit(cells, "nikel_strobe")
    except params.ParamsError as error:
        raise LineJitterError(str(error)) from None
    nets = {"clk_dll": "clk_dll", "band2": "band2", "band1": "band1", "band0": "band0", "clk_dq": "clk_dq",
            "dqs": "dqs", "dll_early": "dll_early", "vdd": "vdd", "vss": "0",
            # Only the supply and the pump, both cut, use these
            "vref": "0", "ibias_amp": "0", "reg_en": "0", "dll_en": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise LineJitterError(f"nikel_strobe has ports {unknown} that the open line does not know")
    return f"{LINE} {' '.join(nets[port] for port in ports)} vdl dll_open_line"


def loop_capacitance(cells, header):
    """Sum of the pump's capacitors on vdll at the corner, in farads."""
    try:
        names = params.header_params(header)
        ports, body = params.subcircuit(cells, "dll_pump")
        if "vdll" not in ports:
            raise LineJitterError(f"dll_pump ports {ports} have no vdll")
        total = 0.0
        for line in body:
            words = line.split()
            if words[0][0].lower() == "c" and "vdll" in (words[1].lower(), words[2].lower()):
                total += params.evaluate(words[3], names)
    except params.ParamsError as error:
        raise LineJitterError(str(error)) from None
    if not total > 0:
        raise LineJitterError("dll_pump has no capacitor on vdll")
    return total


def band_lines(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in (2, 1, 0)]


def fixed_lines(header, cells, vdd, band, vdl):
    return [header, cells, open_line(cells),
            f"vsupply vdd 0 {vdd}",
            f"vline vdl 0 {vdl:.6f}",
            *band_lines(band, vdd),
            line_instance(cells),
            f"cload_dq clk_dq 0 {OUTPUT_LOAD_F:g}",
            f"cload_dqs dqs 0 {OUTPUT_LOAD_F:g}",
            # The synchroniser's first flip-flop
            "clogic dll_early 0 1f"]


# Open line runs

def stop_ns(settle_ns, period_s):
    return settle_ns + (WINDOW_PERIODS + 0.5) * period_s * 1e9


def line_deck(header, cells, vdd, band, vdl, period_s, settle_ns, record):
    """The line on a fixed vdl for settle_ns and a window, clocked as the output buffer's DLL tap clocks it."""
    high_ns = period_s * 1e9 / 2 - CLOCK_EDGE_PS / 1000
    return "\n".join([
        f"Strobe DLL open line at vdl {vdl:.4f} V",
        *fixed_lines(header, cells, vdd, band, vdl),
        f"vclock clock_source 0 pulse(0 {vdd} {CLOCK_START_NS}n {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{high_ns:.6f}n {period_s * 1e9:.6f}n)",
        f"rclock clock_source clk_dll {CLOCK_SOURCE_OHM}",
        RUN_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop_ns(settle_ns, period_s):.6f}n 0 {MAX_STEP}",
        "wrdata line.txt " + " ".join(f"v({node})" for node in record) + " i(vline)",
        "quit", ".endc", ".end", ""])


def line_run(header, cells, vdd, band, vdl, period_s, folder, settle_ns, record=TAPS[:5]):
    """Cell delays, line current and the recorded node voltages of one open line run."""
    deck = line_deck(header, cells, vdd, band, vdl, period_s, settle_ns, record)
    spice.run(deck, folder, timeout=TIMEOUT_S)
    vectors = [f"v({node})" for node in record] + ["i(vline)"]
    try:
        data = measure.read_wrdata(Path(folder) / "line.txt", vectors)
        stop = float(data["time"][-1])
        start = stop - WINDOW_PERIODS * period_s
        if stop < stop_ns(settle_ns, period_s) * 1e-9 * (1 - 1e-6):
            raise LineJitterError(f"the open line run in {folder} stopped at {stop * 1e9:.3f} ns")
        taps = [data[f"v({node})"] for node in TAPS[:5]]
        delays = dll.cell_delays(data["time"], taps, vdl / 2, start, stop)
    except MeasureError as error:
        raise LineJitterError(f"{folder}: {error}") from None
    window = data["time"] >= start
    return {
        "time": data["time"], "voltages": {node: data[f"v({node})"] for node in record},
        "start": start, "stop": stop, "delays": delays, "line": dll.line_delay(delays),
        "current": -float(np.mean(data["i(vline)"][window])),
    }


def sensitivities(low, high, step_v):
    """d(delay)/d(vdl) of cell 1 and of the line for each edge kind, in s/V, from runs at vdl -+ step."""
    result = {}
    for kind in EDGES:
        cell = (high["delays"][kind][0] - low["delays"][kind][0]) / (2 * step_v)
        line = (high["line"][kind] - low["line"][kind]) / (2 * step_v)
        if not (cell < 0 and line < 0):
            raise LineJitterError(f"the {kind} delay does not fall as vdl rises: cell {cell * 1e9:+.4f}, "
                                  f"line {line * 1e9:+.4f} ps/mV")
        result[kind] = {"cell": cell, "line": line}
    return result


# Frozen edges

def freeze_points(run, period_s):
    """Node voltages at each switching node's crossing, for each tap edge kind, with the edge's figures.

    Returns a list of (source, node, tap kind, voltages, window in s, slew in V/s). The window is the
    time the edge takes to slew through half the node's swing at its crossing slope.
    """
    time, voltages = run["time"], run["voltages"]
    start = run["stop"] - 2 * period_s
    points = []
    for source, node, sense in STAGES + [(source, node, 1) for source, node in COUPLED.items()]:
        wave = voltages[node]
        inside = wave[time >= start]
        swing = float(np.ptp(inside))
        level = float(inside.min()) + swing / 2
        slope = np.gradient(wave, time)
        for kind in EDGES:
            own = kind if sense > 0 else EDGES[1 - EDGES.index(kind)]
            edges = measure.crossings(time, wave, level, own)
            edges = edges[edges >= start]
            if edges.size == 0:
                raise LineJitterError(f"{node} has no {own} edge in the last two periods")
            moment = float(edges[0])
            slew = float(np.interp(moment, time, slope))
            frozen = {held: float(np.interp(moment, time, voltages[held])) for held in HELD}
            points.append((source, node, kind, frozen, swing / 2 / abs(slew), slew))
    return points


def freeze_deck(header, cells, vdd, band, vdl, points, free=()):
    """Every point's node voltages held in turn, with the noise into or on the node of each point.

    A node in `free` is left to its own operating point and its noise voltage is written. Every other
    point's noise is the current into its held node.
    """
    held = [node for node in HELD if node not in free]
    first = points[0][3]
    lines = [f"Strobe DLL line frozen at {len(points)} edges",
             *fixed_lines(header, cells, vdd, band, vdl),
             *[f"vhold{index} {node} 0 dc {first[node]:.6f} ac 1" for index, node in enumerate(held)],
             *[f"hsense{index} sense{index} 0 vhold{index} 1" for index, node in enumerate(held)],
             NOISE_OPTIONS,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for number, (_, node, _, frozen, _, _) in enumerate(points):
        lines += [f"alter vhold{index} dc = {frozen[name]:.6f}" for index, name in enumerate(held)]
        lines.append("op")
        if node in free:
            lines.append(f"noise v({node}) vhold0 {NOISE_SWEEP}")
        else:
            index = held.index(node)
            lines += [f"let current{number} = vhold{index}#branch",
                      f"echo charge_current_{number} = $&current{number}",
                      f"noise v(sense{index}) vhold{index} {NOISE_SWEEP}"]
        lines += [f"setplot noise{2 * number + 1}", f"wrdata point_{number}.txt onoise_spectrum"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequency and squared onoise_spectrum (a density) of one noise plot written by wrdata."""
    try:
        data = measure.read_wrdata(path, ["onoise_spectrum"])
    except MeasureError as error:
        raise LineJitterError(str(error)) from None
    freq, density = data["time"], data["onoise_spectrum"] ** 2
    if freq.size < 10:
        raise LineJitterError(f"{path} holds {freq.size} frequencies, too few for a noise sweep")
    return _spectrum(freq, density)


def device_noise(header, cells, vdd, band, vdl, points, folder):
    """Timing error of every frozen edge, in seconds, as {(source, node, tap kind): sigma}."""
    folder = Path(folder)
    switching = [point for point in points if point[1] not in COUPLED.values()]
    coupled = [point for point in points if point[1] in COUPLED.values()]
    sigmas = {}

    # Hold every node and read the noise current into each switching one
    log = spice.run(freeze_deck(header, cells, vdd, band, vdl, switching), folder / "switching",
                    timeout=TIMEOUT_S)
    values = spice.measures(log)
    for number, (source, node, kind, _, window, _) in enumerate(switching):
        key = f"charge_current_{number}"
        if key not in values:
            raise LineJitterError(f"no charging current at point {number}; see {folder / 'switching'}")
        freq, density = read_spectrum(folder / "switching" / f"point_{number}.txt")
        sigmas[(source, node, kind)] = edge_sigma(freq, density, values[key], window)

    # Free the coupled restorer inputs and read their noise voltage
    spice.run(freeze_deck(header, cells, vdd, band, vdl, coupled, free=tuple(COUPLED.values())),
              folder / "coupled", timeout=TIMEOUT_S)
    for number, (source, node, kind, _, _, slew) in enumerate(coupled):
        freq, density = read_spectrum(folder / "coupled" / f"point_{number}.txt")
        sigmas[(source, node, kind)] = node_sigma(freq, density, slew)
    return sigmas


# Supply noise

def supply_deck(header, cells, vdd, vctrl, vdll, load_ohm):
    """The line supply with vref from the bias and limiter, vdll held and the line as a resistor."""
    return "\n".join([
        "Strobe DLL line supply noise", header, cells,
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump 0 vdd 0 limiter",
        "xsupply vref vdll vmid_dll vdd ibias_amp vdl vdd 0 dll_supply",
        "xpump early vdd ibias_amp vdll vmid_dll vdd 0 dll_pump",
        "vearly early 0 0",
        f"vhold_vdll vdll 0 dc {vdll:.6f} ac 1",
        "hsense sense 0 vhold_vdll 1",
        f"{LOAD} vdl 0 {load_ohm:.6g}",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in ("vref", "ibias_amp", "vdl", "vdll", "vmid_dll", "early")],
        ".options rshunt=1e12",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vdl_level = v(vdl)", "echo vdl_level = $&vdl_level",
        "let vref_level = v(vref)", "echo vref_level = $&vref_level",
        "let pump_late = vhold_vdll#branch", "echo pump_late = $&pump_late",
        f"noise v(vdl) vhold_vdll {NOISE_SWEEP} 1",
        "setplot noise1",
        "wrdata vdl.txt all",
        f"noise v(sense) vhold_vdll {NOISE_SWEEP}",
        "setplot noise3",
        "wrdata pump_late.txt onoise_spectrum",
        # The pump sinks while early is high
        f"alter vearly dc = {vdd}",
        "op",
        "let pump_early = vhold_vdll#branch", "echo pump_early = $&pump_early",
        f"noise v(sense) vhold_vdll {NOISE_SWEEP}",
        "setplot noise5",
        "wrdata pump_early.txt onoise_spectrum",
        "quit", ".endc", ".end", ""])


def supply_blocks(columns, load=LOAD):
    """Noise power on vdl (V^2/Hz) of each block, without the load that stands for the line."""
    try:
        totals = jitter.device_totals(columns)
    except JitterError as error:
        raise LineJitterError(str(error)) from None
    blocks = {name: None for name in SUPPLY_BLOCKS.values()}
    for device, spectrum in totals.items():
        if device == load:
            continue
        path = device.split(".")
        if len(path) < 3 or path[1] not in SUPPLY_BLOCKS:
            raise LineJitterError(f"supply noise has a contribution from {device}, outside "
                                  f"{', '.join(SUPPLY_BLOCKS)}")
        name = SUPPLY_BLOCKS[path[1]]
        blocks[name] = spectrum ** 2 if blocks[name] is None else blocks[name] + spectrum ** 2
    silent = [name for name, power in blocks.items() if power is None]
    if silent:
        raise LineJitterError(f"supply noise has no contribution from {', '.join(silent)}")
    return blocks


def supply_noise(header, cells, vdd, vctrl, vdll, load_ohm, folder):
    """vdl's noise by block, the trim's gain from vdll to vdl, the pump's current and its noise."""
    folder = Path(folder)
    log = spice.run(supply_deck(header, cells, vdd, vctrl, vdll, load_ohm), folder, timeout=TIMEOUT_S)
    values = spice.measures(log)
    missing = [key for key in ("vdl_level", "vref_level", "pump_late", "pump_early") if key not in values]
    if missing:
        raise LineJitterError(f"the supply noise run gave no {', '.join(missing)}; see {folder}")
    try:
        freq, columns = jitter.read_contributions(folder / "vdl.txt")
    except JitterError as error:
        raise LineJitterError(str(error)) from None
    freq, _ = _spectrum(freq, columns["onoise_spectrum"] ** 2)
    blocks = supply_blocks(columns)
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]

    # Average the pump over its two states, which the bang-bang loop shares about equally
    late, early = values["pump_late"], values["pump_early"]
    if not (late > 0 > early):
        raise LineJitterError(f"the pump gives {late * 1e6:+.3f} uA while late and {early * 1e6:+.3f} uA "
                              "while early, not a source and a sink")
    spectra = []
    for name in ("pump_late", "pump_early"):
        other, density = read_spectrum(folder / f"{name}.txt")
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9):
            raise LineJitterError(f"{name}.txt in {folder} has another frequency grid")
        spectra.append(density)
    return {"freq": freq, "blocks": blocks, "gain": gain, "vdl": values["vdl_level"], "vref": values["vref_level"],
            "pump_a": (late - early) / 2, "pump_density": (spectra[0] + spectra[1]) / 2}


# Estimate

def line_jitter(header, cells, vdd, band, vctrl, vref, period_s, lock, folder):
    """Random jitter that the line adds to dqs against clk_dq, 1 MHz to half the clock, at a locked point.

    lock is (time, waves) of a lock run, waves holding t0, t1, t4, vdl and vdll; its last cycles give the
    locked vdl and vdll and the loop's limit cycle. The estimate takes:

    - vdl's noise from .noise of the line supply, with vref from the bias and limiter, vdll held and the
      line's mean current as a resistive load, through cell 1's simulated delay sensitivity to vdl.
      Noise above half the clock folds into the band when the edges sample vdl, so it is integrated to
      the top of the grid.
    - The pump's current noise into the loop capacitor, through the trim's gain to vdl.
    - Both of these high-passed by 1 - H of a first-order loop. Its bandwidth is that of the bang-bang
      detector linearised by the loop's own limit cycle (see loop_bandwidth).
    - The device noise of cell 1 and of both output drivers, per edge, with no loop correction. Every
      switching node is frozen at its crossing with all path nodes held, and .noise gives the noise
      current into it and the op its charging current. The noise charge over the time the edge takes
      to slew half the swing, over that current, is the edge's timing error. The restorers' coupled
      inputs are left free instead, and their noise voltage over their slew gives theirs.

    Cell 0 and the clock before it are common to both outputs and left out. The limit cycle itself is a
    deterministic dither, given apart from the random figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    time, waves = lock
    time = np.asarray(time, dtype=float)
    window = time >= time[-1] - LOCK_WINDOW_CYCLES * period_s
    try:
        vdl = float(np.mean(np.asarray(waves["vdl"], dtype=float)[window]))
        vdll = float(np.mean(np.asarray(waves["vdll"], dtype=float)[window]))
    except KeyError as error:
        raise LineJitterError(f"the lock record has no {error.args[0]}") from None

    # Label every line, since both speed grades can run at once
    tag = f"{1e-9 / period_s:.2f} GHz"
    print(f"{tag}: line jitter ({NOTE}), band {band}, locked vdl {vdl:.4f} V, "
          f"vdll {vdll:.4f} V", flush=True)

    # Run the open line at the locked vdl and either side
    centre = line_run(header, cells, vdd, band, vdl, period_s, folder / "line", SETTLE_NS, HELD)
    sides = [line_run(header, cells, vdd, band, vdl + sign * VDL_STEP_V, period_s, folder / name,
                      SIDE_SETTLE_NS)
             for sign, name in ((-1, "line_low"), (1, "line_high"))]
    slopes = sensitivities(*sides, VDL_STEP_V)
    ratio = centre["line"]["rise"] / period_s
    print(f"{tag}: open line at {vdl:.4f} V: line {centre['line']['rise'] * 1e12:.2f} ps rising, "
          f"{ratio:.4f} of the period, draws {centre['current'] * 1e3:.3f} mA", flush=True)
    if abs(ratio - 1) > LINE_DELAY_TOLERANCE:
        raise LineJitterError(f"the open line at the locked vdl is {ratio:.3f} periods long, not one")
    for kind in EDGES:
        print(f"{tag}:   {kind}: cell 1 {slopes[kind]['cell'] * 1e9:+.4f} ps/mV, "
              f"line {slopes[kind]['line'] * 1e9:+.4f} ps/mV", flush=True)

    # Find vdl's noise with the line as its load
    supply = supply_noise(header, cells, vdd, vctrl, vdll, vdl / centre["current"], folder / "supply")
    print(f"{tag}: supply at vdll {vdll:.4f} V: vdl {supply['vdl']:.4f} V, vref {supply['vref']:.4f} V, trim gain "
          f"{supply['gain'][0]:.3f}, pump {supply['pump_a'] * 1e6:.2f} uA", flush=True)
    if abs(supply["vdl"] - vdl) > VDL_TOLERANCE_V or abs(supply["vref"] - vref) > VREF_TOLERANCE_V:
        raise LineJitterError(f"the supply deck sits at vdl {supply['vdl']:.4f} V and vref {supply['vref']:.4f} V, "
                              f"not the lock's {vdl:.4f} V and {vref:.4f} V")

    # Set the loop from the pump, the trim and the limit cycle
    capacitance = loop_capacitance(cells, header)
    slew = supply["pump_a"] * supply["gain"][0] * abs(slopes["rise"]["line"]) / capacitance
    cycle = dither(time, waves, period_s)
    bandwidth = loop_bandwidth(slew, cycle["amplitude_s"])
    print(f"{tag}: loop: {capacitance * 1e12:.2f} pF, line slews {slew * period_s * 1e12:.3f} ps a cycle, limit cycle "
          f"±{cycle['amplitude_s'] * 1e12:.3f} ps at t4, bandwidth {bandwidth / 1e6:.1f} MHz", flush=True)

    # Freeze every edge on the path
    points = freeze_points(centre, period_s)
    sigmas = device_noise(header, cells, vdd, band, vdl, points, folder / "frozen")

    # Add up each edge kind
    freq = supply["freq"]
    top = float(freq[-1])
    onto_vdl = {**supply["blocks"],
                "pump_current": supply["pump_density"] * supply["gain"] ** 2 / (2 * math.pi * freq * capacitance) ** 2}
    results, unlooped = {}, {}
    for kind in EDGES:
        cell = slopes[kind]["cell"]
        each = {name: cell ** 2 * loop_integral(freq, onto_vdl[name], bandwidth, BAND_LOW_HZ, top)
                for name in LOOP_SOURCES}
        opened = {name: cell ** 2 * _integrate(freq, onto_vdl[name], BAND_LOW_HZ, top) for name in LOOP_SOURCES}
        for source in ("cell", *DRIVERS):
            each[source] = sum(sigma ** 2 for (owner, _, edge), sigma in sigmas.items()
                               if owner == source and edge == kind)
            opened[source] = each[source]
        results[kind] = {name: math.sqrt(value) for name, value in each.items()}
        unlooped[kind] = math.sqrt(sum(opened.values()))
    totals = {kind: math.sqrt(sum(value ** 2 for value in results[kind].values())) for kind in EDGES}
    worst = worst_edge(totals)

    for kind in EDGES:
        shares = ", ".join(f"{name} {results[kind][name] * 1e12:.4f}" for name in SOURCES)
        print(f"{tag}:   {kind} edges, ps rms: {shares}"
              + f"; total {totals[kind] * 1e12:.4f}, {unlooped[kind] * 1e12:.4f} without the loop", flush=True)
    dithering = cycle[cycle["worst"]]
    print(f"{tag}: line jitter {totals[worst] * 1e12:.3f} ps rms on {worst} edges ({NOTE}); the limit cycle adds a "
          f"deterministic {dithering['rms_s'] * 1e12:.3f} ps rms, {dithering['peak_to_peak_s'] * 1e12:.3f} ps "
          f"peak to peak on {cycle['worst']} edges", flush=True)
    return {
        "jitter_ps": totals[worst] * 1e12, "edge": worst, "note": NOTE,
        "by_source": {name: results[worst][name] * 1e12 for name in SOURCES},
        "by_edge_ps": {kind: totals[kind] * 1e12 for kind in EDGES},
        "edges_ps": {node: sigma * 1e12 for (_, node, kind), sigma in sigmas.items() if kind == worst},
        "without_loop_ps": unlooped[worst] * 1e12, "bandwidth_mhz": float(bandwidth) / 1e6,
        "dither_rms_ps": dithering["rms_s"] * 1e12, "dither_peak_to_peak_ps": dithering["peak_to_peak_s"] * 1e12,
        "cell_ps_per_mv": {kind: slopes[kind]["cell"] * 1e9 for kind in EDGES},
        "line_ps_per_mv": {kind: slopes[kind]["line"] * 1e9 for kind in EDGES},
    }
