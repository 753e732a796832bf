Oscillator pair layout
======================

The pair is drawn by layout/gvco_pair.py, a klayout.db script that places the kit's npn13G2 cells from
sg13g2_pr.gds and its sg13_hv MOS and rppd PCells, and draws the wiring itself. ``make layout`` writes
build/layout/gvco_pair.gds and doc/img/gvco_pair_layout.png.

Floorplan
---------

One multiplexer cell (gvco_mux, 28.8 um wide) is placed ten times, five a ring, so the main ring and the replica
see the same wiring. Its eight HBTs sit in a block of four by two under the two loads, and its output leaves on
two tracks at the cell's edge, next to the inputs of the cell that follows. Each ring is folded into two rows
whose loads meet at a shared vcc rail, with c1 and c2 in one row and c4, c3 and co in the other, so every link,
the return from c4 to c1 included, crosses only the gap between two cells or the fold. The links across the fold
run on Metal5. The replica is the main ring moved sideways, so its return wire and clock outputs have the same
length. The data followers sit beside c1 and c2, the mirrors and tail references in a row under their rings,
and the band reference resistors stand beside the replica. The output cell's extra quarter of tail current
comes from a second device beside the ring, which LVS merges with the shared tail.

.. image:: img/gvco_pair_layout.png

The 3387 um rppd of the band reference, drawn as 20 straight segments, sets the pair's height.

Checks
------

``make layout-check`` writes the schematic without its cw_ wire estimates to build/layout/gvco_pair.sp and runs
signoff on layout/gvco_pair.toml, a configuration of kind analog outside signoff/, so CI does not run it. The
figures below come from that command's steps (signoff run with ``--only drawn``, then signoff sim of gvco_tune at
the four corners on the extracted pair). The wiring of each net was summed by net from the capacitors of the
extracted netlist that signoff writes (build/signoff/gvco_pair_drawn/netlists/gvco_pair.spice), with a script
that is not part of the project.

================ ==========================================
Check            Result
================ ==========================================
DRC              0 errors (kit deck; antenna and density rules not run)
LVS              match, 153 devices and 13 ports
Area             73,701 um2 (319.8 um by 230.5 um)
Wiring           1,720 fF in all (capacitance only)
================ ==========================================

Extracted wiring capacitance of the fast nets is given below. The replica's nets carry the same figures within
0.01 fF, except that the main ring's c1n couples 0.6 fF to seln where the replica's couples to its tied select.

=========== ==================
Net         Wiring, fF (p, n)
=========== ==================
c1          11.2, 11.6
c2          8.9, 9.5
c3          11.8, 13.9
c4          9.5, 9.8
clk         6.5, 6.7
sel         11.7, 11.2
=========== ==================

About half of each ring node's wiring is to vss. The schematic carries 4 fF of estimate on each ring node and
6 fF on each select, so the drawn pair loads its ring nodes with 5 to 10 fF more than the schematic.

Extracted rings
---------------

gvco_tune on the extracted pair (signoff sim of the same configuration on this layout, the pair's schematic of
commit 867f28d), with the schematic's cover margin from *Main ring trim* in brackets:

======= ========= =========================== ============= ============
Corner  Best band Cover margin, %             Trim reach, % Trim step, %
======= ========= =========================== ============= ============
typical 1         6.15 (9.28)                 1.45          0.056
slow    3         2.90 (6.38)                 1.40          0.067
fast    0         5.24 (4.99)                 2.22          0.079
cold    3         5.90 (9.31)                 1.31          0.060
======= ========= =========================== ============= ============

At slow the replica at band 3 and dac 0 runs at 8.23 GHz on the extracted pair, 2.9 % above 8 GHz against the
3 % of osc_coverage. The wire load moves the top of band 3 by about -3.3 % there. The trim's reach keeps the
1.0 % of main_trim_reach at every corner but falls below the 1.5 % of main_trim_need at typical, slow and
cold. The pair therefore stays on its schematic in signoff/gvco_pair.toml and in the lane until the rings are
sized for the drawn loads (pending, gvco_pair_layout).
