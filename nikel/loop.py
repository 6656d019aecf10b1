"""Closed-loop runs on transistors: ring search, preset, timed run."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

from nikel import measure, spice

ROOT = Path(__file__).resolve().parent.parent

REF_HZ = 400e6
TARGET_HZ = 3.2e9
DIVIDE = 8
TARGET_BANDWIDTH_HZ = 14.5e6
FILTER_OHMS = 6e3
PUMP_UNIT_A = 0.9e-6
VCTRL_PRESET = 0.35
VCTRL_RANGE = (0.15, 0.55)
RUN_NS = 390.0
STEP_PS = 5.0
TIMED_NS = 20.0
CPU_LIMIT_MIN = 30.0
# The projection counts the run's accepted time points, so that the machine's load cannot decide it. The
# typical loop run took 106025 points in 1334 s on the 8-core machine with up to six other runs beside it,
# 12.6 ms a point. It takes 11 to 13 % more points than its first 20 ns scaled to the whole run.
CPU_SECONDS_PER_POINT = 12.6e-3
PHASE_ERROR_PS = 100.0
C2_OFFSET_V = 0.020
DIV_RELEASE_NS = 2.0
# The PFD is released once the kicked ring has reached full swing and the divider has left its reset, as
# the model's is. The run starts from the operating point (start_lines), so the bias, the limiter's gate
# line and the regulator need no time to recover first. The loop runs 380 ns after the release.
PFD_RELEASE_NS = 10.0
# settle falls before the PFD's release
SETTLE_FALL_NS = 6.0
# Tuning sweeps drop settle and measure from the PFD's release as the loop bench does, so that their
# tuning point is the state the loop starts from
RING_START_NS = PFD_RELEASE_NS
LOCK_CYCLES = 20
TUNING_WINDOW_NS = 6.0
PARALLEL_RUNS = 2

# The OSDI devices add no gmin, so the divider's dynamic nodes leave the operating point singular.
# The operating point is therefore found with the divider cut out, vctrl held and 10 Gohm on every node,
# and the transient starts from it (start_lines).
OP_SHUNT = ".options rshunt=1e10"
OP_RETRY_SHUNT = ".options rshunt=1e9"

# Runs keep 1 Tohm on every node as the gmin that the OSDI devices leave out. Without it the fast corner's
# loop run stopped with timestep too small at a reference edge.
RUN_SHUNT = ".options method=trap rshunt=1e12"

# Loop runs let the truncation error of the PFD's and pump's femtofarad nodes set the step near each edge.
# Under the default charge tolerance of 10 fC their error never counted, every point was a maximum step,
# and at 5 ps the pump's charge per reference cycle followed where the edges fell on the time grid: at ff in
# band 6 the ref-to-fb offset alternated by 1.5 ps from cycle to cycle.
LOOP_OPTIONS = ".options chgtol=5e-17"
TOP = ROOT / "ip" / "nikel_ring.sp"
DIVIDER = ROOT / "ip" / "divider.sp"


def included_top(line):
    """The file of an include line that holds the top cell, or None.

    A run can include its own copy of the top (with a probe in it) in place of TOP.
    """
    words = line.split()
    if len(words) != 2 or words[0].lower() != ".include":
        return None
    path = Path(words[1])
    if path == TOP:
        return TOP
    if path.is_file() and re.search(r"^\.subckt\s+nikel_ring\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
        return path
    return None


def operating_copy(line, vctrl):
    """Lines that stand for one circuit line in the operating point.

    The divider becomes its load, and the loop filter's node is held at the start voltage, because it
    has no DC path of its own.
    """
    words = line.split()
    if words and words[0].lower().endswith("xdivider"):
        ground = words[-2]
        return [f"cdivider_stub clk_div {ground} 1f", f"rdivider_stub fb {ground} 1meg"]
    if words and words[0].lower().endswith("xfilter"):
        return [line, f"vhold_vctrl {words[1]} {words[-2]} {vctrl:.6f}"]
    top_file = included_top(line)
    if top_file is not None:
        top = []
        for inner in top_file.read_text().splitlines():
            top += operating_copy(inner, vctrl)
        return top
    return [line]


class Setup:
    """Where the header, the netlist and the run folder come from."""

    def __init__(self, corner):
        if corner is None:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "signoff")
        else:
            spec = spice.corner(corner)
            self.folder = ROOT / "build" / "loop" / spec["name"]
            self.header = spice.header(corner)
            self.cells = "".join(
                (ROOT / "ip" / f"{block}.sp").read_text() + "\n" for block in spice.BLOCKS)
            self.vdd = spec["vdd"]
            self.name = spec["name"]
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body):
        return f"{title}\n{self.header}\n{self.cells}\n{body}\n.end\n"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def trim_code(gain):
    """Trim entry for a band of this gain: Icp = (16 + code) x 0.9 uA sets the crossing near 14.5 MHz."""
    current = 2 * math.pi * DIVIDE * TARGET_BANDWIDTH_HZ / (FILTER_OHMS * gain)
    return min(63, max(0, round(current / PUMP_UNIT_A - 16)))


def settle_source(vdd, fall_ns=math.inf):
    """settle high from the start and falling at fall_ns with a 20 ps edge; held high by default."""
    if math.isinf(fall_ns):
        return f"vsettle settle 0 {vdd}"
    if fall_ns <= 0:
        return "vsettle settle 0 0"
    return f"vsettle settle 0 pwl(0 {vdd} {fall_ns}n {vdd} {fall_ns + 0.02}n 0)"


def control_sources(vdd, band, trim=0, preset=0, settle_fall_ns=math.inf):
    """Levels that the control logic holds during a run."""
    lines = [f"vbias_en bias_en 0 {vdd}", settle_source(vdd, settle_fall_ns), f"vreg_en reg_en 0 {vdd}",
             f"vpreset preset 0 {preset * vdd}"]
    for index, level in zip((2, 1, 0), bits(band, 3)):
        lines.append(f"vband{index} band{index} 0 {level * vdd}")
    for index, level in zip(range(5, -1, -1), bits(trim, 6)):
        lines.append(f"vtrim{index} trim{index} 0 {level * vdd}")
    for index, level in zip((1, 0), bits(DIVIDE - 5, 2)):
        lines.append(f"vdiv{index} div{index} 0 {level * vdd}")
    return lines


# Ring runs

def ring_circuit(vdd, band, vctrl, settle_fall_ns=math.inf):
    """Bias, limiter, regulator, ring, buffer and divider with vctrl held by the bench."""
    return [
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        *control_sources(vdd, band, settle_fall_ns=settle_fall_ns),
        f"vdiv_reset div_reset 0 {vdd}",
        "xbias bias_en ibias_amp ibias_pump vmid vpump vdd 0 bias",
        "xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter",
        "xregulator vref reg_en ibias_amp vreg vdd 0 regulator",
        "xring vreg band2 band1 band0 ring vdd 0 ring",
        "xbuffer ring vreg clk_out clk_div clk_dll vdd 0 output_buffer",
        "xdivider clk_div div1 div0 div_reset fb vdd 0 divider",
        "cload clk_out 0 50f",
        # The strobe DLL's replica cell at its clock input
        "cdll_input clk_dll 0 7f",
    ]


def initial_state(setup, circuit, vctrl, folder, init=None, shunts=(OP_SHUNT, OP_RETRY_SHUNT)):
    """Node voltages of the operating point, found with the divider replaced by its load.

    Each shunt option of shunts is tried in turn until one solves.
    """
    lines = []
    for line in circuit:
        lines += operating_copy(line, vctrl)
    control = [".control", "op", "print all", "quit", ".endc"]

    # Solve under each shunt in turn, by default 10 Gohm and then ten times the conductance
    # Newton can fail to find the point under one shunt and find it under the other; the transient that
    # starts from it runs with its own shunt either way.
    if not shunts:
        raise ValueError("no shunt to solve the operating point under")
    where = Path(folder)
    for index, shunt in enumerate(shunts):
        try:
            log = spice.run(setup.deck("operating point", "\n".join([*lines, shunt, *control])), where,
                            timeout=600, init=init)
            break
        except RuntimeError:
            if index == len(shunts) - 1:
                raise
            following = shunts[index + 1]
            print(f"no operating point under {shunt.split()[-1]}; solving again under {following.split()[-1]}",
                  flush=True)
            where = Path(folder) / "retry"
    voltages = {node: value for node, value in spice.measures(log).items() if not node.endswith("branch")}
    if not voltages or any(math.isnan(value) for value in voltages.values()):
        raise RuntimeError(f"no operating point; see {folder / 'deck.log'}")
    return voltages


def ic_lines(voltages, overrides):
    values = {**voltages, **overrides}
    return [".ic"] + [f"+ v({node})={value:.6g}" for node, value in values.items()]


# Start of a transient
# A run with uic started every OSDI device's internal drain, source and thermal nodes at 0 V, because the
# operating point's printout names them with '#' and .ic cannot. The kick disturbed the bias, and the
# limiter's bypassed gate line and vref crept back over about 30 ns (14 mV on vref at ss). A run without
# uic solves its first point with every node of the .ic held at its value, so those internal nodes start
# where the held nodes put them: vref and the gate line stay within 0.1 mV of their settled levels from
# 0.5 ns, and the divider's dynamic nodes need a value each for that first point to be solvable.

DEVICE_TERMINALS = {"n": 4, "m": 4, "c": 2, "r": 2}


def subcircuit_nodes(path, name):
    """Nodes inside subcircuit name of a cell file, its ports and supplies left out."""
    ports, nodes, inside = None, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = set(words[2:]), True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if words[0].startswith("+"):
                raise RuntimeError(f"{path}: a continued device line, which subcircuit_nodes does not read")
            kind = words[0][0].lower()
            if kind not in DEVICE_TERMINALS:
                raise RuntimeError(f"{path}: device {words[0]} is of a kind that subcircuit_nodes does not read")
            for node in words[1:1 + DEVICE_TERMINALS[kind]]:
                if node not in ports and node not in nodes:
                    nodes.append(node)
    if ports is None:
        raise RuntimeError(f"{path} has no subcircuit {name}")
    return nodes


def divider_paths(circuit):
    """Hierarchical prefix of every divider in the circuit, inside the top cell too."""
    top_file = next((found for found in map(included_top, circuit) if found is not None), TOP)
    top_divider = [words[0] for words in (line.split() for line in top_file.read_text().splitlines())
                   if words and words[0].lower().startswith("x") and words[-1] == "divider"]
    joined = []
    for line in circuit:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    paths = []
    for line in joined:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1] == "divider":
            paths.append(f"{words[0]}.")
        elif words[-1] == "nikel_ring":
            paths += [f"{words[0]}.{name}." for name in top_divider]
    return paths


def start_lines(circuit, voltages, overrides):
    """.ic lines for a run without uic that starts from the operating point of initial_state.

    The divider was cut out of that point. Its own nodes are held at 0 V for the first point, and take
    their levels within a few ps, while reset holds the divider (its output is then low).
    """
    divider = {f"{path}{node}": 0.0 for path in divider_paths(circuit)
               for node in subcircuit_nodes(DIVIDER, "divider")}
    return ic_lines({**divider, **voltages}, overrides)


def locate_target(setup):
    """Band that the logic's search picks at vmid, then the control voltage for the target and the gain there.

    The tuning sweeps in the picked band run at the loop run's step and drop settle as the loop run
    does, and their first window opens at the PFD's release, so that the control voltage is the one
    that the loop starts from.
    """
    from nikel import ringsweep, tuning

    band, vctrl, gain = tuning.locate_target(
        setup, DIVIDE, setup.folder, step_ps=STEP_PS, settle_fall_ns=SETTLE_FALL_NS,
        start_ns=RING_START_NS - ringsweep.SETTLE_NS, window_ns=TUNING_WINDOW_NS)
    return band, vctrl, gain


# Loop runs

def loop_circuit(vdd, band, trim, ref_delay_ns, pfd_release_ns, top=TOP):
    period_ns = 1e9 / REF_HZ
    return [
        f".include {top}",
        f"vdd vdd 0 {vdd}",
        *control_sources(vdd, band, trim, settle_fall_ns=min(SETTLE_FALL_NS, pfd_release_ns - 4)),
        f"vdiv_reset div_reset 0 pwl(0 {vdd} {DIV_RELEASE_NS}n {vdd} {DIV_RELEASE_NS + 0.02}n 0)",
        f"vpfd_reset pfd_reset 0 pwl(0 {vdd} {pfd_release_ns}n {vdd} {pfd_release_ns + 0.02}n 0)",
        # reference with 25 ps edges through 200 ohm
        f"vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns}n 25p 25p {period_ns / 2 - 0.025}n {period_ns}n)",
        "rref_source ref_source ref 200",
        # The reference's wire into the PFD. Without it the fast corner's loop run stopped with a time step
        # too small at a reference edge.
        "cref_wire ref 0 5f",
        "xdut ref bias_en settle reg_en preset pfd_reset div_reset band2 band1 band0",
        "+ trim5 trim4 trim3 trim2 trim1 trim0 div1 div0 clk_out clk_dll vref ibias_amp fb vdd 0 nikel_ring",
        "cload clk_out 0 50f",
        # The strobe DLL's replica cell at its clock input
        "cdll_input clk_dll 0 7f",
        # nikel_ctrl's fb input, a clock buffer of the synthesised logic
        "cfb_logic fb 0 1f",
    ]


def start_state(vctrl, prefix="xdut.", ring=True):
    """C1 at the locked voltage, C2 off it, and the ring kicked."""
    start = {f"{prefix}xfilter.nzero": vctrl, f"{prefix}vctrl": vctrl + C2_OFFSET_V}
    if ring:
        start[f"{prefix}ring"] = 0
    return start


TIMED_ECHO = 'echo "timed_points = $&timed_points"'


def timed_lines(command):
    """The transient command with a pause after TIMED_NS that prints how many points it took."""
    return [f"stop when time > {TIMED_NS}n", command, "let timed_points = length(time)", TIMED_ECHO,
            "delete all", "resume"]


def loop_deck(setup, circuit, voltages, start, stop_ns, record, prefix="xdut.", output="clk_out",
              first_after_ns=DIV_RELEASE_NS, timed=False, probes=()):
    """The loop run's deck; probes are further vectors for its record, after those of RECORD_NAMES."""
    vdd = setup.vdd
    command = f"tran 1p {stop_ns}n 0 {STEP_PS}p"
    lines = [
        *circuit,
        *start_lines(circuit, voltages, start),
        RUN_SHUNT,
        LOOP_OPTIONS,
        ".control",
        *(timed_lines(command) if timed else [command]),
        f"meas tran first_fb when v(fb)={vdd / 2} rise=1 td={first_after_ns}n",
    ]
    if record:
        vectors = " ".join([f"v(ref) v(fb) v({output}) v({prefix}vctrl) i(vdd)", *probes])
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata loop.txt {vectors}"]
    lines += ["quit", ".endc"]
    return setup.deck("loop run", "\n".join(lines))


