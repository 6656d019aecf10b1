# nikel-ring

nikel-ring is the clock IP of an accelerator's DRAM interface. It is a supply-regulated three-stage ring PLL
on the ASAP7 predictive FinFET models that makes the interface's write clock at 2.0, 2.4, 2.8 or 3.2 GHz
from a 400 MHz reference (N = 5 to 8), at 0.7 V ±5 % and -40 to 125 °C. It is a pre-layout design.

Its technique is a frequency limiter between the charge pump and the regulator's reference, after
C.-C. Wang, Y.-T. Chien and Y.-P. Chen, "A Practical Load-optimized VCO Design for Low-jitter 5V 500 MHz
Digital Phase-locked Loop", Section 2.1. A resistor ratio on vdd sets the ceiling and a device width sets
the floor, so the ring can neither stall nor outrun the divider, and its gain stays bounded.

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

Every block is one hand-written ngspice subcircuit in `ip/`, and `ip/nikel_ring.sp` connects them. The
control logic (`nikel_ctrl`) is not written yet, so the loop bench drives its outputs (`band`, `trim`,
`div`, `preset`, resets and enables) as static levels.

## Results

Every figure below names the run that made it and says whether it comes from the schematic (transistors)
or from the model. Rows of the specification that are not met or not built yet are listed in
`signoff/pending`.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Source |
|---|---|---|---|---|---|
| Locked at 3.2 GHz, N = 8 | yes | yes | yes | locked | schematic |
| Static phase error | 7.4 ps | 2.0 ps | 15.2 ps | at most 30 ps | schematic |
| Power with the output buffer and 50 fF | 1.67 mW | 1.32 mW | 2.39 mW | at most 12 mW at tt | schematic |
| Band and vctrl found for 3.2 GHz | band 5, 0.363 V | band 7, 0.405 V | band 1, 0.343 V | | schematic |
| Gain from vctrl at that point | 5.7 GHz/V | 2.9 GHz/V | 8.1 GHz/V | | schematic |
| Pump trim from that gain | 7 | 30 | 1 | | schematic |
| Projected CPU time of the 400 ns run | 13.8 min | 13.5 min | 14.6 min | at most 30 min | schematic |

Each column comes from one run of the loop bench, `signoff sim signoff/nikel-ring.toml loop --corner NAME`,
made with the three corners side by side (the CPU time grows when the machine is loaded). The trim is the
entry that a 14.5 MHz crossing needs with the gain measured at that corner, since the trim table of the
control logic does not exist yet. The gain at ff is above the 5 GHz/V of the plan, so the bandwidth rows
(model, pending) will need the trim table's full range.

The loop bench finds the band and the control voltage with short ring runs (bias, limiter, regulator,
ring, buffer and divider with vctrl held), then starts the whole loop with C1 at that voltage, C2 20 mV
above it and the reference 100 ps ahead of `fb`. The loop is locked when, over the last 20 reference
cycles, the output period is within 0.1 % of 312.5 ps and the ref-to-fb offset moves by less than 1 ps.

The loop was first closed on a behavioural model and then moved to transistors one block at a time.
The swap stages (`make swap`, typical corner) start like the loop bench from band 5, 0.3657 V and
5.63 GHz/V (trim 8), which an earlier ring search gave, with a Verilog-A oscillator standing for the blocks
that are still behavioural. The first row is the nominal case of `model/run_behavioural.py` (3.5 GHz/V,
35 uA, XSPICE PFD). Every stage locked:

| Transistor blocks | Static phase error | CPU time | Source |
|---|---|---|---|
| none (`model/run_behavioural.py`, nominal case) | 0.006 ps | 0.4 min | model |
| PFD | 6.8 ps | 1.4 min | model and schematic |
| PFD, pump and bias | 0.2 ps | 5.1 min | model and schematic |
| PFD, pump, bias and divider | 8.8 ps | 10.1 min | model and schematic |
| every block (loop bench) | 7.4 ps | 13.8 min | schematic |

