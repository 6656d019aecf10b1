"""Device tables from the kit's models"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nikel import spice  # noqa: E402
from nikel.measure import MeasureError, read_wrdata  # noqa: E402

RUNS = ROOT / "build" / "sizing"
FLAVOURS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
LENGTHS = [20, 40]
GATE_STEP = 0.005
DRAIN_STEP = 0.010
SWITCHES = [("pmos_slvt", 20), ("nmos_slvt", 20), ("nmos_lvt", 20)]
SWITCH_GATES = np.round(np.arange(0.300, 0.7351, 0.025), 3)
SWITCH_DRAIN_STOP = 0.250
SWITCH_DRAIN_STEP = 0.002
INVERTER_FINS = [1, 4, 16, 64]
INVERTER_LOADS_FF = [2, 8, 32]
RING_FINS = [120, 180, 240, 360]
SOURCE_OHMS = 200
EDGE_PS = 25
WORKERS = 2


class SweepError(MeasureError):
    pass


class NetlistError(ValueError):
    pass


DEVICE_LINE = re.compile(r"^(N\w+)\s+(?:\S+\s+){4}(\w+)\s+l=([\d.]+)n\s+nfin=(\d+)\s*$")


def netlist_device(block, name):
    """Model, length in nm and fins of one device line of ip/BLOCK.sp."""
    path = ROOT / "ip" / f"{block}.sp"
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match and match.group(1) == name:
            return match.group(2), float(match.group(3)), int(match.group(4))
    raise NetlistError(f"{path}: no device {name}")


def device_name(flavour, length):
    return f"{flavour}_l{length}"


def is_pmos(flavour):
    return flavour.startswith("pmos")


# Table arithmetic

def _check_curve(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 5:
        raise SweepError(f"sweep needs matching 1-D arrays of at least 5 points, got {vgs.shape} "
                         f"and {current.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise SweepError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("gate voltage must rise along the sweep")
    if np.any(current <= 0):
        raise SweepError("drain current must be positive along the sweep")
    return vgs, current


def transconductance(vgs, current):
    vgs, current = _check_curve(vgs, current)
    return np.gradient(current, vgs)


def gm_over_id(vgs, current):
    vgs, current = _check_curve(vgs, current)
    return transconductance(vgs, current) / current


def intrinsic_gain(vgs, current, current_high_drain, drain_step):
    """gm/gds, with gds from a second sweep drain_step higher; NaN below a thousandth of the top current."""
    gm = transconductance(vgs, current)
    current_high_drain = np.asarray(current_high_drain, dtype=float)
    if current_high_drain.shape != gm.shape:
        raise SweepError("the two drain sweeps differ in length")
    gds = (current_high_drain - current) / drain_step

    # Leave out the leakage floor, where the two drain sweeps differ by solver noise
    conducting = current > 1e-3 * current.max()
    if np.any(gds[conducting] <= 0):
        raise SweepError("output conductance is not positive along the sweep")
    gain = np.full_like(gm, np.nan)
    gain[conducting] = gm[conducting] / gds[conducting]
    return gain


def threshold(vgs, current):
    """Threshold by the maximum-gm method: extrapolate the current linearly from the gm peak to zero."""
    vgs, current = _check_curve(vgs, current)
    gm = transconductance(vgs, current)
    peak = int(np.argmax(gm))
    if peak in (0, vgs.size - 1):
        raise SweepError("gm peaks at the end of the sweep, so the threshold is not found")
    return vgs[peak] - current[peak] / gm[peak]


def at(x, y, point):
    """Linear interpolation on a rising x, which must cover the point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise SweepError("interpolation needs a rising abscissa")
    if not x[0] <= point <= x[-1]:
        raise SweepError(f"{point:.4g} lies outside the table ({x[0]:.4g} to {x[-1]:.4g})")
    return float(np.interp(point, x, y))


# Decks

def _deck(title, corner, body, control):
    return "\n".join([title, spice.header(corner).rstrip(), *body, ".control", *control, ".endc", ".end", ""])


