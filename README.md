KABRU-PHASE
===========

KABRU-PHASE is a microwatt phase quantizer for a continuous-time sigma-delta ADC, on the
SKY130 PDK at 1.8 V. The input voltage sets a current, the current sets the frequency of a
seven-stage hybrid ring oscillator, and on every edge of the 50 MHz sample clock the seven
ring taps are sampled and decoded into one of 14 phases. The output code is the phase
advance since the previous clock, modulo 14, so it counts ring frequency in fourteenths of
a period and its quantization error is first-order shaped.

```
 vin --2k--> kabru_bias clip ---vclip---> kabru_gm ---igm---> kabru_bias ---vbp,vbn,vring---> kabru_ring ---ring0..6---> 7 x kabru_restorer ---tap0..6---> kabru_decoder ---> code[3:0]
             native pass pair at          lvt follower,       threshold and floor,          stage 0 active-load CS,     two inverters on vring,       samplers, 14-phase map,
             8/9 of vring                 res_high_po,        rectifying igm diode,         stages 1 to 6 starved,      level shifter to vdda         difference mod 14,
                                          bleed               native follower on vring      all on the rail vring                                     one register
 en, trim[1:0] ---> kabru_gm, kabru_bias, kabru_ring                                                         clk, en ---> kabru_decoder
```

The ring has one active-load common-source stage (stage 0) and six current-starved
inverters. Every edge of every stage is starved by a copy of the same bias current, so the
frequency follows the current and the 14 phase steps stay equal. The ring and its vbp
reference run from their own rail vring, the source of a native NMOS follower whose gate
sits on a diode stack that carries a copy of the bias current, so the ring's swing does not
follow vdda. The offset current (two trim bits) places the curve within the code range at
each corner.

Inside a sigma-delta loop the input can swing from 0 V to vdda. A floor current keeps the
ring running at every input down to 0 V at every trim code, the bias current rises from it
monotonically, and a pair of native pass devices clips the transconductor's input at about
8/9 of the ring rail, so the ring frequency and the analog current stay bounded up to vdda.
The decoder registers its code once after the samplers: the code after clock edge n is the
phase advance between the samples of edges n - 2 and n - 1.

## Results

Figures from `signoff run signoff/kabru.toml` in the clean-clone run of `bash .ci/run` on
commit beca487 (2026-12-26), on the extracted layouts of kabru_ring and kabru_bias with the
schematics of kabru_gm and kabru_restorer, or on the real-number model built from those
blocks where the Where column says model. The worst of the five corners is shown: tt,
ss_cold, ff_hot, and the two crossings ff_hot_1v62 (ff, 85 C, 1.62 V) and ss_cold_1v98 (ss,
-40 C, 1.98 V). The trim codes are 2, 3, 1, 0 and 3.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Code span, 0.6 to 1.0 V | at least 6 codes | 6.89 codes | ss_cold | met |
| Smallest code rise between inputs | at least 1/64 code | 1.59 codes | ss_cold | met |
| Ring frequency over sample rate, 0.6 to 1.0 V | below 13/14 | 0.738 | ff_hot_1v62 | met |
| Code error on a 100 kHz sine | at most 1 step | 1 step | tt | met |
| Analog supply current at 0.8 V | at most 40 uA (goal 25) | 29.2 uA | tt | met (goal missed) |
| Tuning nonlinearity | at most 1.5% | 1.29% | ss_cold | met |
| Phase-step error, worst tap, mean plus 3 sigma of 30 samples | at most 0.3 step | 0.230 step at 0.8 V; at 0.6 V the systematic part alone is 0.316 step | tt | met at 0.8 V; missed at 0.6 and 1.0 V, out of reach after three recorded attempts |
| Each of the 14 steps at 0.8 V, 3 sigma of 30 samples | 0.7 to 1.3 steps | 0.750 to 1.213 steps | tt | met |
| Start-up to full swing | at most 2 us | 0.138 us | ss_cold, 85 C | met |
| SNDR, -6 dBFS, 500 kHz band | at least 34 dB (goal 42) | 39.20 dB | ss_cold, model | met (goal missed at three corners) |
| Model against the whole core at 0.8 V | within 3% | 0.19% | ff_hot_1v62 | met |
| Model against the whole core at 0.6 and 1.0 V (project rows) | within 3% | 0.24% | ss_cold_1v98 | met |
| Model against the whole core at 0.3 and 1.4 V (project rows) | within 10% | 3.42% | ss_cold_1v98 | met |
| Decoder codes against the model's phase advance | 0 failures in at least 4096 | 0 in 4382 | RTL and model | met |
| Decoder latency (project row) | at most 1 clock | 1 clock | RTL and model | met |
| Unknown decoder outputs after reset | 0 | 0 | RTL, Icarus | met |
| Routed decoder: router violations, setup and hold slack | 0, at least 0, at least 0 | 0, 9.378 ns, 0.164 ns | sky130hd slow and fast | met |
| Routed decoder power at 50 MHz (reported) | | 109.2 uW slow (1.60 V), 163.5 uW fast (1.95 V); sequential 58.9 and 88.1, combinational 38.3 and 57.7, clock 12.0 and 17.6 uW | | estimate |
| Supply pushing, 1.62 to 1.98 V (project row) | at most 10% | 9.97% | tt | met |
| Systematic step error at 0.6, 0.8, 1.0 V (project row) | at most 0.15 step | 0.316 step at 0.6 V | tt | missed, out of reach after three recorded attempts |
| Input clip delay at 1.0 and 1.05 V (project row) | at most 2 ns | 2.71 ns at 1.05 V | ff_hot_1v62 | missed |
| Ring running at every input from 0 V (project row) | above 0.1 MHz | 1.62 MHz at 0 V | ss_cold | met |
| Ring rate at any input up to vdda (project row) | below 13/14 | 1.009 | ff_hot | missed, three recorded attempts |
| Fall of the 64-clock mean code from 0.6 V to vdda (project row) | at most 1/64 code | 8.73 codes | ff_hot | missed, three recorded attempts |
| Clocks to recover after a return to 0.6 V (project row) | at most 10 | 110 | ss_cold_1v98 | missed, three recorded attempts |
| Analog current at any input (project row) | at most 60 uA | 65.1 uA | ff_hot | missed, three recorded attempts |
| Bleed subtraction bow (project row, kabru_bias) | at most 0.2% of the I_b span | 0.152% | ff_hot | met |
| Extracted ring node spread (project row, kabru_ring) | at most 3% | 1.56% | | met |

