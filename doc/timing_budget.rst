Timing budget at the sampler
============================

The ddff samples each bit d after the data edge that starts it, at the clock edge that the same data edge
realigned. The early side of a bit keeps d, and the late side keeps the narrowest bit less d. Both lose the
sampler's window, random jitter and, on the late side, the ring's drift over the longest run of identical
bits. What is left serves sinusoidal jitter.

The data-dependent part of the budget is no longer an estimate. The lane's lowest and highest d over the
burst (d_min and d_max) already hold the data-dependent jitter of the clock, the spread of match_delay and
the static error of d at the corner, so the budget below starts from them. The window comes from the ddff
window bench at the same corner.

Budget by corner
----------------

All figures are in UI (62.5 ps). d_min, d_max and the narrowest bit come from the lane bench at CTLE code 3
(``signoff sim signoff/pathgate.toml lane --corner CORNER``, schematic), setup and hold from the ddff window
bench (``signoff sim signoff/pathgate.toml ddff_window --corner CORNER``, schematic). Random jitter is 7.03
times 0.5 ps rms (BER 1e-12), as in the model. The drift is that of seven identical bits at 0.25 % frequency
error.

============================ ======= ======= ======= =======
Item                         Typical Slow    Fast    Cold
============================ ======= ======= ======= =======
Early side: d_min            0.086   0.175   0.147   0.056
Setup time                   -0.003  +0.011  -0.018  -0.003
Random jitter                -0.056  -0.056  -0.056  -0.056
Early side left              0.027   0.130   0.073   -0.003
Late side: narrowest bit     0.839   0.845   0.798   0.848
d_max                        -0.346  -0.366  -0.336  -0.339
Hold time                    -0.010  -0.040  +0.000  -0.011
Random jitter                -0.056  -0.056  -0.056  -0.056
Drift over seven bits        -0.018  -0.018  -0.018  -0.018
Late side left               0.408   0.366   0.388   0.425
============================ ======= ======= ======= =======

The narrowest bit and d_max need not fall on the same bit, so the late side is counted conservatively.

Reading the budget
------------------

The late side keeps about 0.4 UI at every corner, while the early side keeps 0.13 UI at slow, 0.07 UI at fast,
0.03 UI at typical and nothing at cold, although the median d is 0.26 to 0.30 UI. The sampling point therefore
sits too early, and moving d later by 0.12 (slow) to 0.21 UI (cold) would balance the two sides. match_delay's trim in the landed slice only lowers d, and a
signed four-bit trim that moves d up to 8 ps later (0.13 UI) is designed but not in the slice yet, so the early
side stays listed as unmet in signoff/pending under sampling_margin.

The model's jitter tolerance (jtol_160mhz, 1.35 to 2.02 UIpp at 160 MHz on the model bench) uses the same
margins on either side of every sample and its own random jitter, so it is not a second budget. It follows
the model's d, which runs later than the transistors' at the early end (0.21 against 0.10 UI at typical with
CTLE code 2), and is optimistic on the early side for that reason.