def transfer_deck(corner):
    """Every flavour and length at VDS = vdd/2 and vdd/2 + DRAIN_STEP, gate swept from 0 to vdd."""
    vdd = spice.corner(corner)["vdd"]
    body = ["vsupply vdd 0 {vdd}", "vgs g 0 0", "* pmos gate at vdd - vgs", "egate gp vdd g 0 -1"]
    names = []
    for flavour in FLAVOURS:
        for length in LENGTHS:
            name = device_name(flavour, length)
            for suffix, offset in (("", 0.0), ("_hi", DRAIN_STEP)):
                if is_pmos(flavour):
                    body += [f"vd_{name}{suffix} d_{name}{suffix} 0 {vdd / 2 - offset:.6g}",
                             f"N_{name}{suffix} d_{name}{suffix} gp vdd vdd {flavour} l={length}n nfin=1"]
                else:
                    body += [f"vd_{name}{suffix} d_{name}{suffix} 0 {vdd / 2 + offset:.6g}",
                             f"N_{name}{suffix} d_{name}{suffix} g 0 0 {flavour} l={length}n nfin=1"]
                names.append(f"i(vd_{name}{suffix})")
    control = [f"dc vgs 0 {vdd:.6g} {GATE_STEP}", "set wr_singlescale", "set wr_vecnames",
               "wrdata transfer.txt " + " ".join(names)]
    return _deck("Device transfer sweep", corner, body, control), names


def switch_gates(vdd):
    return np.append(SWITCH_GATES[SWITCH_GATES < vdd - 1e-3], round(vdd, 3))


def switch_deck(corner):
    """Drain sweeps of the switch flavours at a grid of gate voltages."""
    vdd = spice.corner(corner)["vdd"]
    body = ["vsupply vdd 0 {vdd}", "vds d 0 0", "* pmos drain at vdd - vds", "edrain dp vdd d 0 -1"]
    names = []
    for flavour, length in SWITCHES:
        for gate in switch_gates(vdd):
            name = f"{device_name(flavour, length)}_g{round(gate * 1000)}"
            if is_pmos(flavour):
                body += [f"vg_{name} g_{name} 0 {vdd - gate:.6g}", f"vm_{name} dp m_{name} 0",
                         f"N_{name} m_{name} g_{name} vdd vdd {flavour} l={length}n nfin=1"]
            else:
                body += [f"vg_{name} g_{name} 0 {gate:.6g}", f"vm_{name} d m_{name} 0",
                         f"N_{name} m_{name} g_{name} 0 0 {flavour} l={length}n nfin=1"]
            names.append(f"i(vm_{name})")
    control = [f"dc vds 0 {SWITCH_DRAIN_STOP} {SWITCH_DRAIN_STEP}", "set wr_singlescale", "set wr_vecnames",
               "wrdata switch.txt " + " ".join(names)]
    return _deck("Switch drain sweep", corner, body, control), names


def _inverter(name, node_in, node_out, supply, flavour_n, flavour_p, length, fins):
    return [f"Nn_{name} {node_out} {node_in} 0 0 {flavour_n} l={length}n nfin={fins}",
            f"Np_{name} {node_out} {node_in} {supply} {supply} {flavour_p} l={length}n nfin={fins}"]


def ring_load(name, node):
    """The band-7 load of one ring stage as ip/ring.sp draws it, every segment switched out."""
    model, length, fins = netlist_device("ring", "Ncfix1")
    lines = [f"Ncfix_{name} {node} vdd {node} 0 {model} l={length:.0f}n nfin={fins}"]
    for segment in range(1, 8):
        cap_model, cap_length, cap_fins = netlist_device("ring", f"Ncap1_{segment}")
        switch_model, switch_length, switch_fins = netlist_device("ring", f"Nsw1_{segment}")
        plate = f"plate_{name}_{segment}"
        lines += [f"Ncap_{name}_{segment} {node} {plate} {node} 0 {cap_model} l={cap_length:.0f}n nfin={cap_fins}",
                  f"Nsw_{name}_{segment} {plate} vdd vdd vdd {switch_model} l={switch_length:.0f}n "
                  f"nfin={switch_fins}",
                  f"cw_{plate} {plate} 0 {{cwire}}"]
    return lines


