Idle branch one cell short pulls in too slowly
==============================================

In this reading of the gated oscillator, two cells (c1, c2) are shared, the data picks which two-cell branch
closes the loop, and the idle branch is fed from c1, one cell ahead of the active one. A data edge then moves
the ring phase by part of a cell delay instead of restarting it. In the behavioural proof no phase passed with
the ring 0.4 % slow, 0.4 % fast or with 0.5 UIpp of sinusoidal jitter
(``python3 -m behav.realign_proof --wiring short_idle --conditions 1,2,3``). After the preamble the first
clock edge after each data edge moved from about 0.7 UI to its final 0.30 UI over some 25 data edges, so the
realignment spread stayed near 0.78 UIpp.

The wiring was dropped in favour of the ring in which two adjacent cells flip polarity with the data, which
settles within the preamble.
