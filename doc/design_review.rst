Design review
=============

Each review was made by reviewers who had no part in the work under review and who got
only the specification and the plan or the landed netlists. Each row gives the failing
case, its severity, the fix taken into the plan or the design, and the test or run that
covers it. A cover marked *later* does not exist yet and stands in the pending list.

Plan review
-----------

The plan was reviewed before any circuit was designed. The cases were worked by hand from
the kit's model parameters, and nothing was simulated. A second reading of the plan added
cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The follower alone bends the tuning curve. With 1.0 to 4.4 uA over the input
       span its gm R at 0.6 V is near 2.8 at tt and 2 at ss_cold, a 1.3 to 2.5%
       deviation from the best-fit line against 1.5% for the whole ring.
     - serious
     - A bleed sink of about 1.5 uA keeps gm R up at ss_cold and 0.6 V, and a matched
       copy is taken off after the igm mirror. Simulation gave gm R of 4.9 at ss_cold,
       not 8, and a 0.94% follower bow against its 0.8% share. Reaching 8 would cost
       about 3.6 uA more.
     - kabru_gm sweep at 9 inputs (design notes); tuning bench
   * - R2
     - The top code's corner spread left out the follower's V_GS, so the 1.0 V code at
       ff_hot reached 12.5 to 13.4, at or past the ring rate limit.
     - serious
     - The corner table is set from ff_hot and ss_cold inward, and the trim code is
       chosen by a centring rule.
     - quantizer bench at ss_cold and ff_hot
   * - R3
     - At the crossings (ff, 85 C, 1.62 V and ss, -40 C, 1.98 V) supply pushing adds to
       the resistor and V_GS spread, so the 1.0 V code wraps or the span falls near 5.5.
     - serious
     - Supply pushing is measured now. Both crossings are run in the corner work, a
       mend is tried, and a crossing that still fails stays a listed row.
     - both crossings as corners of the sign-off configuration; supply_pushing row
   * - R4
     - An unstarved pull-down in the active-load stage cannot match a starved stage
       (a step error of -0.8 to -1.1, or 1.7% ring nonlinearity).
     - serious
     - Stage 0's pull-down is starved by vbn devices, so both of its edges carry a net
       current near I_b.
     - phase bench at 0.6, 0.8 and 1.0 V (design notes); tuning bench
   * - R5
     - A count-of-ones map decodes a bubble across the wrap (y = 1000001) two steps off.
     - serious
     - Every one of the 128 states maps to the valid state at the least Hamming
       distance, ties toward the lower phase.
     - decoder map test over all 128 states; tracking bench
   * - R6
     - A planted fault that bypasses the degeneration resistor stops the ring, and a
       crash is no catch.
     - serious
     - The model fault is the resistor drawn at 60% of its length. A stopped ring
       measures 0 Hz and fails its row.
     - measurement test on a flat trace; the fault resistor_drawn_short, caught by the
       model's SNDR row
   * - R7
     - Each ring step swings about VDD - 0.6 V, not VDD/2, so C must be near 8.5 fF.
       Restorer crowbar is 0.3 to 1.1 uA each.
     - minor
     - Ring law and C restated. Restorers budgeted at 6 uA, total 24.5 uA.
     - supply bench
   * - R8
     - There was no SNDR budget. The second harmonic of a 1.5% bow limits SNDR to
       about 38 dB.
     - minor
     - SNDR budget added, with the bow held near 0.8% for the stretch goal.
     - model bench at every corner (the SNDR sits near 38 dB, set by the second
       harmonic)
   * - R9
     - The CPU estimate left out the fault reruns and the layout configurations.
     - minor
     - Estimate completed, about 106 CPU minutes.
     - bench minutes recorded in the design notes
   * - R10
     - The logic slack claim was about twice too high.
     - minor
     - At least 5 ns of setup slack is stated, with both slow Liberty corners timed.
     - flow bench at ss_n40C_1v60 and ff_n40C_1v95; ss_100C_1v60 timed once by hand
       (design notes)
   * - R11
     - The phase bench and the model agreement run fed the ring without kabru_gm, which
       needs an ideal current source.
     - minor
     - Every bench that biases the ring goes through kabru_gm from vin through 2 kOhm.
       The model's ring run forces the current at the bias's igm pin instead, since the
       model's current axis needs it, and its agreement run goes through kabru_gm.
     - every transistor bench (the common fixture); the model bench's agreement run
   * - R12
     - The first trim rule picked code 0 at tt, against code 1 in the tables.
     - minor
     - Centring rule, with each corner's code recorded.
     - trim bench and the generated table of codes
   * - S1
     - Stage 0 trips on a rising input at about 0.6 V while a starved stage trips near
       VDD - 0.6 V, so the ring6-rise to ring0-fall step was estimated 0.48 step short.
     - serious
     - Simulation showed 0.21 step short at 3.3 uA, and a larger error the case missed
       (ring0 rising 0.46 step late, from bias kicks and the load's drain). Stage 0 now
       has a 1.5 I_b load, a 3 I_b pull-down and a re-sized input device, with 1 pF on
       each bias line. The suggested 1.67 I_b pull-down left 0.33 step.
     - phase_step_error row at 0.8 V; phase bench at 0.6, 0.8 and 1.0 V (design notes)
   * - S2
     - The bleed sink sits at the follower's source voltage (tens of mV at ss_cold and
       0.6 V) while its subtracting copy sits near vbn, so the subtraction removes too
       much and bends the curve.
     - minor
     - The bow was 0.36% at ss_cold, not the 1.5% estimated. Two lvt replicas of the
       follower, gated by vin, hold the subtracting sink at the follower's source
       voltage, and the error falls to 0.02%. kabru_bias gains a vin port.
     - bleed_subtraction row of the project's configuration (at most 0.2% at every
       corner); gm_bias_case2 block bench with and without the replica (design notes)
   * - S3
     - In a single row in loop order ring6 returns across six stage pitches, about
       1.5 fF more than the other nodes, which costs about 0.18 step once extracted.
     - serious
     - The ring layout places the stages in folded order 0, 6, 1, 5, 2, 4, 3 and
       equalises the extracted capacitance of the seven ring nodes.
     - ring_node_spread row of kabru_ring; phase_step_error row on the extracted ring

