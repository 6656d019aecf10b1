# Behavioural loop

The model is the nikel-ring loop in ngspice with the control logic running inside it. A Verilog-A oscillator stands for the limiter, regulator, ring and divider. The PFD and pump are XSPICE gates and behavioural current sources that drive the real loop filter, and `nikel_ctrl` runs through d_cosim and Verilator on the 400 MHz reference. Every number of the model comes from block runs at the same corner (`nikel.params.measure`), so the model bench measures its parameters from scratch at each corner before it runs the loop.

| Part | Model | Parameters |
|---|---|---|
| Ring, limiter and regulator | `ring_vco.va`. The frequency is a table of 8 bands by up to 12 `vctrl` knots, interpolated with shape-preserving cubic segments and held below the first knot. The band bits weigh the eight tables, so a band change is a clean step. A first-order lag on `vctrl` stands for the regulator. | Ring sweep at each band and knot, including the corner's `vmid` and any start voltage the caller adds. The lag is the single pole that gives the regulator's measured phase at 20 MHz. |
| Divider | The same file. The divided phase is integrated with `idt` at f/N with N = 5 + `div`, and `fb` is a steep smooth function of it. `div_reset` holds the phase and pulls `fb` low. The divider delay is a phase lag at the present rate. | Divider delay from the PFD and divider delay run. |
| Ratio change | Two `d_dff` latches clocked by `fb` pass `div` to the oscillator, so a new ratio starts at the terminal count and `fb` has no runt pulse. | |
| PFD | Two `d_dff` flip-flops with a `d_and` reset and a `d_or` for `pfd_reset`. | Clock-to-output delay and the width of the overlap pulses. |
| Pump and preset | Two B sources into `vctrl`, each the measured current of the present trim code, switched by `up` or `dn` and parked by `preset`. While `preset` is high a conductance of 2 kΩ limited to 18 µA pulls `vctrl` to `vmid`. | Up and down currents for every trim code. |
| Loop filter | The `loop_filter` subcircuit from the netlist, with the corner's `rscale`, `cscale` and `cwire`. | |
| Reference | 400 MHz with 25 ps edges through 200 Ω into 1 fF. | |
| Logic | `nikel_ctrl_cosim` through d_cosim, with one input and one output vector. | |

Every XSPICE delay is 1 ps unless the table above gives a measured one. The oscillator has no ring-rate output, because the PFD and the logic only need `fb`. It bounds the time step to 0.8 of the time left to the next rising edge of `fb` (at least 0.5 ps), and to 250 ps elsewhere (20 ps in the phase-step run). The reference's own edges are breakpoints of its source. A run is therefore cheap, and the bridges still place every `fb` edge to about 1 ps.

## Building

You build the oscillator, the logic library and the relock driver into `build/model/` with:

    make model

| File | Built from | Tool |
|---|---|---|
| `ring_vco.osdi` | `model/ring_vco.va` | OpenVAF |
| `nikel_ctrl_cosim.so` | `rtl/nikel_ctrl_cosim.v` and `rtl/*.sv` | `ngspice vlnggen` (Verilator) |
| `relock_driver.so` | `model/relock_driver.v` | `ngspice vlnggen` (Verilator) |

Both libraries are linked again with `-Bsymbolic`. d_cosim opens each library with `RTLD_GLOBAL`, and without it the second library calls the first one's Verilator classes and its outputs never move. A second d_cosim instance in one deck also needs its own `irreversible` value, or ngspice crashes at the start of the run.

## Runs

`nikel/model.py` writes each deck, runs ngspice in its own folder and reads the digital nodes back with `eprint`. Every run fails loudly when ngspice fails, when a node is missing from the event file, or when the event it waits for never comes.