def inverter_deck(corner, ring_supply):
    """Inverters fed from 200 ohm with 25 ps edges through a shaping inverter of their own size.

    In the ring rows the shaping inverter carries the band-7 load too, so the stage sees the ring's own edge.
    """
    vdd = spice.corner(corner)["vdd"]
    body = [".options method=trap", "vsupply vdd 0 {vdd}", f"vring_supply vring 0 {ring_supply:.6g}",
            f"vclock clock 0 pulse(0 {{vdd}} 100p {EDGE_PS}p {EDGE_PS}p 1975p 8n)",
            f"vclock_ring clock_ring 0 pulse(0 {ring_supply:.6g} 100p {EDGE_PS}p {EDGE_PS}p 1975p 8n)"]
    cases = []

    # Kit inverters against fins and load
    for length in LENGTHS:
        for fins in INVERTER_FINS:
            for load in INVERTER_LOADS_FF:
                name = f"rvt_l{length}_f{fins}_c{load}"
                body += [f"rs_{name} clock a_{name} {SOURCE_OHMS}",
                         *_inverter(f"{name}_shape", f"a_{name}", f"in_{name}", "vdd", "nmos_rvt", "pmos_rvt",
                                    length, fins),
                         *_inverter(name, f"in_{name}", f"out_{name}", "vdd", "nmos_rvt", "pmos_rvt",
                                    length, fins),
                         f"cl_{name} out_{name} 0 {{{load}f*cscale}}",
                         f"cw_{name} in_{name} 0 {{cwire}}"]
                cases.append({"name": name, "length": length, "fins": fins, "load_ff": load, "supply": vdd})

    # Ring stages at the regulated supply with the band-7 load and the next stage
    for fins in RING_FINS:
        name = f"ring_f{fins}"
        body += [f"rs_{name} clock_ring a_{name} {SOURCE_OHMS}",
                 *_inverter(f"{name}_shape", f"a_{name}", f"in_{name}", "vring", "nmos_slvt", "pmos_slvt", 40,
                            fins),
                 *ring_load(f"{name}_shape", f"in_{name}"),
                 *_inverter(name, f"in_{name}", f"out_{name}", "vring", "nmos_slvt", "pmos_slvt", 40, fins),
                 *ring_load(name, f"out_{name}"),
                 *_inverter(f"{name}_next", f"out_{name}", f"next_{name}", "vring", "nmos_slvt", "pmos_slvt",
                            40, fins),
                 f"cw_{name} out_{name} 0 {{cwire}}"]
        cases.append({"name": name, "length": 40, "fins": fins, "load_ff": None, "supply": ring_supply})

    # Measure the first rising and falling input edges
    control = ["tran 1p 4n 0 5p"]
    for case in cases:
        half = case["supply"] / 2
        name = case["name"]
        control += [f"meas tran fall_{name} trig v(in_{name}) val={half:.6g} rise=1 "
                    f"targ v(out_{name}) val={half:.6g} fall=1",
                    f"meas tran rise_{name} trig v(in_{name}) val={half:.6g} fall=1 "
                    f"targ v(out_{name}) val={half:.6g} rise=1"]
    return _deck("Inverter delay against fins and load", corner, body, control), cases


# Read back

def _key(vector):
    return vector[2:-1]


def read_transfer(path):
    """Rows by (flavour, length): vgs, id per fin, gm/id, gm/gds, vth and overdrive."""
    names = [f"vd_{device_name(flavour, length)}{suffix}"
             for flavour in FLAVOURS for length in LENGTHS for suffix in ("", "_hi")]
    data = read_wrdata(path, names)
    rows = {}
    for flavour in FLAVOURS:
        for length in LENGTHS:
            name = device_name(flavour, length)
            sign = 1.0 if is_pmos(flavour) else -1.0
            vgs = data["time"]
            current = sign * data[f"vd_{name}"]
            high = sign * data[f"vd_{name}_hi"]
            vth = threshold(vgs, current)
            rows[(flavour, length)] = {
                "vgs": vgs, "current": current, "gm_id": gm_over_id(vgs, current),
                "gain": intrinsic_gain(vgs, current, high, DRAIN_STEP), "vth": vth, "overdrive": vgs - vth}
    return rows


def read_switch(path, vdd):
    """Drain current per fin against drain voltage, by (flavour, length) and gate voltage."""
    gates = switch_gates(vdd)
    names = [f"vm_{device_name(flavour, length)}_g{round(gate * 1000)}"
             for flavour, length in SWITCHES for gate in gates]
    data = read_wrdata(path, names)
    rows = {}
    for flavour, length in SWITCHES:
        # The meter sits in the drain lead, so the nmos current enters it at its plus node
        sign = -1.0 if is_pmos(flavour) else 1.0
        curves = np.array([sign * data[f"vm_{device_name(flavour, length)}_g{round(gate * 1000)}"]
                           for gate in gates])
        if np.any(curves[:, 1:] <= 0):
            raise SweepError(f"{path}: {flavour} drain current is not positive")
        rows[(flavour, length)] = {"vds": data["time"], "vgs": gates, "current": curves}
    return rows