Review of the first landing
---------------------------

Cases L1 to L5 came from runs of the landed schematics at the corners and inputs named,
and V1 to V8 from a reading of the ring rail section of the plan, with V4 run on a copy
of the ring block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ff, 85 C, 1.62 V with res and cap low the 1.0 V ring ran at 51.2 MHz, past the
       sample rate, and the quantizer aliased. The ring's frequency fell by about 0.95
       of itself per volt of vdda, which also bowed the tuning curve by 1.61% at ff_hot.
     - serious
     - The ring and its vbp diode run from vring, held by a native follower from a diode
       stack on a copy of the bias current (design notes, ring rail).
     - both crossings as corners of the sign-off configuration; supply_pushing row
   * - L2
     - The systematic step error was 0.21, 0.10 and 0.38 step at 0.6, 0.8 and 1.0 V.
     - serious
     - lvt switches sized for a half-rail trip point, stage 0 and the restorers set
       again on the phase bench.
     - phase_step_systematic row at 0.6, 0.8 and 1.0 V
   * - L3
     - The trim search picked code 0, the end of its range, at every corner.
     - minor
     - Offset units sized again for the rail (design notes).
     - trim bench; the generated table of codes
   * - L4
     - The start-up row read the first full swing while the bias was still settling.
     - minor
     - The startup bench also reports the time until the ring is within 1% of its final
       frequency.
     - startup bench figure settle_time_us (design notes)
   * - L5
     - The bleed bench read device currents by instance name, which extraction renumbers.
     - minor
     - The bench reads I_b from a bench-side copy of vbn and I_R from the
       transconductor's ground pin.
     - bleed_subtraction row on the extracted bias
   * - V1
     - On the rail the ring runs faster per microampere, so the landed transconductor
       would pass the sample rate at ff_hot.
     - serious
     - Degeneration and offset set again from ff_hot and the fast crossing inward.
     - quantizer bench at every corner including both crossings
   * - V2
     - At ss_cold the ring's frequency maximum lay above the 1.62 V supply.
     - serious
     - lvt devices throughout the ring and an lvt vbp diode lower the maximum to about
       1.25 V at ss_cold, where the follower's headroom leaves vring.
     - quantizer and tuning benches at ss_cold and at ss, -40 C, 1.98 V
   * - V3
     - A restorer on vdda fed by a rail swing switches off-centre and draws crowbar
       current.
     - serious
     - Two inverters on vring and a cross-coupled level shifter on vdda.
     - phase bench; supply bench
   * - V4
     - A rail fixed at the mid-scale current's maximum compresses the ring's curve.
     - serious
     - The stack carries (I_b + I_c)/2, so vring rises with the bias current.
     - tuning bench at every corner
   * - V5
     - The current budget had no line for the rail.
     - minor
     - Budget lines added (design notes).
     - supply bench
   * - V6
     - The offset reference runs from vdda and moves by about 14%.
     - minor
     - Kept on vdda and budgeted.
     - supply_pushing row
   * - V7
     - The ring's wells, vbp capacitor and ring6 dummy sat on vdda.
     - minor
     - kabru_ring has the pin vring and those parts sit on it.
     - lvs of kabru_ring
   * - V8
     - Stage 0 draws from the rail for half a period, and the rail's capacitor must be
       charged at enable.
     - minor
     - A drawn rail capacitor of about 2.5 pF in kabru_bias. vring is held at vdda while
       en is low and falls to its level when en rises.
     - startup bench at every corner and both temperature ends

