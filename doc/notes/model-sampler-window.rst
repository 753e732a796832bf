Model sampler window
====================

The model bench measures the sampler's window and offset at its corner with the decks and the search of the
ddff window bench (see "Sampler window and offset"), run in the bench's own pool beside the other blocks. The
model's sampler takes the worst setup time and the worst hold time over both clock edges and both data senses,
and the offset of the clock edge with the larger magnitude.

Shorter search
--------------

The full bench spends about 230 CPU seconds a corner. The model bench brings it to about 150 s with a
shorter grid, set by count:

================== ================================= =====================================
Run                Full bench                        Model bench
================== ================================= =====================================
window, coarse     -21 to 21 ps in 3 ps steps        -4.5 to 4.5 ps in 1.5 ps steps
window, fine       each bracketing step split into 8 each bracketing step split into 4
window, second     none                              only the edges still wider than 0.5 ps
offset, coarse     -20 to 20 mV in 20 periods        -8 to 8 mV in 8 periods
offset, fine       24 periods                        12 periods
================== ================================= =====================================

The first model bench run at typical used the full bench's fine split on the coarse delays from -6 to 6 ps
and failed, because the case of a falling clock edge and falling data was bracketed to 0.72 ps only. The
delay at the ddff pins moves with the trials around each trial by up to 0.4 ps (the data path's delay follows
the interval since the edge before), so every fine trial of that case landed on the passing side of the
flip. The model bench therefore splits a 1.5 ps step and runs a second fine round on any edge that is still
wider than the bench's 0.5 ps resolution.

Figures against the full sweep
------------------------------

Each model bench column is ``signoff sim signoff/pathgate.toml model --corner CORNER`` on commit 5e48be0,
schematic. The full sweep is the table of "Sampler window and offset". Times are in ps and the offset in mV.

Each cell gives the full sweep, then the model bench.

==================================== =============== =============== =============== ===============
Figure                               Typical         Slow            Fast            Cold
==================================== =============== =============== =============== ===============
setup, rising clock, rising data     -0.317 / -0.339 -1.444 / -1.848 0.633 / 0.777   -0.328 / -0.323
setup, rising clock, falling data    0.169 / -0.046  -1.465 / -1.589 0.650 / 0.798   0.089 / 0.099
setup, falling clock, rising data    -0.105 / 0.595  -0.682 / -0.763 0.345 / 0.742   -0.140 / 0.153
setup, falling clock, falling data   -0.054 / -0.366 -1.254 / -1.878 1.145 / 1.316   0.157 / 0.998
hold, rising clock, rising data      0.649 / 0.707   2.477 / 2.708   -0.535 / -0.535 0.667 / 0.685
hold, rising clock, falling data     0.252 / 0.242   2.128 / 2.585   -0.271 / -0.425 0.334 / 0.154
hold, falling clock, rising data     0.401 / -0.349  1.710 / 1.116   -0.012 / -0.487 0.430 / 0.144
hold, falling clock, falling data    0.405 / 0.685   2.168 / 2.188   -0.863 / -0.981 0.181 / -0.674
setup_ps (worst)                     0.169 / 0.595   -0.682 / -0.763 1.145 / 1.316   0.157 / 0.998
hold_ps (worst)                      0.649 / 0.707   2.477 / 2.708   -0.012 / -0.425 0.667 / 0.685
aperture_ps                          0.818 / 1.302   1.794 / 1.945   1.133 / 0.891   0.824 / 1.683
offset_mv (worst)                    -0.180 / -0.166 -0.168 / -0.082 0.095 / 0.185   -0.007 / 0.006
cpu_s of the window and offset decks 232 / 152       250 / 150       224 / 162       208 / 129
==================================== =============== =============== =============== ===============

23 of the 32 window edges moved by more than 0.1 ps, and the worst of them by up to 0.86 ps (cold, falling
clock and falling data), which is more than the bracketing steps of either search explain (0.2 to 0.4 ps). At
typical the window of a falling clock edge and rising data lies 0.7 ps earlier than in the full sweep at about
the same width, and this shows already in the coarse trials (the trial at -0.42 ps failed where the full
sweep's trials near zero passed). The two searches differ in the order and spacing of the trials and in how
long the sampler has run before the falling-edge trials start, so the devices' temperatures and the data
path's history differ. The full bench's note gives about half a picosecond of such uncertainty from the
devices' temperatures alone. The window edges of either search therefore carry up to about 0.9 ps of
uncertainty, and the shorter search does not reproduce the full sweep to 0.1 ps. No second fine round was
needed at any corner.

Model bench at four corners
---------------------------

The same runs gave these trained codes and figures. Training passed all nine checks on both channels at every
corner.

======================== ========== ========== ========== ==========
Figure                   Typical    Slow       Fast       Cold
======================== ========== ========== ========== ==========
band, dac, trim          1, 33, 16  3, 10, 17  0, 60, 13  2, 21, 16
CTLE code, long, short   3, 2       2, 1       3, 2       2, 2
freq_error_pct           0.087      0.206      0.181      0.087
jtol_uipp at 160 MHz     1.52       1.94       1.53       1.54
cpu_s of the bench       822        858        896        806
======================== ========== ========== ========== ==========

Before the sampler took its window from the search (2.5 ps centred aperture, no offset), the codes were the
same except the long channel's CTLE code at typical (2), and jtol_uipp was 1.58, 1.95, 1.54 and 1.50 UIpp.
