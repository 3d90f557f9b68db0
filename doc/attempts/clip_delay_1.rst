Input clip delay, attempt 1
===========================

The clip's native pass pair, its compensating pair and their sinks biased at one reference
unit (about 0.17 uA at tt) in place of 9 nA, after review case P1 (design review, Review of
the bias floor and input clip).

At 9 nA the reviewer's scratch runs gave a bandwidth from vin to vclip of 17.5 MHz at tt and
6.8 MHz at ff_hot_1v62, with vclip 15 to 69 mV short one sample after a 0.6 to 1.0 V step.
With one unit, the design as built, the clean-clone CI run of beca487 (tuning bench, extracted
ring and bias) gives a delay at the half-way point of 50 mV steps to 1.0 and 1.05 V of 0.94
and 1.18 ns at tt, 0.95 and 1.43 at ss_cold, 1.18 and 1.48 at ff_hot, 0.51 and 0.59 at
ss_cold_1v98, and 1.87 and 2.71 ns at ff_hot_1v62, where the clip's knee reaches the range
(small-signal gain 0.95 at 1.0 V and 0.90 at 1.05 V). The row's 2 ns is missed at
ff_hot_1v62.