Review of the ring rail plans
-----------------------------

Two plans for the ring rail were each given to a reviewer who had only the
specification, the plan and the landed netlists, and who built the plan and simulated
it on the schematic in the common fixture. The first plan held vring with a shunt, the
second with the native follower that was built. M1 and M2 are the first review's cases,
N1 to N3 the second's.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With pfet_01v8_lvt switches beside standard nfet switches a starved stage trips
       at 0.61 of the rail, so at tt the starved stages pull down in 1.33 to 1.51 steps
       and up in 0.58 to 0.69. The step error reached 0.31, 0.42 and 0.52 step at 0.6,
       0.8 and 1.0 V.
     - serious
     - The nfet switches are lvt too, both sized for a half-rail trip point, and stage
       0's input device is lvt.
     - phase_step_error and phase_step_systematic rows; DC trip sweep (design notes)
   * - M2
     - At ss, -40 C, 1.98 V and 0.6 V the taps swung 0.32 us after enable, while the
       ring frequency was still 6% low, settling with a time constant of about 0.4 us.
     - minor
     - The startup bench reports the time to within 1% of the final frequency, and the
       benches measure after it.
     - startup bench figure settle_time_us
   * - N1
     - With the plan's smaller switch gates the 1.0 V ring ran at 50.3 MHz at ff_hot and
       54.1 MHz at ff, 85 C, 1.62 V at trim code 0, past the ring rate limit.
     - serious
     - Switch gates and degeneration set again from the fast corners inward.
     - quantizer bench at ff_hot and at ff, 85 C, 1.62 V
   * - N2
     - The restorer's first inverter switched at 0.557 of a 1.244 V rail against the
       stage's 0.502, so the delay from ring1 to its output was 1.27 ns rising and
       0.82 ns falling, a step error of 0.18.
     - serious
     - The first inverter's nfet is lvt and its second inverter slower to rise, set on
       the phase bench.
     - phase_step_systematic row
   * - N3
     - The ring6 dummy gate at W = 0.87 um, L = 0.15 um has no pfet_01v8_lvt model bin.
     - minor
     - The dummy is drawn at a length the lvt bins cover.
     - every ring run

Review of the drawn core and the model
--------------------------------------

