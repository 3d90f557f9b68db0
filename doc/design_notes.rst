Design notes
============

These notes keep the runs that shaped the first transistor cut and every design failure
met on the way, with its cause and fix. Every figure names the command that produced it
and comes from the schematics (no block is drawn yet).

RUNS_SECTION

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
