"""Block sizes from the device tables"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nikel import spice  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402
from sizing import devices  # noqa: E402
from sizing.devices import NetlistError, SweepError, at, netlist_device  # noqa: E402

# Band plan at the preset, tt
BAND7_GHZ = 3.5
BAND0_GHZ = 1.8
BAND_STEP = 1.10
STAGES = 3

# Pump range, top trim current and drop budgets
VCTRL_MIN = 0.20
VCTRL_MAX = 0.50
PUMP_UNIT_AMPS = 0.9e-6
PUMP_TOP_AMPS = 71.1e-6
STEER_DROP = 0.025
SELECT_DROP = 0.040

# Regulator dropout at the low supply
PASS_AMPS = 3e-3
PASS_DROP = 0.065
PASS_SUPPLY = 0.665

TOLERANCE = 0.15


def netlist_fins(block, names):
    return sum(netlist_device(block, name)[2] for name in names)


def verdict(chosen, actual, minimum=False, otherwise=""):
    """'agrees' within TOLERANCE, or at or above a minimum, else the stated reason."""
    if minimum:
        if actual >= chosen:
            return f"agrees ({actual / chosen - 1:+.0%} over the minimum)"
    elif abs(actual / chosen - 1) <= TOLERANCE:
        return f"agrees ({actual / chosen - 1:+.0%})"
    return otherwise or f"does not agree ({actual / chosen - 1:+.0%})"


# Table look-ups

def density_at_gm_id(row, target):
    """Current per fin where gm/ID falls to target, on the strong side of the gm/ID peak."""
    top = int(np.nanargmax(row["gm_id"]))
    below = np.nonzero(row["gm_id"][top:] <= target)[0]
    if below.size == 0 or below[0] == 0:
        raise SweepError(f"gm/ID {target:.3g} lies outside the sweep")
    index = top + below[0]
    return at(row["gm_id"][index - 1:index + 1][::-1], row["current"][index - 1:index + 1][::-1], target)


def overdrive_at_density(row, density):
    return at(row["current"], row["overdrive"], density)


def switch_density(row, vgs, vds):
    """Current per fin at one gate and drain voltage, interpolated across the gate grid."""
    per_gate = np.array([at(row["vds"], curve, vds) for curve in row["current"]])
    return at(row["vgs"], per_gate, vgs)


# Ring

def ring_stage(tables):
    """f = 1 / (2 * 3 * tpd): the stage fins whose delay with the band-7 load gives band 7."""
    rows = [row for row in tables["inverter"] if row["name"].startswith("ring_")]
    fins = np.array([row["fins"] for row in rows], dtype=float)
    frequency = np.array([1 / (2 * STAGES * row["tpd_ps"] * 1e-12) for row in rows])
    target = BAND7_GHZ * 1e9
    chosen = math.exp(at(np.log(frequency), np.log(fins), math.log(target)))
    model, length, actual = netlist_device("ring", "Nn1")
    at_actual = float(np.exp(np.interp(math.log(actual), np.log(fins), np.log(frequency))))
    reason = (f"set by simulation (ring runs): the table row gives {at_actual / 1e9:.2f} GHz for {actual} fins with "
              f"the band-7 load and the next stage, at the ring_tune deck's {tables['ring_supply']} V")
    return [("ring", "Nn1..Np3 stage", f"{chosen:.0f}", f"{actual}", verdict(chosen, actual, otherwise=reason))]


def ring_segments():
    """C(j+1) = 1.1 C(j): equal 10 % steps, and 1.1^7 spans band 0 to band 7."""
    fins = [netlist_device("ring", f"Ncap1_{segment}")[2] for segment in range(1, 8)]
    switches = [netlist_device("ring", f"Nsw1_{segment}")[2] for segment in range(1, 8)]
    print(f"  band span 1.1^7 = {BAND_STEP ** 7:.2f} against {BAND7_GHZ / BAND0_GHZ:.2f} in the band plan")
    lines = []
    chosen = fins[0]
    for segment in range(2, 8):
        chosen = round(chosen * BAND_STEP)
        lines.append(("ring", f"Ncap1_{segment} fins", f"{chosen}", f"{fins[segment - 1]}",
                      verdict(chosen, fins[segment - 1])))
    lines.append(("ring", "Ncap1_1, Ncfix1, Nsw1_1..7", "", f"{fins[0]}, "
                  f"{netlist_device('ring', 'Ncfix1')[2]}, {switches[0]}..{switches[-1]}",
                  "set by simulation (ring runs at the preset), 0.8 switch fins a cap fin"))
    return lines


# Charge pump

def switch_drop(row, vgs, density):
    """Drain voltage at which one fin carries density at gate voltage vgs."""
    current = np.array([switch_density(row, vgs, vds) for vds in row["vds"][1:]])
    return at(current, row["vds"][1:], density)


def saturation_voltage(row, density):
    """2 / (gm/ID): the overdrive in strong inversion and about 2 n kT/q in weak inversion."""
    return 2 / at(row["current"], row["gm_id"], density)


def pump_path(tables, source, switch, switch_gate, room):
    """Saturation voltage of the netlist's source plus its switch drop at 71 uA, against room, at ss."""
    slow = tables["ss"]
    source_model, source_length, _ = netlist_device("charge_pump", source[0])
    source_fins = netlist_fins("charge_pump", source)
    switch_model, switch_length, switch_fins = netlist_device("charge_pump", switch)
    needed = (saturation_voltage(slow["transfer"][(source_model, int(source_length))], PUMP_TOP_AMPS / source_fins)
              + switch_drop(slow["switch"][(switch_model, int(switch_length))], switch_gate,
                            PUMP_TOP_AMPS / switch_fins))
    if needed <= room:
        return f"agrees, the path needs {needed * 1e3:.0f} of {room * 1e3:.0f} mV at ss"
    return (f"set by simulation (pump_match deck): the path needs {needed * 1e3:.0f} of {room * 1e3:.0f} mV "
            "at ss, so the table puts the source at the edge of saturation")


