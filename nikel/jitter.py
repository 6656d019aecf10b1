"""Jitter estimate of the locked loop"""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from nikel import loop, measure, spice

NOTE = "estimate from .noise and simulated sensitivities"
BOLTZMANN = 1.380649e-23
BAND_HZ = (1e6, 200e6)
REFERENCE_FLOOR_DBC = -150.0
SOURCES = ("ring", "regulator", "limiter", "bias", "bias_filters", "filter", "pump", "reference")
# The limiter's own low-pass resistors on its source gates and on vmid
BIAS_FILTER_RESISTORS = ("rgatefilter", "rmidfilter")

# Kick run
KICKS = 20
KICK_SPACING = 6
SETTLE_PERIODS = 3
KICK_CHARGE_C = 5e-15
# Spread each kick over 10 ps so that its peak current stays well under the node's own slewing
# current. A 2 ps kick of 10 fC reversed a falling edge and counted an extra rising edge.
KICK_WIDTH_S = 10e-12
START_NS = 3.0
KICK_STEP_PS = 1.5
GOLDEN = (math.sqrt(5) - 1) / 2

# Noise runs
BIAS_POINTS = 12
NOISE_SWEEP = (20, 1e5, 1e10)
NOISE_SHUNT = ".options rshunt=1e12"
# The held ring takes 1 Gohm at every corner, because at ff and -40 C its band decode finds no operating
# point under 1 Tohm. The noise of 1 Gohm on a node is seven decades under the ring's own.
RING_NOISE_SHUNT = ".options rshunt=1e9"
NOISE_TIMEOUT_S = 600
BIAS_NETS = ("ibias_amp", "ibias_pump", "vmid", "vref", "vreg")

# Loop values used when the parameters do not carry them
FILTER_DEFAULTS = {"r_ohm": 6e3, "c1_f": 12e-12, "c2_f": 0.2e-12}
PUMP_ON_S = 40e-12
LOOP_DELAY_S = 360e-12


class JitterError(RuntimeError):
    pass


# Spectra

def integrate(freq, density, low, high):
    """Integral of a spectral density from low to high, taken as a power law between grid points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise JitterError("frequency and density must be 1-D arrays of the same length, 2 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise JitterError("spectrum has a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise JitterError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise JitterError("spectral density is negative")
    if not freq[0] <= low < high <= freq[-1]:
        raise JitterError(f"band {low:.4g} to {high:.4g} Hz is not inside the grid "
                          f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")

    # Clip the grid to the band
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([_power_law_at(freq, density, low)], density[inside],
                             [_power_law_at(freq, density, high)]))

    # Sum the segments
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _power_law_at(freq, density, point):
    index = int(np.searchsorted(freq, point))
    if index < freq.size and freq[index] == point:
        return float(density[index])
    f1, f2, s1, s2 = freq[index - 1], freq[index], density[index - 1], density[index]
    if s1 == 0 or s2 == 0:
        return float(s1 + (s2 - s1) * (point - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(point / f1) / math.log(f2 / f1)))


def rms_jitter_s(freq, phase_density, f_out, band=BAND_HZ):
    """Rms jitter from a single-sided phase density (rad^2/Hz, both sidebands) over the band."""
    if f_out <= 0:
        raise JitterError(f"output frequency {f_out} Hz must be positive")
    return math.sqrt(integrate(freq, phase_density, *band)) / (2 * math.pi * f_out)


def figure_of_merit(ssb_dbc_hz, f_out, offset, power_w):
    """Oscillator figure of merit, -L + 20 log10(f0/offset) - 10 log10(P/1 mW), in dB."""
    if f_out <= 0 or offset <= 0 or power_w <= 0:
        raise JitterError("figure of merit needs a positive frequency, offset and power")
    return float(-ssb_dbc_hz + 20 * math.log10(f_out / offset) - 10 * math.log10(power_w / 1e-3))


def ssb_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a single-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# Impulse sensitivity

def kick_response(edges, kicks, spacing=KICK_SPACING, settle=SETTLE_PERIODS, width=KICK_WIDTH_S):
    """Phase of each kick in the cycle and the phase step it leaves, from the kicked node's rising edges.

    The phase is 0 at a rising edge and grows to 2 pi over the cycle. A positive step is an advance, so
    edges after a positive step come early. Each kick is fitted with the edges between the end of the
    previous kick's settling and the next kick, as a parabola in edge count plus a step, since the
    regulator is still settling during the first kicks.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size < 2:
        raise JitterError("edges and kicks must be 1-D, with at least two kicks")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise JitterError("edge or kick times are not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edge and kick times must increase")
    if edges.size < 3:
        raise JitterError(f"only {edges.size} edges")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.2):
        raise JitterError("edge spacing varies by more than 20 %, so an edge is missing or doubled")

    phases, steps = [], []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + settle * period if index else kick - (spacing + GOLDEN - settle) * period
        stop = kicks[index + 1] if index + 1 < kicks.size else kick + (spacing + GOLDEN) * period
        before = np.flatnonzero((edges > start) & (edges < kick))
        after = np.flatnonzero((edges > kick + width + settle * period) & (edges < stop))
        if before.size < 3 or after.size < 3:
            raise JitterError(f"kick {index} at {kick:.6g} s has {before.size} edges before and "
                              f"{after.size} after it, too few to fit")

        # Fit the edges with a step at the kick
        chosen = np.concatenate((before, after))
        count = (chosen - before[-1]).astype(float)
        matrix = np.column_stack((np.ones_like(count), count, count ** 2, (count > 0).astype(float)))
        (origin, fitted_period, _, shift), *_ = np.linalg.lstsq(matrix, edges[chosen], rcond=None)
        if not 0.8 * period < fitted_period < 1.2 * period:
            raise JitterError(f"kick {index}: fitted period {fitted_period:.4g} s is off the "
                              f"{period:.4g} s of the run")

        phases.append(2 * math.pi * (((kick + width / 2 - origin) / fitted_period) % 1.0))
        steps.append(-2 * math.pi * shift / fitted_period)
    return np.array(phases), np.array(steps)


