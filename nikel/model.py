"""Behavioural loop with the control logic"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from nikel import measure

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
OSCILLATOR = BUILD / "ring_vco.osdi"
LOGIC = BUILD / "nikel_ctrl_cosim.so"
DRIVER = BUILD / "relock_driver.so"

REF_HZ = 400e6
RATIOS = (5, 6, 7, 8)
BANDS = 8
TRIMS = 64
KNOTS = 12
GATE_DELAY = 1e-12
BRIDGE_EDGE = 5e-12
REF_EDGE = 25e-12
REF_OHMS = 200
PFD_INPUT_F = 1e-15
FINE_STEP = 0.5e-12
MAX_STEP = 250e-12
# The phase-step run compares the model with the transistor loop cycle by cycle. At a 20 ps maximum step the
# pump's charge per cycle followed the time grid, and the trough of the step response at tt moved from
# -10.9 to -14.3 ps between 20 and 2 ps; 1 and 0.5 ps stay within 0.7 ps of 2 ps.
PHASE_STEP_MAX_STEP = 2e-12
RESET_S = 20e-9
REF_START_S = 1e-9
RELEASE_S = 2e-9
COLD_STOP_S = 8e-6
RELOCK_WAIT_S = 3e-6
LOCK_FALL_S = 50e-9
SETTLED_CYCLES = 20
STEP_S = 100e-12
TIMEOUT_S = 1800

# The pump's preset buffer is taken as 2 kohm to vmid, limited to its 18 uA tail.
PRESET_OHMS = 2e3
PRESET_LIMIT_A = 18e-6

# Bit order of the wrapper's two vectors, MSB first.
LOGIC_INPUTS = ["ref", "rst_n", "fb", "ratio1", "ratio0", "strobe"]
LOGIC_OUTPUTS = ["bias_en", "settle", "reg_en", "preset", "pfd_reset", "div_reset", "band2", "band1",
                 "band0", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "div1", "div0", "lock",
                 "cal_fail3", "cal_fail2", "cal_fail1", "cal_fail0"]
DRIVER_INPUTS = ["ref", "lock"]
DRIVER_OUTPUTS = ["ratio1", "ratio0", "strobe", "done"]

# Every ordered pair of ratios once, as the relock driver writes them after the cold start at N = 8.
RELOCK_SEQUENCE = [5, 6, 7, 8, 6, 5, 7, 5, 8, 7, 6, 8]

class ModelError(RuntimeError):
    pass


# Parameters

def pchip_slopes(x, y):
    """Shape-preserving knot slopes (Fritsch and Carlson)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        return np.full_like(y, delta[0])

    # interior knots, weighted harmonic mean
    for index in range(1, len(x) - 1):
        left, right = delta[index - 1], delta[index]
        if left * right <= 0:
            continue
        w1 = 2 * h[index] + h[index - 1]
        w2 = h[index] + 2 * h[index - 1]
        slopes[index] = (w1 + w2) / (w1 / left + w2 / right)

    # end knots, three-point estimate kept monotone
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])),
                                  (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ModelError(f"parameter {name} is not finite")
    return number


def _field(params, *names):
    for name in names:
        if name in params:
            return params[name]
    raise ModelError(f"parameters lack {' or '.join(names)}")


def ring_knots(params):
    """Shared vctrl knots and the frequency of every band there, Hz."""
    table = _field(params, "ring_table")
    vctrl = np.asarray(_field(table, "vctrl_v"), dtype=float)
    freq = np.asarray(_field(table, "freq_hz"), dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or freq.shape != (BANDS, vctrl.size):
        raise ModelError(f"ring table must be {BANDS} bands by at least 2 vctrl points, "
                         f"got {freq.shape} on {vctrl.shape}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise ModelError("ring table holds a value that is not a positive frequency")
    if np.any(np.diff(vctrl) <= 0):
        raise ModelError("ring table vctrl points must increase")

    # Resample a longer table onto evenly spaced knots, because the oscillator takes KNOTS at most.
    if vctrl.size > KNOTS:
        grid = np.linspace(vctrl[0], vctrl[-1], KNOTS)
        freq = np.array([hermite(vctrl, row, pchip_slopes(vctrl, row), grid) for row in freq])
        vctrl = grid
    return vctrl, freq


def with_ring_point(params, band, vctrl, freq_hz):
    """Parameters whose ring table holds a measured point, for example the loop bench's start voltage.

    The other bands get the value of their own interpolation there, so only this band's curve moves.
    """
    voltages, table = ring_knots(params)
    if not 0 <= band < BANDS or not np.isfinite(freq_hz) or freq_hz <= 0:
        raise ModelError(f"no ring point for band {band} at {freq_hz!r} Hz")
    near = np.flatnonzero(np.abs(voltages - vctrl) <= 1e-3)
    if near.size:
        table = table.copy()
        table[band, near[0]] = freq_hz
    else:
        column = np.array([hermite(voltages, row, pchip_slopes(voltages, row), vctrl)[0] for row in table])
        column[band] = freq_hz
        index = np.searchsorted(voltages, vctrl)
        voltages = np.insert(voltages, index, vctrl)
        table = np.insert(table, index, column, axis=1)
    if voltages.size > KNOTS:
        raise ModelError(f"the ring table has {KNOTS} knots already")
    return {**params, "ring_table": {"vctrl_v": voltages.tolist(), "freq_hz": table.tolist()}}


def hermite(x, y, slopes, points):
    """Cubic Hermite interpolation as the oscillator does it, held below the first knot."""
    x, y, slopes = (np.asarray(value, dtype=float) for value in (x, y, slopes))
    points = np.clip(np.atleast_1d(np.asarray(points, dtype=float)), x[0], None)
    index = np.clip(np.searchsorted(x, points) - 1, 0, len(x) - 2)
    h = x[index + 1] - x[index]
    t = (points - x[index]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[index] + (t**3 - 2 * t**2 + t) * h * slopes[index]
            + (3 * t**2 - 2 * t**3) * y[index + 1] + (t**3 - t**2) * h * slopes[index + 1])


def pump_currents(params):
    """Up and down currents (A) for every trim code."""
    pump = _field(params, "pump")
    codes = np.asarray(_field(pump, "trim"), dtype=float)
    up = np.asarray(_field(pump, "up_a"), dtype=float)
    down = np.asarray(_field(pump, "down_a"), dtype=float)
    if codes.ndim != 1 or up.shape != codes.shape or down.shape != codes.shape or codes.size < 2:
        raise ModelError("pump table needs trim codes with one up and one down current each")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down)) and np.all(up > 0) and np.all(down > 0)):
        raise ModelError("pump table holds a current that is not positive")
    if np.any(np.diff(codes) <= 0) or codes[0] > 0 or codes[-1] < TRIMS - 1:
        raise ModelError("pump table must cover trim codes 0 to 63 in increasing order")
    every = np.arange(TRIMS)
    return np.interp(every, codes, up), np.interp(every, codes, down)


