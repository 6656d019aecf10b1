#!/usr/bin/env python3
"""Whole IP run plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nikel import ip_run, loop, measure, spice  # noqa: E402

ZOOM_CYCLES = 3
ENABLE_LEAD_NS = 5.0


def lock_steps(since_ns, stop_ns):
    """Times and levels of a flag that rises at since_ns and holds to the end."""
    if since_ns == ip_run.NEVER:
        return [0, stop_ns], [0, 0]
    return [0, since_ns, stop_ns], [0, 1, 1]


def last_quarter(time, clk_dq, dqs, level):
    """The last rising clk_dq edge with a rising dqs edge after it, and that dqs edge."""
    reference = measure.crossings(time, clk_dq, level, "rise")
    strobe = measure.crossings(time, dqs, level, "rise")
    for edge in reference[::-1]:
        later = strobe[strobe > edge]
        if later.size:
            return float(edge), float(later[0])
    raise measure.MeasureError("no rising dqs edge follows a rising clk_dq edge")


def main():
    parser = argparse.ArgumentParser(description="Plot the whole IP run: vctrl, vdll, lock and the strobe's edges.")
    parser.add_argument("data", help="loop.txt of the run, with the strobe's columns")
    parser.add_argument("record", help="record that the run wrote")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    print(f"reading {args.record} and {args.data}", flush=True)
    header, sections = ip_run.read_record(args.record)
    run, pll, strobe = sections["run"], sections["pll"], sections["dll"]
    vdd = float(spice.corner(header["corner"])["vdd"])
    data = loop.read_record(args.data, ip_run.dll_bench.RECORDED)
    waves = ip_run.strobe_waves(data)
    time_ns = data["time"] * 1e9
    stop_ns = float(time_ns[-1])
    enable_ns = run["dll_enable_ns"]
    settle_ns = enable_ns + strobe["lock_ns"]

    figure, ((vctrl_axis, vdll_axis), (lock_axis, edge_axis)) = plt.subplots(2, 2, figsize=(10, 6.2))

    # Plot the loop's control voltage
    vctrl_axis.plot(time_ns, data["vctrl"], linewidth=0.8)
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (ns)")

    # Plot the line's control voltage from just before dll_en
    shown = time_ns >= enable_ns - ENABLE_LEAD_NS
    vdll_axis.plot(time_ns[shown], waves["vdll"][shown], linewidth=0.8, label="vdll")
    vdll_axis.axvline(settle_ns, color="tab:red", linestyle="--", linewidth=0.8,
                      label=f"DLL settled, {strobe['lock_ns']:.1f} ns after dll_en")
    vdll_axis.set_ylabel("vdll (V)")
    vdll_axis.set_xlabel("time (ns)")
    vdll_axis.legend(loc="best", fontsize=8)

    # Draw lock as the loop bench's rule and the DLL's settling give it
    times, levels = lock_steps(pll["locked_since_ns"], stop_ns)
    lock_axis.step(times, levels, where="post", linewidth=1.0, label="PLL locked by the loop bench's rule")
    times, levels = lock_steps(settle_ns, stop_ns)
    lock_axis.step(times, np.array(levels) * 0.9, where="post", linewidth=1.0, color="tab:red",
                   label="DLL settled within 1 % of a period")
    lock_axis.set_yticks([0, 1])
    lock_axis.set_ylim(-0.1, 1.3)
    lock_axis.set_ylabel("lock")
    lock_axis.set_xlabel("time (ns)")
    lock_axis.legend(loc="upper left", fontsize=8)
    for axis in (vctrl_axis, vdll_axis, lock_axis):
        axis.axvline(enable_ns, color="black", linewidth=0.5, label="dll_en" if axis is vctrl_axis else None)
    if pll["locked_since_ns"] != ip_run.NEVER:
        for axis in (vctrl_axis, lock_axis):
            axis.axvline(pll["locked_since_ns"], color="tab:blue", linestyle="--", linewidth=0.8,
                         label=f"PLL locked at {pll['locked_since_ns']:.0f} ns" if axis is vctrl_axis else None)
    vctrl_axis.legend(loc="upper right", fontsize=8)

    # Zoom on the outputs' last cycles and mark the quarter
    period_ns = 1e9 / loop.TARGET_HZ
    zoom = time_ns >= stop_ns - ZOOM_CYCLES * period_ns
    edge_axis.plot(time_ns[zoom], waves["clk_dq"][zoom], linewidth=0.9, label="clk_dq")
    edge_axis.plot(time_ns[zoom], waves["dqs"][zoom], linewidth=0.9, label="dqs")
    edge, strobe_edge = last_quarter(data["time"][zoom], waves["clk_dq"][zoom], waves["dqs"][zoom], vdd / 2)
    edge_axis.axvline((edge * 1e9) + period_ns / 4, color="gray", linestyle=":", linewidth=0.8)
    edge_axis.annotate("", xy=(strobe_edge * 1e9, vdd / 2), xytext=(edge * 1e9, vdd / 2),
                       arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    edge_axis.text(0.02, 0.97,
                   f"lag {(strobe_edge - edge) * 1e12:.1f} ps, quarter {period_ns / 4 * 1e3:.1f} ps\n"
                   f"error over the last {run['dll_cycles']} cycles {strobe['quarter_error_pct']:+.2f} %",
                   fontsize=8, va="top", transform=edge_axis.transAxes)
    edge_axis.set_ylim(-0.05, vdd * 1.3)
    edge_axis.set_ylabel("output (V)")
    edge_axis.set_xlabel("time (ns)")
    edge_axis.legend(loc="lower right", fontsize=8)

    for axis in (vctrl_axis, vdll_axis, lock_axis, edge_axis):
        axis.grid(True, alpha=0.3)
    commit = header["commit"][:7] + (" with uncommitted changes" if " " in header["commit"] else "")
    title = (f"{header['command']} at {commit}, {header['corner']}: the whole IP on transistors, "
             f"N = 8, band {run['band']}, trim {run['trim']} (schematic)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