def sensitivity_at(phases, sensitivity, points):
    """Periodic linear interpolation of the sensitivity at phases in radians."""
    order = np.argsort(phases)
    x = np.asarray(phases, dtype=float)[order]
    y = np.asarray(sensitivity, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise JitterError("two kicks landed on the same phase")
    x = np.concatenate((x[-1:] - 2 * math.pi, x, x[:1] + 2 * math.pi))
    y = np.concatenate((y[-1:], y, y[:1]))
    return np.interp(np.mod(points, 2 * math.pi), x, y)


def ring_phase_density(freq, sensitivity, spectra, white_index, stages=3):
    """Open-loop phase density of the ring (rad^2/Hz, single-sided) from its node noise.

    sensitivity holds the phase step per charge (rad/C) at the bias points, spread evenly over one
    cycle, and spectra the node's noise current density (A^2/Hz) at each point, one row a point. The
    white part at white_index folds in through the whole sensitivity; only its cycle average takes the
    excess low-frequency (flicker) noise.
    """
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.shape != (sensitivity.size, freq.size):
        raise JitterError(f"spectra of shape {spectra.shape} do not fit {sensitivity.size} points "
                          f"and {freq.size} frequencies")
    if np.any(spectra < 0) or not np.all(np.isfinite(spectra)):
        raise JitterError("a noise spectrum of the ring is negative or not finite")
    white = spectra[:, white_index]
    excess = np.sqrt(np.clip(spectra - white[:, None], 0, None))
    folded = np.mean(sensitivity ** 2 * white)
    upconverted = np.mean(sensitivity[:, None] * excess, axis=0) ** 2
    return stages * (folded + upconverted) / (2 * math.pi * freq) ** 2


# Loop

def open_loop(freq, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide, f_ref_hz, delay_s=0.0,
              pole_hz=None):
    """Open-loop gain G, with the sampling delay of half a reference period added to delay_s."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    impedance = filter_impedance(s, r_ohm, c1_f, c2_f)
    vco = 2 * math.pi * kvco_hz_per_v * supply_shaping(s, pole_hz) / s
    delay = delay_s + 0.5 / f_ref_hz
    return icp_a / (2 * math.pi) * impedance * vco / divide * np.exp(-s * delay)


def filter_impedance(s, r_ohm, c1_f, c2_f):
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))


def supply_shaping(s, pole_hz):
    if pole_hz is None:
        return np.ones_like(s)
    return 1 / (1 + s / (2 * math.pi * pole_hz))


def crossing_hz(freq, gain):
    """Lowest frequency where |G| falls through 1."""
    magnitude = np.abs(gain)
    index = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if index.size == 0:
        raise JitterError("the open-loop gain never crosses 1 on the grid")
    i = index[0]
    ratio = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    return float(freq[i] * (freq[i + 1] / freq[i]) ** ratio)


def output_densities(freq, settings, sources):
    """Output phase density of each source (rad^2/Hz) through the closed loop.

    sources holds the open-loop densities: 'ring' (phase), 'regulator', 'limiter', 'bias' and 'bias_filters'
    (V^2/Hz on vreg),
    'filter' (V^2/Hz of the resistor), 'pump' (A^2/Hz, already weighted by its on time) and 'reference'
    (phase at the reference).
    """
    freq = np.asarray(freq, dtype=float)
    values = settings
    s = 2j * math.pi * freq
    gain = open_loop(freq, values["icp_a"], values["r_ohm"], values["c1_f"], values["c2_f"],
                     values["kvco_hz_per_v"], values["divide"], values["f_out_hz"] / values["divide"],
                     values["loop_delay_s"], values.get("regulator_pole_hz"))
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(gain / (1 + gain)) ** 2
    shaping = np.abs(supply_shaping(s, values.get("regulator_pole_hz"))) ** 2
    divider = values["divide"] ** 2

    # Reach the ring from each node
    per_volt_vreg = (values["kvreg_hz_per_v"] / freq) ** 2
    per_volt_vctrl = (values["kvco_hz_per_v"] / freq) ** 2 * shaping
    c1, c2, r = values["c1_f"], values["c2_f"], values["r_ohm"]
    divider_c = np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2

    result = {
        "ring": sources["ring"] * error,
        "regulator": sources["regulator"] * per_volt_vreg * error,
        "limiter": sources["limiter"] * per_volt_vreg * error,
        "bias": sources["bias"] * per_volt_vreg * error,
        "bias_filters": sources["bias_filters"] * per_volt_vreg * error,
        "filter": sources["filter"] * divider_c * per_volt_vctrl * error,
        "pump": sources["pump"] * (2 * math.pi / values["icp_a"]) ** 2 * divider * tracking,
        "reference": sources["reference"] * divider * tracking,
    }
    return result, gain


def shares(freq, densities, f_out, band=BAND_HZ):
    """Rms jitter of each source and of their sum, in seconds."""
    each = {name: rms_jitter_s(freq, density, f_out, band) for name, density in densities.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return total, each


# Netlist reading

def ring_chain(cells):
    """Nodes of the ring's inverter chain, starting at its output port, in the order the signal runs."""
    ports, devices = _subcircuit_devices(cells, "ring")
    if len(ports) < 7:
        raise JitterError(f"ring ports {ports}: expected vreg, band2..band0, ring, vdd, vss")
    supply, output, ground = ports[0], ports[4], ports[6]
    pulls = {}
    for drain, gate, source, model in devices:
        if source == ground and "nmos" in model:
            pulls.setdefault((gate, drain), set()).add("down")
        elif source == supply and "pmos" in model:
            pulls.setdefault((gate, drain), set()).add("up")
    stages = {gate: drain for (gate, drain), sides in pulls.items()
              if sides == {"up", "down"} and drain != gate}
    chain = [output]
    while True:
        following = [drain for gate, drain in stages.items() if gate == chain[-1]]
        if len(following) != 1:
            raise JitterError(f"ring node {chain[-1]} drives {len(following)} inverters, expected one")
        if following[0] == output:
            break
        if following[0] in chain or len(chain) > 15:
            raise JitterError(f"ring chain {chain} does not close on {output}")
        chain.append(following[0])
    if len(chain) % 2 == 0:
        raise JitterError(f"ring chain {chain} has an even number of stages")
    return chain


def _subcircuit_devices(cells, name):
    lines = []
    for line in cells.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            return ports, devices
        elif inside and words[0][0] in "nm" and len(words) >= 6:
            devices.append((words[1], words[2], words[3], words[5]))
    raise JitterError(f"no complete subcircuit {name} in the netlist")


# Runs

def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, start_ns=START_NS):
    """Kick starts spread over the cycle.

    Each kick moves on by a golden-ratio fraction of a period, so the phases stay spread when the
    ring runs a little off the nominal period.
    """
    first = start_ns * 1e-9 + spacing * period
    return first + np.arange(kicks) * (spacing + GOLDEN) * period


