KABRU-PHASE
===========

KABRU-PHASE is a microwatt phase quantizer for a continuous-time sigma-delta ADC, on the
SKY130 PDK at 1.8 V. The input voltage sets a current, the current sets the frequency of a
seven-stage hybrid ring oscillator, and on every edge of the 50 MHz sample clock the seven
ring taps are sampled and decoded into one of 14 phases. The output code is the phase
advance since the previous clock, modulo 14, so it counts ring frequency in fourteenths of
a period and its quantization error is first-order shaped.

```
 vin --2k--> kabru_gm ---igm---> kabru_bias ---vbp,vbn,vring---> kabru_ring ---ring0..6---> 7 x kabru_restorer ---tap0..6---> kabru_decoder ---> code[3:0]
             lvt follower,       copy of igm less bleed,         stage 0 active-load CS,     two inverters on vring,       samplers, 14-phase map,
             res_high_po,        trimmed offset current,         stages 1 to 6 starved,      level shifter to vdda         difference mod 14
             bleed to kabru_bias vbn and vbp diodes, native      all on the rail vring
                                 follower holding vring
 en, trim[1:0] ---> kabru_gm, kabru_bias, kabru_ring                                                   clk, en ---> kabru_decoder
```

The ring has one active-load common-source stage (stage 0) and six current-starved
inverters. Every edge of every stage is starved by a copy of the same bias current, so the
frequency follows the current and the 14 phase steps stay equal. The ring and its vbp
reference run from their own rail vring, the source of a native NMOS follower whose gate
sits on a diode stack that carries a copy of the bias current, so the ring's swing does not
follow vdda. The offset current (two trim bits) places the curve within the code range at
each corner.

## Results

Figures from the sign-off run of `bash .ci/run` in a fresh clone of commit fd19b9b (2026-12-25; a rerun on 4046d53 gave the same figures), on the extracted
layouts of kabru_ring and kabru_bias with the schematics of kabru_gm and kabru_restorer.
The worst of the five corners is shown: tt, ss_cold, ff_hot, and the two crossings
ff_hot_1v62 (ff, 85 C, 1.62 V) and ss_cold_1v98 (ss, -40 C, 1.98 V). The trim codes are
1, 3, 0, 0 and 3. The real-number model is not built yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Code span, 0.6 to 1.0 V | at least 6 codes | 6.59 codes | ss_cold_1v98 | met |
| Smallest code rise between inputs | at least 1/64 code | 1.56 codes | ss_cold | met |
| Ring frequency over sample rate | below 13/14 | 0.839 | ff_hot_1v62 | met |
| Code error on a 100 kHz sine | at most 1 step | 1 step | tt | met |
| Analog supply current at 0.8 V | at most 40 uA (goal 25) | 27.9 uA | tt | met (goal missed) |
| Tuning nonlinearity | at most 1.5% | 1.23% | ff_hot_1v62 | met |
| Phase-step error, 3 sigma of 30 samples at 0.8 V | at most 0.3 step | 0.244 step | tt | met |
| Start-up to full swing | at most 2 us | 0.160 us | ff_hot, 85 C | met |
| Supply pushing, 1.62 to 1.98 V (project row) | at most 10% | 5.1% | tt | met |
| Systematic step error at 0.6, 0.8, 1.0 V (project row) | at most 0.15 step | 0.208 step at 0.6 V | tt | missed, pending |
| Bleed subtraction bow (project row, kabru_bias) | at most 0.2% of the I_b span | 0.087% | ff_hot | met |
| Extracted ring node spread (project row, kabru_ring) | at most 3% | 1.56% | | met |
| SNDR, model | at least 34 dB | not built | | pending |
| Model against transistors | within 3% | not built | | pending |
| Logic bench, reset test, routed decoder | | not built | | pending |

kabru_ring and kabru_bias pass DRC, LVS and extraction in `signoff run
signoff/kabru_ring.toml` and `signoff run signoff/kabru_bias.toml`, which both end in
SIGNOFF PASS. The whole project is SIGNOFF OPEN: every failure is on the pending list. The
datasheet (doc/datasheet.rst) gives every corner and the error terms.

## Blocks

| Block | View | Ports |
|---|---|---|
| kabru_gm | xschem | vdda vssa vin en ibleed igm |
| kabru_bias | xschem, drawn (layout/kabru_bias.tcl) | vdda vssa en trim0 trim1 igm ibleed vbp vbn vin vring |
| kabru_ring | xschem, drawn (layout/kabru_ring.tcl) | vring vssa en vbp vbn ring0 to ring6 |
| kabru_restorer | xschem | vdda vring vssa in out |
| kabru_core | SPICE (spice/kabru_core.spice) | vdda vssa vin en trim0 trim1 tap0 to tap6 |
| kabru_decoder | SystemVerilog (rtl/kabru_decoder.sv) | clk en taps[6:0] code[3:0] |

The leaf netlists are made from the schematics by `make netlist` into build/netlist, and
the layouts by `make layout` into build/layout, each from a Magic script that places the
kit's device generators. GDS and extraction output are never committed. The
decoder runs inside ngspice through d_cosim, from a library that Verilator builds
(`make cosim`).

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, Yosys), the SKY130 PDK under PDK_ROOT, and the sign-off command `signoff`, which
judges every figure against the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Step | Command |
|---|---|
| Set up and run the main job (build, tests, sign-off) | `bash .ci/run` |
| Set up, build and run the tests | `make check` |
| One bench at one corner | `signoff sim signoff/kabru.toml BENCH --corner tt` |
| Choose the trim codes | `signoff sim signoff/kabru.toml trim --corner tt,ss_cold,ff_hot,ff_hot_1v62,ss_cold_1v98 -j 5 --out build/trim_search`, then `python3 -m kabru.trim write build/trim_search` |
| Mismatch spreads at tt, outside CI | `make mismatch` |
| Passives against transistors, outside CI | `make passives` |

Figures that are not met yet, and parts not built yet, are listed in signoff/pending,
which CI prints.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Operation, pins, measured figures and their runs |
| doc/design_review.rst | Cases found in the review of the plan, and what covers each |
| doc/design_notes.rst | Recorded runs, and each design failure with its cause and fix |
