Oscillator bias after a supply ramp
===================================

Because the slice has no converging operating point, the lane starts from a supply ramp. In a deck of
gvco_pair, idac, match_delay and the control level shifters at the typical corner, ramped over 1 ns, neither
ring oscillated before 5.5 ns. They then ran at about 6 GHz with 0.8 V of differential swing, and vload still
stood at 1.18 V after 20 ns against 1.01 V at the operating point. The replica-bias amplifier in idac slews its
1.35 pF compensation and load capacitors with a tail of a few microamperes, so vload needs some tens of
nanoseconds to settle, and until then the PMOS loads are too weak and the cells nearly latch.

Three starts were tried. An initial condition on vload and the amplifier nodes was lost during the supply
ramp, and without a ramp the transient stopped at its first step. A coarse power-up run (5 ps steps) whose
final node voltages were to seed the lane stopped with a time step too small in the replica's cml2cmos
follower at 5.3 ns. A wider amplifier tail and output sink (w=8u each) brought the rings up at 5.5 ns, but
vload was still moving at 10 ns. A wider output sink alone (w=16u) drove vload through its target to 0.57 V at
12 ns, because the first stage still slews slowly. Neither change was kept. The lane now runs 96 UI of power-up, which
is short of the settling time, and the fix belongs in idac: a start-up path that presets vload, or an
amplifier with enough slew current for a few nanoseconds of settling.