def delays(params):
    """Loop delays and the regulator's pole, taken where it gives the measured phase at 20 MHz."""
    values = {
        "regulator_pole_hz": _number(_field(params, "regulator_phase_pole_hz", "regulator_pole_hz"),
                                     "regulator pole"),
        "divider_delay_s": _number(_field(params, "divider_delay_s"), "divider_delay_s"),
        "pfd_delay_s": _number(_field(params, "pfd_delay_s"), "pfd_delay_s"),
        "pfd_reset_width_s": _number(_field(params, "pfd_reset_width_s"), "pfd_reset_width_s"),
    }
    if values["regulator_pole_hz"] <= 0:
        raise ModelError("regulator pole must be positive")
    for name in ("divider_delay_s", "pfd_delay_s", "pfd_reset_width_s"):
        if not 0 <= values[name] < 1e-9:
            raise ModelError(f"{name} of {values[name]:.3g} s is not a gate delay")
    return values


# Deck

def _wrap(words, indent="+ "):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 100:
            lines.append(line)
            line = indent
        line += ("" if line in ("", indent) else " ") + word
    lines.append(line)
    return "\n".join(lines)


def oscillator_card(params, vdd, max_step):
    vctrl, freq = ring_knots(params)
    timing = delays(params)
    words = [".model ring_model ring_vco(", f"vdd={vdd:.6g}",
             f"tau={1 / (2 * np.pi * timing['regulator_pole_hz']):.6g}",
             f"tdiv={timing['divider_delay_s']:.6g}", f"tfine={FINE_STEP:.3g}", f"tcoarse={max_step:.3g}"]

    # pad short tables beyond the last knot, flat
    count = vctrl.size
    knots = list(vctrl) + [vctrl[-1] + 0.1 * (index + 1) for index in range(KNOTS - count)]
    words += [f"v{index}={value:.6g}" for index, value in enumerate(knots)]
    for band in range(BANDS):
        slopes = list(pchip_slopes(vctrl, freq[band])) + [0.0] * (KNOTS - count)
        values = list(freq[band]) + [freq[band][-1]] * (KNOTS - count)
        words += [f"f{band}_{index}={value:.8g}" for index, value in enumerate(values)]
        words += [f"s{band}_{index}={value:.6g}" for index, value in enumerate(slopes)]
    words[-1] += ")"
    return _wrap(words)