def up_path(tables):
    slow = tables["ss"]
    return pump_path(tables, ["Nsrc"] + [f"Nsrc{bit}" for bit in range(6)], "Nupon", VCTRL_MAX + STEER_DROP,
                     slow["vdd"] - VCTRL_MAX)


def down_path(tables):
    slow = tables["ss"]
    return pump_path(tables, ["Nsnk"] + [f"Nsnk{bit}" for bit in range(6)], "Ndnon",
                     slow["vdd"] - (VCTRL_MIN - STEER_DROP), VCTRL_MIN - SELECT_DROP)


def pump_sources(tables):
    """Source saturated at vctrl = 0.5 V: 2 / (gm/ID) <= vdd - vctrl - steering drop; fins = Icp / J."""
    slow = tables["ss"]
    model, length, _ = netlist_device("charge_pump", "Nsrc")
    row = slow["transfer"][(model, int(length))]
    headroom = slow["vdd"] - VCTRL_MAX - STEER_DROP
    density = density_at_gm_id(row, 2 / headroom)
    chosen = PUMP_TOP_AMPS / density
    actual = netlist_fins("charge_pump", ["Nsrc"] + [f"Nsrc{bit}" for bit in range(6)])
    typical = tables["tt"]["transfer"][(model, int(length))]
    short = tables["tt"]["transfer"][(model, 20)]
    print(f"  up source {model} L = {length:.0f} nm: {headroom * 1e3:.0f} mV headroom at ss, "
          f"{density * 1e6:.2f} uA a fin; at {PUMP_UNIT_AMPS * 1e6:.1f} uA a fin the overdrive is "
          f"{overdrive_at_density(typical, PUMP_UNIT_AMPS) * 1e3:.0f} mV (tt) and gm/gds is "
          f"{at(typical['current'], typical['gain'], PUMP_UNIT_AMPS):.0f} at 40 nm against "
          f"{at(short['current'], short['gain'], PUMP_UNIT_AMPS):.0f} at 20 nm")
    return [("charge_pump", f"up sources ({model})", f"{chosen:.0f}", f"{actual}",
             verdict(chosen, actual, minimum=True, otherwise=up_path(tables)))]


def pump_sinks(tables):
    """Sink saturated at vctrl = 0.2 V: 2 / (gm/ID) <= vctrl - steering drop - select drop."""
    slow = tables["ss"]
    model, length, _ = netlist_device("charge_pump", "Nsnk")
    row = slow["transfer"][(model, int(length))]
    headroom = VCTRL_MIN - STEER_DROP - SELECT_DROP
    density = density_at_gm_id(row, 2 / headroom)
    chosen = PUMP_TOP_AMPS / density
    actual = netlist_fins("charge_pump", ["Nsnk"] + [f"Nsnk{bit}" for bit in range(6)])
    typical = tables["tt"]["transfer"][(model, int(length))]
    print(f"  down sink {model} L = {length:.0f} nm: {headroom * 1e3:.0f} mV headroom at ss, at most "
          f"{density * 1e6:.2f} uA a fin; at {PUMP_UNIT_AMPS * 1e6:.1f} uA a fin the overdrive is "
          f"{overdrive_at_density(typical, PUMP_UNIT_AMPS) * 1e3:.0f} mV (tt)")
    text = verdict(chosen, actual, minimum=True, otherwise=down_path(tables))
    return [("charge_pump", f"down sinks ({model})", f"{chosen:.0f}", f"{actual}",
             f"{text}; equal to the up side so one code weights both")]


