Ceiling above the range, attempt 1
==================================

A pfet limiter on the common source of the igm diode and its copy, its reference a
res_high_po from vgate into an lvt diode, so that I_b, and with it the ring rate, the code
and the analog current, stop rising above the range.

Built in scratch netlists of kabru_bias and run in DC sweeps of the transconductor into the
bias at the five corners, and reviewed as a plan (design review, Review of the bias floor
and input clip, cases F1 to F5). The ceiling ran from 1.05 to 1.46 times I_b at 1.0 V across
the corners, rising with vdda through the rail stack and the resistor, so where it was low
enough at the fast crossing it cut into the range at ss_cold, and the limiter's drop bent
the tuning curve at ff_hot_1v62 (case F2). It was not built further; the input clip replaced
it (design notes, Bias floor and input clip).