Held on the landed project after the ring and bias were drawn and the model, logic bench,
reset test and flow landed, with runs of a scratch deck of the whole quantizer on the
extracted ring and bias, the flow's power report and the model's parameters. The cases
are given in full in the review itself; this table keeps what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Above the range the code folded back: the ring passed the sample rate at 1.2 V at
       tt and ff_hot, and the analog current reached 72 uA at tt and 100 uA at ff_hot at
       1.8 V.
     - serious
     - The bias current has a floor and the transconductor's input a clip at 8/9 of
       vring (Bias floor and input clip in the design notes).
     - overload_ring_rate, overload_code_rise and overload_current rows at every corner
   * - K2
     - Below the range the ring stopped, because the net offset was negative at trim
       codes 0 and 1, and about 30 clocks of zero codes followed a return to 0.6 V.
     - serious
     - The offset is positive with the follower off at every trim code (Bias floor and
       input clip in the design notes).
     - overload_running and overload_recovery rows at every corner
   * - K3
     - The model stopped for good below the range and drifted at its ends (-5.6% at
       0.6 V), and its block run held the bias's vin pin and the bleed node at their
       0.8 V values.
     - serious
     - The block runs drive the real input over 0 V to vdda, the model keeps reading the
       input while its ring is slow or stopped, and it is compared with the whole core at
       0.6, 1.0 V and outside the range.
     - model agreement rows at 0.6, 1.0 V and outside the range at every corner
   * - K4
     - Taken tap by tap, the step that ends at tap 6's rise has a mean less three sigma
       of 0.689 step against 0.7.
     - serious
     - Met without a change to stage 0: with the bias floor and clip every one of the 14
       per-tap rows holds (worst 1.21 steps at three sigma), so its pending row was taken
       out.
     - the 14 phase_step_tap rows at tt
   * - K5
     - The decoder added two clocks of loop delay through a second sampling rank.
     - serious
     - The decoder decodes from the first rank with one register on the code; the
       sampling flip-flop's resolution time sets the metastability margin.
     - decoder_latency row (logic bench); flip-flop bench and MTBF in the design notes
   * - K6
     - The tuning bow is the ring's on its rail (1.56% of span), not the transconductor's.
     - serious for the stretch goal
     - Open: the ring's curve on its rail is straightened in the next piece of work.
     - stretch_sndr, listed in signoff/pending
   * - K7
     - The routed decoder's power estimate was five to seven times the analog core.
     - minor
     - One rank less, samplers without reset, a smaller clock tree, and activity read
       from the logic bench's own simulation of the routed netlist.
     - flow bench power figures
   * - K8
     - The white-FM estimate limits the SNDR near 50.7 dB, mostly the bias's noise.
     - minor
     - Open: the mirror devices move to a lower gm/I in the next piece of work.
     - model bench jitter figures
   * - K9
     - The phase bench measured from 0.3 us after enable, before the ring had settled.
     - minor
     - Every bench measures after the slowest settling that the startup bench records at
       its corners (1.71 us at ss_cold): the tuning, quantizer and overload benches from
       1.75 us or later, the model's runs from 1.75 us, and the tt-only phase, supply and
       tracking benches from 1.6 us, the longer of the two figures at tt.
     - bench decks, Sign-off run times in the design notes
   * - K10
     - The datasheet claimed every row at both crossings.
     - minor
     - The datasheet lists the corners of every row.
     - datasheet, Verification
   * - K11
     - CI took 33 minutes on 8 cores.
     - minor
     - The quantizer and overload benches read the code from the taps at the clock edges
       through the decoder's map instead of running the decoder RTL in the loop (the
       tracking bench still does); the overload bench no longer repeats the range; the
       trim search, which no row reads, left CI for `make trim`.
     - run times in the design notes; ci_time in signoff/pending while over 25 minutes

Review of the bias floor and input clip
---------------------------------------

