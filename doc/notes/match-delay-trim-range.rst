match_delay trim range
======================

The d trim became a 5-bit signed code whose zero is the working point, when gvco_pair's clock outputs moved
from c2 to c3 and the sampling point one cell later. Code 0 must then put back about 5 ps of data delay at
typical (0.08 UI, from the compared bits' d and narrowest bit in the CI run before the tap change), and the
trim must move d at least 9.4 ps either way. The trim is a bank of switched cmim loads. Bits 0 to 3 switch
their units out and the sign bit switches its sixteen in, so code 0 carries fifteen units, and a positive
code samples later.

Every figure below is from a deck of limamp, idac and match_delay on the lane's data source (schematic), or
from the model bench's pair of match_delay copies at codes -16 and 15 (d_trim deck, typical codes), run by
hand on the decks that signoff sim wrote. The old match_delay took 40.1 ps at typical and 45.7 ps at slow in
the same deck.

First attempt
-------------

All 31 units sat on the select-path cell, 1.9 um square with 1.5 um switches. At typical the trim reached
9.7 ps later and code 0 took 54.8 ps (14.7 ps more than before), and at code -16 the cell no longer settled a
single bit at typical or slow, so edges were lost. With 1.5 um units every code ran, but the reach was 6.1 to
7.5 ps at typical, fast and cold and 4.9 ps at slow.

Second attempt
--------------

Bits 0 to 3 stayed on the select-path cell and the sign bit's sixteen units went to the dcc copy's input
nodes, whose slow-edge capacitor was taken out to pay for the bank's load at code 0. This ran every code,
but the model bench's copies at codes -16 and 15 moved the preamble's edges by -1.5 to 26.8 ps at typical.
The isolated bits after the idle run are narrowed most by a heavy load, and the bench's pairing check allows
UI/4 of spread, so the lane bench stopped in its characterisation (d_trim_ps not measured) and ran no
transistor lane. The sign bit's weight also moved against the select-path cell's units across the corners,
from about 10 units at typical to 15 at slow, because the cell's pmos loads and the copies' rppd loads do not
track. No sizing of that split held the step from code -1 to code 0 within one step at both corners.

Kept design
-----------

Each unit now loads the select-path cell (1 um square), the dcc copy's input (1.2 um) and the clkbuf copy's
first stage (1.2 um) alike, with 0.7 um switches, and the dcc copy keeps no slow-edge capacitor. The binary
weights then hold at every corner. Spreading the load over three stages also gives less data-dependent delay
for a given reach. In the model bench's copy deck the preamble edges moved by 5.6 to 16.4 ps at typical
(spread 10.9 ps), 2.9 to 16.3 ps at slow and 5.9 to 19.3 ps at cold (13.4 ps each), against 15.6 ps.

The reach of this bank falls short of 9.4 ps (see the table). A load trim moves delay by slowing edges, so its
reach and the spread that it adds to the isolated bits grow together, at about 0.8 to 1.0 ps of spread per
picosecond of reach. The full reach needs a trim that keeps the bandwidth, for example an interpolating stage
between two taps of the data path.

Figures
-------

Delay against code from ``signoff sim corners/match_delay.toml match_delay_trim --corner CORNER`` (32 decks of
limamp, idac and match_delay, 1 ps step, schematic), the band and dac nearest 8 GHz at each corner. The
reach is the move of d from code 0, later at code 15 and earlier at code -16.

======== ============= =========== =========== ============ ============== ======
Corner   Code 0 (ps)   Step (ps)   Carry -1    Reach later  Reach earlier  CPU
                                   to 0 (ps)   (ps, UI)     (ps, UI)       (s)
======== ============= =========== =========== ============ ============== ======
typical  45.32         0.39, 0.41  0.41        6.11, 0.098  6.43, 0.103    469
slow     49.88         0.36, 0.37  0.38        5.53, 0.088  5.95, 0.095    426
fast     41.62         0.38, 0.41  0.40        5.99, 0.096  6.22, 0.099    427
cold     48.39         0.45, 0.48  0.47        7.14, 0.114  7.42, 0.119    410
======== ============= =========== =========== ============ ============== ======

The step column gives the smallest and largest step between adjacent codes. Every step is positive and at
most 0.48 ps, against UI/32 (1.95 ps). The reach is 5.5 to 7.4 ps (0.09 to 0.12 UI) against 9.4 ps, so the
trim's reach stays open.

Code 0 against the old match_delay was taken from a hand-run deck with the same blocks and a 0.5 ps step
(4.4 ns of data, whose pattern differs from the bench's). Code 0 took 46.1, 50.5, 42.5 and 49.2 ps at typical,
slow, fast and cold, 6.0, 4.7, 6.6 and 6.6 ps more than the old match_delay. Balancing the early and late
margins of the compared bits in the CI run before the tap change, with the tap's 15.6 ps, asks for 5.2, 8.1,
5.2 and 5.6 ps. Code 0 therefore sits within 1.4 ps of the centre at typical, fast and cold. At slow it is 3.4 ps short,
so d lies about 0.05 UI past the centre there, on the side of the early margin.