| Run | Start | Stop | Figure |
|---|---|---|---|
| `cold_start(setup, params, folder, divide)` | `rst_n` low for 20 ns with the reference running. A write of the ratio 10 ns after release falls inside the band search, which stores it as the ratio to lock to. | First rising edge of `lock`, or 8 µs | Time from the release of `rst_n` to `lock`, with the band, trim and `cal_fail` that the logic holds then. The logic must hold `div` for the requested ratio. |
| `relock(setup, params, folder)` | Cold start at N = 8. The relock driver waits for 16 cycles of `lock` and then writes the next ratio. | After the twelfth relock, or 44 µs | Worst time from a write to the next rising edge of `lock`. `lock` must fall within 50 ns of each write. |
| `phase_step(setup, params, folder, band, trim, vc1, vc2, phase_error_s, stop_s, release_s=2e-9)` | Logic outputs held at that band and trim with N = 8, C1 at `vc1` and C2 at `vc2`. The divider starts at 2 ns and the PFD at `release_s`, where the next reference edge leads `fb` by `phase_error_s` (found with a short probe run). | `stop_s` | `fb` minus `ref` at every reference edge after `release_s` |

The relock driver writes the ratios in the order 5, 6, 7, 8, 6, 5, 7, 5, 8, 7, 6, 8 after the cold start at 8, which makes every one of the twelve ordered changes once.

`with_ring_point(params, band, vctrl, freq_hz)` adds a measured point to the ring table, so that the model runs at the transistor ring's own frequency at the start voltage. The other bands are interpolated there and do not move.

`model_error_pct(schematic_offsets, model_offsets)` compares two phase-step responses cycle by cycle. Each response has its own settled offset (the mean of its last 20 cycles) removed first, because the static phase error has its own row. The figure is the largest difference as a share of the 100 ps step, in %. The runs must have the same number of cycles.

## Model bench

`benches/model.py` is the command of bench `model`. At each corner it measures the parameters, computes bandwidth and phase margin over N = 5 to 8 with `nikel.loopgain`, and runs the four cold starts and the relock chain, two ngspice processes at a time. At the typical corner it adds the jitter estimate of `nikel.jitter`, which comes from `.noise` and simulated sensitivities, not from a transient. You run it at one corner with:

    signoff sim signoff/nikel-ring.toml model --corner tt_0p70v_25c

| Figure | Meaning |
|---|---|
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | Least and greatest unity-gain frequency over the ratios and their candidate bands |
| `phase_margin_min_deg` | Least phase margin, with the sampling delay |
| `lock_cold_us` | Worst cold start over N = 5 to 8 |
| `relock_us` | Worst of the twelve ratio changes |
| `jitter_rms_ps` | Estimate from 1 to 200 MHz at 3.2 GHz, typical corner only |
| `band_nN`, `trim_nN` | Band and trim that the logic held at lock after the cold start at N |
| `cpu_min` | CPU time of every ngspice run of the bench |

## Limits of the model

The model has no device noise and no supply or temperature drift within a run, so its lock times are those of a quiet loop. The preset buffer is a fixed 2 kΩ with an 18 µA limit rather than a measured one. The divider delay is applied as a phase lag at the present rate, which is exact only while the frequency holds. If `div_reset` is raised again after a run has started, `fb` freezes where it stands.

The model has no start-up of its own. Its ring runs at f(band, `vctrl`) from the first instant, while the transistor ring is kicked at t = 0 and the regulator then recovers from the ring's load step over a few nanoseconds. With the PFD released at 2 ns, that recovery runs into the first reference cycles. In one pair of runs at the typical corner (band 6, trim 20, N = 8) the transistors closed 79 ps of the 100 ps step in the first cycle and the model 30 ps, and `model_error_pct` came to 50 %. With the PFD released at 20 ns instead (band 7, trim 0, start voltage 0.331 V given to the model with `with_ring_point`), the first 43 cycles of the two runs differed by at most 16 ps. The loop bench therefore releases the PFD at 20 ns on both sides. The difference that remains is traced in `doc/failures.rst` (Model agreement).

## Old behavioural loop

`pll_behavioural.sp` and `vco.va` are the first behavioural loop at N = 8, with a linear oscillator of fixed gain and ring-rate and divided outputs. `run_behavioural.py` runs its five cases (nominal, Kvco of 2 and 5 GHz/V, Icp of 20 and 60 µA) and prints `case.figure` lines. It locked in every case, with a static offset under 0.5 ps at a maximum step of 0.5 ps. `swap.py` replaces its blocks with transistors one stage at a time (`make swap`). Both are kept as they were and are not part of the sign-off.
