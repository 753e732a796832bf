Main ring trim
==============

The main ring's own trim sits in idac and acts on isteer alone, so the replica's steering current isteer_r
and match_delay's isteer_m never see it. It takes out the main ring's offset against the replica, which the
FLL cannot see because it counts the replica only. The trim is set at bring-up by counting wclk against
refclk with the input idle, and is tracked on the main ring afterwards.

Circuit
-------

The trim is a 6-bit code at vcc levels on mtrim0 to mtrim5. Bits 0 to 4 each switch a binary group of trim
units either into isteer or to vss, as the dac bits do. A trim unit is an sg13_hv PMOS five dac units long on
the gate pt, which a diode of dac units at pd's current density holds at pd's voltage. The unit therefore
follows the band reference and carries a fifth of a dac unit nominally (0.188 of a dac unit at typical in band
1). A sink of 32 trim units, mirrored through a long sg13_hv NMOS pair, is switched onto isteer while mtrim5 is
low and is fed from vcc otherwise, so code 32 is the trim's zero.

======= =========== ================================================================================
Code    isteer      Main ring
======= =========== ================================================================================
0       -6.4 units  faster by the trim's reach
32      isteer_r    the replica's steering, whatever the dac code and band
63      +6.2 units  slower by the trim's reach
======= =========== ================================================================================

At code 32 isteer carries neither trim nor sink current and equals isteer_r. The sink mirror takes about 0.5 %
less than 32 trim units, because its diode sits 0.3 V above isteer, and this shows only below code 32. The
step from code 31 to 32 is therefore about 0.82 of the others (170 against 208 nA in the DC operating point of
idac alone at typical, band 1, dac 30). The other steps and the move to code 63 are those of a sink that is
always on, and the move to code 0 is 0.5 % smaller. Below code 32 the sink takes current from the four
always-on units as well. At dac 0 to 2 with trim codes below about 12 it takes all of isteer, and the main
ring's cross-coupled pairs stop conducting. The band search and the dac search run at code 32, and the best
band keeps 8 GHz at least 3 % inside its ends, which is several dac codes from dac 0, so a locked main ring
does not reach that corner.

The trim's long units would load pd with 950 um2 of gate, more than half again the dac's own 600 um2, so pt
has its own feed, half of pd's (16 NMOS units from na into 432 diode units). An NMOS clamp from vcc, gated by
na, holds each trim group's drain and the sink reference's above about na - vth while pt falls at power-up, so
the long units draw their channel charge from vcc. Once a drain has settled its clamp is off. doc/power_up.rst
has the settling times.

Reach and step
--------------

The bench gvco_tune in signoff/gvco_pair.toml runs the pair's schematic with idac and a dcc on each ring,
idac and dcc included as schematics. It finds the replica's frequencies at dac 0 and 63 of every band, takes
the band that brackets 8 GHz with the most room, and steps the dac one code at a time from a log-linear guess
to the code nearest 8 GHz. At that code one transient steps the trim through codes 0, 1, 7, 8, 15, 16, 23,
24, 31, 32, 39, 40, 47, 48, 55, 56, 62 and 63, holding each for 7 ns and reading the main ring against the
replica over its last 1.5 ns. The reach is the smaller of the moves from code 32 to codes 0 and 63, and the
step is the largest move of the pairs. The main ring runs in its select-low loop with the input idle.

