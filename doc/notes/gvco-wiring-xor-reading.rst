XOR reading latches with the data low
=====================================

In this reading the data flips the polarity of a single ring cell (c1), as an XOR in the loop. With the data
high the loop has one inversion, but with the data low it has none, so the differential ring settles to a
static state and never oscillates. The behavioural proof stopped at its first step, the frequency calibration
with the data held low, where ``python3 -m behav.realign_proof --wiring xor`` reports that the ring did
not oscillate. A binary model with inertial delays can keep a pulse circulating in such a loop, but one pole a
cell damps it.

The fix is to flip a second cell next to the first, which restores one inversion in both loops and keeps the
realignment of the single flipped link.
