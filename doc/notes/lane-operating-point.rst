Lane operating point
====================

The lane deck now starts from the operating point of the whole slice, with a short current push on one node
of each ring, and the supply ramp has moved to the power_up bench. The operating point is solved with the
sparse solver, because the npn13G2 stages lose it under KLU (a singular matrix at the replica's select
follower, xosc.hb). At typical a transient of the whole slice runs about 20 % slower with the sparse solver
than with KLU.

The operating point of the whole slice is still fragile in ngspice. Every block reaches its own, and the
failures come from the slice as a whole. The runs made so far, all with `.option rshunt=1e9`:

- Without the TSPC stages (their outputs left on the shunt resistors) the slice converged at typical by
  dynamic gmin stepping in 82 s. With the first TSPC stages it did not, because their dynamic nodes float
  while the 2 GHz clock is static. Weak keepers on those nodes fixed that part.
- With the keepers and the faster idac amplifier, the lane deck converged at typical, but the transient
  stopped at its first time point in match_delay, whose select pair sat in saturation (see
  match-delay-select-saturation.rst).
- With match_delay mended, gmin stepping, source stepping and the transient operating point all failed at
  typical. Node sets for every net of the slice taken from the converged run above did not help (13 minutes
  of direct iteration, then gmin stepping), nor did a gmin of 1e-9 S, nor (as a diagnostic only) switching
  off the HBTs' self-heating. The same deck of the slice with static pad drive fails at slow and cold as well.

Each failure begins with the VBIC model's temperature limiter receiving NaN in the first iteration, in
gvco_pair, ddff, dcc, clkbuf and cml_div2 alone as well, so a first Newton step that leaves a stage far from
any solution is the likely cause. The next step is to find the device that returns NaN at the starting point
and to give its stage a bias that holds from zero, rather than further solver options.
