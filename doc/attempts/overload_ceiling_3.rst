Ceiling above the range, attempt 3
==================================

A replica of the transconductor on a tap of vring setting a pfet limiter, so that the
ceiling follows the input path and the rail rather than vdda.

Built in the scratch netlist of kabru_bias and run through the trim search and the tuning
bench. Its knee bent the tuning curve further (3.0% at ss_cold against the locked 1.5%),
and I_b fell by 1.3% above the ceiling, which would fold the code back. The design as built
keeps the clip at 8/9 of vring with a unit bias, where every locked row holds and the
overload rows miss as listed in signoff/pending.
