Recovery after an overload, attempt 3
=====================================

Twice the transconductance on the bias lines: the igm-to-sum mirror, the vbn diode, the vbp
copy and the vbp diode each doubled (and the floor copy with them), so that vbn and vbp
carry twice the ring's starving current at the same voltages and recharge about twice as
fast.

Same scratch deck, netlists and count as attempt 2 (schematic core).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_1v98
   * - Clocks to recover, design as built (after 0 V, after vdda)
     - 23, 8
     - 108, 80
   * - Clocks to recover, doubled lines
     - 15, 5
     - 107, 104
   * - Analog current at 0.6 V, as built and doubled (uA)
     - 13.1, 14.2
     - 16.0, 17.7
   * - Analog current with vdda at the input, as built and doubled (uA)
     - 43.2, 51.6
     - 59.4, 71.5

The return from 0 V shortens from 23 to 15 clocks at ss_cold but not to 10, and the
current with vdda at the input rises past the 60 uA row at ss_cold_1v98. At ss_cold_1v98
the count is held up by the steady-state code of 4 against a mean of 2.91 (attempt 2).
Reaching 10 clocks needs the bias nodes (igm, vbn, vbp and the rail's gate) to settle to a
few percent within 0.2 us; twice the current on two of them took the count from 23 to 15
clocks and cost 8 to 12 uA in overload, so the row stays unmet with the design as built.
