"""Amplifier loop gain and its margins"""

import re
from pathlib import Path

import numpy as np

GATE_NODE = "loop_gate"
INJECT_VOLTAGE = "vinj"
INJECT_CURRENT = "iinj"
NEGATIVE_FEEDBACK_DEG = 90.0
INJECTION_TOLERANCE = 1e-6


class LoopGainError(ValueError):
    pass


# Broken copies of a subcircuit

def subcircuit_text(netlist, block):
    """Lines of one .subckt block, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == block.lower()]
    if len(starts) != 1:
        raise LoopGainError(f"subcircuit {block} is defined {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise LoopGainError(f"subcircuit {block} has no .ends before the next .subckt")
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:index + 1]
    raise LoopGainError(f"subcircuit {block} has no .ends")


def broken_subcircuit(netlist, block, device, gate, name):
    """Copy of a subcircuit as `name`, with the gate of `device` moved off `gate` onto a node of its own.

    vinj runs in series from `gate` (the return side) to the new node (the gate side), and iinj feeds
    the new node. Both are zero at DC and in AC until a run alters one of them, so the operating point
    is the closed loop's. Every other line keeps its text, mismatch draws included.
    """
    lines = subcircuit_text(netlist, block)
    body = lines[1:-1]
    found = [index for index, line in enumerate(body)
             if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise LoopGainError(f"device {device} appears {len(found)} times in {block}, not once")
    words = body[found[0]].split()
    if len(words) < 5:
        raise LoopGainError(f"device {device} in {block} has no drain, gate, source and bulk: {body[found[0]]!r}")
    if words[2].lower() != gate.lower():
        raise LoopGainError(f"device {device} in {block} has its gate on {words[2]}, not {gate}")
    used = {word.lower() for line in lines for word in line.split()}
    for word in (GATE_NODE, INJECT_VOLTAGE, INJECT_CURRENT):
        if word in used:
            raise LoopGainError(f"subcircuit {block} already uses the name {word}")

    body[found[0]] = " ".join([words[0], words[1], GATE_NODE, *words[3:]])
    return "\n".join([
        " ".join([".subckt", name, *lines[0].split()[2:]]),
        *body,
        "* Break the loop at the gate",
        f"{INJECT_VOLTAGE} {gate} {GATE_NODE} dc 0 ac 0",
        f"{INJECT_CURRENT} 0 {GATE_NODE} dc 0 ac 0",
        f".ends {name}",
    ]) + "\n"


def injection_sources(instance):
    """ngspice names of the two injection sources inside a broken instance, for alter."""
    return f"v.{instance}.{INJECT_VOLTAGE}", f"i.{instance}.{INJECT_CURRENT}"


def injection_control(sources, sweep, vectors):
    """Control lines of the two AC runs: every vinj driven into voltage.raw, then every iinj into current.raw."""
    control = [".control", "set filetype=ascii"]
    control += [f"alter @{voltage}[acmag]=1" for voltage, _ in sources]
    control += [f"ac {sweep}", f"write voltage.raw {vectors}"]
    control += [f"alter @{voltage}[acmag]=0" for voltage, _ in sources]
    control += [f"alter @{current}[acmag]=1" for _, current in sources]
    control += [f"ac {sweep}", f"write current.raw {vectors}", "quit", ".endc"]
    return control


def probe_names(instance_line, ports, gate):
    """Vectors of one broken instance: return side, gate side and the series source's current.

    A gate node that is a port of the subcircuit is named by the net that the instance connects to it.
    """
    words = instance_line.split()
    nodes = [word for word in words[1:] if "=" not in word][:-1]
    if len(nodes) != len(ports):
        raise LoopGainError(f"{words[0]} connects {len(nodes)} nodes to {len(ports)} ports")
    instance = words[0].lower()
    lowered = [port.lower() for port in ports]
    outer = nodes[lowered.index(gate.lower())] if gate.lower() in lowered else f"{instance}.{gate.lower()}"
    return f"v({outer})", f"v({instance}.{GATE_NODE})", f"i({injection_sources(instance)[0]})"


# Middlebrook's method

def voltage_ratio(return_side, gate_side):
    """Tv = -v(a)/v(b), from the run with vinj driven."""
    return -np.asarray(return_side) / np.asarray(gate_side)


def current_ratio(source_current, injected=1.0):
    """Ti = i_return/i_gate, from the run with iinj driven.

    ngspice gives vinj's current from a through the source to b, so the current that leaves b for the
    return side is its negative, and the rest of the injected current goes into the gate.
    """
    returned = -np.asarray(source_current)
    return returned / (injected - returned)


def combine(tv, ti):
    """T from the two ratios, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(voltage_run, current_run):
    """T from the (return side, gate side, vinj current) vectors of the two runs.

    The voltage run must show exactly 1 V across vinj and the current run none, which catches a run in
    which the alter of a source did not take.
    """
    return_v, gate_v, _ = (np.asarray(part, dtype=complex) for part in voltage_run)
    return_i, gate_i, current_i = (np.asarray(part, dtype=complex) for part in current_run)
    if np.max(np.abs(return_v - gate_v - 1)) > INJECTION_TOLERANCE:
        raise LoopGainError("the voltage run does not hold 1 V across vinj")
    if np.max(np.abs(return_i - gate_i)) > INJECTION_TOLERANCE * max(1.0, float(np.max(np.abs(return_i)))):
        raise LoopGainError("the current run holds a voltage across vinj")
    return combine(voltage_ratio(return_v, gate_v), current_ratio(current_i))


