First bits at an unlucky start phase
====================================

With co on c3, the refined first-edge sweep (``make phases``, schematic, gvco_ddj's deck, doc/phase_sweep.rst)
found start phases at which the first bits of a burst are lost or sampled far from their settled place. At
typical this happened from phase 56 to 68 and from 120 round to 4 (of 128 in a period), and at slow from 125
round to 4 and from 64 to 68, half a period on. The worst first good bit was 5 at both corners (typical phase 56,
slow phase 125), with at most one added and two lost clock edges, and the first edge's d fell to -0.096 UI at
typical. Those runs were made on the pair of commit 6665e89, before the band references changed.

At cold the same sweep found a design fault. At phase 56 (dac code 21) the first good bit was 11. The ring
output left a runt of 0.017 of its idle swing 1.34 UI after the first data edge, and the clock edges at the
clkbuf output then ran 0.18 to 0.26 UI early for bits 4 to 10, which have no data edge (the six zeros after the
preamble), until the data edge at bit 11 realigned the clock.

With the new band references the cold deck runs at dac code 33, and the fault moved to phase 57 and to phase
121, half a period on. Single runs of the sweep's deck at cold (schematic, commit a72e29e) gave first good bit
11 at both, with the clock edge of bit 3 lost. At phase 57 the clock edges at the clkbuf output sat -0.26 and
-0.33 UI from their settled place for bits 1 and 2 and -0.27 to -0.44 UI for bits 4 to 10. The data edge at
bit 11 brought them to -0.23 UI and the one at bit 12 to -0.07 UI. Phases 55, 56 and 58 gave first good bits 1,
2 and 3, and phase 120 gave 2.

Cause
-----

The data reaches the selects of c1 and c2 through one pair of followers, so both cells flip their polarity at
the same moment. c2 follows its new polarity at once, but the c1 output needs a cell delay to follow its own
flip (0.23 UI from the select crossing at cold). For that time c2 is driven towards the other level, and then
the flipped c1 output drives it back. Every data edge therefore hands c2 a pulse about one cell delay wide,
and the ring moves by an amount that depends on where it is in its cycle when the pulse arrives. The
correction is partial, and it is weakest, and of either sign, when the ring is about half a UI off.

At cold phase 57 the ring was 0.28 UI early at the first data edge. The c1 output flipped 0.23 UI after the
select, c2's pulse stayed short of a crossing, and the ring came out 0.33 UI early, further off than before.
The second and fourth data edges left c2 runts with crossings 0.02 UI apart, and the one from the second edge
reached the ring output 2.3 UI after the first data edge as a runt of 0.07 of the swing, 0.22 UI wide, which
the dcc and clkbuf did not square (the lost edge of bit 3). After the fourth edge the ring was 0.43 UI early,
near the point where the correction vanishes, and no data edge came until bit 11. The dcc and clkbuf cannot
help here, because the error is in the phase of the ring itself and the followers only pass it on.

The lost edges seen at other phases have the same origin. When the first data edge lands while the ring
output switches, the pulse at c2 pushes the crossing that had started back, and the ring output keeps only a
runt that the dcc and clkbuf drop, so bit 1, and at some phases bit 2, has no clock edge.

Measurement
-----------

With co on c3 the clock edge that a data edge launches reaches the clkbuf output about 1.2 UI after the data
edge at the limamp output (1.18 to 1.20 UI at typical, 1.31 to 1.32 UI at slow), so the first clock edge after
a data edge belongs to the data edge before it. The sweep pairs each bit with the edge that its own data edge
launches, the first from half a UI after it. gvco_ddj's d takes the first clock edge from half a UI before the
median delay after a data edge, so it now reads that delay less one UI.

First attempt: c2's select later
--------------------------------

c2's select was taken from a pair of followers of its own, whose bases took the data through 1 kohm of rppd
with 8 fF of cmim to vss (commit 46e0756), so that c2 flipped about half a cell after c1 and the flip of the
c1 output arrived close to the flip of c2's polarity. The ring cells, their loads and the replica were
unchanged. The main ring's idle frequency at cold went from 8.0093 to 8.0094 GHz, and the replica stayed at
7.9971 GHz. Single runs at cold on the same deck (schematic) cleared the phases of the fault:

===== ============== ============== ======================================
Phase First good bit First good bit Clock edges of bits 1 and 2 from their
      before         with the RC    settled place, UI, before and with it
===== ============== ============== ======================================
56    2              1              -0.27, -0.23 and +0.14, -0.11
57    11             1              -0.26, -0.33 and +0.09, -0.08
58    3              1              two edges, -0.46 and +0.05, -0.06
60    not run        1              -0.04, -0.03 with the RC
120   2              1              -0.27, -0.20 and +0.14, -0.14
121   11             1              -0.27, -0.31 and +0.09, -0.12
===== ============== ============== ======================================

The whole sweep at cold (signoff sim, commit 0966564, which also refines round the phase with the latest first
good bit) found the fault again at phase 47, with first good bit 12 and one added edge. Phases 44 to 52 and
108 to 116 gave first good bits 2 to 4, with one added edge at 49 to 52, 112 and 116, and every other phase
gave 1. The settled delay was 1.32 to 1.34 UI, about 0.1 UI later than before, because the clock edge followed
c2's later select. At fast the sweep with the RC (commit 6633e4d, refined round the smallest runt alone) gave
first good bit 4 at worst (phases 32 and 96), with one added edge at five phases.

At phase 47 the c2 output crossed about 0.05 UI before each select crossing of the preamble, so the ring was
half a UI off, and the four data edges left c2 alone. The later select made the flip of c2's polarity and the
arrival of the flipped c1 output cancel more exactly, which removed the runt but also the small push that the
runt had given the ring near that point. The clock edges at the clkbuf output ran 0.34 to 0.50 UI early for
bits 1 to 10, the data edge at bit 11 added an edge (-0.46 and +0.35 UI), and bit 12 came in at -0.02 UI. The
later select trades the runt for a wider dead band round the same unstable point, so the attempt was taken
out.

Before this attempt was drawn in kit devices, a few ideal variants were run at cold phase 57 alone. With c1's
select delayed instead, the settled delay moved to 1.68 UI. An RC straight on c2's select bases, without
followers, raised the main ring's idle frequency by 0.3 %, because the select bases then sit behind a
resistor. With 500 ohm instead of 1 kohm at the followers' bases one clock edge was still added, with 2 kohm
the settled delay moved to 1.46 UI (first good bit 3 at phase 47), and 40 fF on both select nodes lost an
edge.

For a second attempt c1's select was put behind the RC followers (500 ohm) instead, which widens c2's pulse.
Single runs at cold gave first good bits 27 to 29 at phases 47, 57 and 121, so it was not drawn further and no
second attempt was recorded.

Present state
-------------

The pair is as it was before the attempts. The whole sweep was run at the four corners (signoff sim,
schematic, doc/phase_sweep.rst), fast for the first time. Fast, cold and typical ran on commit 324293a, and
slow on commit 64ee758, which also carries idac's faster start-up and its trim on its own gate from
main.

======= ============================ =========== ===== ====
Corner  Worst first good bit (phase) Past the 8th Added Lost
======= ============================ =========== ===== ====
typical 4 (60)                       none        1     1
slow    11 (3)                       phase 3     0     1
fast    never (47)                   phase 47    1     2
cold    11 (121)                     phase 121   1     1
======= ============================ =========== ===== ====

At fast phase 47 bits 1 and 4 and bits 24 to 32 were bad, and the settled delay read 0.82 UI against 1.10 to
1.11 UI at every other phase. A single run of the same deck read against 1.10 UI shows the clock edges 0.43 to
0.47 UI early from bit 3 to bit 23. The data edges at bits 11, 17, 19 and 23 pulled them only to 0.28 to 0.32
UI early, after which they drifted back, so the ring held a second, wrong phase at fast. The edges at bits 23
to 26 brought it within 0.03 UI from bit 25 on. At slow phase 3 bits 1 to 6 were good, but bits 7, 9 and 10,
in the run of zeros after the preamble, fell outside the quarter-UI window, and the first edge's d was 0.42 UI
against about 0.3 UI settled.

The correction that flipping c1 and c2 gives the ring is a continuous function of its phase with an unstable
point half a UI off. The timing of the two selects only moved the dead band round that point (the first
attempt) or made the correction worse (c1 later). A first edge that realigns fully needs the data edge to set
a ring node outright rather than invert a link between two cells, which changes the ring wiring in
gvco_pair.sp and with it the pair's frequency rows (band coverage, trim reach).
