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

The pair is as it was before the attempts. The whole sweep was run again at the four corners on commit 867f28d
(signoff sim, schematic, doc/phase_sweep.rst), which carries idac's faster start-up and its trim on its own gate
at every corner. Before that, fast, cold and typical had run on commit 324293a and slow on commit 64ee758.

======= =========================== =========================== ===========
Corner  Worst first good bit before Worst first good bit now    Past the 8th
======= =========================== =========================== ===========
typical 4 (phase 60)                4 (phase 60)                none
slow    11 (phase 3)                11 (phase 3)                phase 3
fast    never (phase 47)            4 (phase 47)                none
cold    11 (phase 121)              4 (phase 121)               none
======= =========================== =========================== ===========

The fast and cold faults went away with changes outside the ring, at the same phases, so they sit at a knife
edge of the start phase that a step of 1/128 of the period can step over. The sweep does not show that the
dead band is gone at those corners.

At slow phase 3 (run again alone with the same deck) the clock edges at the clkbuf output sat 0.16 to 0.19 UI
early for bits 1 to 3, against the settled delay of 1.325 UI of the other phases, and 0.26 to 0.28 UI early
for bits 4 to 9, which have no data edge of their own. The data edge of bit 11 brought them to -0.03 UI. The
ring's idle frequency was 8.013 GHz, 0.16 % above the data rate, which accounts for about 0.01 UI of that
drift, so most of it is the ring settling after an incomplete correction.

Cause, continued
----------------

The inversion hands c2 a pulse one cell delay wide (about a quarter UI). When the ring edge at c2 lies in that
window or next to it, it merges with one edge of the pulse and the other edge survives, so the ring snaps to
the data. With ideal edges, when the ring is between about 0.37 and 0.63 UI off, the pulse's own two edges lie
closer to each other than to the ring edge, and they cancel each other, so the data edge leaves the ring where
it was. A pulse wider than a third of a UI avoids that dead band, but it then leaves the ring at either of two
places a pulse width apart. In the transistor ring the cells' regeneration decides how sharp the band is. The
cross-coupled pairs carry 6.1 % of a cell's current at slow, 8.5 % at typical, 9.0 % at cold and 14.2 % at
fast (c1 of the main ring at phase 0 in the sweep's deck, mean over 1.5 to 1.9 ns with the input idle), which
is below the 10 to 30 % for which the behavioural ring passed every phase (doc/gvco_wiring.rst) at every
corner but fast.

Second attempt: a larger cross-coupled share
--------------------------------------------

Each cross-coupled tail took three times isteer instead of twice (sg13_hv_nmos w=15u ng=3 in place of w=10u
ng=2 in all ten cells), and the copy taken out of ta grew to one and a half times isteer (xmms and xmrms
w=7.5u) so that a cell's current holds. The deck's dac search brought the replica back to 8 GHz at a lower dac
code (slow 12 against 20, typical 17 against 30, cold 20 against 33). Single runs of the sweep's deck
(schematic, the netlist of commit 867f28d with these changes, at the phases of the old ring's period):

======= ====== ============== ==============
Corner  Phase  First good bit First good bit
               before         with the change
======= ====== ============== ==============
slow    3      11             1
slow    0      1              1
slow    8      2              1
slow    16     1              2
slow    24     1              1
slow    32     1              1
cold    121    4              1
typical 60     4              2
======= ====== ============== ==============

A coarser sweep at slow with the change (the same deck, 26 phases: every 8th step of 1/128 of the old ring's
period, steps 68, 72 and 76, and steps 0 to 6 and 124 and 126 round the old fault) gave first good bit 2 at
worst, at phases 16, 76 and 80, where the first bit had no clock edge, and 1 at every other phase. It was not
refined round its worst phases, and fast was not run with the change.

The larger share slows the ring at a given dac code, and the slow corner's best band already has the least
room at its fast end (6.38 % on the schematic, 2.90 % on the extracted pair, doc/gvco_layout.rst). gvco_tune
with the change was started at slow and fast and stopped before it printed, to leave the machine to the
runs above, so its band coverage is not known. The change is not taken into blocks/gvco_pair.sp: it needs the
whole sweep at four corners, gvco_tune, gvco_ddj's clock DDJ and the lane, and the rings must gain speed at
slow for the drawn loads first.
