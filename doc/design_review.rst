Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Their cases were worked by hand from the kit's model
parameters; nothing was simulated at review. A second reading of the plan added cases
S1 to S3. Each row gives the failing case, its severity, the fix taken into the plan or
the design, and the test or run that covers it. A cover marked *later* does not exist yet
and stands in the pending list.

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
     - tuning bench at 1.62 and 1.98 V (design notes); crossings *later*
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
     - measurement test on a flat trace; model fault *later*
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
     - model bench *later*
   * - R9
     - The CPU estimate left out the fault reruns and the layout configurations.
     - minor
     - Estimate completed, about 106 CPU minutes.
     - bench minutes recorded in the design notes
   * - R10
     - The logic slack claim was about twice too high.
     - minor
     - At least 5 ns of setup slack is stated, with both slow Liberty corners timed.
     - flow bench *later*
   * - R11
     - The phase bench and the model agreement run fed the ring without kabru_gm, which
       needs an ideal current source.
     - minor
     - Every bench that biases the ring goes through kabru_gm from vin through 2 kOhm.
     - every transistor bench (the common fixture)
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
     - phase bench on the extracted ring *later*
