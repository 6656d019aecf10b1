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
