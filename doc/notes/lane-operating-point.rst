Lane operating point
====================

The lane deck starts from the operating point of the whole slice, with a short current push on one node of
each ring, and the supply ramp lives in the power_up bench. The operating point is solved with the sparse
solver, because the npn13G2 stages lose it under KLU (a singular matrix at the replica's select follower,
xosc.hb).

ngspice does not find the slice's operating point by itself. Every block reaches its own, but on the whole
slice dynamic gmin stepping, source stepping and the transient operating point failed at typical, and the
slice deck failed at slow and cold in every variant tried: node sets taken from an earlier converged run, a
gmin of 1e-9 S, `.option rshunt=1e9`, and (as a diagnostic only) HBT self-heating switched off. Each failure
begins with the VBIC model's temperature limiter receiving NaN in the first iteration, which happens in
gvco_pair, ddff, dcc, clkbuf and cml_div2 alone as well. At 125 C even a single npn13G2 diode fed by a
resistor gives NaN in the first Newton step, so source stepping, which starts every junction from its default
guess, cannot pass.

The fix is a continuation in the bench rather than a change of solver. The lane first runs a DC sweep of one
source that scales every supply, control level and pad level together from zero to full in 50 steps, so each
point starts from the solution of the one before. The last point's node voltages become node sets for the
lane's own operating point, which then converges by direct iteration. At typical the sweep took 181 s of one
thread and the operating point 83 s, both on an idle machine, with the TSPC stages as landed.
