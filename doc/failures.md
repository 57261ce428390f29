# Design failures

Each failure met while building sunline, with its cause and the fix.

## Photodiode model leaked more than any dark current

The first photodiode model instanced the kit's n+/p-substrate diode (dantenna, 10 um x 10 um)
for its junction capacitance. At 1.2 V and 70 C that model carries 0.26 nA of soft-breakdown
reverse current, five times the dimmest pixel's photocurrent and far above the dark current,
and it would have made the dark scene fire before the time-out. The bench model now takes only
the charge and forward current of the kit's junction parameters, with the dark current set
apart (doubling every 8 C).

## Forward junction did not converge

With the forward current written as a plain exponential, a node lit with 1 uA at the operating
point went to -1e9 V: a behavioural source has no junction limiting, so Newton's steps ran away.
The exponential now continues as a straight line beyond 30 thermal voltages, and the node
settles at -0.64 V. The depletion charge is carried on linearly beyond half the built-in
voltage of forward bias, as SPICE does with fc, so it stays defined there.

## Line floated at the tfns operating point

ngspice solves the operating point before Icarus runs, and the co-simulated rst outputs read 0
there, so every lit pd floated and the transient could not start. A power-on pulse is ORed onto
rst and tstart in the bench's readout model, giving them the level that rst_n low sets in the
readout's flops; it ends after the first clock edge.
