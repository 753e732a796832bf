First bits at an unlucky start phase
====================================

With co on c3, the refined first-edge sweep (``make phases``, schematic, gvco_ddj's deck, doc/phase_sweep.rst)
found start phases at which the first bits of a burst are lost or sampled far from their settled place. At
typical this happens from phase 56 to 68 and from 120 round to 4 (of 128 in a period), and at slow from 125
round to 4 and from 64 to 68, half a period on. The worst first good bit is 5 at both corners (typical phase 56, slow
phase 125), with at most one added and two lost clock edges, and the first edge's d falls to -0.096 UI at
typical. At typical and slow no phase has a bad bit past the 8th, but the stretch bar of the 4th bit is missed.

At cold the sweep found a design fault. At phase 56 (54.6 ps after phase 0, idle period 124.7 ps, dac code 21
from the deck's own search) the first good bit is 11, with no edge added or lost. The first data edge at the
limamp output crosses at 2065.1 ps, and the ring output (clkp less clkn) leaves a runt of 0.017 of its idle
swing, 8.8 ps wide, 1.34 UI later (crossings at 2149.0 and 2157.8 ps). The clock edges at the clkbuf output
then sit -0.29, +0.38 and -0.44 UI from their settled place for bits 1 to 3, and -0.18, -0.23, -0.25, -0.24,
-0.26, -0.24 and -0.26 UI for bits 4 to 10, which have no data edge (the six zeros after the preamble).
Bits 8 and 10 fall just outside the quarter-UI window, and the data edge at bit 11 realigns the clock to
+0.005 UI. Phases 55 and 57, 1/128 of a period either side, give first good bit 3. Cold also loses up to two
edges (phase 120, first good bit 4) and has the smallest runt of the sweep (0.002 of the swing, phase 59).
The fast corner was not run within the time of this work.

Cause
-----

The lost edges come where the first data edge lands while the ring output switches. c2's polarity flips with
the data, the crossing that had started is pushed back, and the ring output keeps only a runt (0.007 of its
idle swing at typical phase 60, 0.013 at slow phase 125) that the dcc and clkbuf do not square into an edge.
Bit 1, and at some phases bit 2, then has no clock edge.

Just before that window (typical phase 56) no edge is lost, but the clock edges of bits 1 to 4 come 0.27 to
0.32 UI from their settled place (-0.27, -0.32, -0.30 and +0.32 UI, read from that run's waveforms). PRBS7
follows the preamble with six zeros, so the next data edge is at bit 11, and bits 5 to 7 run 0.21 to 0.22 UI
late on the free-running ring. Those bits count as good only because the sweep's window is a quarter UI.

Measurement
-----------

With co on c3 the clock edge that a data edge launches reaches the clkbuf output about 1.2 UI after the data
edge at the limamp output (1.18 to 1.20 UI at typical, 1.31 to 1.32 UI at slow), so the first clock edge after
a data edge belongs to the data edge before it. The sweep pairs each bit with the edge that its own data edge
launches, the first from half a UI after it. gvco_ddj's d takes the first clock edge from half a UI before the
median delay after a data edge, so it now reads that delay less one UI.

Fix
---

None in the sweep, which changes no circuit. The figures are recorded for the owners of gvco_pair, the dcc and
match_delay. The early first edges (d down to -0.096 UI against about 0.19 UI settled, typical) load the lane's
lock margin as well.