def reference_start(setup, circuit, voltages, start, folder):
    """Time in s of the first fb edge after the PFD's release, and the reference's start in ns.

    The short run holds the PFD in reset throughout. The reference then starts so that its first edge
    leads that fb edge by PHASE_ERROR_PS.
    """
    prerun = spice.run(loop_deck(setup, circuit, voltages, start, PFD_RELEASE_NS + 4.0, False,
                                 first_after_ns=PFD_RELEASE_NS + 0.2), folder, timeout=1800)
    first_fb = spice.measures(prerun).get("first_fb")
    if first_fb is None:
        raise RuntimeError(f"no fb edge after the PFD's release time; see {Path(folder) / 'deck.log'}")
    return first_fb, first_fb * 1e9 - PHASE_ERROR_PS / 1e3 - 0.0125


# Loop records

RECORD_NAMES = ("ref", "fb", "clk_out", "vctrl", "ivdd")


def read_record(path, probes=()):
    """Columns of a loop run's record, the probes' names after RECORD_NAMES."""
    return measure.read_wrdata(path, [*RECORD_NAMES, *probes])


def record_edges(data, vdd):
    """Rising edges of ref, fb and clk_out at half the supply."""
    level = vdd / 2
    return tuple(measure.crossings(data["time"], data[name], level, "rise") for name in ("ref", "fb", "clk_out"))


