Recovery after an overload, attempt 2
=====================================

The bias lines' capacitors cut to a quarter: MCP and MCN in kabru_ring at L = 3 um in place
of 12 um (W = 10 um), so that vbn and vbp, the slowest nodes after a return to 0.6 V,
recharge faster.

Scratch netlists of the schematic core (gm, bias, ring and restorers), in a scratch deck
that holds 0.6 V from enable, steps to 0 V at 2.0 us, back to 0.6 V at 3.3 us, to vdda at
5.5 us and back at 6.8 us, with the codes read from the taps at the clock edges and the
recovery counted as the overload bench counts it (``signoff sim ... --corner
ss_cold,ss_cold_1v98 --schematic``; the deck and netlists are in build/lead and not kept).

.. list-table::
   :header-rows: 1

   * - Clocks to recover (after 0 V, after vdda)
     - ss_cold
     - ss_cold_1v98
   * - Design as built (schematic)
     - 23, 8
     - 108, 80
   * - Capacitors at a quarter
     - 26, 5
     - 93, 99

The return from vdda shortens at ss_cold, the return from 0 V does not: vbn and vbp settle
in about 0.4 and 0.9 us after a 0 V input because the igm node first slews down from about
1.5 V with the small net current of a 0.6 V input, and vbp follows vbn and the rail. At
ss_cold_1v98 the code at 0.6 V (mean 2.91) shows a 4 every ten or so clocks in steady state,
where the 0.69-step tap at 0.6 V puts four crossings inside one clock, so the count there
stops only where the record ends. The phase steps were not run with the smaller capacitors,
which were put on the lines against the ring's kickback (design notes, Step balance).
