Recovery after an overload, attempt 1
=====================================

A keeper of one reference unit drawn from the igm diode and returned at the sum node, so
that the igm diode would stay on with the follower off at a 0 V input and the bias lines
would not have to recharge from the floor.

Built in the scratch netlist of kabru_bias during the bias floor and clip work and run
through the trim search at tt. With the threshold injected into igm, a unit drawn there only
lowered the threshold, and the unit returned at the sum node came straight off the floor:
the floor at a 0 V input fell to 0.14 uA at tt and the igm diode still turned off. No
overload run was made of it. The two units on igm that remain of it are counted in the
threshold of the design as built (design notes, Bias floor and input clip; Design failures).
