Sampler window and offset
=========================

The ddff_window bench measures the setup and hold times of the double-edge sampler on both clock edges and for
both data senses, and its input offset, with the sampler wired as in rx_slice. The clock reaches the ddff
through the slice's own dcc (code 8) and clkbuf, and the ddff's outputs drive the two cml_demux inputs that
they drive in the slice, clocked by a cml_div2 on the inverted clock as there. The clock path's input is a
stand-in for the ring's output cell (0.28 V single-ended from vcc - 0.05 V, 25 ps edges, 100 Ohm). The real
dcc and clkbuf are used rather than a source at the ddff pins, so that the clock's swing and edge rate come
from the blocks themselves with their real load at each corner. The dcc's input stage limits, so the
stand-in's shape hardly reaches the ddff.

In the slice the data reaches the ddff from match_delay, whose last two stages are a dcc copy at its middle
code and a clkbuf copy. The bench drives the data pins through a dcc at code 8 and a clkbuf from the same
stand-in source, so the data's swing, edge time and source impedance are those of match_delay's output at
each corner. Each net at the ddff pins carries the slice's 5 fF wire estimate. The bench prints the swing and
the 20 to 80 % edge time of data and clock at the ddff pins (data_swing_mv, data_edge_ps, clock_swing_mv,
clock_edge_ps).

Criterion
---------

A decision counts as resolved when the output that holds it reads the right sign with at least half of that
output's settled level at the clock edge where the next stage takes it. q0 holds the decision of a rising
clock edge and is read at the next (falling) edge, which clocks the cml_div2 that in turn clocks the
cml_demux. q1 holds the decision of a falling edge from the following rising edge on and is read one edge
later. The cml_demux latches a little after that edge, by the divider's delay, so the criterion is slightly
stricter than the slice needs. The settled level of each output is the median magnitude of its decisions on
bits with no data edge within half a UI of the clock edge, and every such bit must read right, or the run
fails.

Window search
-------------

Delays are measured at the ddff pins, from the zero crossing of the differential data to that of the clock,
as the lane measures d. One trial is placed at each clock period, with the data senses taking turns, so the
data is never still for less than about 1.3 UI. The rising-edge trials run first and the falling-edge trials
after them. A coarse run places trials from -21 to 21 ps in 3 ps steps for every combination of clock edge
and data sense. A fine run splits each step that brackets a window edge into eight, with the source delay
corrected by the measured difference between the two paths. The setup time is the shortest delay at and above
which every trial took the new bit, and the hold time the shortest delay after the clock edge at and above
which every trial kept the old one. Each must be bracketed by a failing trial no more than 0.5 ps away, or
the bench fails.

Almost every decision read full swing of either the old bit or the new one. The one exception in all four
corners read 0.49 of its settled level (slow). At typical, fast and cold the window of each case is
therefore the step between the last trial that kept the old bit and the first that took the new one. At slow
the trials within about 1 ps of the flip went either way, in no order of delay, so that case's window is as
wide as that band. The decision lands within a picosecond of the clock crossing at the pins at typical and
cold, 1.4 to 2.5 ps after it at slow and up to 1.1 ps before it at fast, so the setup times run negative at
slow and positive at fast.

Temperature of the devices
--------------------------

The npn13G2 model heats each device by its own dissipation, and the heat takes tens of nanoseconds to
spread, which is longer than any run of this bench. A level held at the DC operating point leaves the tracking
data pair of the rising-edge master several kelvin apart (5.6 K at typical with -60 mV at the pins), and the
window and offset then depend on how the run began. The bench therefore starts both decks with the data pins
balanced. The offset deck starts at zero input. The window deck sweeps a DC source in series with its data
source before the transient and sets it where the pins balance, because the data path alone leaves 95 mV
across them at zero input (typical). The clock stays static at the operating point, because a balanced clock
leaves the latches and the divider near balance, where DC sweeps of the slice have stopped. The clock pairs
therefore still start unevenly warm.

How far the window moves with the devices' temperatures was tried at typical on the case of a rising clock
edge and falling data. Its flip lay between -0.93 and -0.62 ps with the data held low at the operating point,
between -0.53 and -0.33 ps with self-heating turned off in the ddff's devices (hand run of the decks with
the data held low), and between -0.25 and 0.17 ps with the balanced start. The window edges therefore carry
about half a picosecond of uncertainty from the devices' temperatures, which in operation follow the data's
own history.

Offset search
-------------

The offset run drives the data pins from a static differential source through 31 Ohm, the clkbuf copy's
load, at its output common mode. A ramp up starts after two periods at -30 mV and a ramp down after two
periods at +30 mV, and a decision is read at every clock edge. The coarse run ramps over -20 to 20 mV in 20
periods each way, and the fine run over 1.5 mV either side of each coarse flip (wider by half the spread
between the clock edges) in 24 periods. The offset of each clock edge is the mean of the flips up and down,
and its hysteresis half their difference. The differential at the pins moves by about 0.4 mV when a path's
decision flips, because the data pairs' base currents follow the latch state through the 31 Ohm source, so
each flip is bracketed to 0.5 to 0.9 mV rather than to the ramp's own step.