# Margins

def _checked(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise LoopGainError(f"{freq.size} frequencies against {gain.size} gains, or fewer than two points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopGainError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopGainError("a loop gain is zero or not finite")
    return freq, gain


def _at(x_low, x_high, y_low, y_high, level):
    """x where the straight line through (x_low, y_low) and (x_high, y_high) reaches level."""
    return x_low + (level - y_low) / (y_high - y_low) * (x_high - x_low)


def margins(freq, gain):
    """Phase and gain margin of T(f), sampled at rising frequencies.

    The phase is unwrapped from its principal value at the lowest frequency, and both |T| in dB and the
    phase are interpolated on log f. The phase margin is 180 degrees plus the phase at each unity
    crossing of |T|, the least over the crossings. The gain margin is -20 log10 |T| at the first
    frequency above the highest crossing where the phase falls to -180 degrees. Where the phase is
    already past -180 at that crossing, the loop is unstable and the gain margin is taken where the
    phase last fell through -180 below the crossing, so it is negative. Where the phase never reaches
    -180 within the sweep, the gain margin is that of the top frequency and phase_reached is False. A
    loop whose |T| stays under 1 has no crossing and no phase margin, and its gain margin is taken
    from the lowest frequency up.
    """
    freq, gain = _checked(freq, gain)
    log_f = np.log10(freq)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[-1] >= 0:
        raise LoopGainError(f"|T| is {magnitude[-1]:.2f} dB at the top frequency {freq[-1]:.3g} Hz, so a "
                            f"crossing may lie above the sweep")
    if magnitude[0] > 0 and abs(phase[0]) > NEGATIVE_FEEDBACK_DEG:
        raise LoopGainError(f"T has a phase of {phase[0]:.1f} degrees at {freq[0]:.3g} Hz where |T| > 1, so "
                            f"the loop is not negative feedback there")

    # Unity crossings
    crossings = []
    for index in range(freq.size - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low >= 0) != (high >= 0):
            at = _at(log_f[index], log_f[index + 1], low, high, 0.0)
            angle = _at(phase[index], phase[index + 1], log_f[index], log_f[index + 1], at)
            crossings.append((float(10 ** at), float(180 + angle), index))

    def falls(index):
        return phase[index] > -180 >= phase[index + 1]

    def reach(index):
        at = _at(log_f[index], log_f[index + 1], phase[index], phase[index + 1], -180.0)
        level = _at(magnitude[index], magnitude[index + 1], log_f[index], log_f[index + 1], at)
        return float(10 ** at), float(-level)

    # Phase crossover
    result = {"crossings": [(hz, margin) for hz, margin, _ in crossings], "phase_reached": True,
              "phase_margin_deg": None, "crossing_hz": None}
    found = None
    if crossings:
        worst = min(crossings, key=lambda crossing: crossing[1])
        result["phase_margin_deg"], result["crossing_hz"] = worst[1], worst[0]
        _, top_margin, top_index = crossings[-1]
        if top_margin > 0:
            found = next((reach(index) for index in range(top_index, freq.size - 1) if falls(index)), None)
        else:
            found = next((reach(index) for index in range(top_index, -1, -1) if falls(index)), None)
            if found is None:
                raise LoopGainError(f"the phase is past -180 degrees at the crossing near {crossings[-1][0]:.3g} "
                                    f"Hz but never falls through -180 below it")
    elif phase[0] <= -180:
        found = (float(freq[0]), float(-magnitude[0]))
    else:
        found = next((reach(index) for index in range(freq.size - 1) if falls(index)), None)
    if found is None:
        found = (float(freq[-1]), float(-magnitude[-1]))
        result["phase_reached"] = False
    result["gain_margin_hz"], result["gain_margin_db"] = found
    return result


# ngspice's ASCII raw file

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _complex(text, where):
    parts = text.split(",")
    if len(parts) != 2 or not all(NUMBER.match(part) for part in parts):
        raise LoopGainError(f"{where}: {text!r} is not a complex number")
    return complex(float(parts[0]), float(parts[1]))


def read_raw(text, names):
    """Frequencies and {name: complex values} of an ngspice ASCII raw file of one AC analysis."""
    lines = text.splitlines()
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise LoopGainError("the raw file has no variable list")
    if fields.get("flags") != "complex":
        raise LoopGainError(f"the raw file holds flags {fields.get('flags')!r}, not complex AC data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise LoopGainError("the raw file does not give its variable and point counts") from None
    if count < 2 or points < 2:
        raise LoopGainError(f"the raw file holds {count} variables at {points} points")

    # Variable list
    variables = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(variables)):
            raise LoopGainError(f"garbled variable line {line!r}")
        variables.append(words[1].lower())
    index += 1 + count
    if len(variables) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise LoopGainError("the raw file has no values after its variable list")
    if variables[0] != "frequency":
        raise LoopGainError(f"the raw file's scale is {variables[0]}, not frequency")

    # Values, one point after another
    words = [word for line in lines[index + 1:] for word in line.split()]
    if len(words) != points * (count + 1):
        raise LoopGainError(f"the raw file holds {len(words)} words, not {points} points of {count} values")
    values = np.empty((points, count), dtype=complex)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise LoopGainError(f"point {point} of the raw file is numbered {row[0]!r}")
        values[point] = [_complex(word, f"point {point}") for word in row[1:]]
    wanted = {}
    for name in names:
        if variables.count(name.lower()) != 1:
            raise LoopGainError(f"{name} is in the raw file {variables.count(name.lower())} times, not once")
        wanted[name] = values[:, variables.index(name.lower())]
    return values[:, 0].real, wanted


def read_runs(voltage_path, current_path, names):
    """Frequencies and the {name: values} of the voltage and the current run, on one frequency grid."""
    freq, voltage = read_raw(Path(voltage_path).read_text(), names)
    freq_current, current = read_raw(Path(current_path).read_text(), names)
    if freq.shape != freq_current.shape or np.any(freq != freq_current):
        raise LoopGainError(f"{voltage_path} and {current_path} hold different frequencies")
    return freq, voltage, current

