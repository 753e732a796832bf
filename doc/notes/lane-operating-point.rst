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

The lane therefore first runs a DC sweep of one source that scales every supply, control level and driver
level together from zero to full in 50 steps, with 400 iterations allowed a point. Most points converge from
the one before; where a stage turns on, a point falls back to gmin stepping (4 points at typical, 3 at slow).
The last point's node voltages become node sets for the lane's own operating point.

The sweep deck first held the pads at idle levels through 50 ohm, and at slow the lane deck's operating point
then failed by direct iteration. The sweep deck is now the lane deck at time zero: the same drivers, channel,
neighbours and codes, each driver a source at its first PWL level scaled by the sweep. At typical the lane's
operating point converges by direct iteration. At slow it still does not. ngspice's last resort, a transient
operating point cut to two 1 ps steps, did run from the node sets, but a lane deck at slow run that way outside
CI started with vbias at 0.556 V against the sweep's 0.655 V, and the match_delay output 163 mV away. That start
is not the operating point, so the bench stops ngspice as soon as it falls back.

Node sets reach only the named nodes, and ngspice lets them go after the first iterations, so the lane deck now
holds every named node of the slice at the sweep's last point with .ic while the operating point is solved, and
checks its bias and data nodes just before the rings are pushed (20 ps) against the sweep, within 10 mV. At
typical the held operating point converged and the lane ran from it (signoff sim of the lane, schematic). At
slow it did not: after 29 minutes of one thread, direct iteration, gmin stepping and source stepping had failed
and ngspice fell back to its transient operating point. The internal nodes of the devices, which no card
reaches, are where it fails, as in the blocks alone at 125 C. A transient with uic from the same .ic values,
tried outside the bench, stopped at its first time point with a time step too small in the npn13G2 xqrb of
match_delay, whose internal nodes start at zero there. A transient operating point of 100 ps from the same
deck, again outside the bench, took 30 minutes of attempts before it and ended with vbias 20 mV and each
match_delay output about 100 mV from the sweep, so it is no better. No lane runs at slow yet.

At fast and cold (-40 C) the sweep loses the bias core's npn13G2 (xbias.xq1) at 72 % and 82 % of full supply,
where VCC reaches about two base-emitter voltages and the whole slice's bias turns on. The bias block alone
passes the same sweep at cold, and 50, 100 and 200 points fail alike. At 25 C with the same models the sweep
passes (fast in about 10 minutes of one thread under load), so a second sweep of temperature from 25 C to
-40 C at full supply, starting from the first sweep's node sets, was tried. Its first point alone, at 25 C,
did not converge by direct iteration within 20 minutes. At cold the temperature sweep failed after about an
hour at its second point (20 C), again in xbias.xq1, and at fast it ran over an hour without an answer, so it
is not in the bench. The sweep at fast fails alike with the bias core removed, so xbias.xq1 is only the device
that ngspice names. It is lost where the clock tree behind the main ring's dcc turns on, at 72 % with the
sweep's 2 % steps (doc/notes/bias-cold-sweep.rst, doc/notes/dcc-fast-sweep.rst). No
lane runs at fast and cold yet.
