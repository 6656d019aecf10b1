"""Model parameters from block runs"""

import ast
import concurrent.futures
import math
import operator
import re
import time
from pathlib import Path

import numpy as np

from nikel import measure as waveform
from nikel import ringsweep, search, spice, trim
from nikel.loop import RUN_SHUNT, control_sources, initial_state, settle_source, start_lines
from nikel.ringsweep import cycle_mean, metered

REF_HZ = 400e6
TARGET_HZ = 3.2e9
BANDS = 8
TRIM_CODES = 64
VCTRL_POINTS = (0.10, 0.20, 0.30, 0.40, 0.50, 0.60)
PUMP_CODES = (0, 16, 32, 63)
SOURCE_OHMS = 200
EDGE_PS = 25
TABLE_SETTLE_NS = 1.5
WINDOW_PERIODS = 6
# A window with fewer than 5 rising edges, which a survey figure more than about a fifth too high can
# give, is measured again over the frequency that it found.
TABLE_MIN_EDGES = 5
# Weights of the distance to a survey condition: the survey's temperature and supply spans
SURVEY_TEMP_SPAN = 165.0
SURVEY_VDD_SPAN = 0.07
LOAD_STEP_V = 0.015
RING_RUNS = 2
TIMEOUT_S = 900
LOAD_VECTORS = ("vreg", "ring_current")


class ParamsError(RuntimeError):
    pass


# Netlist values

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def _number(match):
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return repr(value)


