Model clock jitter against the transistor lane
==============================================

The clock jitter of model_jitter_agreement is the spread of the delay from each data edge at the ddff input to
the next clock edge, on the lane bench's stimulus and codes. Before this change the model gave 0.041, 0.032,
0.040 and 0.046 UIpp at typical, slow, fast and cold against 0.171, 0.123, 0.171 and 0.156 UIpp on
transistors (lane bench, CI at typical and signoff sim at the other corners, schematic and model), a miss of
70 to 76 %.

Cause
-----

The waveforms of 64 data edges from a signoff sim run of the lane bench at typical split d into the
match_delay delay (limamp edge to ddff input edge) and the oscillator's delay (limamp edge to the next clock
edge). Two effects were missing from the model.

- The oscillator's delay follows 0.37 of each edge's interval error, the distance from the previous limamp
  edge less a whole number of UI (correlation 0.86, 0.21 UIpp of ISI at the limamp output). The ring takes up
  only part of each edge's displacement, while the model realigned fully, with a delay set by run length alone.
- match_delay's delay depends on run length: 0.610 UI after a 1-UI run against 0.654 to 0.675 UI after longer
  runs. The model held it fixed.

Fix
---

Both effects are now in the model (the equations are in the model manual, section Blocks) and both are fitted
on transistors in the model bench's block runs at the bench's corner.

- match_delay's delay is a straight line through its values after intervals of 0.5, 1, 2 to 8 UI since the
  data edge before, plus a skew between rising and falling edges.
- The ring aims the edge it moves at t + D(run) as before, and the edge comes at T + G(p - T), where p is the
  edge's free-running time and G the phase response, a straight line through its values at phase errors of
  -0.5, -0.25, 0, 0.25 and 0.5 UI.

The realignment run has all its edges on the UI boundaries, so it sees almost no phase error and a single
interval for each run length. A second block run of the same circuit (the phase run) carries 1010 and 127 bits
of PRBS7 whose edges are moved by a seeded uniform shift of up to 0.25 UI, and the delays, the phase response,
the duty and skew terms and the match_delay curve are fitted to both runs together. The phase run took 156 to
205 CPU seconds a corner and passed at all four corners. The model bench took 583 CPU seconds at typical
against 456 s before the change (cpu_s, signoff sim on the same machine), and 581 to 632 s at the other
corners.

The fitted terms follow the corner (model bench, signoff sim at each corner, schematic):

=========================== ======================= ======================= ======================= =======================
Term                        Typical                 Slow                    Fast                    Cold
=========================== ======================= ======================= ======================= =======================
G at -0.5 .. 0.5 UI (ps)    -14.7 0.6 0 -8.0 -14.6  -12.1 -1.1 0 -8.2 -11.1  -15.3 2.7 0 -6.8 -15.0  -12.2 0.0 0 -8.9 -16.5
D, runs of 1 and 8 (ps)     36.8, 37.2              38.4, 38.7              35.3, 35.6              37.2, 38.0
M after 0.5, 1 and 8 UI     32.1, 38.4, 41.8        38.2, 44.5, 47.2        27.5, 33.8, 37.8        34.0, 40.8, 44.3
(ps)
match_delay skew (ps)       1.46                    1.78                    1.35                    1.55
=========================== ======================= ======================= ======================= =======================

The ring realigns fully when its free-running edge comes up to a quarter UI early, keeps about half of a larger
early error, and pulls a late edge past its target, so G is negative on both sides of zero. D hardly depends on
run length once G is fitted. match_delay is 6 ps faster after an interval of half a UI than after one UI, and
3 ps faster after one UI than after eight.

Figures
-------

Model on the lane's stimulus at the codes trained at each corner (lane bench with PATHGATE_LANE_CORNERS naming
another corner, signoff sim, model), against the transistor figures above:

======== ============== ============= ============== =============================
Corner   Transistors    Model         Agreement      Model d (earliest to latest)
======== ============== ============= ============== =============================
typical  0.171 UIpp     0.115 UIpp    32.9 %         0.289 UI (0.206 to 0.320)
slow     0.123 UIpp     0.119 UIpp    3.3 %          0.314 UI (0.229 to 0.348)
fast     0.171 UIpp     0.152 UIpp    11.4 %         0.267 UI (0.163 to 0.314)
cold     0.156 UIpp     0.137 UIpp    11.9 %         0.293 UI (0.190 to 0.328)
======== ============== ============= ============== =============================

The model's eye at the CTLE output stayed at 0.833 to 0.838 UI. The fast corner's long-channel CTLE code
moved from 2 to 3, so its transistor figure, taken at code 2, is not at the model's code.

What still misses
-----------------

Typical stays above 20 %. A hand-run deck of the lane's front end on its own (the lane's driver and stimulus,
long channel, rx_term, CTLE at code 2, limamp, match_delay, gvco_pair with idac, dcc and clkbuf, band 1 and
dac 32, started from its operating point, with the model bench's corner files at typical, schematic) gives
0.127 UIpp, with 10 and 20 fF in place of the ddff and the clock tree as with the ddff and the first cml_div2
as loads. With the lane's KLU solver and 2.5 ps maximum step it gives 0.130 UIpp. The model's equations,
with the model bench's parameters at typical, driven by that run's own limamp edges give 0.112 UIpp, and
0.119 UIpp with its transistor match_delay edges, so the model follows the blocks it was fitted on within
12 %. The residuals of that comparison are 0.031 UIpp for
match_delay and 0.045 UIpp for the ring (correlation 0.94 of the modelled and simulated delays). The model's
limamp edges spread 0.153 UIpp about their grid against 0.158 UIpp on transistors.

The 0.04 UIpp between the front-end run and the transistor lane at typical therefore lies outside these blocks
as they are characterised. The lane starts from a held power-up, and its main ring differs by 0.16 to 0.18 %
between the last idle nanosecond and the flush at typical, fast and cold, where the model misses by 11 to
33 %, against 0.02 % at slow, where it agrees within 3.3 %. vload drifts at every corner, most at slow
(4.2 mV), so it does not follow the miss. The start of the lane is a likely cause, but no run has separated it
from the model yet.

The fit leaves out the ring edges whose residual exceeds six times the median, 12, 9, 11 and 10 of 80 at
typical, slow, fast and cold (realign_edges_left_out, model bench, signoff sim). Most of them follow a one-UI
interval after a large phase error, and the others are cycle slips near half a UI. A term in the phase error of the edge before, fitted with them
kept, took at most 8 ps per UI of that error and reduced the residual little, so it was not added.

With the settled start
----------------------

The start was then settled (doc/notes/lane-start.rst): the ring's idle and flush frequencies now agree within
0.05 % at every corner and no bias node drifts by 1 mV. In the CI run of commit 8706343 (lane bench, CTLE code
3 at every corner, schematic and model) the transistor lane's clock jitter at the ddff is 0.195, 0.177, 0.189
and 0.160 UIpp at typical, slow, fast and cold against the model's 0.132, 0.141, 0.147 and 0.165 UIpp, 32.3,
20.2, 21.8 and 3.3 % apart. The miss at typical is unchanged, so the start was not its cause. The earlier
transistor figure at typical with code 2 and the settled start (0.165 UIpp against 0.115 UIpp, 30.7 %, signoff
sim) shows that the code moves both sides together. The attempts recorded in this note are the model's
constant delays, the run-length delay with partial realignment, and the settled start; typical, slow and fast
stay above 20 %, and the part of the jitter outside the fitted blocks (about 0.04 UIpp at typical) is still
not located.
