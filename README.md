# nikel-ring

nikel-ring is the clock IP of an accelerator's DRAM interface. It is a supply-regulated three-stage ring PLL
on the ASAP7 predictive FinFET models that makes the interface's write clock at 2.0, 2.4, 2.8 or 3.2 GHz
from a 400 MHz reference (N = 5 to 8), at 0.7 V ±5 % and -40 to 125 °C. It is a pre-layout design.

Its technique is a frequency limiter between the charge pump and the regulator's reference, after
C.-C. Wang, Y.-T. Chien and Y.-P. Chen, "A Practical Load-optimized VCO Design for Low-jitter 5V 500 MHz
Digital Phase-locked Loop", Section 2.1. A resistor ratio on vdd sets the ceiling and a device width sets
the floor, so the ring can neither stall nor outrun the divider, and its gain stays bounded.

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), describes the IP for integration: pins, registers,
sequences, electrical characteristics at every corner and the open rows. The design notes,
[`doc/design.rst`](doc/design.rst), give the design and the runs behind its figures.

## Block diagram

```
 ref ──►┌─────┐ up,upb ┌───────────┐ vctrl ┌─────────┐ vref ┌───────────┐ vreg ┌───────────┐ ring ┌────────┐ clk_out
        │ PFD │───────►│ pump with │──┬───►│ limiter │─────►│ regulator │─────►│ ring      │─────►│ output │──► 50 fF
 fb ───►│     │ dn,dnb │ buffer    │  │    └─────────┘      └───────────┘      │ band[2:0] │      │ buffer │
  ▲     └─────┘        └───────────┘  ┴ R + C1 ∥ C2                           └───────────┘      └───┬────┘
  │                                  loop filter                                                    │ clk_div
  └───────────────────────── TSPC divider ÷(5 + div[1:0]) ◄─────────────────────────────────────────┘
 The bias block feeds the pump, limiter and regulator, and makes vmid.
```

```
 clk_dll ─►┌──────┐ t0 ┌──────┐ t1 ┌──────┐ t2 ┌──────┐ t3 ┌──────┐ t4 ┌───────┐
 (DLL tap) │cell 0│─┬─►│cell 1│─┬─►│cell 2│───►│cell 3│───►│cell 4│─┬─►│ dummy │
           └──────┘ │  └──────┘ │  └──────┘    └──────┘    └──────┘ │  └───────┘
                    │           └─► driver ─► dqs (50 fF)           │
                    ├─► driver ─► clk_dq (50 fF)                    │
                    └─► detector (t4 sampled on t0) ◄───────────────┘
                          │ early
                          ▼
                        pump ─► vdll ─► line supply (vdl = vref + trim) ─► every cell
 The strobe DLL (ip/nikel_strobe.sp): all cells on vdl, band[2:0] from the ring.
```

