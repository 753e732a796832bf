Output dip from the tail capacitance
====================================

With tails of 132 um by 1 um (cml_div2) and 72 um by 1 um (cml_demux), the drain capacitance on the clock pair's
emitter node discharged through the low-side load at every clock edge. The low output dipped about 90 mV below
its level for a few picoseconds, and the peak base-collector forward bias of the latch transistors reached 0.38 V
at the typical corner although the settled swing was 0.26 V.

Halving the width at a channel length of 0.5 um cut the dip to about 50 mV and the peak to 0.32 V in the same
run. The shorter channel costs some output resistance, which the 0.2 V of source degeneration partly restores.