def filter_subcircuit(netlist):
    match = re.search(r"^\s*\.subckt\s+loop_filter\b.*?^\s*\.ends\b[^\n]*", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError("the netlist has no loop_filter subcircuit")
    text = match.group(0)
    if not re.search(r"\bnzero\b", text):
        raise ModelError("the loop_filter subcircuit has no node nzero for C1")
    return text


def corner_parameters(header):
    """The header's .param lines, without the kit's models."""
    lines = [line for line in header.splitlines() if re.match(r"^\s*\.param\b", line, re.IGNORECASE)]
    names = " ".join(lines)
    for name in ("rscale", "cscale", "cwire"):
        if not re.search(rf"\b{name}\s*=", names):
            raise ModelError(f"the corner header sets no {name}")
    return lines


def _pwl_expression(variable, values):
    pairs = ", ".join(f"{code}, {value:.6g}" for code, value in enumerate(values))
    return f"pwl({variable}, {pairs})"


def _bridge_models(vdd):
    return [
        f".model input_bridge adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g})",
        f".model output_bridge dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
        f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g})",
    ]


def build(params, setup, *, stop_s, divide=8, chain=False, static=None, start=None,
          ref_delay_s=REF_START_S, max_step=MAX_STEP, record=False, release_s=RELEASE_S):
    """Deck text of one model run.

    With static = (band, trim) the logic is replaced by constant outputs with N = divide, the
    divider's reset is released at RELEASE_S, the PFD's at release_s, and C1 and C2 start at
    start = (vc1, vc2). Otherwise nikel_ctrl
    runs from a reset that ends at RESET_S, and with chain the relock driver writes new ratios.
    """
    vdd = setup.vdd
    up, down = pump_currents(params)
    timing = delays(params)
    vmid = _number(_field(params, "vmid_v"), "vmid_v")
    period = 1 / REF_HZ
    flop_delay = max(timing["pfd_delay_s"] - GATE_DELAY, GATE_DELAY)
    reset_gate = max(timing["pfd_reset_width_s"] - flop_delay - 2 * GATE_DELAY, GATE_DELAY)

    lines = ["* nikel-ring model run", *corner_parameters(setup.header), filter_subcircuit(setup.cells), ""]

    # reference through its source impedance
    lines += [
        f"vref_source ref_source 0 pulse(0 {vdd:.6g} {ref_delay_s:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} "
        f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
        f"rref_source ref_source ref {REF_OHMS}",
        f"cref ref 0 {PFD_INPUT_F:.3g}",
        "cfb fb 0 1f",
        *_bridge_models(vdd),
        "abridge_clock [ref fb] [ref_d fb_d] input_bridge",
    ]

    # control logic or its static outputs
    ratio = divide - 5
    if static is None:
        lines += [
            f"vrst_n rst_n 0 pwl(0 0 {RESET_S:.6g} 0 {RESET_S + 10e-12:.6g} {vdd:.6g})",
            "abridge_rst [rst_n] [rst_n_d] input_bridge",
        ]
        if chain:
            lines += [
                f"adriver [{' '.join(name + '_d' for name in DRIVER_INPUTS)}] "
                f"[{' '.join(name + '_d' for name in DRIVER_OUTPUTS)}] relock_model",
                # A second d_cosim instance crashes ngspice unless its irreversible value differs from the first.
                f".model relock_model d_cosim(simulation=\"{DRIVER}\" delay={GATE_DELAY:.3g} irreversible=2)",
                "abridge_done [done_d] [done] output_bridge",
                "rdone done 0 1meg",
            ]
        else:
            lines += [
                f"vratio1 ratio1 0 {vdd * (ratio >> 1):.6g}",
                f"vratio0 ratio0 0 {vdd * (ratio & 1):.6g}",
                # The write falls inside the band search, which stores it as the ratio to lock to.
                f"vstrobe strobe 0 pwl(0 0 {RESET_S + 10e-9:.6g} 0 {RESET_S + 10.02e-9:.6g} {vdd:.6g} "
                f"{RESET_S + 20e-9:.6g} {vdd:.6g} {RESET_S + 20.02e-9:.6g} 0)",
                "abridge_ratio [ratio1 ratio0 strobe] [ratio1_d ratio0_d strobe_d] input_bridge",
            ]
        lines += [
            f"alogic [{' '.join(name + '_d' for name in LOGIC_INPUTS)}] "
            f"[{' '.join(name + '_d' for name in LOGIC_OUTPUTS)}] logic_model",
            f".model logic_model d_cosim(simulation=\"{LOGIC}\" delay={GATE_DELAY:.3g})",
        ]
    else:
        band, trim = static
        levels = {"bias_en": 1, "reg_en": 1, "preset": 0}
        levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
        levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(6)})
        levels.update({f"div{bit}": (ratio >> bit) & 1 for bit in range(2)})
        for name, level in levels.items():
            lines.append(f"v{name} {name}_level 0 {vdd * level:.6g}")
        lines += [
            f"vpfd_reset pfd_reset_level 0 pwl(0 {vdd:.6g} {release_s:.6g} {vdd:.6g} {release_s + 20e-12:.6g} 0)",
            f"vdiv_reset div_reset_level 0 pwl(0 {vdd:.6g} {RELEASE_S:.6g} {vdd:.6g} {RELEASE_S + 20e-12:.6g} 0)",
            "abridge_static [" + " ".join(f"{name}_level" for name in [*levels, "pfd_reset", "div_reset"])
            + "] [" + " ".join(f"{name}_d" for name in [*levels, "pfd_reset", "div_reset"]) + "] input_bridge",
        ]

    # divide ratio taken at the terminal count
    # The latch is clocked by fb itself, so a new ratio starts a fresh count and leaves no runt fb pulse.
    for bit in (1, 0):
        lines += [
            f"alatch{bit} div{bit}_d fb_d NULL NULL div{bit}_q NULL latch{bit}",
            f".model latch{bit} d_dff(clk_delay={GATE_DELAY:.3g} set_delay={GATE_DELAY:.3g} "
            f"reset_delay={GATE_DELAY:.3g} rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g} "
            f"ic={(ratio >> bit) & 1})",
        ]

    # phase-frequency detector
    lines += [
        "ahigh high_d tie_high",
        ".model tie_high d_pullup(load=0)",
        "aup high_d ref_d NULL pfd_clear up_d NULL pfd_flop",
        "adn high_d fb_d NULL pfd_clear dn_d NULL pfd_flop",
        # Give the flops one delay for clock, set and reset. XSPICE delays are not inertial, so a reset that
        # lands just after a clock edge but takes effect before it would leave the flop set under reset.
        f".model pfd_flop d_dff(clk_delay={flop_delay:.4g} set_delay={flop_delay:.4g} "
        f"reset_delay={flop_delay:.4g} rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g} ic=0)",
        "aboth [up_d dn_d] both_d reset_gate",
        # Keep both delays equal. A short fall delay lets a pulse narrower than the rise delay leave the
        # gate stuck high, which holds the PFD in reset for good.
        f".model reset_gate d_and(rise_delay={reset_gate:.4g} fall_delay={reset_gate:.4g})",
        "aclear [both_d pfd_reset_d] pfd_clear clear_gate",
        f".model clear_gate d_or(rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g})",
    ]

    # Enable the core once the bias has started
    # The logic's runs wait for the bias start measured on transistors; static runs start with the bias up.
    bias_start = GATE_DELAY
    if static is None:
        bias_start = _number(_field(params, "bias_start_s"), "bias_start_s")
        if bias_start <= 0:
            raise ModelError(f"parameter bias_start_s must be positive: {bias_start!r}")
    lines += [
        "abias bias_en_d bias_up_d bias_start",
        f".model bias_start d_buffer(rise_delay={bias_start:.4g} fall_delay={GATE_DELAY:.3g})",
        "aenable [bias_up_d reg_en_d] enable_d enable_gate",
        f".model enable_gate d_and(rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g})",
    ]

    # analog levels of the digital outputs
    analog = ["up", "dn", "preset", "bias_up", "enable", "div_reset", "band2", "band1", "band0",
              "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "div1_q", "div0_q"]
    # The model has no bias filter, so settle only drives a load.
    if static is None:
        analog += ["lock", "settle"]
        lines += ["rlock lock_a 0 1meg", "rsettle settle_a 0 1meg"]
    lines.append("abridge_levels [" + " ".join(name + "_d" if not name.endswith("_q") else name
                                                for name in analog)
                 + "] [" + " ".join(name.removesuffix("_q") + "_a" for name in analog) + "] output_bridge")

    # pump and preset into the real loop filter
    code = " + ".join(f"{2 ** bit}*v(trim{bit}_a)" for bit in range(6))
    lines += [
        f"bcode trim_code 0 v=({code})/{vdd:.6g}",
        _wrap(f"bup 0 vctrl i={_pwl_expression('v(trim_code)', up)}"
              f"*v(up_a)/{vdd:.6g}*(1-v(preset_a)/{vdd:.6g})".split()),
        _wrap(f"bdn vctrl 0 i={_pwl_expression('v(trim_code)', down)}"
              f"*v(dn_a)/{vdd:.6g}*(1-v(preset_a)/{vdd:.6g})".split()),
        f"bpreset vctrl 0 i=v(preset_a)/{vdd:.6g}*v(bias_up_a)/{vdd:.6g}*{PRESET_LIMIT_A:.4g}"
        f"*tanh((v(vctrl)-{vmid:.6g})/{PRESET_OHMS * PRESET_LIMIT_A:.4g})",
        "xfilter vctrl 0 0 loop_filter",
        "cw_vctrl vctrl 0 {cwire}",
    ]

    # oscillator and divider
    lines += [
        "nring vctrl band2_a band1_a band0_a div1_a div0_a enable_a div_reset_a fb ring_model",
        oscillator_card(params, vdd, max_step),
    ]

    # start values and run
    if start is not None:
        vc1, vc2 = start
        lines.append(f".ic v(xfilter.nzero)={vc1:.6g} v(vctrl)={vc2:.6g}")
    else:
        lines.append(f".ic v(xfilter.nzero)={vmid:.6g} v(vctrl)={vmid:.6g}")
    events = ["ref_d", "fb_d"] if static is not None else [
        "rst_n_d", "strobe_d", "ratio1_d", "ratio0_d", *(name + "_d" for name in LOGIC_OUTPUTS)]
    lines += [
        ".options method=trap",
        ".control",
    ]
    if chain:
        lines.append(f"stop when v(done) > {vdd / 2:.6g}")
    elif static is None:
        lines.append(f"stop when v(lock_a) > {vdd / 2:.6g}")
    lines.append(f"tran 10p {stop_s:.6g} 0 {max_step:.3g}")
    if record:
        lines += ["set wr_singlescale", "set wr_vecnames", "wrdata analog.txt v(ref) v(fb) v(vctrl)"]
    lines += [f"eprint {' '.join(events)} > events.txt", "print time[length(time)-1]", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def _init_text():
    return f"set num_threads=1\nosdi {OSCILLATOR}\n"


def check_build(chain=False):
    needed = [OSCILLATOR, LOGIC] + ([DRIVER] if chain else [])
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}; run make model")


def simulate(deck, folder, timeout=TIMEOUT_S):
    """Run ngspice on one deck; returns the log and the child's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_init_text())
    (folder / "deck.sp").write_text(deck)
    for stale in ("events.txt", "analog.txt"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        started = time.monotonic()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > timeout:
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                raise ModelError(f"ngspice ran past {timeout} s in {folder}")
            time.sleep(0.05)

    # Set returncode by hand because os.wait4 reaped the child behind Popen's back.
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "deck.log").read_text()
    if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|"
                                            r"cannot open|could not load", text, re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"ngspice failed in {folder}; see {folder / 'deck.log'}")
    return text, cpu


END = re.compile(r"^time\[length\(time\)-1\]\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def end_time(log):
    match = END.findall(log)
    if not match:
        raise ModelError("the run printed no final time")
    return float(match[-1])


def read_events(path, names):
    """Event history of digital nodes from eprint: {name: (times, levels)}, level 0, 1 or nan."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None

    # Check the node list under the header
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise ModelError(f"{path} has no eprint header") from None
    listed = []
    for line in lines[start + 1:]:
        if not line.strip():
            if listed:
                break
            continue
        listed.append(line.strip().lower())
    if listed != [name.lower() for name in names]:
        raise ModelError(f"{path} lists nodes {listed}, expected {list(names)}")

    # Read the rows up to the messages
    rows = []
    for line in lines[start + 1 + len(listed):]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("****"):
            break
        try:
            moment = float(fields[0])
        except ValueError:
            raise ModelError(f"{path}: cannot read event row {line!r}") from None
        if len(fields) != len(names) + 1 or not all(re.fullmatch(r"[01Uu][srzuSRZU]", field)
                                                     for field in fields[1:]):
            raise ModelError(f"{path}: cannot read event row {line!r}")
        rows.append([moment] + [float(field[0]) if field[0] in "01" else np.nan for field in fields[1:]])
    if not rows:
        raise ModelError(f"{path} holds no events")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{path}: event times go back")
    return {name: (data[:, 0], data[:, index + 1]) for index, name in enumerate(names)}


def edges(events, name, edge="rise"):
    """Times where a digital node rises (or falls)."""
    times, levels = events[name]
    before, after = levels[:-1], levels[1:]
    if edge == "rise":
        hits = (before != 1) & (after == 1)
    else:
        hits = (before == 1) & (after != 1)
    return times[1:][hits]


def level_at(events, name, moment):
    times, levels = events[name]
    index = np.searchsorted(times, moment, side="right") - 1
    if index < 0 or np.isnan(levels[index]):
        raise ModelError(f"{name} is unknown at {moment:.6g} s")
    return int(levels[index])


def code_at(events, prefix, width, moment):
    return sum(level_at(events, f"{prefix}{bit}_d", moment) << bit for bit in range(width))


def run(params, setup, folder, **options):
    """Run one deck; returns its log, CPU seconds, final time and digital events (and waveforms)."""
    check_build(options.get("chain", False))
    deck = build(params, setup, **options)
    log, cpu = simulate(deck, folder)
    result = {"log": log, "cpu_s": cpu, "end_s": end_time(log)}
    if options.get("static") is not None:
        names = ["ref_d", "fb_d"]
    else:
        names = ["rst_n_d", "strobe_d", "ratio1_d", "ratio0_d", *(name + "_d" for name in LOGIC_OUTPUTS)]
    result["events"] = read_events(Path(folder) / "events.txt", names)
    if options.get("record"):
        result["analog"] = measure.read_wrdata(Path(folder) / "analog.txt", ["ref", "fb", "vctrl"])
    return result


# Cold start

def cold_start(setup, params, folder, divide):
    """Reset release to the rising edge of lock at one ratio, with the band and trim chosen."""
    if divide not in RATIOS:
        raise ModelError(f"divide ratio {divide} is not one of {RATIOS}")
    result = run(params, setup, folder, stop_s=COLD_STOP_S, divide=divide)
    events = result["events"]
    released = edges(events, "rst_n_d")
    if released.size != 1:
        raise ModelError(f"N = {divide}: reset released {released.size} times")
    locks = edges(events, "lock_d")
    locks = locks[locks > released[0]]
    if locks.size == 0:
        raise ModelError(f"N = {divide}: no lock within {COLD_STOP_S * 1e6:.1f} us of reset "
                         f"(run ended at {result['end_s'] * 1e6:.2f} us)")
    moment = locks[0]
    divider = code_at(events, "div", 2, moment) + 5
    if divider != divide:
        raise ModelError(f"N = {divide}: the logic locked with div set for N = {divider}")
    return {
        "lock_us": (moment - released[0]) * 1e6,
        "band": code_at(events, "band", 3, moment),
        "trim": code_at(events, "trim", 6, moment),
        "cal_fail": code_at(events, "cal_fail", 4, moment),
        "cpu_s": result["cpu_s"],
    }


# Relock chain

def relock_times(events, lock_fall_s=LOCK_FALL_S):
    """Each write's ratios and time to the next rising edge of lock, in us."""
    writes = edges(events, "strobe_d")
    rises = edges(events, "lock_d")
    falls = edges(events, "lock_d", "fall")
    if writes.size == 0:
        raise ModelError("the relock run made no write")
    changes = []
    for index, moment in enumerate(writes):
        before = rises[rises < moment]
        if before.size == 0:
            raise ModelError(f"write {index + 1} came before the first lock")
        fall = falls[falls > moment]
        if fall.size == 0 or fall[0] - moment > lock_fall_s:
            raise ModelError(f"lock did not fall within {lock_fall_s * 1e9:.0f} ns of write {index + 1}")
        rise = rises[rises > moment]
        if rise.size == 0:
            raise ModelError(f"no lock after write {index + 1}")
        following = writes[index + 1] if index + 1 < writes.size else np.inf
        if rise[0] > following:
            raise ModelError(f"write {index + 2} came before lock after write {index + 1}")
        ratio = code_at(events, "ratio", 2, moment) + 5
        changes.append({"ratio": ratio, "relock_us": (rise[0] - moment) * 1e6, "write_us": moment * 1e6})
    return changes


def relock(setup, params, folder):
    """Worst relock over the twelve ratio changes of one chained run."""
    stop = COLD_STOP_S + len(RELOCK_SEQUENCE) * RELOCK_WAIT_S
    result = run(params, setup, folder, stop_s=stop, divide=8, chain=True)
    changes = relock_times(result["events"])
    if len(changes) != len(RELOCK_SEQUENCE):
        raise ModelError(f"the relock run made {len(changes)} of {len(RELOCK_SEQUENCE)} writes "
                         f"before it ended at {result['end_s'] * 1e6:.2f} us")
    previous = 8
    for change, expected in zip(changes, RELOCK_SEQUENCE):
        if change["ratio"] != expected:
            raise ModelError(f"write to N = {change['ratio']} where N = {expected} was due")
        change["from"] = previous
        previous = change["ratio"]
        moment = (change["write_us"] + change["relock_us"]) * 1e-6
        change["band"] = code_at(result["events"], "band", 3, moment)
        change["trim"] = code_at(result["events"], "trim", 6, moment)
    worst = max(changes, key=lambda change: change["relock_us"])
    return {"relock_us": worst["relock_us"], "changes": changes, "cpu_s": result["cpu_s"]}


# Phase step

def phase_step(setup, params, folder, band, trim, vc1, vc2, phase_error_s, stop_s, divide=8,
               release_s=RELEASE_S):
    """fb minus ref per reference cycle, after a start like the transistor loop bench's.

    The divider starts at RELEASE_S and the PFD at release_s, where the first reference edge after it
    leads the next fb edge by phase_error_s.
    """
    folder = Path(folder)
    period = 1 / REF_HZ

    # Find the first fb edge with the PFD held in reset
    probe = run(params, setup, folder / "probe", stop_s=release_s + 4e-9, divide=divide,
                static=(band, trim), start=(vc1, vc2), ref_delay_s=1.0, max_step=PHASE_STEP_MAX_STEP,
                record=True, release_s=release_s)
    data = probe["analog"]
    first = measure.crossings(data["time"], data["fb"], setup.vdd / 2, "rise")
    first = first[first > release_s + phase_error_s + REF_EDGE]
    if first.size == 0:
        raise ModelError(f"no fb edge after {release_s * 1e9:.1f} ns")

    # Place a reference edge ahead of it and close the loop
    ref_delay = first[0] - phase_error_s - REF_EDGE / 2
    if ref_delay <= release_s:
        raise ModelError(f"first fb edge at {first[0] * 1e9:.3f} ns leaves no room for the reference")
    ref_delay -= np.floor((ref_delay - REF_START_S) / period) * period
    result = run(params, setup, folder / "loop", stop_s=stop_s, divide=divide, static=(band, trim),
                 start=(vc1, vc2), ref_delay_s=ref_delay, max_step=PHASE_STEP_MAX_STEP, record=True,
                 release_s=release_s)
    data = result["analog"]
    level = setup.vdd / 2
    ref_edges = measure.crossings(data["time"], data["ref"], level, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], level, "rise")
    ref_edges = ref_edges[ref_edges > release_s]
    if ref_edges.size == 0:
        raise ModelError(f"no reference edge after {release_s * 1e9:.1f} ns")
    offsets, slips = measure.slip_offsets(ref_edges, fb_edges, (ref_edges[0], data["time"][-1] - period / 2))
    return {"offsets_s": offsets, "slips": slips, "cpu_s": probe["cpu_s"] + result["cpu_s"],
            "vctrl_end": float(data["vctrl"][-1])}


def model_error_pct(schematic_offsets, model_offsets, step_s=STEP_S, settled=SETTLED_CYCLES):
    """Largest difference of two phase-step responses after removing each run's settled offset, % of the step."""
    responses = []
    for label, offsets in (("schematic", schematic_offsets), ("model", model_offsets)):
        if offsets is None:
            raise measure.MeasureError(f"no {label} offsets")
        values = np.asarray(offsets, dtype=float)
        if values.ndim != 1 or values.size <= settled:
            raise measure.MeasureError(f"{label} offsets need more than {settled} cycles, got {values.size}")
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{label} offsets hold a value that is not finite")
        responses.append(values - np.mean(values[-settled:]))
    if responses[0].size != responses[1].size:
        raise measure.MeasureError(f"the runs have {responses[0].size} and {responses[1].size} cycles")
    if step_s <= 0:
        raise measure.MeasureError("the step must be positive")
    return float(np.max(np.abs(responses[0] - responses[1])) / step_s * 100)
