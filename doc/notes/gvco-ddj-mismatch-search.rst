Operating point search of gvco_ddj under mismatch
=================================================

Since the idac's faster replica-bias amplifier, every one of the six mismatch samples of gvco_ddj at typical
(seeds 1 to 6) failed its operating point until the bench got the node sets of the last section. Dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating point all fail, the nodes end as
NaN, and ngspice names the limamp's reference (xlim.xqref), which is only the first npn13G2 of the netlist.

The solution exists in every sample, and it is an ordinary one. A DC sweep of one source that scales vcc, vdd,
the input common mode, the band, dac and trim bits together from zero to full in 50 points (400 iterations a
point, gmin stepping allowed at a point, as in the lane) reached full supply in all six samples, in about 10 s
of one thread each. From node sets on every node taken from its last point, the bench's own operating point
converged by direct iteration, and the transient ran to the end. The bias nodes stay near their values
without mismatch:

=================  ==================  ==================
Node               Without mismatch    Six samples
=================  ==================  ==================
xlim.nbias         1.170 V             1.164 to 1.176 V
vload              1.015 V             0.995 to 1.051 V
xdac.pb            0.990 V             0.971 to 0.999 V
xosc.pb            0.984 V             0.966 to 0.998 V
xdcc.nbias         1.126 V             1.117 to 1.129 V
=================  ==================  ==================

Which stage
-----------

Sample 1 was run with parts of the deck switched off. A block is switched off by tying its supply pin to a
0 V source, so that every device keeps its own draw (the draws follow the order of the netlist). Where the
oscillator pair is fed from ideal sources, they hold its operating-point values (vload at 1.016 V, data
inputs at 2.195 V and 2.500 V, 30 uA into each steering diode).

=============================================================  ======================
Active in the deck                                             Operating point
=============================================================  ======================
limamp                                                         direct iteration
limamp, match_delay input                                      direct iteration
limamp, match_delay input, idac                                dynamic gmin stepping
gvco_pair on ideal sources                                     dynamic gmin stepping
gvco_pair on ideal sources, limamp                             fails
gvco_pair on ideal sources, idac                               fails
gvco_pair on ideal sources, limamp, idac                       fails
limamp, idac and gvco_pair connected                           fails
whole bench                                                    fails
=============================================================  ======================

Each block reaches its own operating point, and both pairs of gvco_pair with one other active block fail,
even where the two share nothing but ideal sources. Every bias in limamp, idac and dcc is fed from vcc
through an rppd, so none has a state without current for the search to settle in. What fails is the search
of the combined deck.

Where it fails was found with ngspice's debug output on the deck of limamp, idac and gvco_pair connected.
Dynamic gmin stepping went from 1e-3 S down to 1.008e-4 S and then could not take a smaller step. With
rshunt holding every node at 1.2e-4 S and at 1.05e-4 S the deck converges, and between the two the main
ring's nodes move most, by up to 0.35 V, while every other block's nodes move by less than 0.08 V:

===========  ============  ============  ======================
Node         1.2e-4 S      1.05e-4 S     Operating point
===========  ============  ============  ======================
xosc.c1p     1.203 V       1.291 V       2.375 V
xosc.c1n     1.212 V       0.858 V       2.374 V
xosc.c4p     1.290 V       1.549 V       2.383 V
xosc.c4n     1.299 V       0.994 V       2.376 V
===========  ============  ============  ======================

At these gmin values the ring nodes sit 0.8 V to 1.2 V below its operating level, and the main ring's
cells, each with its cross-coupled pair, leave their balanced point as gmin falls. The branch that the
stepping follows ends there, and the ring's own operating point lies on another one. So the stage that
loses the operating point is gvco_pair's main ring, in ngspice's gmin path rather than at the operating
point. The other blocks can only change which path the stepping takes, because one step size serves the
whole matrix. That would explain why gvco_pair alone reaches its operating point and the pairs fail.