def kick_source(node, times, charge=KICK_CHARGE_C, width=KICK_WIDTH_S):
    """Current source of triangular kicks into node, each carrying charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return [f"ikick 0 {node} pwl(", *[f"+ {point}" for point in points], "+ )"]


def chain_nets(chain):
    """Names of the chain's nodes seen from a bench that instantiates the ring as xring on net ring."""
    return ["ring"] + [f"xring.{node}" for node in chain[1:]]


def kick_circuit(vdd, band, vctrl):
    """Ring circuit of the loop bench with the divider cut to its clock load.

    The divider sits in reset behind the buffer and doubles the run time, so only its clock input
    is kept.
    """
    circuit = []
    for line in loop.ring_circuit(vdd, band, vctrl):
        if line.split()[0] == "xdivider":
            circuit.append("cdivider_clock clk_div 0 {1.5f*cscale}")
        else:
            circuit.append(line)
    return circuit + [f"cw_{net} {net} 0 {{cwire}}" for net in (*BIAS_NETS, "ring", "clk_div")]


def kick_run(setup, band, vctrl, folder, f_out_hz):
    """Running ring with vctrl held, kicked on its output node; returns waveforms and kick times."""
    period = 1 / f_out_hz
    times = kick_times(period)
    stop_ns = (times[-1] + (KICK_SPACING + 1) * period) * 1e9 + 0.1
    chain = ring_chain(setup.cells)
    circuit = kick_circuit(setup.vdd, band, vctrl)
    voltages = loop.initial_state(setup, circuit, vctrl, folder / "op")
    nets = chain_nets(chain)
    body = "\n".join([
        *circuit,
        *kick_source("ring", times),
        *loop.start_lines(circuit, voltages, {"ring": 0}),
        loop.RUN_SHUNT,
        ".control",
        f"tran 0.5p {stop_ns:.4f}n 0 {KICK_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata kick.txt " + " ".join(f"v({net})" for net in nets) + " v(vreg)",
        "quit",
        ".endc",
    ])
    print(f"kick run: {KICKS} kicks of {KICK_CHARGE_C * 1e15:.1f} fC on the ring node, "
          f"{stop_ns:.1f} ns", flush=True)
    spice.run(setup.deck(f"ring kicks band {band} vctrl {vctrl:.4f}", body), folder, timeout=1800)
    data = measure.read_wrdata(folder / "kick.txt", [*nets, "vreg"])
    if data["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise JitterError(f"kick run stopped at {data['time'][-1] * 1e9:.3f} ns; see {folder}")
    return data, times, nets


def ring_sensitivity(setup, band, vctrl, folder, f_out_hz):
    """Kick run on the ring node, with the phase step per charge (rad/C) at each kick's phase.

    Returns the run's waveforms, kick times and chain nets, the phases and steps per charge, and
    the ring frequency over the kicked edges.
    """
    data, kicks, nets = kick_run(setup, band, vctrl, folder, f_out_hz)
    level = _mid_level(data, kicks[0])
    edges = measure.crossings(data["time"], data["ring"], level, "rise")
    edges = edges[edges > kicks[0] - (KICK_SPACING - 1) / f_out_hz]
    phases, steps = kick_response(edges, kicks)
    ring_hz = 1 / float(np.median(np.diff(edges)))
    return data, kicks, nets, phases, steps / KICK_CHARGE_C, ring_hz


def bias_points(data, nets, before, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole cycle that ends before a time."""
    time_axis = data["time"]
    level = _mid_level(data, before)
    edges = measure.crossings(time_axis, data["ring"], level, "rise")
    edges = edges[edges < before]
    if edges.size < 2:
        raise JitterError("no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    moments = start + (stop - start) * np.arange(count) / count
    return [{net: float(np.interp(moment, time_axis, data[net])) for net in [*nets, "vreg"]}
            for moment in moments]


def _mid_level(data, before):
    inside = (data["time"] > before - 2e-9) & (data["time"] < before)
    if np.count_nonzero(inside) < 10:
        raise JitterError("too few samples to find the ring's swing before the first kick")
    return 0.5 * (data["ring"][inside].max() + data["ring"][inside].min())


def noise_sweep():
    per_decade, start, stop = NOISE_SWEEP
    return f"dec {per_decade} {start:g} {stop:g}"


def ring_noise_deck(setup, band, nets, points):
    """Deck of the held ring's node noise at every bias point."""
    vdd = setup.vdd
    first = points[0]
    lines = [
        f"vdd vdd 0 {vdd}",
        *[line for line in loop.control_sources(vdd, band) if line.split()[0].startswith("vband")],
        "xring vreg band2 band1 band0 ring vdd 0 ring",
        f"vhold_vreg vreg 0 dc {first['vreg']:.6f}",
        f"vhold_0 {nets[0]} 0 dc {first[nets[0]]:.6f} ac 1",
        *[f"vhold_{index} {net} 0 dc {first[net]:.6f}" for index, net in enumerate(nets[1:], 1)],
        "hsense sense 0 vhold_0 1",
        RING_NOISE_SHUNT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, point in enumerate(points):
        lines.append(f"alter vhold_vreg dc = {point['vreg']:.6f}")
        lines += [f"alter vhold_{number} dc = {point[net]:.6f}" for number, net in enumerate(nets)]
        lines += [
            "op",
            f"let supply_{index} = -vhold_vreg#branch",
            f"echo ring_supply_{index} = $&supply_{index}",
            f"noise v(sense) vhold_0 {noise_sweep()}",
            f"setplot noise{2 * index + 1}",
            f"wrdata point_{index}.txt onoise_spectrum",
        ]
    lines += ["quit", ".endc"]
    return setup.deck("ring node noise at frozen bias points", "\n".join(lines))


def ring_noise_run(setup, band, nets, points, folder):
    """Noise current into the ring's output node with every chain node held at each bias point."""
    print(f"ring noise: {len(points)} bias points over one cycle under {RING_NOISE_SHUNT.split()[-1]}",
          flush=True)
    log = spice.run(ring_noise_deck(setup, band, nets, points), folder, timeout=NOISE_TIMEOUT_S)
    values = spice.measures(log)
    spectra, supply = [], []
    freq = None
    for index in range(len(points)):
        key = f"ring_supply_{index}"
        if key not in values:
            raise JitterError(f"ring noise run gave no supply current at point {index}; see {folder}")
        supply.append(values[key])
        data = measure.read_wrdata(Path(folder) / f"point_{index}.txt", ["onoise_spectrum"])
        freq = _same_grid(freq, data["time"], folder)
        spectra.append(data["onoise_spectrum"] ** 2)
    return freq, np.array(spectra), float(np.mean(supply))


def _same_grid(freq, other, folder):
    if freq is not None and (freq.shape != other.shape or not np.allclose(freq, other, rtol=1e-9)):
        raise JitterError(f"noise runs in {folder} used different frequency grids")
    return other if freq is None else freq


def supply_noise_run(setup, vctrl, vreg, load, folder):
    """Noise on vreg from bias, limiter and regulator with the ring's load, split by block.

    load is (ohms, volts): the ring's small-signal resistance to a sink at that voltage. The load
    resistor stands for the running ring, so its own noise is left out.
    """
    vdd = setup.vdd
    ohms, sink = load
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        # settle low, as in lock
        loop.settle_source(vdd, 0),
        f"vreg_en reg_en 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter",
        "xregulator vref reg_en ibias_amp vreg vdd 0 regulator",
        # The ring is measured at this corner as it runs, so its load is not scaled again.
        f"rring vreg sink {ohms:.6g}",
        f"vsink sink 0 {sink:.6g}",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in BIAS_NETS],
        ".nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35 v(xregulator.gate)=0.45",
        NOISE_SHUNT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vreg_dc = v(vreg)",
        "echo vreg_dc_v = $&vreg_dc",
        f"noise v(vreg) vctrl {noise_sweep()} 1",
        "setplot noise1",
        "wrdata vreg.txt all",
        "quit",
        ".endc",
    ]
    print(f"supply noise: bias, limiter and regulator into {ohms:.1f} ohm", flush=True)
    log = spice.run(setup.deck("noise on vreg with the ring load", "\n".join(lines)), folder,
                    timeout=NOISE_TIMEOUT_S)
    values = spice.measures(log)
    if "vreg_dc_v" not in values:
        raise JitterError(f"supply noise run gave no operating point; see {folder}")
    if abs(values["vreg_dc_v"] - vreg) > 0.02:
        raise JitterError(f"supply noise run sits at vreg {values['vreg_dc_v']:.4f} V, not the "
                          f"{vreg:.4f} V of the running ring; see {folder}")
    freq, columns = read_contributions(folder / "vreg.txt")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    return freq, supply_blocks(columns), gain, values["vreg_dc_v"]


def supply_blocks(columns, load="rring"):
    """Noise power on vreg (V^2/Hz) of bias, limiter, its bias filters and regulator, without the bench's load."""
    blocks = {"bias": 0.0, "limiter": 0.0, "bias_filters": 0.0, "regulator": 0.0}
    for device, spectrum in device_totals(columns).items():
        path = device.split(".")
        if device == load:
            continue
        if len(path) < 3:
            raise JitterError(f"supply noise has a contribution from bench element {device}")
        block = path[1].removeprefix("x")
        if block not in blocks:
            raise JitterError(f"supply noise has a contribution from {device}, outside bias, limiter "
                              "and regulator")
        if block == "limiter" and path[-1] in BIAS_FILTER_RESISTORS:
            block = "bias_filters"
        blocks[block] = blocks[block] + spectrum ** 2
    silent = [block for block, power in blocks.items() if np.ndim(power) == 0]
    if silent:
        raise JitterError(f"supply noise has no contribution from {', '.join(silent)}")
    return blocks


def read_contributions(path):
    """Frequency and every vector of a noise plot written by wrdata with its names."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise JitterError(f"{path} holds {len(lines)} lines, too few for a noise sweep")
    names = lines[0]
    if names[0] != "frequency" or any(len(row) != len(names) for row in lines[1:]):
        raise JitterError(f"{path} is not a table with a frequency column and {len(names)} names")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path} holds a value that is not finite")
    # Keep the first of a repeated name, since ngspice repeats some generator names of one device
    columns = {}
    for index, name in enumerate(names[1:], 1):
        columns.setdefault(name, data[:, index])
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise JitterError(f"{path} has no {name}")
    return data[:, 0], columns


def device_totals(columns, tolerance=0.02):
    """Each device's output noise (V/sqrt(Hz)), checked to add up to the total in power."""
    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name.removeprefix("onoise_"): columns[name] for name in names
              if not any(other != name and name.startswith(other + "_") for other in names)}
    if not totals:
        raise JitterError("the noise plot has no device contributions")
    power = sum(spectrum ** 2 for spectrum in totals.values())
    expected = columns["onoise_spectrum"] ** 2
    if np.any(np.abs(power - expected) > tolerance * expected):
        raise JitterError("device contributions do not add up to the output noise")
    return totals


