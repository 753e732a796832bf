Replica-bias amplifier settling
===============================

The first replica-bias amplifier had a 30 uA tail, a 60 uA output sink mirrored from na, 1.35 pF of Miller
capacitance behind 20 kohm, and another 1.35 pF on vload. The ring loads' gate capacitance ties vload to vcc,
so a 1 ns supply ramp left vload at 1.3 V at typical, 0.3 V above its final value, and the 60 uA sink brought
it back at about 13 V/us. At the slow corner in band 3 vload sits at 0.45 V, where the sink, with its gate at
na (1.2 V), was in triode. The loop then had 32 dB of gain and crossed unity at 6 MHz. In a deck of bias,
idac, the level shifters and twenty cell loads on vload, vload came within 5 mV 97 ns after the ramp and
101 ns after a band step at slow.

The amplifier now has a 90 uA tail and a 0.4 mA sink, whose gate comes from a wide diode so that it stays
saturated at 0.45 V. The output PMOS is eight times the load mirror, so o1 sits near o1d. The Miller
capacitor is 0.86 pF behind 2.5 kohm, and vload has no capacitor of its own, because the 2 to 2.5 pF of
cell-load gate already sets the second pole. The loop gain, broken at the gate of xma2 with 20 and 24 cell
loads on vload, crosses unity between 17 MHz (slow, band 3) and 238 MHz (fast, band 0) with at least 66
degrees of phase margin and 14.9 dB of gain margin at every corner and band. The crossover spreads so widely
because the replica PMOS works near saturation at fast and deep in triode at slow. Its gain from vload to rep
is 2.1 at fast in band 0 and 0.32 at slow in band 3.

In the same deck vload now comes within 5 mV 36 ns after the ramp and 27 ns after a band step at slow, and
within 24 ns and 7 ns at the other corners. The ramp still lifts vload to about 2.2 V, because the capacitor
that divided it is gone, and the sink takes about 10 ns to bring it down. idac draws 1.57 mA instead of
1.08 mA at typical. The power-up bench gives the figures with the rings running (doc/power_up.rst).

A band step up makes vload dip past its final value, by 64 mV at fast and 74 mV at cold in the power-up
bench, before it settles without ringing. The band reference itself overshoots when a branch is switched in.
In a deck of the band reference and its mirror alone at cold, ra rose 40 mV past its final value and pb fell
about 0.1 V below it for a few nanoseconds, alike with a 50 ps or a 2 ns edge on the band bit and with an
ideal resistor in place of the switched rppd. The replica's current and the sink's follow the reference. A
sink fed from vcc through an rppd instead of the pb mirror still let vload dip 72 mV at cold in the deck with
cell loads, so it was not kept.
