CTLE code for each channel
==========================

Matching the boost at 8 GHz to the loss at 8 GHz does not find the best code. The long channel loses
about 7.2 dB at 8 GHz, and the termination with the pad capacitance adds 0.58 dB at the slow corner,
so that rule picks code 5 or 6 (7.86 or 8.23 dB). The CTLE's boost grows faster than the line's loss
between 1 and 4 GHz, however, and those codes over-equalize the middle of the band.

The codes below were estimated from the bench responses instead. The pad and CTLE transfer functions at
every code came from ngspice (slow and typical corners, limamp load). They were combined with a
minimum-phase line whose loss is split between a square-root and a linear term in frequency (30 % and
70 % square-root share both tried), and a 1 UI pulse with 25 ps edges. The eye width is the
peak-distortion width, with no crosstalk and no jitter, so only the ranking of codes is meaningful.

==========================  =====  =====  =====  =====  =====  =====  =====  =====
Slow corner, code           0      1      2      3      4      5      6      7
==========================  =====  =====  =====  =====  =====  =====  =====  =====
Boost at 8 GHz (dB)         0.43   3.61   5.49   6.61   7.36   7.86   8.23   8.50
Short, 2.5 dB, width (UI)   0.95   0.97   0.94   0.91   0.88   0.86   0.84   0.82
Long, 7.2 dB, width (UI)    0.74   0.88   0.91   0.88   0.85   0.82   0.80   0.77
==========================  =====  =====  =====  =====  =====  =====  =====  =====

The widths are for a 30 % square-root share. At 70 % the long channel gives 0.88 UI at code 2 and
0.87 UI at code 3, and the short channel still peaks at code 1 (0.97 UI). The typical corner ranks the
codes in the same order. The best long-channel code is therefore 2, with code 3 close behind, and the
best short-channel code is 1, where extra boost would also raise the crosstalk that the neighbours add.
The line here is an assumption, and the trained codes come from the model bench once the project's
channel ladders exist.

The lane's ctle-only runs at every code on both channels (``make eyes``, schematic, typical, with the
neighbours switching, in the datasheet's Codes section) rank the codes the same way. The long channel's widest
eye is 0.836 UI at code 2, with 0.814 UI at code 3, and the short channel's is 0.897 UI at code 1.
