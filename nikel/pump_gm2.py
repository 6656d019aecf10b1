"""Pump amplifier margins against second-stage gm"""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

from nikel import middlebrook, spice
from nikel.die_loop import git_commit
from nikel.loop import bits

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
# loop: input device and gate, second-stage device and the device that sets its current
LOOPS = {
    "up": ("Nuinb", "sx", "Nusecond", "Nusink"),
    "down": ("Ndinb", "sy", "Ndsecond", "Ndsource"),
}
TRIMS = (0, 63)
VCTRL = (0.20, 0.50)
# Threshold shifts of the second stage's current source; each run reads the gm that it gives
SHIFTS_V = (-0.06, -0.04, -0.025, 0.0, 0.025, 0.04, 0.06)
GM2_RANGE = (0.4, 2.5)
SWEEP = "dec 20 1k 100g"
PARALLEL_RUNS = 2
TIMEOUT_S = 600


class SweepError(RuntimeError):
    pass


def shifted(text, device, shift):
    """The subcircuit text with a threshold shift on one device line."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise SweepError(f"device {device} appears {len(found)} times, not once")
    lines[found[0]] = f"{lines[found[0]].rstrip()} delvtrand={shift:.4f}"
    return "\n".join(lines) + "\n"


def deck(corner, loop, trim, vctrl, shift):
    """Bias and a pump with one loop broken, its operating point and both injection runs."""
    device, gate, second, source = LOOPS[loop]
    cells = spice.netlist(["bias", "charge_pump"])
    product = (ROOT / "ip" / "charge_pump.sp").read_text()
    broken = shifted(middlebrook.broken_subcircuit(product, "charge_pump", device, gate, "pump_broken"), source,
                     shift)
    vdd = spice.corner(corner)["vdd"]
    switches = "vdd 0 0 vdd" if loop == "up" else "0 vdd vdd 0"
    trims = " ".join("vdd" if bit else "0" for bit in bits(trim, 6))
    voltage, current = middlebrook.injection_sources("xpump")
    probes = f"v(xpump.{gate}) v(xpump.{middlebrook.GATE_NODE}) i({voltage})"
    body = [
        f"vsupply vdd 0 {vdd}",
        "xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias",
        f"vctrl vctrl 0 {vctrl:.3f}",
        f"xpump {switches} {trims} 0 ibias_pump vmid vctrl vdd 0 pump_broken",
        ".nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35",
        ".options rshunt=1e10",
        ".control", "set filetype=ascii", "op", f"print @n.xpump.{second.lower()}[gm]",
        f"alter @{voltage}[acmag]=1", f"ac {SWEEP}", f"write voltage.raw {probes}",
        f"alter @{voltage}[acmag]=0", f"alter @{current}[acmag]=1", f"ac {SWEEP}",
        f"write current.raw {probes}", "quit", ".endc",
    ]
    text = f"pump loop against gm2\n{spice.header(corner)}{cells}{broken}" + "\n".join(body) + "\n.end\n"
    return text, probes.split()


GM_LINE = re.compile(r"^@n\.xpump\.\w+\[gm\]\s*=\s*(\S+)", re.MULTILINE)


def run(corner, loop, trim, vctrl, shift, folder):
    text, names = deck(corner, loop, trim, vctrl, shift)
    log = spice.run(text, folder, timeout=TIMEOUT_S)
    found = GM_LINE.findall(log)
    if len(found) != 1:
        raise SweepError(f"{folder}: the second stage's gm was printed {len(found)} times")
    gm2 = float(found[0])
    freq, voltage, current = middlebrook.read_runs(folder / "voltage.raw", folder / "current.raw", names)
    runs = [[voltage[name] for name in names], [current[name] for name in names]]
    result = middlebrook.margins(freq, middlebrook.loop_gain(*runs))
    return gm2, result["phase_margin_deg"], result["gain_margin_db"]


def least_within(points, low, high):
    """Least phase and gain margin over (ratio, phase, gain) points with low <= ratio <= high.

    The points must reach below low and above high, so that the range is covered.
    """
    ratios = [ratio for ratio, _, _ in points]
    if not ratios or min(ratios) > low or max(ratios) < high:
        raise SweepError(f"gm2 ratios {min(ratios, default=None)} to {max(ratios, default=None)} do not "
                         f"cover {low} to {high}")
    inside = [(phase, gain) for ratio, phase, gain in points if low <= ratio <= high]
    if not inside or any(phase is None for phase, _ in inside):
        raise SweepError("a point inside the range has no unity crossing")
    return min(phase for phase, _ in inside), min(gain for _, gain in inside)


def main():
    parser = argparse.ArgumentParser(description="Pump amplifier margins with the second stage's gm moved.")
    parser.add_argument("--out", default=str(ROOT / "build" / "pump_gm2"))
    args = parser.parse_args()
    out = Path(args.out)

    jobs = [(corner, loop, trim, vctrl, shift) for corner in CORNERS for loop in LOOPS for trim in TRIMS
            for vctrl in VCTRL for shift in SHIFTS_V]
    print(f"command = make pump-gm2\ncommit = {git_commit()}", flush=True)
    print(f"{len(jobs)} loop-gain runs, shifts {SHIFTS_V} V on the second stage's current source", flush=True)

    def one(job):
        corner, loop, trim, vctrl, shift = job
        folder = out / f"{corner}_{loop}_trim{trim}_vctrl{vctrl * 1e3:.0f}mv_shift{shift * 1e3:+.0f}mv"
        return job, run(*job, folder)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = dict(pool.map(one, jobs))

    # Margins against the gm ratio, one line a condition
    worst = []
    for corner in CORNERS:
        for loop in LOOPS:
            for trim in TRIMS:
                for vctrl in VCTRL:
                    nominal = results[(corner, loop, trim, vctrl, 0.0)][0]
                    points = [(results[(corner, loop, trim, vctrl, shift)][0] / nominal,
                               *results[(corner, loop, trim, vctrl, shift)][1:]) for shift in SHIFTS_V]
                    cells = " ".join(f"{ratio:.2f}x {phase:.0f} deg {gain:.1f} dB" for ratio, phase, gain in points)
                    print(f"{corner} {loop} trim {trim} vctrl {vctrl:.2f} V, gm2 {nominal * 1e6:.0f} uS: {cells}",
                          flush=True)
                    worst.append(least_within(points, *GM2_RANGE))
    print(f"least_phase_margin_deg = {min(phase for phase, _ in worst):.1f}")
    print(f"least_gain_margin_db = {min(gain for _, gain in worst):.1f}")
    print(f"over gm2 from {GM2_RANGE[0]} to {GM2_RANGE[1]} times nominal, every corner, trim and vctrl")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"pump gm2 sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