def pump_switches(tables):
    """Steering drop <= 25 mV at 71 uA: fins = Icp / J(VGS, 25 mV), gate drive at the tight end of vctrl."""
    slow = tables["ss"]
    lines = []
    cases = [("Nupon", VCTRL_MAX + STEER_DROP, "vctrl 0.5 V", up_path),
             ("Ndnon", slow["vdd"] - (VCTRL_MIN - STEER_DROP), "vctrl 0.2 V", down_path)]
    for name, gate, where, path in cases:
        model, length, actual = netlist_device("charge_pump", name)
        row = slow["switch"][(model, int(length))]
        density = switch_density(row, gate, STEER_DROP)
        chosen = math.ceil(PUMP_TOP_AMPS / density)
        print(f"  {name} {model}: {density * 1e6:.2f} uA a fin at {STEER_DROP * 1e3:.0f} mV, gate drive "
              f"{gate * 1e3:.0f} mV ({where}, ss); the netlist's {actual} fins drop "
              f"{switch_drop(row, gate, PUMP_TOP_AMPS / actual) * 1e3:.1f} mV")
        lines.append(("charge_pump", f"{name} ({model})", f"{chosen}", f"{actual}",
                      verdict(chosen, actual, minimum=True, otherwise=path(tables))))

    # Down trim selects, half the sink fins
    model, length, actual = netlist_device("charge_pump", "Nsel5")
    row = slow["switch"][(model, int(length))]
    gate = slow["vdd"] - (VCTRL_MIN - STEER_DROP - SELECT_DROP)
    density = switch_density(row, gate, SELECT_DROP)
    current = netlist_device("charge_pump", "Nsnk5")[2] * PUMP_UNIT_AMPS
    chosen = math.ceil(current / density)
    print(f"  Nsel5 {model}: {density * 1e6:.2f} uA a fin at {SELECT_DROP * 1e3:.0f} mV, gate drive "
          f"{gate * 1e3:.0f} mV (ss); the netlist's {actual} fins drop "
          f"{switch_drop(row, gate, current / actual) * 1e3:.1f} mV at {current * 1e6:.1f} uA")
    lines.append(("charge_pump", f"Nsel5 ({model})", f"{chosen}", f"{actual}",
                  verdict(chosen, actual, minimum=True,
                          otherwise=f"{actual / chosen - 1:+.0%} under the {SELECT_DROP * 1e3:.0f} mV minimum")))
    return lines


# Regulator

GATE_DECK = """Regulator pass gate at dropout
vsupply vdd 0 {vdd}
ibias vdd ibias_amp 10u
Nmbias ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=10
vref vref 0 {vdd}
iload vreg 0 3m
xregulator vref vdd ibias_amp vreg vdd 0 regulator
.control
op
let gate = v(xregulator.gate)
let drop = v(vdd) - v(vreg)
echo pass_gate = $&gate
echo pass_drop = $&drop
.endc
.end
"""


def pass_gate_low(corner):
    """Pass gate with the amplifier at its low rail: vref at the supply, 3 mA, 0.665 V."""
    deck = spice.compose(GATE_DECK, corner, overrides={"vdd": PASS_SUPPLY}, blocks=["regulator"])
    log = spice.run(deck, devices.RUNS / f"pass_gate_{corner}", timeout=300)
    values = spice.measures(log)
    if "pass_gate" not in values or "pass_drop" not in values:
        raise SweepError(f"pass gate operating point at {corner} not found in the log")
    return values["pass_gate"], values["pass_drop"]


def regulator_pass(tables):
    """fins = 3 mA / J(VSG = 0.665 V - gate low rail, VSD = 65 mV), ss table."""
    model, length, actual = netlist_device("regulator", "Nmpass")
    needed = {}
    for corner in ("ss", "tt"):
        gate, drop = pass_gate_low(corner)
        density = switch_density(tables[corner]["switch"][(model, int(length))], PASS_SUPPLY - gate, PASS_DROP)
        needed[corner] = (math.ceil(PASS_AMPS / density), drop)
        print(f"  Nmpass {model} at {corner}, {PASS_SUPPLY} V: gate low rail {gate * 1e3:.0f} mV, "
              f"{density * 1e6:.2f} uA a fin at {PASS_DROP * 1e3:.0f} mV, so {needed[corner][0]} fins; "
              f"the netlist's {actual} fins drop {drop * 1e3:.1f} mV at 3 mA")
    chosen, drop = needed["ss"]
    reason = (f"set by simulation (regulator_dc deck) at the typical process, where the table asks "
              f"{needed['tt'][0]} fins; at ss the {actual} fins drop {drop * 1e3:.0f} mV")
    return [("regulator", f"Nmpass ({model})", f"{chosen}", f"{actual}", verdict(chosen, actual, otherwise=reason))]


def main():
    try:
        print("device sweeps")
        tables = devices.build()
        devices.write_tables(tables)
        print("sizes")
        lines = [*ring_stage(tables), *ring_segments(), *pump_sources(tables), *pump_sinks(tables),
                 *pump_switches(tables), *regulator_pass(tables)]
    except (MeasureError, NetlistError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    # Print the sizes beside the netlist
    print(f"{'block':<12} {'device':<28} {'sized':>8} {'ip/':>18}  verdict")
    for block, device, chosen, actual, text in lines:
        print(f"{block:<12} {device:<28} {chosen:>8} {actual:>18}  {text}")
    print(f"cpu_min = {spice.child_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
