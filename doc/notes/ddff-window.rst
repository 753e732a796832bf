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

Every decision read either full swing of the old bit or full swing of the new one. No trial at any corner
gave a partial level, so the window is the step between the last trial that kept the old bit and the first
that took the new one. The two edges of that step are the hold and setup times. Both are below a picosecond
at typical, and the setup times are negative, because the decision lands slightly after the clock crossing
at the pins.

Offset search
-------------

The offset run drives the data pins from a static differential source through 31 Ohm, the clkbuf copy's
load, at its output common mode. The input is zero at the operating point. A ramp up starts after two periods
at -30 mV and a ramp down after two periods at +30 mV, and a decision is read at every clock edge. The coarse
run ramps over -20 to 20 mV in 20 periods each way, and the fine run over 1.5 mV either side of each coarse
flip (wider by half the spread between the clock edges) in 24 periods. The offset of each clock edge is the
mean of the flips up and down, and its hysteresis half their difference. The differential at the pins moves
by about 0.4 mV when a path's decision flips, because the data pairs' base currents follow the latch state
through the 31 Ohm source, so each flip is bracketed to 0.5 to 0.9 mV rather than to the ramp's own step.

The sampler keeps a memory of its last decision on each path. Going up, the decision flips about 3.5 mV
above the offset, and going down about as far below. The track phase is too short for the master latch to
forget its previous state entirely, so a small input has to overcome what is left of it. With a full-swing
data input (0.50 to 0.55 V at the pins) this memory amounts to well under 0.1 ps of timing.

Earlier versions of this bench started the offset run from an operating point with the input at -60 mV
and gave an offset of 3.7 mV at typical, against 0.35 mV from one that started at -4 mV. The npn13G2 model
heats each device by its own dissipation, and at -60 mV the tracking data pair of the rising-edge master
starts 5.6 K apart, which then cools over tens of nanoseconds. The offset deck therefore starts at zero input.
The window deck cannot, because the data path settles at one level (a zero input to match_delay's copies
leaves 95 mV at the pins), so its rising-edge master starts with a similar temperature difference. Scaled
from the offset runs, that is about 5 mV of offset, which moves the data crossing by about 0.1 ps at typical
and 0.2 ps at slow, less than the search step.

Figures
-------

Each column is ``signoff sim signoff/pathgate.toml ddff_window --corner CORNER`` on commit 7bc216f,
schematic. Delays are in ps, a positive setup time meaning data ahead of the clock.

================================== ======== ======== ======== ========
Figure                             Typical  Slow     Fast     Cold
================================== ======== ======== ======== ========
setup, rising clock, rising data   -0.224   -1.967
setup, rising clock, falling data  -0.622   -1.852
setup, falling clock, rising data  -0.168   -0.831
setup, falling clock, falling data -0.031   -1.779
hold, rising clock, rising data    0.584    2.309
hold, rising clock, falling data   0.925    1.986
hold, falling clock, rising data   0.471    0.997
hold, falling clock, falling data  0.384    2.143
setup_ps (worst)                   -0.031   -0.831
hold_ps (worst)                    0.925    2.309
aperture_ps (setup_ps + hold_ps)   0.893    1.478
largest step at a window edge      0.360    0.363
offset_mv (worst)                  -0.180   -0.168
offset, rising and falling clock   -0.168,  -0.168,
                                   -0.180   0.150
hysteresis_mv (worst)              3.536    3.802
data swing (mVppd), edge (ps)      553, 5.5 497, 9.4
clock swing (mVppd), edge (ps)     554, 5.2 498, 9.0
cpu_s                              181      264
================================== ======== ======== ======== ========

Margins against the lane
------------------------

The lane bench gives the sampling point d at the ddff (lowest to highest over the burst) and the narrowest bit
at the ddff input at each corner (lane, CI at typical and signoff sim at the others, schematic). The early
margin is d_min less the setup time, and the late margin the narrowest bit less d_max less the hold time.

======== =============== ============== =============== ===============
Corner   d (UI)          Narrowest bit  Early margin    Late margin
======== =============== ============== =============== ===============
typical  0.17 to 0.34    0.78 UI        10.66 ps, 0.171 26.57 ps, 0.425
slow     0.23 to 0.35    0.80 UI        15.21 ps, 0.243 25.82 ps, 0.413
======== =============== ============== =============== ===============

Margins in UI are of 62.5 ps. The sampler's window is small against the spread of d, so the early margin is
d_min itself to within a picosecond, and the budget's 0.02 UI for half the aperture covers it at every corner.

For the model
-------------

The model's sampler averages its input over an aperture centred on the clock edge, and its margins take half
the aperture off each side. The bench's window is not centred, since it lies after the clock crossing. An
aperture of setup_ps + hold_ps with the sampling instant moved (hold_ps - setup_ps) / 2 later represents it
exactly. Without that shift, an aperture of twice the larger of setup_ps and hold_ps keeps both margins on
the safe side. The offset is within 0.2 mV of zero at every corner, against a data swing of about 0.5 V, so
sampler_offset_v can stay 0. The hysteresis has no counterpart in the model and needs none at full swing.