def pump_noise_run(setup, trim, vctrl, folder):
    """Output current noise of the pump with both sources steered to vctrl, vctrl held."""
    vdd = setup.vdd
    lines = [
        f"vdd vdd 0 {vdd}",
        *[line for line in loop.control_sources(vdd, 0, trim)
          if line.split()[0].startswith(("vtrim", "vbias_en", "vpreset"))],
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd 0 "
        "charge_pump",
        f"vhold_vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        "hsense sense 0 vhold_vctrl 1",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in ("ibias_amp", "ibias_pump", "vmid")],
        ".nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35",
        NOISE_SHUNT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let net = vhold_vctrl#branch",
        "echo pump_net_a = $&net",
        f"noise v(sense) vhold_vctrl {noise_sweep()}",
        "setplot noise1",
        "wrdata pump.txt onoise_spectrum",
        "quit",
        ".endc",
    ]
    print(f"pump noise: trim {trim}, both sources on, vctrl {vctrl:.4f} V", flush=True)
    log = spice.run(setup.deck("pump output noise in its on state", "\n".join(lines)), folder,
                    timeout=NOISE_TIMEOUT_S)
    if "pump_net_a" not in spice.measures(log):
        raise JitterError(f"pump noise run gave no operating point; see {folder}")
    data = measure.read_wrdata(folder / "pump.txt", ["onoise_spectrum"])
    return data["time"], data["onoise_spectrum"] ** 2


