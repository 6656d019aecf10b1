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

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at 3.2 GHz, N = 8, typical corner | RESULT_LOCKED | locked | schematic | `signoff sim signoff/nikel-ring.toml loop --corner tt_0p70v_25c` |
| Static phase error, typical corner | RESULT_SPE ps | at most 30 ps | schematic | same run |
| Power at 3.2 GHz with the output buffer and 50 fF, typical corner | RESULT_POWER mW | at most 12 mW | schematic | same run |
| Band and control voltage found for 3.2 GHz | RESULT_BAND | | schematic | same run |
| Projected CPU time of the 400 ns loop run | RESULT_CPU min | at most 30 min | schematic | same run |

`doc/lock_tt.png` shows the control voltage and the output frequency of that run.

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
