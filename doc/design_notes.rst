Design notes
============

These notes keep the runs that shaped the first transistor cut and every design failure
met on the way, with its cause and fix. Every figure names the command that produced it
and comes from the schematics, since no block is drawn yet.

Ring rail
---------

Cause
~~~~~

A starved stage trips its neighbour only after its input has travelled about
vdda - V_GS, so with the ring on vdda its period follows the supply. The ring
ran 1.41 times faster at 1.62 V than at 1.98 V (tt, 0.8 V input), the quantizer
aliased at ff, 85 C and 1.62 V, and the tuning curve bowed by 1.61% at ff_hot.
Trim cannot absorb this, because supply and temperature move after a part is
trimmed. The ring's swing is therefore held on its own rail, vring, which does
not follow vdda.

Plan
~~~~

The rail is the source of a native NMOS follower in kabru_bias, whose gate sits on a
diode stack that carries a copy of the bias current.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Design
   * - Reference current
     - One pfet_01v8_lvt unit copy (W = 4 um, L = 2 um) of the two-unit igm diode, so
       (I_b + I_c)/2 flows into the stack. It comes from the transconductor and not from
       a resistor on vdda, so it does not follow the supply.
   * - Reference stack
     - A pfet_01v8_lvt diode (W = 4 um, L = 2 um) over an nfet_01v8 diode (W = 1 um,
       L = 2 um), through an enable switch to vssa. Its top node vgate sits at
       V_SG,p + V_GS,n of the ring's own device kinds, about 1.40 to 1.45 V at tt. One
       nfet_01v8 gate capacitor of 10 x 10 um (about 0.85 pF) holds vgate.
   * - Follower
     - sky130_fd_pr__nfet_03v3_nvt (native, W = 40 um, L = 0.9 um, the longest length
       the kit's models cover), drain on vdda, gate on vgate, source on vring. Its V_GS
       at the ring's 5 to 15 uA is 0.1 to 0.3 V and moves with the thresholds in the
       same direction as the stack, so vring tracks the corner by about one threshold
       rather than two. A standard-threshold follower would need its gate above vdda at
       ss_cold.
   * - Rail capacitor
     - Three nfet_01v8 gate capacitors of 10 x 10 um (about 2.5 pF) from vring to vssa,
       drawn in kabru_bias beside the follower.
   * - Enable
     - With en low the igm diode is already pulled to vdda, so the reference copy is
       off. pfet_01v8 switches pull vgate and vring to vdda and the stack's foot switch
       is open. The follower then has no V_GS and no V_DS, vbp sits at vssa and vbn at
       vdda as before, every ring node is at a rail and no branch conducts. When en
       rises the switches open, vgate falls to the stack voltage, and vring follows as
       the ring draws its current.
   * - Loop
     - The follower has no feedback amplifier and no self-biased reference, so there is
       no stability row. The startup bench also reports the time from en until the ring
       frequency is within 1% of its final value, and every bench's measurement window
       starts after it. The gate
       capacitor keeps the follower's output from turning inductive against the rail
       capacitor, since the stack's impedance is about 100 kOhm.
   * - Headroom
     - At 1.62 V the reference copy needs about 0.15 V, so vgate stops near 1.47 V and
       vring near 1.25 V at ss_cold. The ring at ss_cold has its frequency maximum near
       there, so its frequency moves little.
   * - Ring
     - kabru_ring loses vdda and gains the pin vring. Every PMOS becomes pfet_01v8_lvt on
       vring: the starving and stage 0 load units (W = 4 um, L = 2 um), the switches,
       the dummy gate on ring6 and the vbp gate capacitor. The NMOS switches become
       nfet_01v8_lvt too, because an lvt PMOS switch beside a standard NMOS switch puts
       a starved stage's trip point at 0.61 of the rail. With pfet_01v8_lvt at
       W = 0.64 um, L = 0.5 um over nfet_01v8_lvt at W = 0.64 um, L = 0.375 um the trip
       point sits at 0.50 of a 1.25 V rail at tt (0.48 at ss_cold, 0.52 at ff_hot, from a
       DC sweep of one stage). Stage 0's input device is set again on the phase bench
       for equal ring0 steps. Ports: vring vssa en vbp vbn ring0 to ring6.
   * - vbp diode
     - pfet_01v8_lvt (W = 4 um, L = 2 um) with its source and well on vring.
   * - Restorer
     - Ports vdda vring vssa in out. Two inverters on vring (the first pfet_01v8_lvt
       W = 0.42 um, L = 0.5 um over nfet_01v8 W = 0.42 um, L = 0.5 um, with its
       threshold near half the rail) drive a cross-coupled level shifter on vdda (nfet
       pull-downs W = 0.84 um, L = 0.15 um, pfet_01v8 loads W = 0.42 um, L = 0.5 um).
       The tap falls through the second inverter and one pull-down, and rises through
       one pull-down and one load, so the two edges take about equal time. No branch
       conducts statically at any supply.
   * - Transconductor
     - The ring runs about 1.3 times faster per microampere on the rail, so the
       degeneration rises from 78 to about 140 kOhm (three res_high_po_0p35 units of
       L = 45 to 47 um, set from ff_hot inward). The follower stays three W = 7 um,
       L = 1 um devices, and the bleed stays ten units (about 1.7 uA).
   * - Offset
     - The subtracting sink carries five units more than the bleed, a fixed 0.85 uA that
       lowers the curve at trim code 0. The offset is one fixed unit plus two and four
       units on trim0 and trim1, so the centring rule picks an inner code at tt while
       I_b stays positive at 0.6 V at code 0 at every corner. The offset reference stays
       on vdda.
   * - Corners
     - ff, 85 C, 1.62 V with res and cap low, and ss, -40 C, 1.98 V with res and cap
       high, become project corners of the sign-off configuration (corner_index 3 and 4),
       each with its own trim code.
   * - New rows
     - supply_pushing: the 0.8 V ring frequency changes by at most 10% from 1.62 to
       1.98 V at tt. phase_step_systematic: the step error without mismatch is within
       0.15 step at 0.6, 0.8 and 1.0 V at tt.

A shunt rail was tried first and is not kept: a copy of five I_b fed vring from vdda
and the same pfet_01v8_lvt and nfet_01v8 diode pair took the rest. Its vring followed
the sum of two thresholds (1.02 V at ff_hot, 1.49 V at ss, -40 C, 1.98 V, against
1.28 V at tt at the lowest input), so the ring ran faster per microampere at ff and
slower at ss. That left the mean code at 1.0 V above the ring rate limit at ff_hot
with every degeneration that kept a 6-code span at the ss crossing. Its feed also cost
6 I_b against the follower's (I_b + I_c)/2.

Budgets
~~~~~~~

Analog current at 0.8 V and tt. The trial column is the plan on the schematic, from a
copy of the supply bench with the current split by branch.

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget (uA)
     - Trial (uA)
   * - Follower, resistor and bleed; copy of I_R + I_c less the sinks; offset
       reference and copies
     - 8.0
     - 7.4
   * - Follower current into the ring, vbp branch and restorer rail inverters
     - 10.0
     - 9.5
   * - Reference stack
     - 2.0
     - 1.9
   * - Restorers, level shifters on vdda
     - 4.5
     - 4.4
   * - Total
     - 24.5
     - 23.2

Tuning nonlinearity, share of span at the worst corner: follower 0.8%, mirrors and
bleed 0.2%, ring on the rail 0.3%, rail moving with I_b 0.1%, margin 0.1%.

Phase-step error, in steps: systematic 0.12 (stage 0 against the starved stages, rise
against fall, restorer edges, rail ripple from stage 0's load), random three sigma 0.15,
margin 0.03.

Trial figures
~~~~~~~~~~~~~

The plan was run on the schematic as a copy of the tuning bench, at trim code 0, with
three degeneration units of L = 47 um, before the offset change and before the switch
change (the trial ring had pfet_01v8_lvt switches of W = 1.875 um, L = 0.35 um over
nfet_01v8 switches of W = 0.42 um, L = 0.375 um).

.. list-table::
   :header-rows: 1

   * - Corner
     - vring over 0.6 to 1.0 V (V)
     - Ring at 0.6 and 1.0 V (MHz)
     - Nonlinearity (%)
   * - tt
     - 1.20 to 1.26
     - 15.7, 40.9
     - 0.81
   * - ss_cold
     - 1.26 to 1.27
     - 11.1, 36.8
     - 0.66
   * - ff_hot
     - 1.13 to 1.20
     - 18.7, 41.4
     - 0.92
   * - ff, 85 C, 1.62 V
     - 1.08 to 1.15
     - 18.5, 41.4
     - 1.03
   * - ss, -40 C, 1.98 V
     - 1.31 to 1.36
     - 12.1, 37.4
     - 0.65

At tt and 0.8 V the ring ran at 28.62 and 28.78 MHz at 1.62 and 1.98 V, a change of
0.6% against 41% before. The analog current at tt and 0.8 V was 23.2 uA.

Recorded runs
-------------

Each run below was made in this checkout with the command shown, on the schematic netlists
(build/netlist, from ``make netlist``). Block benches live in benches/dev and are listed in
benches/dev/blocks.toml, which CI does not run.

Transconductor and bias (review case R1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/dev/blocks.toml gm_bias --out build/blocks`` sweeps vin over nine
inputs from 0.6 to 1.0 V through 2 kOhm, trim code 0, and reads I_b from one NMOS and one
PMOS unit copy.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - I_R at 0.6 and 1.0 V (uA)
     - 1.63, 5.46
     - 0.96, 4.49
     - 2.35, 6.58
   * - I_R deviation from its best-fit line (% of span)
     - 0.71
     - 0.94
     - 0.60
   * - I_b deviation, NMOS copy (% of span)
     - 0.62
     - 0.86
     - 0.50
   * - gm R of the follower at 0.6 V
     - 5.9
     - 4.9
     - 6.4
   * - Supply of gm and bias at 0.8 V (uA)
     - 14.7
     - 10.8
     - 19.0
   * - vbn settling after en rises (us)
     - 0.12
     - 0.26
     - 0.12

The follower misses the review's gm R of 8 and its 0.8% share of the bow at ss_cold
(0.94%). Reaching gm R = 8 would take about 2.4 uA of bleed at ss_cold, 3.6 uA more supply.
The binding figure is the whole tuning curve, which the tuning bench measures.

Bleed subtraction (second review, case S2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/dev/blocks.toml gm_bias_case2 --out build/blocks`` runs the bias as
drawn beside a copy whose replica gates are tied to vdda.

.. list-table::
   :header-rows: 1

   * - At 0.6 V
     - tt
     - ss_cold
     - ff_hot
   * - Bleed sink and subtracting sink drain voltages, with replica (mV)
     - 132, 139
     - 83, 89
     - 173, 181
   * - Subtracting sink drain voltage without replica (mV)
     - 674
     - 696
     - 659
   * - Bow of the subtraction error, with and without replica (% of span)
     - 0.002, 0.16
     - 0.024, 0.36
     - 0.006, 0.11

Ring and restorers
~~~~~~~~~~~~~~~~~~

``signoff sim benches/dev/blocks.toml ring --corner tt --out build/blocks_ring`` biases the
ring from a bench-side current into a diode pair (this block bench only), with seven
restorers driving dfxtp_1 loads clocked at 50 MHz.

.. list-table::
   :header-rows: 1

   * - I_b (uA)
     - 1.5
     - 3.3
     - 5.3
   * - Ring frequency (MHz)
     - 9.71
     - 23.59
     - 39.80
   * - Worst systematic phase step (steps)
     - 0.28
     - 0.048
     - 0.34
   * - Ring current (uA)
     - 3.60
     - 7.93
     - 12.67
   * - Seven restorers (uA)
     - 2.70
     - 3.14
     - 3.57

Phase steps against input (review case R4, second review case S1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kabru.toml phase --corner tt --samples 0 --at phase_input=0.6,0.8,1.0
--out build/phase_inputs`` runs the whole core through kabru_gm, without mismatch.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - 0.6
     - 0.8
     - 1.0
   * - Worst phase step error (steps)
     - 0.21
     - 0.10
     - 0.38
   * - Step opened by tap6 falling, the ring0 fall (fraction of a step)
     - 0.79
     - 1.10
     - 1.38

Stage 0's rising-input trip point climbs with I_b faster than a starved stage's, so its
fall step lengthens with input. The locked row is judged at 0.8 V only. The model will need
the step fractions at each input.

Supply pushing (review case R3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kabru.toml tuning --corner tt --at vdd=1.62,1.98 --out build/pushing``,
beside the tuning bench at tt and 1.8 V from the whole sign-off run.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - 1.62
     - 1.80
     - 1.98
   * - Ring frequency at 0.8 V (MHz)
     - 31.70
     - 26.89
     - 22.54
   * - Ring frequency at 1.0 V (MHz)
     - 47.76
     - 42.04
     - 35.72
   * - Tuning nonlinearity (% of span)
     - 0.53
     - 1.06
     - 1.65

Supply pushing at 0.8 V is about -25 MHz/V, and the ring runs 1.41 times faster at 1.62 V
than at 1.98 V. At 1.62 V and 1.0 V the ring passes 13/14 of the sample rate (47.8 MHz
against 46.4 MHz), so the low-supply crossing at ff and 85 C will fail ring_rate unless it
is mended.

Tuning linearity at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning curve bows upward at high supply and misses the 1.5% limit at ff_hot (1.61%).
Each attempt below changed one thing in a copy of the netlists and ran the tuning bench
(``signoff sim CONFIG tuning --corner ff_hot``, and tt beside it). None is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_hot (%)
     - tt (%)
     - Why it is not kept
   * - Starved PMOS switches twice as wide
     - 1.50
     - 1.02
     - The span at ff_hot falls to 5.4 codes
   * - Starved NMOS switches at L = 0.15 um
     - 1.52
     - 1.04
     - The ring at tt and 1.0 V reaches 45.4 MHz, next to the ring rate limit
   * - Starving PMOS units twice as wide, in the ring and the vbp diode
     - 1.96
     - 1.58
     - Worse
   * - Starved NMOS switches twice as wide
     - 1.50
     - 1.13
     - The span at ff_hot falls to 5.9 codes
   * - Bleed current doubled (3 uA)
     - 1.49
     - 1.21
     - ss_cold worsens from 0.49% to 1.45%, and 3 uA more supply

The row stays in the pending list with its figure. A ring rail derived from the bias, the
mend named in the plan for supply pushing, is the next candidate, in the corner work.

Sign-off run times
~~~~~~~~~~~~~~~~~~

``bash .ci/run`` in a fresh clone with an empty HOME took 8 min 25 s on 8 cores, of which
``signoff run signoff/kabru.toml`` took 7 min 59 s and the build and tests 22 s. Minutes of
one thread for each bench, from the times of its run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - quantizer
     - 3
     - 11.1
   * - tracking
     - 1
     - 2.8
   * - supply
     - 1
     - 0.8
   * - tuning
     - 3
     - 6.8
   * - phase
     - 30
     - 15.3
   * - startup
     - 6
     - 3.7
   * - bleed
     - 3
     - under 0.1
   * - faults (supply and tracking reruns)
     - 2
     - 2.4 (wall)

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - igm fell to about 0.6 V and pushed the follower toward triode
     - A pfet_01v8 igm mirror needs a source-gate voltage of 1.2 V at tt and 1.3 V at
       ss_cold
     - The igm mirror uses pfet_01v8_lvt
   * - vref took 0.73 us to settle at tt and 0.84 us at ss_cold
     - The 3.7 MOhm reference charges every unit gate on vref
     - A 10 x 10 um MiM capacitor kicks vref from a delayed copy of en, giving 0.13 and
       0.20 us
   * - With en low the bias leaked 85 nA at ff_hot
     - Minimum-length enable switches and the reference switch leak at 85 C
     - L = 0.5 um on the enable logic and switches, L = 1 um on the reference switch,
       giving 4.8 nA
   * - The bleed sink sat at 85 mV at ss_cold and 0.6 V while its subtracting copy sat at
       690 mV, so the subtraction took 0.18 uA too much (0.39% bow of I_b)
     - The two sinks of I_c saw different drain voltages
     - Two lvt replicas of the follower, gated by vin, hold the subtracting sink at the
       follower's source voltage (89 mV). The error falls to 0.005%
   * - The nearest-state search written as logic synthesised to 307 cells
     - Yosys kept the 14 distance computations as logic
     - The map is a table built at elaboration, 123 cells in all
   * - vlnggen built no library from the .sv sources and still exited 0
     - vlnggen names its output after the first argument ending in .v, and does not
       return the build's status
     - The Makefile links the wrapper under a .v name and checks that the library exists
   * - The starved stages' steps alternated 0.65 and 1.35
     - A long-L pfet_01v8 switch needs about 1.1 to 1.2 V of gate drive at I_b, so the
       stages tripped early on a rising input
     - PMOS switch at L = 0.15 um, with both switches sized for equal travel
   * - The restorer's threshold sat far below vdd/2, and at L = 0.15 um it drew 4 to 9 uA
     - pfet_01v8 at long L is too weak beside the NMOS
     - The restorer PMOS is pfet_01v8_lvt at L = 1 um
   * - Stage 0 copies came out of ratio
     - In the kit's models the current does not scale with W at fixed L (W = 1 carries
       1.54 times the current per um of the W = 4 PMOS unit)
     - Stage 0 is built from whole mirror units only, with a series pair for the half unit
   * - One half period ran faster than the other by about 0.065 step
     - The stage 0 load and pull-down switch once a half period and kick vbp by 31 mV and
       vbn by 20 mV
     - About 1 pF of MOS gate on each bias line
   * - ring6 settled faster than the other ring nodes
     - Stage 0's input is a single NMOS gate, lighter than a starved stage's input
     - A dummy PMOS gate on ring6
   * - The ring0 fall step was 0.46 step long and the ring0 rise 0.21 step short at 3.3 uA
       with the plan's stage 0; the second review's 1.67 I_b pull-down left 0.33 step
     - Bias kicks, the load's drain on ring0 and the missing head start of a switch node,
       beside the early trip that the review found
     - A 1.5 I_b load, a 3 I_b pull-down, a re-sized input device and the bias line
       capacitance, giving 0.048 step on the block bench
   * - The mean code spanned 5.75 codes at ff_hot, under the 6-code limit
     - The ring runs 27% fewer codes per uA at 1.98 V than at 1.8 V, and 90 kOhm gave too
       small a current span
     - Degeneration lowered to 78 kOhm (three units of L = 26 um), giving 6.78 codes
   * - Three trim searches run at once overwrote each other's folders
     - Each signoff sim of one bench empties the same output folder
     - One signoff sim over all three corners, with -j 3 and its own --out folder
   * - The figure names of the phase bench moved from one mismatch sample to the next
     - The steps were named by their place after the start of the window
     - Each step is named by the tap edge that opens it
   * - The tracking run saw codes 7 to 12 only
     - 256 clocks of a 100 kHz sine cover half a period, and the sine started at its
       mid-point
     - The sine starts at its trough, so the run sweeps the whole input range once