On the whole bench of sample 1, node sets from the sweep on one block's nodes gave these results:

========================  =======  ==============================
Node sets on              Nodes    Operating point
========================  =======  ==============================
idac, vload, steering     59       true gmin stepping
gvco_pair, its outputs    260      fails
limamp, its ports         38       fails
both dcc copies           122      fails
========================  =======  ==============================

Within the idac, node sets on the three steering nets alone (isteer, isteer_r and isteer_m) rescued samples 1,
3, 5 and 6 and not 2 and 4. Node sets on the replica-bias amplifier and vload, on the band reference, or on
the bit inverters alone did not rescue sample 1.

Node sets on all 45 of the idac's nets, at the values of the typical corner without mismatch, rescued all six
samples (true gmin stepping, the same solution as from the sweep). Without the six bit inverters, whose levels
follow the code, they rescued sample 1, and at the slow corner the deck with them failed its operating point,
which it reaches without them. They were not kept in the bench.

Source stepping with the band, dac and trim bits and the input common mode driven from the vcc node, so
that every level scales with it, also failed on sample 1 (with 50 and with 400 iterations a step).

The idac's nets set vload and the steering currents, and with them the level and gain of the ring cells
along the gmin path, which is presumably why a start on them helps most. No bias in the idac fails. The
blocks were not changed. limamp, idac and dcc each hold their bias under these draws, and a change to the device
list of limamp or idac moves every later draw of the six samples.

Node sets in the bench
----------------------

The bench now carries node sets on 31 of the idac's internal nets and on vload, isteer, isteer_r and
isteer_m, at their values at typical without mismatch. The bit inverters and the band reference's switched
nets (rb1 to rb4) are left out, because their levels follow the band and dac code. The operating point was
checked alone (an ``op`` of the bench's circuit, by hand, schematic) with these node sets:

=======================================  =====================  ==========
Case                                     Draws                  Converged
=======================================  =====================  ==========
typical, slow, fast, cold, corner codes  nominal, samples 1-6   28 of 28
typical, dac 10, 25, 40 and 55           samples 1-6            24 of 24
each of the four corners, dac 5 to 60    samples 1-6            120 of 120
=======================================  =====================  ==========

The last row took dac 5, 15, 30, 45 and 60. Samples 3 and 5 at cold converged by source stepping after both
kinds of gmin stepping failed, at every code, and every other case by gmin stepping. The nominal deck at every
corner starts from the same node sets.

Other sets were tried on the nominal deck and the six samples at the four corners and on the samples at
typical with other codes (dac 0 and 63, or 10, 25, 40 and 55):

=============================================================  =============================================
Node sets                                                      Operating point failed in
=============================================================  =============================================
the 31 idac nets alone                                         sample 4 at typical
the 31 idac nets and rb1 to rb4, to 1 mV                       sample 4 at typical, sample 1 at cold
the 31 idac nets and rb1 to rb4, to 0.1 mV                     sample 1 at cold, sample 1 at typical, dac 10
the 31 idac nets and the main ring's outputs at vcc - 0.12 V   samples 4 and 6 at typical
the main ring's outputs alone                                  every sample at typical
=============================================================  =============================================

The kept set with rb1 to rb4 added also converged in all 52 cases of the first two rows. A switch that
shorted each ring cell's outputs during the operating point and opened at 15 ps, in place of any node set,
failed in most samples at typical, so holding the ring balanced does not fix the search. Which cases fail
moves with a small change of the set or of its rounding, so the kept set's margin is not known beyond the
172 cases above, and the crossed corners were not checked.

The bench still starts from its operating point rather than from the held power-up that the lane uses
(Lane start).

Note that the idac's device list changed with the faster amplifier (two devices added and one capacitor
removed), so the six samples draw different values for gvco_pair, dcc and clkbuf than before, and their DDJ
figures can't be compared one by one with the earlier ones (gvco-ddj-mismatch-duty.rst).