`doc/lock_tt.png` shows the control voltage and the output frequency of the typical loop run (schematic).

![Lock transient](doc/lock_tt.png)

## Control logic

The control logic `nikel_ctrl` is synthesisable SystemVerilog in `rtl/`, one module a file. It runs on the
400 MHz reference and drives the analog part's enables, resets, band, trim and divide ratio. The clock port
is called `ref_clk` because `ref` is a SystemVerilog keyword. `rst_n` resets it asynchronously and is
released through a two-stage synchroniser.

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | 400 MHz reference |
| `rst_n` | in | Asynchronous reset, active low |
| `fb` | in | Divided clock from the TSPC divider, asynchronous to `ref_clk` |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB slave, clocked by `ref_clk` |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB read data and response (`pready` is always high) |
| `bias_en`, `reg_en` | out | Bias and regulator enables |
| `preset` | out | Pins `vctrl` to `vmid` and parks the pump |
| `pfd_reset` | out | Holds the PFD cleared |
| `div_reset` | out | Holds the divider, separate from `pfd_reset` |
| `band[2:0]`, `trim[5:0]`, `div[1:0]` | out | Ring band, pump trim and divide ratio (N = 5 + `div`) |
| `lock`, `cal_fail[3:0]` | out | Lock and a calibration failure flag for each ratio (bit 0 is N = 5) |

### Start-up

After reset `bias_en` is raised, and `reg_en` follows 80 cycles (200 ns) later, which covers the 34 ns
bias start measured on transistors at slow and cold. `preset` and `pfd_reset` stay high, `div_reset` is
released together with `reg_en`, and the first count starts 40 cycles (100 ns) later.

The band of every ratio is then searched in turn, N = 5 first. Each search is a binary search over the
three band bits, MSB first, where band 7 is the fastest. A trial band is kept when `fb` gives at most 32
rising edges in a window of 32 reference cycles, and every band or ratio change is followed by 16 cycles
(40 ns) of settling before its count. The band next to the kept one across the target has always been
counted by then, so the search keeps whichever of the two counts is nearer 32, the slower band on a tie.
Band 0 gets its own count only when every trial counted fast. The pick is accepted within ±3 counts.
`cal_fail` is set for a ratio only when its search ends on band 7 more than 3 counts short or on band 0
more than 3 counts long. `nikel/search.py` holds the same rule in Python (`pick_band`), and the logic bench
checks every pick of the RTL against it.

The band and trim of the selected ratio are then loaded. The trim comes from a table by ratio and band,
`rtl/trim_table.svh`, whose case items `nikel/trim.py` generates. After 16 cycles of settling, `preset` and
`pfd_reset` are released and the lock windows start. A selected ratio with `cal_fail` stays parked
(`preset` and `pfd_reset` high) and never shows lock. A ratio written during the searches is taken when
they end.

### Lock detection

`fb` clocks an 8-bit Gray counter. The reference domain samples it on the falling edge of `ref_clk`
through two flip-flops, half a period away from the aligned edges, so window counts in lock are exact.
The detector keeps the difference of the reference and `fb` counts, which is never reset, and looks at it
at the end of every window of 32 cycles. Lock is declared when the difference has stayed within a spread
of 1 over four consecutive windows, and lost on the first cycle where it is 2 away from its value at lock.
After a loss the four windows start again, and `STATUS.LOST` is set.

### Divide-ratio change

A write of a new ratio to `CONTROL` drops `lock` on the same clock edge and raises `preset` and
`pfd_reset`. The stored band and trim of the new ratio are loaded with `div`, which the divider takes at
its next terminal count. After 40 cycles (100 ns) one count checks the stored band. Only when it is more
than 3 counts off is the band of that ratio searched again. The loop is then released and lock needs four
good windows as at start-up. A write of the ratio already selected does nothing.

