Starting the oscillator rings
=============================

An initial condition on one ring node (``.ic v(xosc.c1p)=...``) made the transient operating point of decks
holding gvco_pair fail with "Transient op failed, timestep too small", although the plain operating point of
the same deck converged. It failed at some corners, codes and load biases and not at others, with and without
``.option rshunt=1e9``, and ``gminsteps``, ``srcsteps`` and ``noopiter`` did not cure it. Without the initial
condition the operating point converges and both rings sit at their balanced point.

The benches therefore start each ring with a short current pulse into one ring node (0.3 mA for 30 ps from
20 ps, ``ikick xosc.c1p 0 pulse(...)``), a stimulus that leaves the operating point alone. Both rings reach full
swing within about 0.3 ns. With the pulse moved in eight steps over one clock period, every start realigned
within the preamble at the typical and slow corners, with no clock edge added or lost from the 8th bit.
