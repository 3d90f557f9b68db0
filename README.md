KABRU-PHASE
===========

KABRU-PHASE is a microwatt phase quantizer for a continuous-time sigma-delta ADC, on the
SKY130 PDK at 1.8 V. The input voltage sets a current, the current sets the frequency of a
seven-stage hybrid ring oscillator, and on every edge of the 50 MHz sample clock the seven
ring taps are sampled and decoded into one of 14 phases. The output code is the phase
advance since the previous clock, modulo 14, so it counts ring frequency in fourteenths of
a period and its quantization error is first-order shaped.

```
 vin --2k--> kabru_gm ---igm---> kabru_bias ---vbp,vbn---> kabru_ring ---ring0..6---> 7 x kabru_restorer ---tap0..6---> kabru_decoder ---> code[3:0]
             lvt follower,       copy of igm less bleed,   stage 0 active-load CS,    inverters for one             samplers, 14-phase map,
             res_high_po,        trimmed offset current,   stages 1 to 6 starved      dfxtp_1 load each             difference mod 14
             bleed to kabru_bias vbn and vbp diodes, enable
 en, trim[1:0] ---> kabru_gm, kabru_bias, kabru_ring                                                   clk, en ---> kabru_decoder
```

The ring has one active-load common-source stage (stage 0) and six current-starved
inverters. Every edge of every stage is starved by a copy of the same bias current, so the
frequency follows the current and the 14 phase steps stay equal. The offset current (two
trim bits) keeps the ring running at the lowest input.

## Results

Figures from the schematic netlists (no block is drawn yet, and the real-number model is
not built yet), from one `signoff run signoff/kabru.toml` in a clean clone by `.ci/run`.
The worst corner of tt, ss_cold and ff_hot is shown, with the trim code 0 at each.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Code span, 0.6 to 1.0 V | at least 6 codes | 6.78 codes | ff_hot | met |
| Smallest code rise between inputs | at least 1/64 code | 1.55 codes | ff_hot | met |
| Ring frequency over sample rate | below 13/14 | 0.848 | tt | met |
| Code error on a 100 kHz sine | at most 1 step | 1 step (4 of 256 clocks) | tt | met |
| Analog supply current at 0.8 V | at most 40 uA (goal 25) | 26.9 uA | tt | met (goal missed) |
| Tuning nonlinearity | at most 1.5% | 1.61% | ff_hot | missed, pending |
| Phase-step error, 3 sigma of 30 samples | at most 0.3 step | 0.24 step | tt | met |
| Bleed subtraction bow (project row) | at most 0.2% of the I_b span | 0.024% | ss_cold | met |
| Start-up to full swing | at most 2 us | 0.021 us | ff_hot, 85 C | met |
| SNDR, model | at least 34 dB | not built | | pending |
| Model against transistors | within 3% | not built | | pending |
| Logic bench, reset test, routed decoder | | not built | | pending |

The datasheet (doc/datasheet.rst) gives every corner and the error terms.

## Blocks

| Block | View | Ports |
|---|---|---|
| kabru_gm | xschem | vdda vssa vin en ibleed igm |
| kabru_bias | xschem | vdda vssa en trim0 trim1 igm ibleed vbp vbn vin |
| kabru_ring | xschem | vdda vssa en vbp vbn ring0 to ring6 |
| kabru_restorer | xschem | vdda vssa in out |
| kabru_core | SPICE (spice/kabru_core.spice) | vdda vssa vin en trim0 trim1 tap0 to tap6 |
| kabru_decoder | SystemVerilog (rtl/kabru_decoder.sv) | clk en taps[6:0] code[3:0] |

The leaf netlists are made from the schematics by `make netlist` into build/netlist. The
decoder runs inside ngspice through d_cosim, from a library that Verilator builds
(`make cosim`).

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Verilator, Icarus
Verilog, Yosys), the SKY130 PDK under PDK_ROOT, and the sign-off command `signoff`, which
judges every figure against the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Step | Command |
|---|---|
| Set up and run the main job (build, tests, sign-off) | `bash .ci/run` |
| Set up, build and run the tests | `make check` |
| One bench at one corner | `signoff sim signoff/kabru.toml BENCH --corner tt` |
| Choose the trim codes | `signoff sim signoff/kabru.toml trim --corner CORNER` at tt, ss_cold and ff_hot, then `python3 -m kabru.trim write build/signoff/kabru.sim.trim` |

Figures that are not met yet, and parts not built yet, are listed in signoff/pending,
which CI prints.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Operation, pins, measured figures and their runs |
| doc/design_review.rst | Cases found in the review of the plan, and what covers each |
| doc/design_notes.rst | Recorded runs, and each design failure with its cause and fix |
