Input clip delay, attempt 2
===========================

Two reference units through the pass pair and two through the compensating pair (the vclip
sink, the vclamp feed and the tap sink each doubled), so that the pass pair's
transconductance near the knee doubles while the compensation keeps the clip point.

Scratch netlist of kabru_bias, run with every block as schematic through the tuning bench at
tt and ff_hot_1v62 (``signoff sim ... tuning --corner tt,ff_hot_1v62 --schematic``, against
the same run of the design as built; scratch folders in build/lead, not kept):

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt, as built
     - tt, two units
     - ff_hot_1v62, as built
     - ff_hot_1v62, two units
   * - Clip delay at 1.0 and 1.05 V (ns)
     - 0.67, 0.84
     - 0.61, 0.74
     - 1.29, 1.86
     - 1.09, 1.45
   * - Clip gain at 1.0 and 1.05 V
     - 0.988, 0.978
     - 0.981, 0.968
     - 0.952, 0.895
     - 0.934, 0.868
   * - Tuning nonlinearity (%)
     - 0.78
     - 0.85
     - 0.47
     - 0.62

The delay falls by about a fifth at ff_hot_1v62, less than the doubled current alone would
suggest, and the knee moves further into the range: the gain at 1.0 V falls from 0.952 to
0.934 and the tuning curve bends by 0.15% more. Scaled to the extracted design's 2.71 ns, the delay at
1.05 V would stay above 2 ns. Not built.