### Registers

Every register is 32 bits wide. Reserved bits read 0.

| Offset | Register | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | `CONTROL` | [1:0] `RATIO` | RW | 3 | Divide ratio, N = 5 + `RATIO`. A new value starts a relock. |
| | | [8] `CALIBRATE` | W | 0 | Writing 1 parks the loop, searches the bands of all four ratios again and relocks. Reads 0. |
| 0x04 | `STATUS` | [0] `LOCK` | R | 0 | Lock |
| | | [1] `LOST` | R, W1C | 0 | Set when lock is lost. Write 1 to clear. |
| | | [7:4] `CAL_FAIL` | R | 0 | Calibration failure, bit 4 for N = 5 |
| | | [11:8] `STATE` | R | 0 | Sequencer state (table below) |
| | | [13:12] `DIV` | R | 0 | Ratio applied to the divider |
| 0x08 | `BAND` | [2:0], [6:4], [10:8], [14:12] | R | 0 | Band found for N = 5, 6, 7 and 8 |
| 0x0C | `TRIM` | [5:0], [13:8], [21:16], [29:24] | R | table | Trim of the band found for N = 5, 6, 7 and 8 |
| 0x10 | `COUNT` | [7:0] `LAST` | R | 0 | Last `fb` count of the sequencer |
| | | [15:8] `DIFFERENCE` | R | | Reference minus `fb` count of the lock detector |

A read of any other address returns 0 with `pslverr`. A write to `BAND`, `TRIM`, `COUNT` or any other
address is ignored with `pslverr`.

| `STATE` | Sequencer step |
|---|---|
| 0 | Bias wait |
| 1 | Preset wait before the searches |
| 2 | Settling after a band or ratio change |
| 3 | Count window |
| 4, 5 | Band decision |
| 6 | Load of the selected ratio |
| 7 | Loop released |
| 8 | Parked after a calibration failure |
| 9 | Preset wait after a ratio write |

### Logic bench

The logic bench closes the loop around a behavioural model of the analog part in SystemVerilog
(`tb/nikel_analog_model.sv`). It steps the loop filter (R = 6 kΩ, C1 = 12 pF, C2 = 0.2 pF) every 20 ps with
a pump of (16 + trim) · 0.9 µA, pulls `vctrl` to 0.35 V under `preset`, and places each `fb` edge at the
exact crossing of the integrated ring phase. The ring frequency comes from `tb/nikel_ring_table.svh`, a
table by band and `vctrl`. It holds a provisional shape (1.95 GHz · 1.16^band at 0.35 V, gain 1.5 per volt,
flat below 0.20 V and above 0.50 V) until `python3 tb/make_ring_table.py --csv FILE` rewrites it from
measured ring runs. Run the bench with:

```
signoff sim signoff/nikel-ring.toml logic --corner tt_0p70v_25c
python3 tb/run_logic.py relock drift
```

The second form runs only the named cases and leaves the logs in `build/logic/`. The bench lints `rtl/`
with Verilator, runs the Icarus reset test (every output of `nikel_ctrl` checked for X or Z with no clock,
in reset and for 400 cycles after release), then the cases below, and prints `cases`, `failures`,
`unknown_outputs` and `cpu_min`. A compile error, a crash, a case that does not finish or an unreadable
trace makes it exit non-zero.

| Case | What must hold |
|---|---|
| `cold_n5` to `cold_n8` | Lock within 5 µs of reset at each N, with the band of the pick rule and the start-up order and waits above |
| `cal_fail` | With the ring slowed to 0.76 of the table, N = 8 fails alone, stays parked and never locks, and N = 7 still relocks |
| `skew` | Lock holds with `fb` 30 ps early, 30 ps late and alternating around the reference edge |
| `drift` | Lock is lost within 1 µs of a 0.5 % frequency step in either direction with the loop open |
| `slip` | With the ring capped 3 % below the target at N = 6, lock is lost and never declared again |
| `relock` | All twelve ratio changes: lock drops at the write and returns within 2 µs |
| `relock_search` | A relock whose check count is off searches again and relocks within 2 µs |
| `search_edges` | Exact counts at every edge of the pick rule (tie, exact 32, ±3 at both rails) |
| `registers` | Every register, reserved addresses, `pslverr`, the `LOST` flag and `CALIBRATE` |
| `reset_search` | A reset during a count returns every output to its reset value and the start-up runs again |