# Parameters

def loop_values(params, values):
    """Loop figures from the model parameters, with explicit keyword values taking precedence.

    The ring table, pump currents and regulator pole are read in either the flat or the nested form
    of the parameters.
    """
    params = params or {}
    known = {"icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "divide", "f_out_hz", "band", "vctrl",
             "trim", "pump_on_s", "loop_delay_s", "regulator_pole_hz", "ring_load"}
    unknown = set(values) - known
    if unknown:
        raise JitterError(f"unknown values {sorted(unknown)}")
    result = {"divide": loop.DIVIDE, "f_out_hz": loop.TARGET_HZ}

    # Take what the parameters hold
    for keys, name in ((("filter_r_ohm",), "r_ohm"), (("filter_c1_f",), "c1_f"), (("filter_c2_f",), "c2_f"),
                       (("regulator_phase_pole_hz", "regulator_pole_hz"), "regulator_pole_hz"),
                       (("pfd_reset_width_s",), "pump_on_s")):
        found = [params[key] for key in keys if key in params]
        if found:
            result[name] = _positive(found[0], name)
    if "divider_delay_s" in params and "pfd_delay_s" in params:
        result["loop_delay_s"] = (_positive(params["divider_delay_s"], "divider_delay_s")
                                  + _positive(params["pfd_delay_s"], "pfd_delay_s"))
    if "ring_load_ohm" in params:
        ohms = _positive(params["ring_load_ohm"], "ring_load_ohm")
        result["ring_load"] = (ohms, float(params["ring_load_v"]) - float(params["ring_load_a"]) * ohms)
    result.update(values)

    # Place the operating point on the ring table
    table = ring_table(params)
    if table is not None:
        voltages, freqs = table
        if "band" not in result or "vctrl" not in result:
            vmid = _positive(params.get("vmid_v", loop.VCTRL_PRESET), "vmid_v")
            band, vctrl = operating_point(voltages, freqs, vmid, result["f_out_hz"], result.get("band"))
            result.setdefault("band", band)
            result.setdefault("vctrl", vctrl)
        if "kvco_hz_per_v" not in result:
            result["kvco_hz_per_v"] = table_gain(voltages, freqs[int(result["band"])], result["vctrl"])
    for name in ("band", "vctrl", "kvco_hz_per_v"):
        if name not in result:
            raise JitterError(f"no {name}: give it or pass parameters with the ring table")

    # Set the pump from the trim
    if "trim" not in result:
        result["trim"] = loop.trim_code(_positive(result["kvco_hz_per_v"], "kvco_hz_per_v"))
    pump = params["pump"] if isinstance(params.get("pump"), dict) else {}
    up = pump.get("up_a", params.get("pump_up_a"))
    down = pump.get("down_a", params.get("pump_down_a"))
    if "icp_a" not in result:
        if up is not None and down is not None:
            result["icp_a"] = 0.5 * (up[result["trim"]] + down[result["trim"]])
        else:
            result["icp_a"] = (16 + result["trim"]) * loop.PUMP_UNIT_A

    # Fill the rest
    for name, value in FILTER_DEFAULTS.items():
        result.setdefault(name, value)
    result.setdefault("pump_on_s", PUMP_ON_S)
    result.setdefault("loop_delay_s", LOOP_DELAY_S)
    for name in ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "f_out_hz", "pump_on_s", "vctrl"):
        result[name] = _positive(result[name], name)
    result["band"] = int(result["band"])
    result["divide"] = int(result["divide"])
    return result


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} is {value!r}, not a positive number")
    return float(value)


