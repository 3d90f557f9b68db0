Design notes
============

These notes keep the runs that shaped the first transistor cut and every design failure
met on the way, with its cause and fix. Every figure names the command that produced it
and comes from the schematics, since no block is drawn yet.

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