The plan in the design notes (Bias floor and input clip) was reviewed twice before it was
built, each time by one reviewer who had no part in it and got only the specification,
the plan and the netlists it changes, and who simulated the plan's scratch netlist in a
scratch folder of the checkout. The first version bounded I_b with a pfet limiter on the
common source of the igm diode and its copy (cases F1 to F5). Its ceiling tracked the
ring's need poorly in scratch runs, so the second version clips the transconductor's input
instead (cases P1 to P6). Frequencies from the reviewer's whole-core transients come from
a schematic ring with 2 fF tap loads, which runs about 1.5 times faster than the extracted
ring, so they are compared against the landed core in the same run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The first plan's ceiling sat above the current that takes the ring to 13/14 of the
       sample rate at tt (5.86 against 5.65 uA at code 2) and ss_cold_1v98 (6.13 against
       5.90 uA), and its ratio to I_b at 1.0 V ran from 1.05 (ff_hot_1v62) to 1.46
       (ss_cold_1v98), rising by 36% at ss from 1.62 to 1.98 V.
     - serious
     - The pfet limiter was replaced by the input clip, which follows the input and the
       rail instead of vgate and the supply-dependent reference units.
     - overload_ring_rate row at every corner
   * - F2
     - At ff_hot_1v62, code 0, the limiter dropped 315 mV at a 1.0 V input and the
       frequency nonlinearity on a schematic ring rose from 0.55 to 2.23% of span.
     - serious
     - Limiter replaced (F1); the clip's knee was then moved away from the range (P3).
     - tuning_linearity at every corner
   * - F3
     - With a 0 V input at ss_cold the ceiling resistor on vgate took 433 of the 443 nA
       fed to the rail stack, vring fell to 0.96 V, the restorers stopped switching and
       the core drew 97 to 99 uA.
     - serious
     - The clip's divider hangs on vring, which the native follower drives, and the
       stack gains a copy of the injection diode, so it keeps I_th/2 with the follower
       off.
     - overload_running and overload_current rows at every corner
   * - F4
     - The peak-current budget had no margin: 59.6 uA at ff_hot by the reviewer's
       measure of the ring's current per MHz.
     - minor
     - Measured at vdda on the extracted ring at every corner.
     - overload_current row
   * - F5
     - The budgets used the old trim codes, though the offsets had moved by two units.
     - minor
     - The trim search was run again on the built design and trim/codes.spice
       regenerated.
     - trim search output
   * - P1
     - The clip sits in the signal path and its pass pair was biased at 10 to 19 nA. At a
       1.0 V input the bandwidth from vin to vclip was 17.5 MHz at tt and 6.8 MHz at
       ff_hot_1v62, and one sample after a 0.6 to 1.0 V step vclip was still 15 mV (tt)
       to 69 mV (ff_hot_1v62) low, a signal-dependent loop delay.
     - serious
     - The pass pair, its compensating pair and the sink carry one reference unit
       (about 0.17 uA at tt) instead of 9 nA, and a unit sink takes the compensating
       current back out of the divider's tap.
     - overload_recovery row; clip_delay row, the delay from vin to vclip timed by the
       tuning bench's steps to 1.0 and 1.05 V at every corner (open at ff_hot_1v62, 2.71 ns
       against 2 ns, in signoff/pending)
   * - P2
     - After a 0 V input vclip came back slowly: 57 mV (tt) to 135 mV (ff_hot_1v62)
       low one sample after a 0 to 1.0 V step, because vring fell with the follower off
       and vclamp followed it through the 10 to 19 nA source.
     - serious
     - The stronger bias of P1 lets vclamp follow the tap at once; the rail's own
       recovery remains.
     - overload_recovery row at every corner
   * - P3
     - With the ring loaded the clip sat 40 to 55 mV lower than the plan's unloaded
       budget (1.057 V at ff_hot_1v62 with vin at vdda), and vclip lost 13 mV at a
       1.0 V input there. The five-point nonlinearity of the core at ff_hot_1v62 rose
       from 0.62 to 1.50%.
     - serious
     - The tap moves from 9/11 to 11/13 of vring, the threshold from six to eight
       units so that the fast corners' curves sit lower, and the trim search centres the
       codes between 1 and 11.
     - tuning_linearity at every corner; overload_ring_rate
   * - P4
     - At ff_hot, code 0 and a 1.98 V input the core drew 58.4 uA against the 60 uA
       limit, and about 70 uA by hand estimate at trim code 3.
     - serious
     - The limit is judged at the trim code that each corner takes; the overload bench
       reports the highest analog current at every corner.
     - overload_current row
   * - P5
     - The input current was 10 to 19 nA, not the 9 nA the plan gave.
     - minor
     - The budget names the current as one reference unit.
     - design notes
   * - P6
     - At ss_cold_1v98 trim code 0 puts the rectifier's knee inside the range
       (I_b = 0.19 uA at 0.6 V, 6.3% nonlinearity of I_b).
     - minor
     - The search's rule already refuses a code whose 0.6 V code is below 1.
     - trim search output

Found after landing
-------------------

Case D1 came from an issue filed against the documents, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The phase-step row names no input, but was judged at 0.8 V alone; at 0.6 V the
       systematic part alone is 0.316 step (CI run of beca487).
     - serious
     - None; shares phase_step_systematic's cause and attempts.
     - phase_step_range, signoff/pending