def ring_table(params):
    """Control voltages and frequencies by band, or None when the parameters hold no table."""
    if "ring_table" in params:
        voltages, freqs = params["ring_table"].get("vctrl_v"), params["ring_table"].get("freq_hz")
    elif "ring_hz" in params:
        voltages, freqs = params.get("ring_vctrl_v"), params["ring_hz"]
    else:
        return None
    try:
        voltages = np.asarray(voltages, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError(f"ring table is not numeric: {error}") from error
    if (voltages.ndim != 1 or voltages.size < 3 or freqs.ndim != 2 or freqs.shape[1] != voltages.size
            or np.any(np.diff(voltages) <= 0) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0)):
        raise JitterError(f"ring table of shape {freqs.shape} with {voltages.size} rising voltages is unusable")
    return voltages, freqs


def operating_point(voltages, freqs, vmid, target_hz, band=None):
    """Band nearest the target at vmid, unless given, and the vctrl in it that gives the target."""
    if band is None:
        at_vmid = [np.interp(vmid, voltages, row) for row in freqs]
        band = int(np.argmin([abs(freq / target_hz - 1) for freq in at_vmid]))
    row = freqs[band]
    roots = []
    for v0, v1, f0, f1 in zip(voltages[:-1], voltages[1:], row[:-1], row[1:]):
        if f0 != f1 and min(f0, f1) <= target_hz <= max(f0, f1):
            roots.append(v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0))
    if not roots:
        raise JitterError(f"band {band} does not reach {target_hz / 1e9} GHz inside the ring table")
    return band, float(min(roots, key=lambda root: abs(root - vmid)))


