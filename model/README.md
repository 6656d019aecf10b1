# Behavioural loop

The behavioural loop is the nikel-ring PLL at N = 8 (3.2 GHz from 400 MHz) in ngspice. It contains only one real block, `ip/loop_filter.sp`, which is included unchanged. The rest is modelled as follows:

| Part | Model |
|---|---|
| Ring, limiter and divider | `vco.va`, compiled with OpenVAF. The phase (in cycles) is integrated with `idt` from f = f0 + kvco·(vctrl − v0), clamped between `fmin` and `fmax`. The ring-rate output `out` and the divided output `div` are tanh-shaped sines of that phase, so no event functions are needed. The phase is also available as the voltage on the `phase` terminal. |
| PFD | Two XSPICE `d_dff` flip-flops clocked by `ref` and `fb`, with a `d_and` reset of 30 ps. The inputs pass through an `adc_bridge` and the outputs through a `dac_bridge`. |
| Pump | Two B current sources into `vctrl`, each of `icp` scaled by the analog `up` or `dn` level. |
| Reference | A 400 MHz pulse with 25 ps edges through 200 Ω into the PFD input (1 fF). |

The deck is `pll_behavioural.sp`. It starts with C1 (`xlf.nzero`) 2 mV below the lock voltage, C2 (`vctrl`) 20 mV below it and the divided output lagging the reference by 100 ps, and runs 400 ns.

## Running it

From the repository root, you run every case with:

    python3 model/run_behavioural.py

The script compiles `vco.va` into `build/model/vco.osdi` when the source is newer, writes one run folder per case under `build/model/` (`deck.sp`, `.spiceinit`, `deck.log`, `behavioural.raw`), runs at most two ngspice processes at once and prints each figure as `case.figure = value`. It exits non-zero when ngspice fails, when the run stops short of `tstop` or when a figure is missing. A loop that does not lock has no settling time, so it also makes the script fail.

You can run a single case with `--case nominal` and override any `.param` of the deck in every case with `--set NAME=VALUE` (for example `--set icp_mismatch=0.1`).

| Case | Change from the deck |
|---|---|
| `nominal` | none (kvco 3.5 GHz/V, Icp 35 µA) |
| `kvco_2g` | kvco = 2e9 |
| `kvco_5g` | kvco = 5e9 |
| `icp_20u` | icp = 20u |
| `icp_60u` | icp = 60u |

## Parameters

Every parameter is a `.param` line at the top of the deck, so a script can rewrite it.

| Parameter | Default | Meaning |
|---|---|---|
| `f0` | 3.08e9 | Oscillator frequency at `v0` (band 5 at tt) |
| `v0` | 0.35 | Control voltage at the preset |
| `kvco` | 3.5e9 | Gain from `vctrl` in Hz/V |
| `fmin`, `fmax` | 2.6e9, 3.9e9 | Limiter floor and ceiling |
| `icp` | 35u | Pump current |
| `icp_mismatch` | 0 | Relative difference of the up and down currents |
| `gate_delay` | 1p | Every XSPICE gate, flip-flop and bridge delay |
| `reset_delay` | 30p | PFD reset delay |
| `phase_error` | 100p | Lag of the first divided edge behind the reference |
| `c1_error`, `c2_error` | −2m, −20m | Start voltages of C1 and C2 relative to the lock voltage |
| `tmax` | 0.5p | Maximum time step |

The lock voltage is derived as v0 + (N·fref − f0)/kvco, which gives 0.3843 V with the defaults.

## Figures

Edges are taken where `ref`, `fb` and `out` rise through vdd/2, and each reference edge is paired with the nearest divided edge. The offset is the divided edge time minus the reference edge time.

| Figure | Definition |
|---|---|
| `locked` | 1 when, over the last 20 reference cycles, every output period is within 0.1 % of 312.5 ps and the offset moves by less than 1 ps |
| `static_offset_ps` | Mean offset over those 20 cycles |
| `settling_ns` | Time of the first reference edge after which the offset stays within 1 ps of the static offset |
| `initial_offset_ps` | Offset at the first reference edge |
| `offset_drift_ps` | Peak-to-peak offset over the last 20 cycles |
| `period_error_pct` | Largest output period error over the last 20 cycles |
| `vctrl_final` | Mean `vctrl` over the last 20 cycles |
| `cpu_s` | CPU time of the ngspice run |

## Results

All cases come from `python3 model/run_behavioural.py` with the deck defaults.

| Case | locked | static offset (ps) | settling (ns) | initial offset (ps) | drift (ps) | period error (%) | vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| `nominal` | 1 | −0.006 | 122.7 | 98.2 | 0.10 | 0.009 | 0.3843 | 23 |
| `kvco_2g` | 1 | −0.42 | 182.7 | 98.9 | 0.06 | 0.004 | 0.4100 | 23 |
| `kvco_5g` | 1 | −0.015 | 172.7 | 97.6 | 0.14 | 0.012 | 0.3740 | 23 |
| `icp_20u` | 1 | −0.41 | 122.7 | 98.6 | 0.03 | 0.001 | 0.3843 | 25 |
| `icp_60u` | 1 | −0.03 | 120.2 | 97.7 | 0.17 | 0.015 | 0.3843 | 22 |

The nominal offset follows a continuous-time linear model of the same loop, started from the same state, within a few picoseconds (27 ps against 31 ps at 20 ns, 8.2 ps against 8.6 ps at 40 ns). The settling time is set by the closed-loop pole near 2.7 MHz, which the filter zero leaves behind, rather than by the 14.5 MHz bandwidth. With `icp_mismatch` = 0.1 the static offset moves to −3.2 ps, which is the mismatch times the 32 ps overlap of the up and down pulses.

## Caveats

The `adc_bridge` places each edge on the first time point past the threshold, so every PFD edge carries up to one time step of error. The static offset is therefore only meaningful to about ±0.5 ps at `tmax` = 0.5 ps. At `tmax` = 1 ps the nominal run takes 11 s of CPU and its static offset is 0.7 ps.

OpenVAF applies the initial condition of `idt` only at the operating point, so the oscillator adds `phase0` outside the integral. The first offset is about 98 ps rather than 100 ps because C2 relaxes towards C1 before the first reference edge, which the start phase does not include.
