Model bench time step
=====================

The block characterisation that the lane and model benches share costs about 3,200 CPU s a corner, and the
four corners run side by side at the start of a signoff run, ahead of the lanes' transistor runs. Fifteen ring
runs make up about 45 % of it.

First attempt: a 1 ps maximum step for the ring, realignment and d trim runs (0.5 ps before). In a
``signoff sim signoff/pathgate.toml model --corner typical`` run the characterisation took 1,525 CPU s, but the
realignment fit failed with "the edges can't tell the run lengths, duty, skew and phase terms apart", so no
parameter file was written. The cause was not looked into: the fit separates terms of a fraction of a
picosecond, and the coarser step moves the ring's edges by about as much, but no run checked that. Fix: the
realignment, phase and d trim runs keep 0.5 ps.

Second attempt, kept: 1 ps for the ring runs alone. ring_step puts both rings within 0.020 to 0.025 % of a
0.5 ps run at every corner (doc/notes/lane-start.rst), inside the 0.05 % that the design review asks for. Two
``signoff sim signoff/pathgate.toml model --corner typical`` runs side by side on the same machine, schematic:

===================================== ========= ==========
Figure                                0.5 ps    1 ps rings
===================================== ========= ==========
Characterisation, CPU s               3155      2782
Characterisation, wall s              847       783
Band 1 replica at dac 0, GHz          8.7432    8.7408
Band 1 replica at dac 63, GHz         7.1073    7.1060
Main over replica, data low, %        0.1228    0.1232
Main trim, % a code                   -0.05838  -0.05834
Trained band, dac, trim               1, 30, 32 1, 29, 36
Replica error at trained codes, %     -0.140    0.156
Jitter tolerance at 160 MHz, UIpp     1.546     1.566
===================================== ========= ==========

The frequency error row is at most 0.4 % and the jitter tolerance at least 0.5 UIpp in the specification. The rings read 0.02 to 0.03 % lower, which moved the trained dac by one code and the trim by four codes
(0.23 %) at typical. The ring runs went from 87 to 110 s to 52 to 74 s each. The wall time of the
characterisation barely moved, because the phase run (about 590 s) is its longest chain; across a signoff
run the four corners are limited by their CPU, which fell by 12 %.

Order of the runs
-----------------

In the CI run of c8be25e the characterisation took 25 to 27 minutes at each corner, four runs at a time beside
the other corners and benches. The phase run took 1165 to 1220 s and ended last, within a minute of the end,
but it started 6.0 to 7.1 minutes in, because the channel, limamp, window and offset runs had been queued ahead
of it while the band ends ran. The runs that need the code nearest 8 GHz now start first once the band ends are
in, the longest first (phase, realignment), then the window and offset searches, the d trim and the rings, and
the channel, limamp and CTLE runs last. A schedule of four workers with the cold corner's run times of that
run (worked out, not run) ends 2.2 minutes sooner in the new order: 23.4 against 25.6 minutes. The runs and
their decks are unchanged, and tests/test_model_bench.py holds the order.
