Ceiling above the range, attempt 2
==================================

The input clip with its tap at 9/11 of vring and a 9 nA bias on the native pass pair, so
that vclip, I_R and everything copied from it stop rising about 0.1 V lower than in the
design as built.

Built in the scratch netlist of kabru_bias and run through the trim search and the tuning
and overload benches on the extracted ring. The fast corner held the ring at 0.914 of the
sample rate (ff_hot) with vdda at the input, below 13/14, but the clip's knee reached the
range: the tuning nonlinearity rose to 1.71% at ss_cold and 1.91% at ff_hot_1v62 against
the locked 1.5%, and the 9 nA pass pair was too slow for the loop (design review, case P1).
