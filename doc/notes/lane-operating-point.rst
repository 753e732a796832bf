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

The lane therefore first runs a DC sweep of one source that scales every supply, control level and pad level
together from zero to full in 50 steps, with 400 iterations allowed a point. Most points converge from the one
before; where a stage turns on, a point falls back to gmin stepping (4 points at typical, 3 at slow). The last
point's node voltages become node sets for the lane's own operating point. At typical the sweep took 181 s of
one thread and the lane's operating point then converged by direct iteration (83 s), both on an idle machine.

At the other corners, all outside CI:

- slow: the sweep passes (256 s), but the lane deck's own operating point from its node sets did not finish
  in over 20 minutes of gmin stepping, so the lane deck now allows direct iteration only and fails if that
  fails. In the CI run of commit db2ace9 it failed that way.
- cold: the sweep passes up to 82 % of full supply (VCC 1.95 V, VDD 0.93 V) and fails before 85 %, with
  50, 100 and 200 points alike, so a stage's solution ends there (a fold) rather than the step being too
  coarse. Which stage it is has not been found.
- fast: the sweep also fails before full supply (not bisected).

Source stepping is switched off in both decks, because it restarts from zero supply and never passed on the
whole slice, and ngspice's last resort, a transient operating point of up to 10 us, is cut to two 1 ps steps.
The bench fails a deck that reaches it, because that state is not the operating point.
