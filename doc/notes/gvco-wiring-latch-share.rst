Ring cell latch share
=====================

The adjacent-pair wiring was first run with a plain cell model, a tanh input stage and one pole, and no
cross-coupled pair. At an input gain of 2 (pole 20.5 ps) it passed with the ring 0.4 % slow and with 0.5 UIpp
of sinusoidal jitter, but failed 2 of 32 phases with the ring 0.4 % fast, one of them losing a clock edge. At
an input gain of 3 (pole 22.0 ps) it failed 1 of 32 phases with the ring 0.4 % slow. Both runs used
``python3 -m behav.realign_proof --latch 0``, the second with ``--vlin 0.1``.

At gain 2 the failing phases started with the ring about half a UI off, where the c1 output is at its peak
when it is inverted. The inversion then becomes a pulse of about one cell delay at the c2 input, which the slow
pole mostly filters, so each preamble edge removed only part of the error (the first clock edge came 0.03,
0.34, 0.35 and 0.37 UI after the first four data edges, against 0.50 in lock). At gain 3 the failing phase
started close to lock, but the delay then swung between 0.06 and 0.45 UI over the first eight data edges. The
loop gain at three times the ring frequency was 0.56 there, against 0.14 at gain 2.

With 20 % of the tail current in a cross-coupled pair (latch gain 3), the pole needed for 8 GHz drops to
14.8 ps and the cell switches faster, and every phase passes under every condition. The share times the gain
(0.6) stays below one, so the cell does not hold on its own, and the ring loop gain at three times its
frequency is 0.25.

Too large a share fails as well. At 40 % (``--latch 0.4``, pole 9.9 ps) no clock edge was added or lost, but
with 0.5 UIpp of sinusoidal jitter 5 of 32 phases at the nominal ring frequency and 10 of 32 with the ring
0.4 % fast put a first clock edge more than 0.05 UI from the fixed delay (worst 0.075 UI). The mechanism was
not isolated. Shares of 10, 20, 25 and 30 % pass every condition, so the transistor cell should keep its
share within that band over its tuning range.