The sampler keeps a memory of its last decision on each path. Going up, the decision flips about 3 to 4 mV
above the offset, and going down about as far below. This fits a master latch whose track phase is too short
to forget its previous state entirely, so that a small input has to overcome what is left of it. Earlier versions of
this bench that began the offset run at -60 mV gave an offset of 3.7 mV at typical, which was the heating
described above. With a full-swing data input (0.50 to 0.60 V at the pins) the hysteresis amounts to at
most 0.12 ps of timing (slow).

Figures
-------

Each column is ``signoff sim signoff/pathgate.toml ddff_window --corner CORNER`` on commit f8f3125,
schematic. A repeat at typical on commit 165c907, whose changes are names and comments, gave the same
figures in 226 CPU seconds. Delays are in ps, a positive setup time meaning data ahead of the clock.

================================== ======== ======== ======== ========
Figure                             Typical  Slow     Fast     Cold
================================== ======== ======== ======== ========
setup, rising clock, rising data   -0.317   -1.444   0.633    -0.328
setup, rising clock, falling data  0.169    -1.465   0.650    0.089
setup, falling clock, rising data  -0.105   -0.682   0.345    -0.140
setup, falling clock, falling data -0.054   -1.254   1.145    0.157
hold, rising clock, rising data    0.649    2.477    -0.535   0.667
hold, rising clock, falling data   0.252    2.128    -0.271   0.334
hold, falling clock, rising data   0.401    1.710    -0.012   0.430
hold, falling clock, falling data  0.405    2.168    -0.863   0.181
setup_ps (worst)                   0.169    -0.682   1.145    0.157
hold_ps (worst)                    0.649    2.477    -0.012   0.667
aperture_ps (setup_ps + hold_ps)   0.818    1.794    1.133    0.824
largest step at a window edge      0.421    0.368    0.379    0.423
offset_mv (worst)                  -0.180   -0.168   0.095    -0.007
offset, rising clock edge (mV)     -0.168   -0.168   0.094    -0.001
offset, falling clock edge (mV)    -0.180   0.150    0.095    -0.007
hysteresis_mv (worst)              3.536    3.802    3.064    3.070
data swing at the pins (mVppd)     553      497      604      514
data edge, 20 to 80 % (ps)         5.5      9.4      3.6      6.0
clock swing at the pins (mVppd)    554      498      605      515
clock edge, 20 to 80 % (ps)        5.2      9.0      3.5      5.7
cpu_s                              232      250      224      208
================================== ======== ======== ======== ========

Margins against the lane
------------------------

The lane bench gives the sampling point d at the ddff (lowest to highest over the burst) and the narrowest bit
at the ddff input at each corner (lane, CI at typical and signoff sim at the others, schematic). The early
margin is d_min less the setup time, and the late margin the narrowest bit less d_max less the hold time,
with the setup and hold times above. Margins in UI are of 62.5 ps. The lane bench prints both margins
(early_margin_ui and late_margin_ui) at its corner, with the setup and hold times of the characterisation that
it runs through the model bench, so its own figures can differ from this table by that search's uncertainty.

======== ============= ============== ================= =================
Corner   d (UI)        Narrowest bit  Early margin      Late margin
======== ============= ============== ================= =================
typical  0.17 to 0.34  0.78 UI        10.46 ps, 0.167   26.85 ps, 0.430
slow     0.23 to 0.35  0.80 UI        15.06 ps, 0.241   25.65 ps, 0.410
fast     0.16 to 0.33  0.74 UI        8.86 ps, 0.142    25.64 ps, 0.410
cold     0.06 to 0.34  0.79 UI        3.59 ps, 0.057    27.46 ps, 0.439
======== ============= ============== ================= =================

The sampler's window is small against the spread of d, so the early margin is d_min to within about a
picosecond at every corner. The early side at cold is the thin one, 3.6 ps, about what random jitter
alone takes at 7.03 sigma. The budget still has to take random
jitter (0.056 UI) and the static error of d (0.03 UI) from these margins, since d_min and the narrowest bit
already hold the data-dependent jitter that the lane saw. That leaves the early side at cold about 0.03 UI
short, and every other side at least 0.05 UI to spare.

For the model
-------------

The model bench runs these window and offset searches at its own corner on a shorter grid, and the model's
sampler takes the worst setup and hold times and the offset from them (see "Lane model", section Blocks, for
the decision's equation, and "Model sampler window" for the shorter search and how far its figures lie from
the table above). The hysteresis has no counterpart in the model and needs none at full swing.