def lock_state(data, vdd):
    """The loop bench's lock figures over the record's last LOCK_CYCLES reference cycles."""
    ref_edges, fb_edges, out_edges = record_edges(data, vdd)
    return measure.lock_figures(ref_edges, fb_edges, out_edges, data["time"][-1], 1 / REF_HZ, 1 / TARGET_HZ,
                                LOCK_CYCLES)


def lock_power(data, vdd):
    """Mean supply power in W over the record's last LOCK_CYCLES reference cycles."""
    t_end = data["time"][-1]
    return measure.average_power(data["time"], data["ivdd"], vdd, t_end - LOCK_CYCLES / REF_HZ, t_end)


TIMED_POINTS = re.compile(r"^timed_points = (\d+)[ \t]*\r?\n", re.MULTILINE)


def timed_points(text):
    """Accepted time points of the run's first TIMED_NS as the deck printed them, or None."""
    found = TIMED_POINTS.findall(text)
    return int(found[-1]) if found else None


def projected_minutes(points):
    return points * RUN_NS / TIMED_NS * CPU_SECONDS_PER_POINT / 60


def cpu_seconds(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_timed(folder, deck, init=None, on_projected=None, limit_min=CPU_LIMIT_MIN):
    """Run the long deck, projecting its CPU time from the points of its first TIMED_NS.

    on_projected, when given, is called once the projection is within limit_min, so that a caller can
    hold its other runs until the loop run has passed its first TIMED_NS.
    """
    if TIMED_ECHO not in deck:
        raise RuntimeError("the loop deck prints no timed_points; build it with timed=True")
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, init)
    (folder / "deck.sp").write_text(deck)
    log_path = folder / "deck.log"
    start = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        projected = None
        buffer = ""
        while True:
            chunk = process.stdout.read(256)
            if not chunk:
                break
            log.write(chunk)
            buffer = (buffer + chunk)[-512:]
            if projected is None:
                points = timed_points(buffer)
                if points is not None:
                    projected = projected_minutes(points)
                    print(f"first {TIMED_NS:.0f} ns took {points} points ({cpu_seconds(process.pid):.1f} s "
                          f"of CPU on this machine now); projected run {projected:.1f} CPU minutes", flush=True)
                    if projected > limit_min:
                        process.kill()
                        process.wait()
                        raise RuntimeError(
                            f"projected run of {projected:.1f} CPU minutes passes the {limit_min:.0f} "
                            "minute limit; the settling run must move to the model")
                    if on_projected is not None:
                        on_projected()
        code = process.wait()
    text = log_path.read_text()
    if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise RuntimeError(f"loop run failed; see {log_path}")
    if projected is None:
        raise RuntimeError(f"loop run printed no timed_points after {TIMED_NS} ns; see {log_path}")
    print(f"loop run took {time.time() - start:.0f} s", flush=True)
    return text, projected
