Opposite polarity cells lose the clock in half the phases
=========================================================

The first wiring tried in the behavioural proof flipped the polarity of two opposite ring cells (c1 and c3)
with the data, and took the clock from an output multiplexer that buffered c1 with the data high and the
complement of c3 with the data low. It passed in only 14, 16 and 8 of 32 phases with the ring 0.4 % slow,
0.4 % fast and with 0.5 UIpp of sinusoidal jitter, and the worst phase lost 64 clock edges
(``python3 -m behav.realign_proof --wiring opposite --conditions 1,2,3``).

Flipping c1 and c3 together inverts two successive links of the ring, and these cannot both be at a zero
crossing when the select switches. A data edge therefore restarts the ring from c1 or from c3, two phases half
a UI apart, and the choice alternates with every data edge. The data polarity alternates as well, so the
pairing of ring phase and data level set at the first data edge is kept for the whole burst. The output
multiplexer suits only one pairing. In the other the clock edges fall on the data edges, and the multiplexer
swallows them as it switches.

The fix is to flip two adjacent cells (c1 and c2), which inverts a single link and gives one ring phase for
either data polarity, as described in Gated oscillator wiring.
