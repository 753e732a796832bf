main_trim: samples without an operating point below trim code 32
=================================================================

Once idac's trim sink stayed on and only its output was switched by mtrim5, four of the six fixed-seed mismatch
samples of main_trim at typical stopped in the trim search with "Transient op failed, timestep too small"
(``signoff sim signoff/gvco_pair.toml main_trim --corner typical --samples 6``, schematic). Each had found its
band and dac and failed at the first trim code below 32.

Cause
-----

The deck's node set held the sink's output skd at 1.516 V, its value at code 32 and above, where skd is fed
from vcc. Below code 32 the sink's output switch is on and skd sits at isteer, about 0.84 V, and under mismatch
ngspice did not find that operating point from the value on the other side.

Fix
---

The node set takes skd from the trim code (``{trim < 32 ? 0.84 : 1.516}``), so each run of the search starts
near its own operating point. Sample 1 then ran to the end by hand (offset -0.75 %, trim code 18, main ring
-0.001 % from 8 GHz), and the six samples were run again.