Every case checks that no output is unknown, that each count window is 32 cycles with its band and ratio
settled for 16 cycles, and that lock rises no sooner than four windows after release or loss. While the
loop is closed and the ring is free, the phase error at the PFD must stay within 100 ps whenever lock is
shown. The trace of every search is compared with
`pick_band` and with the count that the ring table gives.

| Figure (logic bench, behavioural model, provisional ring table) | Value | Limit |
|---|---|---|
| Reset to lock, worst N | 2.23 µs | 5 µs |
| Relock, worst of the twelve changes | 0.50 µs | 2 µs |
| Relock with a new search | 1.04 µs | 2 µs |
| Loss of lock after a 0.5 % step | 0.76 µs | 1 µs |
| Unknown outputs after reset | 0 | 0 |

Synthesis with Yosys (`read_slang -I rtl --top nikel_ctrl rtl/nikel_*.sv; synth -top nikel_ctrl`) gives
1109 generic cells, 181 of them flip-flops, and no latches.

### Co-simulation in ngspice

`rtl/nikel_ctrl_cosim.v` wraps `nikel_ctrl` for XSPICE `d_cosim` with one input and one output vector. Its
first comment gives the bit order. A rising edge of its `ratio_strobe` input becomes one APB write of the
ratio bits to `CONTROL`. Build the library from a scratch folder:

```
mkdir -p build/logic/cosim && cd build/logic/cosim
ngspice vlnggen +incdir+../../../rtl ../../../rtl/nikel_ctrl_cosim.v ../../../rtl/nikel_ctrl.sv \
  ../../../rtl/nikel_reset_sync.sv ../../../rtl/nikel_fb_counter.sv ../../../rtl/nikel_trim_table.sv \
  ../../../rtl/nikel_sequencer.sv ../../../rtl/nikel_lock_detect.sv ../../../rtl/nikel_apb_regs.sv
```

This writes `nikel_ctrl_cosim.so`. Give the include folder as `+incdir+`, because ngspice takes `-I` as its
own option. ngspice exits with 0 even when Verilator fails, so check that the library is there.

## Setting up and testing

The project needs ngspice 45 with OSDI, OpenVAF, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 and the
sign-off command `signoff`. On a fresh machine of this kind, set up and test with:

```
python3 -m pip install -r requirements.txt && make
make test
```

`make test` builds the Verilog-A model and runs the measurement tests (pytest). The sign-off is
`signoff run signoff/nikel-ring.toml`, which CI runs whole on every configuration in `signoff/` (see
`.ci/run`). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in `signoff/pending` with its reason.

While you work on a block, run one bench at one corner:

```
signoff sim signoff/nikel-ring.toml loop --corner tt_0p70v_25c
python3 -m nikel.spice benches/blocks/ring_tune.sp --corner tt
```

The second form runs a block deck from `benches/blocks/` with the corner's models and parameters, in its own
folder under `build/runs/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, and the top `nikel_ring.sp` |
| `benches/loop.py` | The loop bench: ring runs for band and control voltage, then the closed loop on transistors |
| `benches/blocks/` | Block decks used while designing each block |
| `model/` | The behavioural loop (Verilog-A oscillator, XSPICE PFD) and the block-by-block swap |
| `nikel/` | Python: corner headers and ngspice runs, waveform measures, the loop procedure |
| `tests/` | Tests of the measures, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
