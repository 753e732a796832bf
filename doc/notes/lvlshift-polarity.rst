Level shifter polarity
======================

The first level shifter took its output buffer from the node that the input pulls down, so a high input gave
a low output. A transient at three corners showed it before the shifter was used. The buffer now takes the
other side of the latch, and a high input at vdd gives vcc at the output.