Every block is one hand-written ngspice subcircuit in `ip/`, and `ip/nikel_ring.sp` connects the PLL's.
The strobe DLL in `ip/nikel_strobe.sp` makes two matched outputs from the PLL's clock, `clk_dq` and `dqs`,
with `dqs` a quarter period later. A line of four delay cells, each a quarter-scale copy of the ring's
stage with its band load, is set to one period by a bang-bang loop that trims the line's supply around the
ring's own `vref`. `nikel_ctrl` enables it after the PLL locks and again after every relock, and flags its
lock (`dll_lock`). The design notes describe it under [Strobe DLL](doc/design.rst#strobe-dll). The
control logic `nikel_ctrl` (`rtl/`) sets the bias and regulator enables, the preset, the resets, the band,
the pump trim and the divide ratio. It searches the band of every ratio at start-up and takes the trim from
a table by ratio and band.

## Results

Every figure names the bench behind it and says whether it comes from the schematic (transistors) or from
the model. Rows that are not met or not built yet stand in `signoff/pending` with their reasons. The figures
come from the clean-clone `.ci/run` at commit 733bc0a (`signoff run signoff/nikel-ring.toml`, SIGNOFF OPEN
with four of the six `match` rows open). The clean-clone run at commit 74022ba printed the same figures, and
`doc/datasheet_table.rst` is generated from it. Each bench prints its own figures at each corner.

| Row | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Margin, worst corner | Bench, source |
|---|---|---|---|---|---|---|
| `range_low`: lowest frequency of continuous cover | 1.19 GHz | 1.47 GHz | 1.10 GHz | at most 2.0 GHz | +26.7 % (ss) | `ring`, schematic |
| `range_high`: highest frequency of continuous cover | 4.48 GHz | 4.29 GHz | 4.67 GHz | at least 3.2 GHz | +34.1 % (ss) | `ring`, schematic |
| `band_overlap`: least overlap of adjacent bands | 88.7 % | 81.8 % | 90.4 % | at least 10 % | +718 % (ss) | `ring`, schematic |
| `band_reach`: least reach from vmid to 0.20 or 0.50 V | 26.9 % | 19.2 % | 27.5 % | at least 11 % | +74.5 % (ss) | `ring`, schematic |
| `supply_pushing` (stretch, missed) | 0.89 %/% | 0.43 %/% | 1.09 %/% | at most 0.2 %/% | -444 % (ff) | `ring`, schematic |
| `search_margin`: least count margin at vmid, N = 5 to 8 | 1.51 | 1.59 | 1.71 | at least 1 | +51 % (tt) | `ring`, schematic |
| `band_drift`: least spare tuning, -40 °C pick at 125 °C and back | 11.1 % | 7.5 % | 14.4 % | at least 0 % | +7.5 % of target (ss), limit 0 | `ring`, schematic |
| `ceiling`: fastest band at the limiter's ceiling, least of 8 conditions | 4.59 GHz | 4.46 GHz | 4.52 GHz | at least 3.2 GHz | +39.4 % (ss) | `limit`, schematic |
| `ceiling_below_divider`: divider's top over the ceiling | at least 200 % | at least 200 % | at least 200 % | at least 0 % | at least 200 %, limit 0 | `limit`, schematic |
| `floor_above_divider`: ring floor over the divider's bottom | at least 25 % | at least 25 % | at least 25 % | at least 0 % | at least 25 %, limit 0 | `limit`, schematic |
| `bandwidth_low`: least crossing, N = 5 to 8 | 14.69 MHz | 10.93 MHz | 17.70 MHz | at least 10 MHz | +9.3 % (ss) | `model`, model |
| `bandwidth_high`: greatest crossing | 15.88 MHz | 11.65 MHz | 19.86 MHz | at most 22 MHz | +9.7 % (ff) | `model`, model |
| `phase_margin`: least margin | 67.3° | 69.1° | 65.0° | at least 55° | +18.2 % (ff) | `model`, model |
| `lock_cold`: reset to lock, worst N, from a reset held for the time in the datasheet's Start-up | 3.23 µs | 3.35 µs | 3.35 µs | at most 5 µs | +33.0 % (ss, ff) | `model`, model |
| `relock`: write to lock, worst of 12 changes | 0.52 µs | 0.52 µs | 0.52 µs | at most 2 µs | +74.2 % (all) | `model`, model |
| `jitter`: 1 to 200 MHz at 3.2 GHz (estimate) | 2.86 ps | (3.09 ps) | (2.30 ps) | at most 5 ps at tt | +42.8 % (tt) | `model`, model estimate ([design notes, Jitter](doc/design.rst#jitter)) |
| `lock_typical`, `lock_corners`: locked at N = 8 | yes | yes | yes | locked | pass or fail | `loop`, schematic |
| `static_phase_error` | 1.88 ps | 2.30 ps | 4.47 ps | at most 30 ps | +85.1 % (ff) | `loop`, schematic |
| `power`, output buffer and 50 fF included | 3.42 mW | 2.64 mW | 4.80 mW | at most 12 mW at tt | +71.5 % (tt) | `loop`, schematic |
| `model_agreement` | 4.7 % | 2.1 % | 5.7 % | at most 20 % | +71.7 % (ff) | `loop`, model against schematic |
| `logic_bench`, `logic_cases`, `logic_reset` | 0 failures, 19 cases, 0 unknown | | | 0, at least 6, 0 | pass or fail | `logic`, RTL in Icarus |
| `reference_spur`: worst sideband, harmonics 1 to 4 | -74.25 dBc | -75.38 dBc | -75.42 dBc | at most -35 dBc | +112 % (tt) | `pump`, schematic with the ring's low-frequency Kvco |
| `duty_low`: least duty at clk_out, 20 mismatch seeds at 2.0 and 3.2 GHz | 48.97 % | 48.64 % | 49.17 % | at least 45 % | +8.1 % (ss) | `duty`, schematic |
| `duty_high`: greatest duty at clk_out | 51.58 % | 51.90 % | 51.24 % | at most 55 % | +5.6 % (ss) | `duty`, schematic |
| `flow_violations`: left after detailed routing | 0 | | | 0 | pass or fail | `flow`, routed logic |
| `flow_setup`: worst of the slow and fast Liberty corners | 0.173 ns (slow) | | | at least 0 | +0.173 ns, limit 0 | `flow`, routed logic |
| `flow_hold`: worst of the slow and fast Liberty corners | 0.032 ns (fast) | | | at least 0 | +0.032 ns, limit 0 | `flow`, routed logic |
| `synth_setup`: synthesised logic, worst of the slow and fast Liberty corners | 0.283 ns (slow) | | | at least 0 | +0.283 ns, limit 0 | `synth_timing`, synthesised logic |
| `match_phase_margin`: least phase margin of every amplifier loop, 20 mismatch seeds | 73.1° | 83.2° | 63.0° | at least 45° | +40.0 % (ff) | `match`, schematic, Middlebrook's method |
| `match_gain_margin`: least gain margin of the same loops | 26.5 dB | 30.0 dB | 23.2 dB | at least 6 dB | +286 % (ff) | `match`, schematic |
| `dll_locked`: DLL locked at one period from `dll_en`, N = 5 and 8 | yes | yes | yes | locked | pass or fail | `dll`, schematic |
| `dll_quarter_error`: `dqs` against `clk_dq` at 50 fF, N = 5 and 8 | 0.77 % | 0.94 % | 0.74 % | at most 2.5 % | +62.4 % (ss) | `dll`, schematic |
| `dll_cell_spread`: each cell's rise and fall delay from their mean | 2.04 % | 1.62 % | 2.60 % | at most 5 % | +48.0 % (ff) | `dll`, schematic |
| `dll_lock_time`: from `dll_en` | 10.9 ns | 9.4 ns | 6.4 ns | at most 250 ns | +95.6 % (tt) | `dll`, schematic |
| `dll_power`: strobe block at 3.2 GHz, outputs into 50 fF | 1.46 mW | (1.14 mW) | (2.07 mW) | at most 2 mW at tt | +26.8 % (tt) | `dll`, schematic |
| `dll_jitter`: added by the line, 1 MHz to half the clock (estimate) | 0.30 ps | | | at most 1 ps at tt | +69.6 % (tt) | `dll`, estimate from `.noise` and sensitivities |
| `dll_supply_phase_margin`: line supply loop, 0.3 and 1.5 mA, nominal die and 20 mismatch seeds | 74.9° | 77.9° | 73.2° | at least 45° | +62.6 % (ff) | `dll`, schematic, Middlebrook's method |
| `dll_supply_gain_margin` | 38.3 dB | 42.7 dB | 33.9 dB | at least 6 dB | +465 % (ff) | `dll`, schematic |

The margin is the spare to the limit as a share of the limit, at the corner where it is least (`python3 -m
nikel.wires margins` on the run's `spec/values.csv`). Rows under 20 % and what would raise them are in
`doc/wire_loads.rst`. The narrowest met rows are the duty rows at ss (5.6 % and 8.1 %). `bandwidth_low` at
ss, the narrowest row of the first release at 0.8 %, now has 9.3 % (11.5 % before the pump set by resistor
ratios moved its currents), with the trim table made again from the new survey. The jitter figure is the model bench's
estimate at tt, with the band and trim that the logic chose at N = 8 (band 6, trim 6). The figures in
parentheses are its estimates at the other corners, where the row is not judged.

The strobe DLL's rows are the plan's, written as project rows. Its figures in parentheses are printed at
corners where the row is not judged. Under 20 mismatch seeds (`make dll-match` at commit 6cddff4, outside
CI, N = 8) every die locked, both outputs' duty stayed within 46.93 to 52.09 % against 50 ±5 %, and the
worst quarter-cycle error was +2.02 % at tt, +2.37 % at ss and +1.87 % at ff against 4 %. Because that run
is not part of CI, it stands in `signoff/pending` with its figures ([Strobe DLL](doc/design.rst#strobe-dll)).
The line supply's loop gain is judged in CI on the nominal die and on 20 seeds of its own devices. The whole IP on transistors at tt, the PLL locked at N = 8 with
the DLL enabled on its clock, is `make ip-tt` (`doc/ip_tt_run.txt`, `doc/dll_tt.png`).

The four level and crossing rows of the `match` bench in the same run are not met (`match_crossing` is under
its limit at tt and ff but not at ss) and are in the design notes under [Matching](doc/design.rst#matching).
The margins of each amplifier loop, before and after the pump's amplifiers were redesigned, are under
[Stability on every die](doc/design.rst#stability-on-every-die), and the project rows of the `filter` and `limiter_levels` benches under
[Block benches](doc/design.rst#block-benches). The jitter by source, the check of the impulse-sensitivity
method, the transistor relock and the circuit faults of sign-off are there too.

## Setting up and testing

The project needs ngspice 45 with OSDI and XSPICE, OpenVAF, Icarus Verilog, Verilator with g++, the ASAP7
PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. On a fresh machine of this kind, set
up and test with:

```
python3 -m pip install -r requirements.txt && make
make test
```

`make` builds the Verilog-A oscillators and the Verilator libraries of the logic for the model. `make test`
runs the tests of the measures and scripts (pytest). The sign-off is `signoff run signoff/nikel-ring.toml`,
which CI runs whole on every configuration in `signoff/` (see `.ci/run`). Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with
its reason.

While you work on a block, run one bench at one corner:

```
signoff sim signoff/nikel-ring.toml loop --corner tt_0p70v_25c
python3 -m nikel.spice benches/blocks/ring_tune.sp --corner tt
```

The second form runs a block deck from `benches/blocks/` with the corner's models and parameters, in its own
folder under `build/runs/`.

### CI time

The whole of `.ci/run`, faults included, must stay within 210 CPU minutes as the benches print them, so
that a two-core machine finishes it within its 120 minutes. The clean-clone run at commit 53d20c1 took 34.6
minutes wall on this 8-core machine (06:31 to 07:06 UTC, with nothing else running), 974 tests passed, and
the sign-off printed every spec row met except the four `match` level and crossing rows on
`signoff/pending`, and every fault caught (SIGNOFF OPEN, spec 44 of 48, faults 7 of 7). The benches took
1332 s of it and the faults 703 s, and it printed 196.0 CPU minutes. The run before it on the same machine, at
commit 74022ba with the same benches and faults, printed 211.3 CPU minutes in 36.9 minutes wall, over the
budget, where two runs at commit 733bc0a on the machine of an earlier session printed 172.3 and 164.6. The
budget therefore stands in `signoff/pending`. A third run, at commit 97f4549 (which changes only the
ramped start-up script and documents), printed 177.7 CPU minutes in 32.0 minutes wall with the same figures and
verdict. The `ring` bench at tt, run alone on this machine, printed 3.52
CPU minutes, against 3.30 at 733bc0a. The table gives what each bench and fault printed in the run at
53d20c1 (`cpu_min` in each command log of `build/signoff/nikel-ring/`).

| Bench or fault | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Sum |
|---|---|---|---|---|
| `loop` | 14.60 | 12.43 | 16.27 | 43.30 |
| `match` | 9.37 | 6.22 | 7.36 | 22.95 |
| `dll` | 8.57 | 2.14 | 6.65 | 17.36 |
| `model` | 5.60 | 5.33 | 5.99 | 16.92 |
| `limit` (8 conditions a corner) | 5.69 | 4.95 | 5.98 | 16.62 |
| `duty` | 3.48 | 3.51 | 4.76 | 11.75 |
| `ring` | 3.38 | 2.34 | 2.57 | 8.29 |
| `flow` | 7.56 |  |  | 7.56 |
| `pump` | 1.93 | 1.82 | 2.10 | 5.85 |
| `logic` | 1.71 |  |  | 1.71 |
| `synth_timing` | 0.32 |  |  | 0.32 |
| `limiter_levels` (8 conditions a corner) | 0.05 | 0.04 | 0.04 | 0.13 |
| `filter` | 0.00 | 0.00 | 0.00 | 0.01 |
| Benches | | | | 152.76 |
| Fault `pump_second_stage_mirror` (match at every corner) | | | | 20.43 |
| Fault `dll_dqs_tap` (dll at every corner) | | | | 15.82 |
| Fault `limiter_filter_unit` (model at tt) | | | | 5.20 |
| Fault `lock_after_one_window` (logic) | | | | 1.31 |
| Fault `flow_gray_bound_unit` (synth_timing) | | | | 0.34 |
| Fault `limiter_feed_digit` (limiter_levels) | | | | 0.10 |
| Fault `filter_resistor_unit` (filter) | | | | 0.01 |
| Whole run | | | | 195.96 |

In that run the `dll` bench's lock runs at ff and its N = 5 lock run at tt took their order-1 repeat, and
its tt run includes the jitter estimate. The earlier runs, what the start from the operating point saved, and the hang guard of each bench
are in the design notes under [CI time](doc/design.rst#ci-time).

### Targets outside CI

These targets run outside CI and write committed results:

| Target | What it runs |
|---|---|
| `make survey`, then `make trim` | The ring survey over conditions, then the trim table from it |
| `make tuning` | `doc/tuning.png` |
| `make phase-noise` | `doc/phase_noise_tt.png` |
| `make isf-check` | The transient check of the impulse-sensitivity method and `doc/isf_check_tt.png` |
| `make startup` | The start-up run of the analog top at ss and ff, both temperatures and both supplies, recorded in `doc/startup_run.txt` |
| `make startup-ramp` | The start-up from vdd's ramp at ss, -40 °C and 0.665 V with the passives 20 % high, over a list of `rst_n` holds, recorded in `doc/startup_ramp_run.txt`: the hold that the datasheet's Start-up asks for |
| `make plots` | `doc/lock_tt.png` and `doc/model_vs_schematic_tt.png` from the last typical loop bench |
| `make crossings` | Each block's shortest deck at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make swap`, `make behavioural` | The first release's swap stages and behavioural loop |
| `make flow` | The control logic through the stock OpenROAD flow, judged at both corners, and `doc/flow_nikel_ctrl.png` |
| `make speed-grade` | `doc/speed_grade_tt.png`, the relock from N = 7 to N = 8 on transistors at tt |
| `make datasheet` | `doc/datasheet_table.rst`, the datasheet's electrical table, from a `signoff run` (`DATASHEET_VALUES`, `DATASHEET_RUN`) |
| `make sizing` | Device tables of the kit at tt and ss (gm/ID, current density and gm/gds against overdrive, inverter delay), and the ring, pump and regulator sizes from them beside the netlist |
| `make pump-gm2` | The pump's up and down loop gains with each second stage's gm moved from 0.05 to 10 times nominal, at every corner, trims 0 and 63 and vctrl 0.20 and 0.50 V, recorded in `doc/pump_gm2_run.txt` |
| `make die-loop` | The loop bench's closed loop on transistors on one mismatch die of the `match` bench (`DIE_SEED`, `DIE_CORNER`) beside the nominal die, recorded in `doc/die_loop_<corner>_seed<N>.txt` |
| `make dll-match` | The strobe DLL's lock at N = 8 on 20 mismatch seeds and the nominal die at every corner, recorded in `doc/dll_match_run.txt` |
| `make ip-tt` | The whole IP on transistors at tt: the PLL locked at N = 8 with the strobe DLL enabled on its clock, recorded in `doc/ip_tt_run.txt` with `doc/dll_tt.png` |
| `make wires`, then `make wires-report` | Every bench at every corner with `cwire` doubled to 0.30 fF, then `doc/wire_loads_table.rst` against a `signoff run` at 0.15 fF |

### Release check

No release is cut while `signoff/pending` holds a row. `signoff run signoff/nikel-ring.toml --release` was
run on the clean clone at commit dfeb765, after its CI run, and printed SIGNOFF PASS (spec 34 of 34, faults
5 of 5, lock passed). At the first release (commit 3bfa9b8) it printed SIGNOFF FAIL, with `jitter` (33.7 ps)
and `model_agreement` (44.5 % at ss) failing. The project's own open items (`corner_crossings`,
`wire_loads_second_release` and `strobe_dll`) are not judged by sign-off, and they keep the
IP from a release until they leave the list.

## Control logic

`nikel_ctrl` is synthesisable SystemVerilog in `rtl/`, one module a file, and runs on the 400 MHz
reference. Its ports and registers are in the datasheet under [Pins](doc/datasheet.rst#pins) and
[Registers](doc/datasheet.rst#registers). Its start-up sequence, lock detection, ratio change, logic bench,
co-simulation in ngspice and place and route are in the design notes under
[Control logic](doc/design.rst#control-logic).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, and the top `nikel_ring.sp` |
| `rtl/` | The control logic, one module a file, its generated trim table and the co-simulation wrapper |
| `tb/` | The logic bench, its behavioural analog model and the Icarus reset test |
| `benches/` | The command benches `loop`, `ring`, `limit`, `pump`, `duty`, `model`, `match`, `filter`, `limiter_levels`, `flow` and `synth_timing` |
| `flow/` | The OpenROAD flow configuration, constraints and scripts of the control logic |
| `benches/blocks/` | Block decks used while designing each block |
| `model/` | The Verilog-A oscillators, the relock driver and the first release's behavioural loop and swap |
| `nikel/` | Python: ngspice runs, measures, ring sweep and survey, trim table, search rule, model parameters, loop analysis, jitter estimate, crossings and the doubled-wire report |
| `sizing/` | Device sweeps of the kit and the block sizes taken from them (`make sizing`) |
| `tests/` | Tests of the measures and scripts, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design notes, design review, design failures, corner crossings, margins with doubled wire loads, and plots |

The design notes cover the band plan, the reference path and its start-up run, the matching, the control
logic, what each bench measures, the jitter estimate and the history of the CI time. The design review is
kept in [`doc/design_review.rst`](doc/design_review.rst) with the row or run that covers each finding, and
every failed attempt with its cause and fix in [`doc/failures.rst`](doc/failures.rst).