def evaluate(text, names):
    """Value of a SPICE number or {expression}, with .param names; raises if it cannot be read."""
    source = text.strip()
    if source.startswith("{") and source.endswith("}"):
        source = source[1:-1]
    elif source.startswith("'") and source.endswith("'"):
        source = source[1:-1]
    source = NUMBER.sub(_number, source.lower()).strip()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise ParamsError(f"cannot read the value {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ParamsError(f"{text!r}: no .param named {node.id}")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ParamsError(f"cannot read the value {text!r}")

    try:
        value = walk(tree)
    except (ZeroDivisionError, OverflowError) as error:
        raise ParamsError(f"cannot read the value {text!r}: {error}") from error
    if not math.isfinite(value):
        raise ParamsError(f"value {text!r} is not finite")
    return value


def header_params(header):
    """The .param values of a corner header, in order, each evaluated with those before it."""
    names = {}
    for line in header.splitlines():
        words = line.strip()
        if not words.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", words[len(".param"):]):
            names[name.lower()] = evaluate(value, names)
    if not names:
        raise ParamsError("the corner header has no .param line")
    return names


def expand_includes(text, base=None, depth=0):
    """Netlist text with every .include replaced by the file it names."""
    if depth > 8:
        raise ParamsError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise ParamsError(f"cannot read {line!r}")
            path = Path(base or Path.cwd()) / words[1].strip("'\"")
            if not path.is_file():
                raise ParamsError(f"missing included file {path}")
            lines.append(expand_includes(path.read_text(), path.parent, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """Ports and element lines of one .subckt, with continuation lines joined."""
    joined = []
    for line in expand_includes(text).splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped.split(";")[0].split("$ ")[0])
    for index, line in enumerate(joined):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            for inner in joined[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return [port.lower() for port in words[2:]], body
                body.append(inner)
            raise ParamsError(f"subcircuit {name} has no .ends")
    raise ParamsError(f"no subcircuit {name} in the netlist")


def filter_values(cells, header):
    """R, C1 and C2 of the loop filter at the corner, wire loads included.

    R is the one resistor from vctrl, C1 every capacitor from its far node to vss and C2 every
    capacitor from vctrl to vss.
    """
    names = header_params(header)
    ports, body = subcircuit(cells, "loop_filter")
    if len(ports) < 3:
        raise ParamsError(f"loop_filter ports {ports}: expected vctrl, vdd, vss")
    vctrl, ground = ports[0], ports[-1]
    resistors, capacitors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rc":
            # Take the value whole, and refuse anything after it (m=, tc1=), which would change it.
            value = re.fullmatch(r"\s*(\{[^}]*\}|'[^']*'|\S+)\s*", " ".join(words[3:]))
            if len(words) < 4 or value is None:
                raise ParamsError(f"loop_filter: cannot read {line!r}")
            element = (words[1].lower(), words[2].lower(), evaluate(value.group(1), names))
            (resistors if kind == "r" else capacitors).append(element)
        elif not words[0].startswith("."):
            raise ParamsError(f"loop_filter: unexpected element {line!r}")
    if len(resistors) != 1 or vctrl not in resistors[0][:2]:
        raise ParamsError(f"loop_filter: expected one resistor from {vctrl}, found {resistors}")
    first, second, ohms = resistors[0]
    zero = second if first == vctrl else first

    def to_ground(node):
        return sum(value for a, b, value in capacitors if {a, b} == {node, ground})

    loose = [item for item in capacitors if ground not in item[:2] or not {vctrl, zero} & set(item[:2])]
    if loose:
        raise ParamsError(f"loop_filter: capacitors off the R, C1, C2 form: {loose}")
    c1, c2 = to_ground(zero), to_ground(vctrl)
    if not (ohms > 0 and c1 > 0 and c2 > 0):
        raise ParamsError(f"loop_filter: R {ohms}, C1 {c1}, C2 {c2} must all be positive")
    return {"filter_r_ohm": ohms, "filter_c1_f": c1, "filter_c2_f": c2}


# Ring table

def vctrl_points(vmid, extra=()):
    """Sorted control voltages of the table, with points closer than 1 mV merged."""
    points = []
    for value in sorted([*VCTRL_POINTS, vmid, *extra]):
        if not points or value - points[-1] > 1e-3:
            points.append(float(value))
    return points


def header_process(header):
    """Process of the kit's model file that the header includes."""
    found = {process for process, name in spice.MODEL_FILES.items()
             if re.search(rf"^\.include\s+\S*{re.escape(name)}\s*$", header, re.MULTILINE | re.IGNORECASE)}
    if len(found) != 1:
        raise ParamsError(f"the header includes {len(found)} of the kit's model files, not one")
    return found.pop()


def expected_frequencies(setup, points, survey=None):
    """Frequency that the ring survey expects at every (band, vctrl) point, and the condition it used.

    The survey's condition of the same process nearest the setup's temperature and supply stands for
    it, and a vctrl beyond the survey's curve takes the curve's nearest end.
    """
    survey = trim.read_survey() if survey is None else survey
    process = header_process(setup.header)
    temp = ringsweep.header_temperature(setup.header)
    keys = [key for key in survey if key[0] == process]
    if not keys:
        raise ParamsError(f"the ring survey holds no condition of process {process}")
    key = min(keys, key=lambda key: abs(key[1] - temp) / SURVEY_TEMP_SPAN
              + abs(key[2] - setup.vdd) / SURVEY_VDD_SPAN)
    return [float(np.interp(vctrl, *survey[key][band])) for band, vctrl in points], key


def table_window_ns(freq_hz):
    """Measuring window of WINDOW_PERIODS periods at freq_hz, rounded up to the picosecond."""
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise ParamsError(f"a window needs a positive frequency, not {freq_hz}")
    return math.ceil(round(WINDOW_PERIODS / freq_hz * 1e12, 6)) / 1e3


def measure_table(setup, points, folder, expected, runs=RING_RUNS):
    """Figures of every point, each over WINDOW_PERIODS periods of its expected frequency.

    A point whose window holds fewer than TABLE_MIN_EDGES rising edges is measured once more, over
    WINDOW_PERIODS periods of the frequency that its first window found.
    """
    folder = Path(folder)
    windows = [table_window_ns(freq) for freq in expected]
    try:
        figures = ringsweep.measure_points(setup, points, folder, record=LOAD_VECTORS, runs=runs,
                                           settle_ns=TABLE_SETTLE_NS, window_ns=windows, meter=True,
                                           min_edges=2)
    except ringsweep.SweepError as error:
        raise ParamsError(f"{error} (windows of {WINDOW_PERIODS} periods at the survey's frequency)") from error
    if len(figures) != len(points):
        raise ParamsError(f"ring sweep gave {len(figures)} points for {len(points)}")

    # Measure the short windows again
    short = [index for index, figure in enumerate(figures) if figure["edges"] < TABLE_MIN_EDGES]
    if short:
        again = [table_window_ns(figures[index]["freq"]) for index in short]
        for index, window in zip(short, again):
            band, vctrl = points[index]
            print(f"band {band} at {vctrl:.4f} V: {figures[index]['edges']} rising edges in "
                  f"{windows[index]:.3f} ns at {figures[index]['freq'] / 1e9:.3f} GHz, measuring again over "
                  f"{window:.3f} ns", flush=True)
        repeated = ringsweep.measure_points(setup, [points[index] for index in short], folder / "again",
                                            record=LOAD_VECTORS, runs=runs, settle_ns=TABLE_SETTLE_NS,
                                            window_ns=again, meter=True, min_edges=TABLE_MIN_EDGES)
        for index, figure in zip(short, repeated):
            figures[index] = figure
    return figures


def ring_table(setup, folder, vmid, extra=(), runs=RING_RUNS, survey=None):
    """Frequency table, and the mean vreg and ring current of every point over whole output cycles."""
    voltages = vctrl_points(vmid, extra)
    points = [(band, vctrl) for band in range(BANDS) for vctrl in voltages]
    expected, condition = expected_frequencies(setup, points, survey)
    print(f"ring table windows: {WINDOW_PERIODS} periods of the survey's frequency at {condition[0]}, "
          f"{condition[1]:g} C, {condition[2]:g} V", flush=True)
    figures = measure_table(setup, points, folder, expected, runs)
    if len(figures) != len(points):
        raise ParamsError(f"ring sweep gave {len(figures)} points for {len(points)}")
    table = np.array([figure["freq"] for figure in figures], dtype=float).reshape(BANDS, len(voltages))
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParamsError("ring sweep gave a frequency that is not a positive number")
    loads = {name: np.array([figure[f"{name}_cycles"] for figure in figures], dtype=float)
             .reshape(BANDS, len(voltages)).tolist() for name in LOAD_VECTORS}
    return {"vctrl_v": voltages, "freq_hz": table.tolist()}, loads


def table_load(table, loads, band, vctrl):
    """Mean vreg, ring current and the ring's conductance at vctrl in one band, from the table's holds.

    A parabola through the three points nearest vctrl gives each level and its slope there.
    """
    voltages = np.array(table["vctrl_v"], dtype=float)
    nearest = np.sort(np.argsort(np.abs(voltages - vctrl))[:3])
    if nearest.size < 3 or not voltages[nearest[0]] <= vctrl <= voltages[nearest[-1]]:
        raise ParamsError(f"the ring table does not hold vctrl {vctrl:.4f} V between three of its points")
    levels = []
    for name in LOAD_VECTORS:
        row = np.array(loads[name][band], dtype=float)[nearest]
        if not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise ParamsError(f"band {band}: {name} of the table's holds is not positive")
        fit = np.polyfit(voltages[nearest], row, 2)
        levels.append((float(np.polyval(fit, vctrl)), float(np.polyval(np.polyder(fit), vctrl))))
    (vreg, vreg_slope), (current, current_slope) = levels
    if vreg_slope <= 0 or current_slope <= 0:
        raise ParamsError(f"band {band}: ring load does not rise with vreg at vctrl {vctrl:.4f} V "
                          f"(vreg slope {vreg_slope:.4g}, current slope {current_slope:.4g})")
    return vreg, current, current_slope / vreg_slope


def operating_band(table, vmid):
    """Band that the search picks at vmid for the target, and the vctrl in it that gives the target."""
    voltages = np.array(table["vctrl_v"])
    freqs = np.array(table["freq_hz"])
    at_vmid = [np.interp(vmid, voltages, row) for row in freqs]
    band, _, _ = search.pick_band(lambda trial: search.expected_count(at_vmid[trial], TARGET_HZ / REF_HZ))
    row = freqs[band]
    for index in range(len(voltages) - 1):
        low, high = row[index], row[index + 1]
        if min(low, high) <= TARGET_HZ <= max(low, high) and low != high:
            vctrl = voltages[index] + (TARGET_HZ - low) * (voltages[index + 1] - voltages[index]) / (high - low)
            return band, float(vctrl)
    raise ParamsError(f"band {band} does not reach {TARGET_HZ / 1e9} GHz inside the table")


# Pump

def pump_circuit(vdd, vmid):
    lines = [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vcontrol held 0 {vmid:.6f}"]
    # Give every code its own bias and a sourcing and a sinking pump
    for code in PUMP_CODES:
        lines += [
            f"xbias_{code} high ibias_amp_{code} ibias_pump_{code} vmid_{code} vpump_{code} vdd 0 bias",
            *[f"vtrim_{code}_{bit} trim_{code}_{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)],
        ]
        trims = " ".join(f"trim_{code}_{bit}" for bit in range(5, -1, -1))
        lines += [
            f"xup_{code} high 0 0 high {trims} 0 ibias_pump_{code} vmid_{code} up_{code} vdd 0 charge_pump",
            f"xdown_{code} 0 high high 0 {trims} 0 ibias_pump_{code} vmid_{code} down_{code} vdd 0 charge_pump",
            f"vmeter_up_{code} held up_{code} 0",
            f"vmeter_down_{code} down_{code} held 0",
            f"cw_ibias_pump_{code} ibias_pump_{code} 0 {{cwire}}",
            f"cw_vmid_{code} vmid_{code} 0 {{cwire}}",
            f".nodeset v(ibias_amp_{code})=0.35 v(ibias_pump_{code})=0.35 v(xbias_{code}.pgate)=0.35",
        ]
    return lines


def pump_currents(setup, folder, vmid):
    """Up and down currents at every trim code, from a line fitted to the measured codes."""
    lines = pump_circuit(setup.vdd, vmid)

    # Read every current from one operating point
    lines += [".option rshunt=1e12", ".control", "op"]
    for code in PUMP_CODES:
        lines += [f"let up_{code} = -i(vmeter_up_{code})", f"echo pump_up_{code} = $&up_{code}",
                  f"let down_{code} = -i(vmeter_down_{code})", f"echo pump_down_{code} = $&down_{code}"]
    lines += ["quit", ".endc"]
    log = spice.run(setup.deck("pump current against trim", "\n".join(lines)), folder, timeout=TIMEOUT_S)
    values = spice.measures(log)
    measured = {}
    for side in ("up", "down"):
        currents = []
        for code in PUMP_CODES:
            value = values.get(f"pump_{side}_{code}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise ParamsError(f"pump {side} current at trim {code} is {value}; see {folder}")
            currents.append(value)
        measured[side] = currents
    return fit_pump(PUMP_CODES, measured["up"], measured["down"])


def fit_pump(codes, up, down):
    """Linear law of current against trim, fitted to the measured codes, with the measured points kept."""
    if len(codes) < 2 or len(up) != len(codes) or len(down) != len(codes):
        raise ParamsError("pump fit needs at least two codes with an up and a down current each")
    trims = np.arange(TRIM_CODES)
    result = {"trim": trims.tolist(), "measured_trim": [int(code) for code in codes],
              "measured_up_a": [float(x) for x in up], "measured_down_a": [float(x) for x in down]}
    for side, currents in (("up", up), ("down", down)):
        slope, offset = np.polyfit(np.array(codes, dtype=float), np.array(currents, dtype=float), 1)
        if slope <= 0:
            raise ParamsError(f"pump {side} current does not rise with trim")
        result[f"{side}_a"] = (offset + slope * trims).tolist()
    return result


# Regulator

def load_transient(setup, folder, band, vctrl):
    """Mean vreg and ring current at two control voltages, over whole output cycles."""
    points = [(band, vctrl - LOAD_STEP_V), (band, vctrl + LOAD_STEP_V)]
    holds = ringsweep.schedule(len(points))
    lines = metered(ringsweep.stepped_circuit(setup.vdd, points, holds))
    voltages = initial_state(setup, metered(ringsweep.dc_circuit(setup.vdd, *points[0])), points[0][1],
                             Path(folder) / "op")
    body = "\n".join([
        *lines,
        *start_lines(lines, voltages, {"ring": 0}),
        RUN_SHUNT,
        ".control",
        f"tran 1p {holds[-1][2]:.4f}n 0 {ringsweep.STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata load.txt v(clk_out) v(vreg) i(vmeter_ring)",
        "quit",
        ".endc",
    ])
    spice.run(setup.deck("ring load on the regulator", body), folder, timeout=TIMEOUT_S)
    data = waveform.read_wrdata(Path(folder) / "load.txt", ["clk_out", "vreg", "current"])
    if data["time"][-1] < holds[-1][2] * 1e-9 * (1 - 1e-6):
        raise ParamsError(f"load run stopped at {data['time'][-1] * 1e9:.3f} ns; see {folder}")
    edges = waveform.crossings(data["time"], data["clk_out"], setup.vdd / 2, "rise")
    figures = []
    for _, start, stop in holds:
        inside = edges[(edges >= start * 1e-9) & (edges <= stop * 1e-9)]
        if inside.size < 4:
            raise ParamsError(f"load run has {inside.size} output edges in a hold; see {folder}")
        figures.append((cycle_mean(data["time"], data["vreg"], inside[0], inside[-1]),
                        cycle_mean(data["time"], data["current"], inside[0], inside[-1])))
    return figures


def regulator_deck(setup, vctrl, vreg, current, conductance):
    vdd = setup.vdd
    ohms = 1 / conductance
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        # settle low, as in lock
        settle_source(vdd, 0),
        f"vreg_en reg_en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6f} ac 1",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter",
        "xregulator vref reg_en ibias_amp vreg vdd 0 regulator",
        # The ring stands as its incremental resistance to a held node, so that it draws its mean
        # current at the mean vreg of the ring run.
        f"rring vreg sink {ohms:.6g}",
        f"vsink sink 0 {vreg - current * ohms:.6g}",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in ("ibias_amp", "ibias_pump", "vmid", "vref", "vreg")],
        ".nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35 v(xregulator.gate)=0.45",
        ".option rshunt=1e12",
        ".control",
        "op",
        "let vreg_dc = v(vreg)",
        "echo vreg_dc_v = $&vreg_dc",
        "ac dec 50 1e5 1e11",
        "let response = mag(v(vreg))",
        "let gain_dc = response[0]",
        "echo gain_dc = $&gain_dc",
        "let half = gain_dc/sqrt(2)",
        "meas ac pole_hz when response=$&half fall=1",
        "let phase = 180/pi*cph(v(vreg))",
        "meas ac phase_20mhz_deg find phase at=20e6",
        "quit",
        ".endc",
    ]
    return setup.deck("limiter and regulator response with the ring load", "\n".join(lines))


def regulator_response(setup, folder, band, vctrl, load=None):
    """Pole of vreg against vctrl through limiter and regulator, loaded as the ring at the target.

    load is (vreg, current, conductance) of the ring at the target; without it a ring run measures it.
    """
    folder = Path(folder)

    # Size the ring load from a ring run
    if load is None:
        (low_v, low_a), (high_v, high_a) = load_transient(setup, folder / "load", band, vctrl)
        if high_v <= low_v or high_a <= low_a:
            raise ParamsError(f"ring load does not rise with vreg: {low_v:.4f} V {low_a:.4e} A, "
                              f"{high_v:.4f} V {high_a:.4e} A")
        load = ((low_v + high_v) / 2, (low_a + high_a) / 2, (high_a - low_a) / (high_v - low_v))
    vreg, current, conductance = load

    # Run the small-signal response
    log = spice.run(regulator_deck(setup, vctrl, vreg, current, conductance), folder / "ac",
                    timeout=TIMEOUT_S)
    values = spice.measures(log)

    # Keep the -3 dB pole and the single pole with the same lag at 20 MHz
    for name in ("gain_dc", "pole_hz", "phase_20mhz_deg"):
        if name not in values or not math.isfinite(values[name]):
            raise ParamsError(f"regulator run gave no {name}; see {folder / 'ac'}")
    if values["pole_hz"] <= 0 or values["gain_dc"] <= 0:
        raise ParamsError(f"regulator pole {values['pole_hz']} Hz, gain {values['gain_dc']}")
    if not -90 < values["phase_20mhz_deg"] < 0:
        raise ParamsError(f"regulator phase at 20 MHz is {values['phase_20mhz_deg']} deg")
    return {"regulator_pole_hz": values["pole_hz"], "regulator_gain_v_per_v": values["gain_dc"],
            "regulator_phase_20mhz_deg": values["phase_20mhz_deg"],
            "regulator_phase_pole_hz": 20e6 / math.tan(math.radians(-values["phase_20mhz_deg"])),
            "regulator_band": band,
            "regulator_vctrl_v": vctrl, "ring_load_a": current, "ring_load_v": vreg,
            "ring_load_ohm": 1 / conductance}


# Delays

def delay_circuit(setup, trim=16):
    vdd = setup.vdd
    ref_period = 1 / REF_HZ
    clock_period = ref_period / 8
    edge = EDGE_PS * 1e-12
    return [
        f"vdd vdd 0 {vdd}",
        *control_sources(vdd, 0, trim),
        f"vpfd_reset pfd_reset 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)",
        f"vdiv_reset div_reset 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)",
        f"vclock clock_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {clock_period / 2 - edge} {clock_period})",
        f"rclock clock_source clk_div {SOURCE_OHMS}",
        f"vref_source ref_source 0 pulse(0 {vdd} 0.6n {edge} {edge} {ref_period / 2 - edge} {ref_period})",
        f"rref_source ref_source ref {SOURCE_OHMS}",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xdivider clk_div div1 div0 div_reset fb vdd 0 divider",
        "xpfd ref fb pfd_reset up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd 0 charge_pump",
        "xfilter vctrl vdd 0 loop_filter",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in
          ("ibias_pump", "vmid", "fb", "up", "upb", "dn", "dnb", "vctrl", "clk_div")],
        # nikel_ctrl's fb input
        "cfb_logic fb 0 1f",
    ]


def delays(setup, folder, cycles=4):
    """Divider clk_div-to-fb delay, PFD ref-to-up delay and the PFD's reset pulse width."""
    folder = Path(folder)
    vdd = setup.vdd
    circuit = delay_circuit(setup)
    voltages = initial_state(setup, circuit, vdd / 2, folder / "op")
    stop = (1.0 + cycles / REF_HZ * 1e9)
    body = "\n".join([
        *circuit,
        *start_lines(circuit, voltages, {"xfilter.nzero": vdd / 2, "vctrl": vdd / 2}),
        RUN_SHUNT,
        ".control",
        f"tran 1p {stop:.4f}n 0 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata delay.txt v(clk_div) v(fb) v(ref) v(up) v(dn)",
        "quit",
        ".endc",
    ])
    spice.run(setup.deck("divider and PFD delays", body), folder, timeout=TIMEOUT_S)
    data = waveform.read_wrdata(folder / "delay.txt", ["clk_div", "fb", "ref", "up", "dn"])
    if data["time"][-1] < stop * 1e-9 * (1 - 1e-6):
        raise ParamsError(f"delay run stopped at {data['time'][-1] * 1e9:.3f} ns; see {folder}")
    return delay_figures(data, vdd / 2, 1.0e-9)


def delay_figures(data, level, settle):
    """Delays from the edges after settle; each one must be seen on at least two cycles."""
    def edges(name, edge):
        found = waveform.crossings(data["time"], data[name], level, edge)
        return found[found > settle]

    clock = edges("clk_div", "rise")
    fb = edges("fb", "rise")
    ref = edges("ref", "rise")
    up_rise, up_fall = edges("up", "rise"), edges("up", "fall")
    dn_rise, dn_fall = edges("dn", "rise"), edges("dn", "fall")
    if clock.size < 2:
        raise ParamsError("delay run: no clock on clk_div")

    # Time fb from the clock edge before it
    divider = []
    for edge in fb:
        before = clock[clock < edge]
        if before.size:
            divider.append(edge - before[-1])
    period = float(np.median(np.diff(clock)))
    if len(divider) < 2 or max(divider) > 0.8 * period:
        raise ParamsError(f"delay run: clk_div-to-fb delays {divider} do not fit a {period:.3e} s clock")

    # Time up from ref and take the later output's pulse as the reset width
    # The reference lands anywhere in the fb cycle, so the shorter of the two pulses is the one that
    # the reset path ends.
    ref_up = []
    reset = []
    for edge in ref:
        rising = up_rise[up_rise > edge]
        if rising.size == 0:
            continue
        start_up = rising[0]
        ref_up.append(start_up - edge)
        end_up = up_fall[up_fall > start_up]
        start_dn = dn_rise[(dn_rise > edge - 0.5 / REF_HZ) & (dn_rise < edge + 0.5 / REF_HZ)]
        if end_up.size == 0 or start_dn.size == 0:
            continue
        end_dn = dn_fall[dn_fall > start_dn[0]]
        if end_dn.size == 0:
            continue
        reset.append(min(end_up[0] - start_up, end_dn[0] - start_dn[0]))
    if len(ref_up) < 2 or len(reset) < 2:
        raise ParamsError(f"delay run: {len(ref_up)} ref-to-up delays and {len(reset)} reset pulses, "
                          "need two of each")
    return {"divider_delay_s": float(np.mean(divider)), "pfd_delay_s": float(np.mean(ref_up)),
            "pfd_reset_width_s": float(np.mean(reset))}


# Bias start

BIAS_DECK = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "bias_start.sp"


def bias_start(setup, folder):
    """Time from bias_en to both bias lines within 2 % of their final currents, loaded as in the core."""
    lines = BIAS_DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    log = spice.run(setup.deck("bias start", body), folder, timeout=TIMEOUT_S)
    values = spice.measures(log)
    missing = [name for name in ("start_pump_ns", "start_amp_ns") if name not in values]
    if missing:
        raise RuntimeError(f"the bias start run gave no {', '.join(missing)}; see {Path(folder) / 'deck.log'}")
    start_ns = max(values["start_pump_ns"], values["start_amp_ns"])
    if not 0 < start_ns < 180:
        raise RuntimeError(f"bias start of {start_ns:.1f} ns is outside the run's 180 ns window")
    return {"bias_start_s": start_ns * 1e-9}


# All parameters

def measure(setup, folder, extra_vctrl=(), ring_runs=RING_RUNS):
    """Every parameter of the model at the setup's corner, as plain numbers and lists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vmid = setup.vdd / 2
    started = time.time()
    result = {"corner": setup.name, "vdd_v": setup.vdd, "vmid_v": vmid, "ref_hz": REF_HZ}

    # Read the filter
    result.update(filter_values(setup.cells, setup.header))
    print(f"filter: R {result['filter_r_ohm']:.4g} ohm, C1 {result['filter_c1_f']:.4g} F, "
          f"C2 {result['filter_c2_f']:.4g} F", flush=True)

    # Run the ring beside pump and delays
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring = pool.submit(ring_table, setup, folder / "ring", vmid, extra_vctrl, ring_runs)
        pump = pool.submit(pump_currents, setup, folder / "pump", vmid)
        timing = pool.submit(delays, setup, folder / "delays")
        result["pump"] = pump.result()
        up, down = result["pump"]["up_a"], result["pump"]["down_a"]
        print(f"pump: up {up[0] * 1e6:.2f} to {up[-1] * 1e6:.2f} uA, down {down[0] * 1e6:.2f} to "
              f"{down[-1] * 1e6:.2f} uA", flush=True)
        result.update(timing.result())
        print(f"delays: divider {result['divider_delay_s'] * 1e12:.1f} ps, PFD {result['pfd_delay_s'] * 1e12:.1f} ps,"
              f" reset {result['pfd_reset_width_s'] * 1e12:.1f} ps", flush=True)
        result["ring_table"], loads = ring.result()
        for band, row in enumerate(result["ring_table"]["freq_hz"]):
            print(f"band {band}: " + " ".join(f"{freq / 1e9:.3f}" for freq in row) + " GHz", flush=True)

    result.update(bias_start(setup, folder / "bias"))
    print(f"bias start: {result['bias_start_s'] * 1e9:.1f} ns", flush=True)

    # Load the regulator as the ring at the target
    # The table's own holds give the ring's load, so no ring runs again for it.
    band, vctrl = operating_band(result["ring_table"], vmid)
    load = table_load(result["ring_table"], loads, band, vctrl)
    result.update(regulator_response(setup, folder / "regulator", band, vctrl, load))
    print(f"regulator: pole {result['regulator_pole_hz'] / 1e6:.0f} MHz with band {band} at "
          f"vctrl {vctrl:.4f} V, {result['ring_load_a'] * 1e3:.2f} mA, {result['ring_load_ohm']:.1f} ohm "
          "from the ring table's holds", flush=True)
    print(f"parameters took {time.time() - started:.0f} s", flush=True)
    return result

