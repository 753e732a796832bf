Timing budget at the sampler
============================

The ddff samples each bit d after the data edge that starts it, at the clock edge that the same data edge
realigned. The early side of a bit keeps d, and the late side keeps the narrowest bit less d. Both lose the
sampler's window and random jitter, and the late side also loses the ring's drift over the longest run of
identical bits. What is left serves sinusoidal jitter.

The clock outputs of gvco_pair are tapped from c3, one cell (UI/4) later than from c2, and match_delay's
code 0 adds back about 6 ps of data delay so that the margins of the compared bits come out even. The d trim then moves d by 5.5 to 7.4 ps either way (see the note "match_delay trim range").

The budget starts from the lane's lowest and highest d and its narrowest bit over the edges of the compared
bits (compared_d_min_ui, compared_d_max_ui and compared_narrowest_bit_ui). These already hold the clock's
data-dependent jitter, the spread of match_delay and the static error of d at the corner. The first edge of
the preamble is budgeted apart, because its clock edge comes from the free-running ring, only partly
realigned, and no bit that the comparison counts depends on it.

Budget of the compared bits
---------------------------

All figures are in UI (62.5 ps). Typical, fast and cold come from the lane bench in the CI run of commit
4289336 (schematic, the codes that the logic trained on the model at each corner, d code 0), with the setup
and hold times of the model bench's window search that the lane bench runs at its corner. That run gave no
lane at slow, because its realignment fit stopped (*Realignment fit at slow: an unreached phase knot*), so the slow
column comes from ``signoff sim signoff/pathgate.toml lane --corner slow`` after that fit was mended, with
idac's faster start. Random jitter is 7.03 times 0.5 ps rms (BER 1e-12), as in the model, and the drift is
that of seven identical bits at 0.25 % frequency error.

============================== ======= ============ ======= =======
Item                           Typical Slow         Fast    Cold
============================== ======= ============ ======= =======
Early side: d_min              0.310   0.335        0.226   0.290
Setup time                     -0.010  0.012        -0.021  -0.016
Early margin (lane)            0.300   0.347        0.205   0.274
Random jitter                  -0.056  -0.056       -0.056  -0.056
Early side left                0.244   0.291        0.149   0.218
Late side: narrowest bit       0.806   0.825        0.812   0.815
d_max                          -0.528  -0.596       -0.555  -0.526
Hold time                      -0.011  -0.043       0.007   -0.011
Late margin (lane)             0.266   0.186        0.264   0.278
Random jitter                  -0.056  -0.056       -0.056  -0.056
Drift over seven bits          -0.018  -0.018       -0.018  -0.018
Late side left                 0.192   0.112        0.190   0.204
============================== ======= ============ ======= =======

The early and late margins are the lane's own early_margin_ui and late_margin_ui, and the setup and hold
rows are what separates them from d_min and from the narrowest bit less d_max.

The narrowest bit and the highest d need not fall on the same bit, so the late side is counted
conservatively.

Lock margin
-----------

The first preamble edge's d (first_edge_d_ui) was 0.238, 0.352 and 0.420 UI at typical, fast and cold in the
same run. After the setup time and random jitter its early side keeps 0.172, 0.275 and 0.348 UI. The first
edge's d depends on the phase at which the burst finds the free-running ring, so a single run gives one phase
only. The phase sweep (*First-edge phase sweep*) prints it over every start phase.

Reading the budget
------------------

At typical and cold both sides keep more than 0.15 UI after random jitter. At fast the early side keeps 0.149
UI, 0.001 UI short of the aim, while the late side keeps 0.190 UI, so d sits about 0.02 UI early there. At slow the late side keeps only 0.112 UI against 0.291 UI early, so d
sits about 0.09 UI late there, and no single code 0 centres every corner. The lane made no error in 124
compared bits at any corner, with first good bit 1 at typical, fast and cold and 2 at slow, where the first
preamble edge was lost.

The spread of d over the compared bits is 0.22 to 0.33 UI. The narrowest bit over the whole burst (0.68 to
0.69 UI) falls outside the compared bits and is left out of the late side, as is the first edge's d.

The d trim reaches 5.5 to 7.4 ps (0.09 to 0.12 UI) either way, short of the 0.15 UI aimed at, so it can take
up a static error of d but not a full corner's imbalance. The model's jitter tolerance (jtol_160mhz) uses
its own margins on either side of every sample and its own random jitter, so it is not a second budget.