def table_gain(voltages, row, vctrl):
    """Slope of one band's frequency at vctrl, from a parabola through the three nearest points."""
    nearest = np.sort(np.argsort(np.abs(voltages - vctrl))[:3])
    a, b, _ = np.polyfit(voltages[nearest], row[nearest], 2)
    gain = 2 * a * vctrl + b
    if not gain > 0:
        raise JitterError(f"ring table gives a gain of {gain:.4g} Hz/V at {vctrl:.4f} V")
    return float(gain)


# Estimate

def estimate(setup, params=None, folder=None, **values):
    """Rms jitter from 1 to 200 MHz of the locked loop, with each source's share."""
    started = time.time()
    cpu_start = _child_cpu()
    folder = Path(folder) if folder is not None else setup.folder / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    settings = loop_values(params, values)
    f_out, divide = settings["f_out_hz"], settings["divide"]
    print(f"jitter estimate at {setup.name} ({NOTE}): band {settings['band']}, vctrl "
          f"{settings['vctrl']:.4f} V, Kvco {settings['kvco_hz_per_v'] / 1e9:.3f} GHz/V, trim "
          f"{settings['trim']}, Icp {settings['icp_a'] * 1e6:.2f} uA, N = {divide}", flush=True)

    # Kick the running ring
    data, kicks, nets, phases, sensitivity, ring_hz = ring_sensitivity(
        setup, settings["band"], settings["vctrl"], folder / "kicks", f_out)
    print(f"ring at {ring_hz / 1e9:.4f} GHz; phase step per charge: rms {_rms(sensitivity) / 1e15:.4f}, "
          f"mean {np.mean(sensitivity) / 1e15:.4f} rad/fC over {len(kicks)} kicks", flush=True)
    if abs(ring_hz / f_out - 1) > 0.02:
        raise JitterError(f"ring runs at {ring_hz / 1e9:.4f} GHz, not within 2 % of {f_out / 1e9} GHz; "
                          "check band and vctrl")
    np.savetxt(folder / "sensitivity.txt", np.column_stack((phases, sensitivity)),
               header="phase_rad step_per_charge_rad_per_c")

    # Freeze the ring over one cycle
    points = bias_points(data, nets, kicks[0] - (KICK_SPACING - SETTLE_PERIODS) / f_out)
    point_phases = 2 * math.pi * np.arange(len(points)) / len(points)
    freq, spectra, ring_current = ring_noise_run(setup, settings["band"], nets, points, folder / "ring")
    white_index = int(np.argmin(np.abs(freq - f_out)))
    at_points = sensitivity_at(phases, sensitivity, point_phases)
    ring_open = ring_phase_density(freq, at_points, spectra, white_index, stages=len(nets))
    white_open = ring_phase_density(freq, at_points, np.tile(spectra[:, [white_index]], freq.size),
                                    white_index, stages=len(nets))
    near = int(np.argmin(np.abs(freq - BAND_HZ[0])))
    print(f"ring alone: {ssb_dbc(ring_open[near]):.1f} dBc/Hz at {freq[near] / 1e6:.2g} MHz, "
          f"{100 * (1 - white_open[near] / ring_open[near]):.1f} % of it flicker", flush=True)
    vreg = float(np.mean([point["vreg"] for point in points]))
    print(f"ring draws {ring_current * 1e3:.3f} mA from {vreg:.4f} V over the frozen cycle", flush=True)
    fom = figure_of_merit(ssb_dbc(ring_open[near]), ring_hz, freq[near], ring_current * vreg)
    print(f"ring figure of merit {fom:.1f} dB at {freq[near] / 1e6:.2g} MHz", flush=True)

    # Load the regulator as the ring
    load = settings.get("ring_load", (vreg / ring_current, 0.0))
    supply_freq, supply, gain_vreg, _ = supply_noise_run(setup, settings["vctrl"], vreg, load,
                                                         folder / "supply")
    freq = _same_grid(freq, supply_freq, folder)
    settings["kvreg_hz_per_v"] = settings["kvco_hz_per_v"] / gain_vreg[0]
    if "regulator_pole_hz" not in settings:
        settings["regulator_pole_hz"] = _pole(freq, gain_vreg)
    print(f"vctrl to vreg gain {gain_vreg[0]:.3f}, pole {settings['regulator_pole_hz'] / 1e6:.0f} MHz; "
          f"ring gain from vreg {settings['kvreg_hz_per_v'] / 1e9:.3f} GHz/V", flush=True)

    # Run the pump in its on state
    pump_freq, pump = pump_noise_run(setup, settings["trim"], settings["vctrl"], folder / "pump")
    freq = _same_grid(freq, pump_freq, folder)
    duty = settings["pump_on_s"] * f_out / divide

    # Shape every source with the loop
    sources = {
        "ring": ring_open,
        **supply,
        "filter": np.full_like(freq, 4 * BOLTZMANN * _kelvin(setup.header) * settings["r_ohm"]),
        "pump": pump * duty,
        "reference": np.full_like(freq, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)),
    }
    densities, gain = output_densities(freq, settings, sources)
    total, each = shares(freq, densities, f_out)
    print(f"loop crossing {crossing_hz(freq, gain) / 1e6:.2f} MHz; pump on {duty * 100:.2f} % of the "
          f"reference period", flush=True)
    for name in SOURCES:
        print(f"  {name:10s} {each[name] * 1e12:7.3f} ps rms, {100 * (each[name] / total) ** 2:5.1f} % of "
              "the variance", flush=True)
    print(f"  {'total':10s} {total * 1e12:7.3f} ps rms from {BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz",
          flush=True)

    # Keep the spectra
    table = folder / "phase_noise.txt"
    columns = [freq, ssb_dbc(sum(densities.values()))] + [ssb_dbc(densities[name]) for name in SOURCES]
    np.savetxt(table, np.column_stack(columns), fmt="%.6e",
               header="frequency_hz total " + " ".join(SOURCES) + f"  (dBc/Hz, {NOTE})")
    cpu_min = (_child_cpu() - cpu_start) / 60
    print(f"jitter estimate took {time.time() - started:.0f} s, {cpu_min:.2f} CPU minutes", flush=True)
    return {"jitter_rms_ps": total * 1e12, "by_source": {name: each[name] * 1e12 for name in SOURCES},
            "note": NOTE, "spectra": str(table), "cpu_min": cpu_min, "ring_fom_db": fom}


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def _pole(freq, gain):
    half = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < half)
    if below.size == 0:
        raise JitterError("vctrl to vreg gain does not fall by 3 dB on the grid")
    i = below[0]
    return float(np.interp(half, [gain[i], gain[i - 1]], [freq[i], freq[i - 1]]))


def _kelvin(header):
    for line in header.splitlines():
        words = line.split()
        if words and words[0].lower() == ".temp":
            return float(words[1]) + 273.15
    raise JitterError("the corner header has no .temp line")


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=f"Jitter of the locked loop ({NOTE}).")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V at the operating point")
    parser.add_argument("--folder", help="run folder (default build/jitter/CORNER)")
    args = parser.parse_args()
    setup = loop.Setup(args.corner)
    folder = Path(args.folder) if args.folder else loop.ROOT / "build" / "jitter" / setup.name
    result = estimate(setup, folder=folder, band=args.band, vctrl=args.vctrl, kvco_hz_per_v=args.kvco)
    print(f"jitter_rms_ps = {result['jitter_rms_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