def read_delays(log, cases):
    """Propagation delay, the mean of the falling and rising output, for every inverter case."""
    values = spice.measures(log)
    table = []
    for case in cases:
        fall = values.get(f"fall_{case['name']}")
        rise = values.get(f"rise_{case['name']}")
        if fall is None or rise is None or fall <= 0 or rise <= 0:
            raise SweepError(f"inverter {case['name']}: delay not measured")
        table.append({**case, "fall_ps": fall * 1e12, "rise_ps": rise * 1e12, "tpd_ps": (fall + rise) / 2 * 1e12})
    return table


def ring_supply():
    """Middle regulated supply of the ring_tune block deck."""
    deck = ROOT / "benches" / "blocks" / "ring_tune.sp"
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["vregulated"] and len(fields) == 4:
            return float(fields[3])
    raise SweepError(f"{deck}: no vregulated source line")


# Runs

def _run(job):
    name, deck = job
    folder = RUNS / name
    log = spice.run(deck, folder, timeout=900)
    print(f"  ran {name}", flush=True)
    return log, folder


def build(corners=("tt", "ss")):
    """Run every sweep, at most WORKERS ngspice processes at once, and read the tables back."""
    jobs, cases = [], None
    for corner in corners:
        jobs.append((f"transfer_{corner}", transfer_deck(corner)[0]))
        jobs.append((f"switch_{corner}", switch_deck(corner)[0]))
    deck, cases = inverter_deck("tt", ring_supply())
    jobs.append(("inverter_tt", deck))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip([name for name, _ in jobs], pool.map(_run, jobs)))

    tables = {"ring_supply": ring_supply()}
    for corner in corners:
        vdd = spice.corner(corner)["vdd"]
        tables[corner] = {
            "vdd": vdd,
            "transfer": read_transfer(results[f"transfer_{corner}"][1] / "transfer.txt"),
            "switch": read_switch(results[f"switch_{corner}"][1] / "switch.txt", vdd)}
    tables["inverter"] = read_delays(results["inverter_tt"][0], cases)
    return tables


# Text tables

OVERDRIVES = [-0.05, 0.0, 0.05, 0.10, 0.15, 0.20, 0.30]


def transfer_text(rows, corner, vdd):
    lines = [f"# sizing/devices.py: one fin at VDS = vdd/2, {spice.SHORT_NAMES.get(corner, corner)}, vdd {vdd} V; "
             "vth by the maximum-gm method",
             f"# {'device':<14} {'vth_mV':>7} {'vov_mV':>7} {'id_uA':>9} {'gm_id':>7} {'gm_gds':>7}"]
    for (flavour, length), row in rows.items():
        for overdrive in OVERDRIVES:
            if not row["overdrive"][0] <= overdrive <= row["overdrive"][-1]:
                continue
            values = [at(row["overdrive"], row[key], overdrive) for key in ("current", "gm_id", "gain")]
            lines.append(f"{device_name(flavour, length):<16} {row['vth'] * 1e3:7.1f} {overdrive * 1e3:7.0f} "
                         f"{values[0] * 1e6:9.3f} {values[1]:7.2f} {values[2]:7.2f}")
    return "\n".join(lines) + "\n"


def inverter_text(table, supply):
    lines = [f"# sizing/devices.py: inverter delay at tt_0p70v_25c, 200 ohm source, {EDGE_PS} ps edges; "
             f"ring rows are slvt L = 40 nm at {supply} V with the band-7 load of ip/ring.sp and the next stage",
             f"# {'case':<20} {'fins':>5} {'load_fF':>8} {'fall_ps':>8} {'rise_ps':>8} {'tpd_ps':>8}"]
    for row in table:
        load = "ring" if row["load_ff"] is None else f"{row['load_ff']}"
        lines.append(f"{row['name']:<22} {row['fins']:5d} {load:>8} {row['fall_ps']:8.2f} {row['rise_ps']:8.2f} "
                     f"{row['tpd_ps']:8.2f}")
    return "\n".join(lines) + "\n"


def write_tables(tables):
    for corner in ("tt", "ss"):
        if corner in tables:
            path = RUNS / f"transfer_{corner}.table"
            path.write_text(transfer_text(tables[corner]["transfer"], corner, tables[corner]["vdd"]))
            print(f"  wrote {path.relative_to(ROOT)}")
    path = RUNS / "inverter_tt.table"
    path.write_text(inverter_text(tables["inverter"], tables["ring_supply"]))
    print(f"  wrote {path.relative_to(ROOT)}")


def main():
    print("device sweeps")
    tables = build()
    write_tables(tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