The figures below come from ``signoff sim signoff/gvco_pair.toml gvco_tune --corner typical,slow,fast,cold
-j 2`` at commit bdcfaba, with the trim on its own gate and the band references that follow part of vbe
(schematic, no layout exists yet). Cover is cover_margin_pct, offset the main ring against the replica at code
32 (select-low loop against the replica's select-high loop), up and down the moves to codes 0 and 63, and the
CPU that of the whole bench at the corner.

======= ==== === ============ ======== ========= ===== ======= ================ ======
Corner  Band Dac Replica, GHz Cover, % Offset, % Up, % Down, % Largest step, %  CPU, s
======= ==== === ============ ======== ========= ===== ======= ================ ======
typical 1    29  8.012        9.26     0.119     1.875 1.877   0.068            620
slow    3    20  8.007        6.38     -0.023    1.757 1.737   0.059            576
fast    0    52  8.002        5.08     0.154     2.730 2.659   0.098 (62 to 63) 751
cold    3    33  7.988        9.29     0.164     1.824 1.858   0.061            741
======= ==== === ============ ======== ========= ===== ======= ================ ======

The steps hold the locked limit of 0.1 % at every corner, and the reach holds the locked 1.0 % and the
project's 1.5 % at every corner. The largest step at fast is the one from code 62 to 63. It read 0.088 % in a
run that differed only in idac's nulling resistor (commit 903d8ca) and 0.078 % before the trim had its own
gate, so a single step reading scatters by about 0.01 % and the fast step has little margin.

The bench took 10 to 13 CPU minutes a corner, 45 for the four, against about 3 a corner in the plan. Most of
it is the trim transient, because at slow the steering node settles with a time constant of about 1 ns and
each code is held 7 ns (doc/notes/gvco-tune-trim-settling.rst).

Mismatch
--------

``make main-trim`` runs the bench main_trim in signoff/gvco_pair.toml, which has no row. At each run it takes
the band whose replica at dac 32 is nearest 8 GHz, the replica's dac nearest 8 GHz, reads the main ring
against the replica there at trim code 32, and then picks the trim code that puts the main ring nearest
8 GHz, as the logic's count does. Every frequency is read over 6 or 8 periods after 0.8 ns of a run from
the operating point at a 1 ps step. The six fixed-seed samples run at typical with the kit's mismatch
models (``signoff sim ... --samples 6``). The fixed offset cases run at slow and fast without mismatch, with
a bench current drawn from the main ring's steering node and sized in the run to give a main-to-replica
offset of +0.75 % or -0.75 % at trim code 32 (``--at offset=0.75,-0.75``). Every case must end with the main
ring within 0.4 % of 8 GHz.

The samples ran with ``signoff sim signoff/gvco_pair.toml main_trim --corner typical --samples 6`` on the
schematic with the trim on its own gate, each in band 1, and took 144 to 301 CPU seconds. The replica and main
ring columns are the errors from 8 GHz at the dac and trim codes found, and the offset is the main ring against
the replica at trim code 32.

====== === ========== ========= ========= ============
Sample Dac Replica, % Offset, % Trim code Main ring, %
====== === ========== ========= ========= ============
1      32  -0.168     -0.754    18        -0.001
2      28  -0.083     +0.605    40        +0.015
3      22  -0.088     -1.490    0         -0.042
4      26  +0.077     -0.078    32        -0.000
5      33  +0.078     -0.134    30        +0.023
6      26  +0.067     -0.029    33        -0.019
====== === ========== ========= ========= ============

Every sample ends within 0.05 % of 8 GHz, against 0.4 %. Sample 3 needs all of the trim's reach at its dac.
The six offsets spread by 0.72 % (one sigma). Earlier draws of the same bench, before the trim had its own
gate, spread by 1.1 % and 1.52 %, and in one of them a sample ended at +0.397 % with the trim at code 63, and in
the other a sample ended at -0.48 %, beyond the reach. The spread comes from the kit's draw of the HBT emitter
area, which does not shrink with the device's size, and a reach of about 1.9 % at typical covers about 1.7
sigma of it (doc/notes/main-trim-mismatch-spread.rst).

The fixed offset cases ran with ``signoff sim signoff/gvco_pair.toml main_trim --corner slow,fast --at
offset=0.75,-0.75``, without mismatch, with the deck's earlier fixed node set on the sink's output, and took 274 to 503 CPU seconds each. The bench current is drawn from the main ring's
steering node (negative: fed into it), sized from a 1 uA trial to the wanted offset, and the offset column is
what it gave. Every case ends within 0.05 % of 8 GHz.

====== ==== === ================= ========= ========= ============
Corner Band Dac Bench current, uA Offset, % Trim code Main ring, %
====== ==== === ================= ========= ========= ============
slow   3    20  -3.30             -0.752    20        -0.003
slow   3    20  +3.38             +0.748    47        +0.012
fast   0    52  -2.28             -0.748    23        +0.040
fast   0    52  +1.52             +0.750    41        -0.004
====== ==== === ================= ========= ========= ============
