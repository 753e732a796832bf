match_delay sampling point
==========================

The first lane run from the slice's operating point (typical, band 1, dac 33, CTLE code 2, d trim 2) realigned
its clock as intended but made 30 errors in 124 bits. Every clock edge came 0.88 to 0.94 UI after the data edge
at the limamp output, and the data at the ddff input crossed 55 to 62 ps (0.9 to 1.0 UI) after that same edge,
so both edges of the clock sampled the data at its transitions (d between 0.00 and 1.01 UI, median 0.67).

The ring settles with the c1 output crossing at each data edge, and the clock edge follows through c2 and co.
match_delay carried copies of both c2 (select-path cell) and co, so the data crossed the ddff input at the
clock edge itself, with nothing left for d. The co copy, its held select levels and its trim load are removed,
and the trim capacitors now load the select-path cell, which drives the dcc copy directly.

With that change, and the d trim at 0, the same lane deck at typical gave 0 errors in 124 bits, first good bit
1, no runts, d of 0.28 UI (0.19 to 0.32 UI over the burst) against the 0.31 UI of the plan, and 0.77 UI for the
narrowest bit at the ddff input. Each trim step delays the data and so lowers d, so trim code 0 is the lane's
setting until the trim range is moved to straddle 0.31 UI.