The bias current has a floor, so the ring runs at every input down to 0 V at every corner,
and the transconductor's input is clipped at 8/9 of the ring rail, which bounds the ring and
the current. The clip holds the ring below 13/14 of the sample rate at ss_cold and
ff_hot_1v62 only: at tt, ff_hot and ss_cold_1v98 the ring passes it between 1.1 and 1.4 V
and the code falls back, and at ff_hot the current reaches 65.1 uA. A lower clip bends the
tuning curve past its limit. The return to 0.6 V after an overload takes 15 to 110 clocks;
at the ss corners part of that count is the settled code itself straying past one code on
the uneven steps at 0.6 V. At ff_hot_1v62 the clip's knee reaches the range and delays vclip
by up to 2.7 ns. These rows stand in signoff/pending, each overload row with three recorded
attempts in doc/attempts. The decoder has one clock of loop delay, and the sampling
flip-flop's resolution time at ss, -40 C, 1.62 V leaves a short mean time between failures
(design notes, Metastability). `bash .ci/run` took 41 minutes on 8 cores in that run,
against an aim of 25 (design notes, Sign-off run times). kabru_ring and kabru_bias pass DRC,
LVS and extraction in `signoff run signoff/kabru_ring.toml` and `signoff run
signoff/kabru_bias.toml`. The datasheet (doc/datasheet.rst) gives every corner, the power
and the error terms, and signoff/pending the open items.

## Blocks

| Block | View | Ports |
|---|---|---|
| kabru_gm | xschem | vdda vssa vin en ibleed igm |
| kabru_bias | xschem, drawn (layout/kabru_bias.tcl) | vdda vssa en trim0 trim1 igm ibleed vbp vbn vin vring vclip |
| kabru_ring | xschem, drawn (layout/kabru_ring.tcl) | vring vssa en vbp vbn ring0 to ring6 |
| kabru_restorer | xschem | vdda vring vssa in out |
| kabru_core | SPICE (spice/kabru_core.spice) | vdda vssa vin en trim0 trim1 tap0 to tap6 |
| kabru_decoder | SystemVerilog (rtl/kabru_decoder.sv) | clk en taps[6:0] code[3:0] |
| kabru_model | SystemVerilog, real-number (rtl/kabru_model.sv) | vin en trim[1:0] taps[6:0] supply_current |

The leaf netlists are made from the schematics by `make netlist` into build/netlist, and
the layouts by `make layout` into build/layout, each from a Magic script that places the
kit's device generators. GDS and extraction output are never committed. The
decoder runs inside ngspice through d_cosim, from a library that Verilator builds
(`make cosim`), and around the real-number model in Icarus Verilog.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, Yosys, OpenROAD), the SKY130 PDK under PDK_ROOT, the stock
OpenROAD flow scripts in FLOW_HOME, Python with NumPy, SciPy, pytest and matplotlib, and the
sign-off command `signoff`, which
judges every figure against the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Step | Command |
|---|---|
| Set up and run the main job (build, tests, sign-off) | `bash .ci/run` |
| Set up, build and run the tests | `make check` |
| One bench at one corner | `signoff sim signoff/kabru.toml BENCH --corner tt` |
| Choose the trim codes | `make trim`: the trim search of `benches/dev/trim.toml` at the five corners, then `python3 -m kabru.trim write build/trim_search` writes `trim/codes.spice` (outside CI) |
| Mismatch spreads at tt, outside CI | `make mismatch` |
| Passives against transistors, outside CI | `make passives` |
| Tuning bow split by block (transconductor, bias, ring on its rail), outside CI | `make bow` |
| SNDR against amplitude and the SNDR budget, outside CI | `make records` |
| The decoder through the stock OpenROAD flow, or its reset test | `make flow`, `make reset` |
| The datasheet's curves from a sign-off run | `python3 -m kabru.plots build/signoff/kabru --run-name COMMIT` |

Figures that are not met yet, and parts not built yet, are listed in signoff/pending,
which CI prints.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Operation, pins, measured figures and their runs |
| doc/design_review.rst | Cases found in the review of the plan, and what covers each |
| doc/design_notes.rst | Recorded runs, and each design failure with its cause and fix |
