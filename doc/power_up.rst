Power-up settling
=================

The power-up bench (``benches/power_up.py``) simulates bias, idac, the level shifters on the control bits,
gvco_pair and a dcc on each ring, with the main ring's data input idle. Both supplies ramp from zero over 1 ns
with the band and dac nearest 8 GHz from Band coverage (Codes for gvco_ddj). At 60 ns the band steps to its neighbour, and
the run ends at 100 ns.

A settling time is counted from the end of the ramp, or from the band step, to the point after which vload
stays within 5 mV of its final value and each ring's period, measured cycle by cycle, stays within 1 % of its
final period. idac's steering reference pd and the three steering outputs are averaged over 1 ns, to take off
the rings' ripple, and timed to within 1 mV of their final values. The final values are the means over the
last 5 ns before the band step and before the end of the run. The bench fails if they still move by more than
a fifth of their tolerance within that window (half of it for pd and the steering outputs).

After power-up
--------------

The bias column is the latest of vload, pd and the steering outputs. The lane holds its rings for the later
of the bias and the rings' settling time at its corner, plus 10 ns.

======= ==== === ========= ======= ========== ============= =========== ======== ==============
Corner  Band Dac vload, ns pd, ns  Bias, ns   Main ring, ns Replica, ns vload, V Main ring, GHz
======= ==== === ========= ======= ========== ============= =========== ======== ==============
typical 1    30  20.8      33.6    38.7       33.5          21.5        1.021    7.844
slow    3    20  42.9      34.3    42.9       34.4          24.1        0.353    7.884
fast    0    52  15.4      29.6    33.2       30.2          23.3        1.317    7.862
cold    3    33  24.8      30.4    35.7       31.3          24.2        0.810    7.846
======= ==== === ========= ======= ========== ============= =========== ======== ==============

The slowest bias node is now isteer, whose trim sink and trim units add a settling of their own: 38.7, 41.3,
33.2 and 35.7 ns at typical, slow, fast and cold, against 31.8, 32.2, 28.7 and 28.0 ns for isteer_r.

After a band step
-----------------

The band steps up where there is a band above. Overshoot is the largest excursion of vload past its final
value after the step. Switching a band branch in makes the band reference overshoot for a few nanoseconds, so
the replica's current and the output sink's current overshoot with it. At fast and cold vload then dips well
past its final value before the loop brings it back, without ringing.

======= ========= ========= ============= =========== ============= ========
Corner  Band step vload, ns Main ring, ns Replica, ns Overshoot, mV vload, V
======= ========= ========= ============= =========== ============= ========
typical 1 to 2    12.6      8.4           7.1           0.6           0.888
slow    3 to 2    27.1      17.3          16.8          0.8           0.553
fast    0 to 1    5.8       4.6           6.2           73.5          1.227
cold    3 to 2    11.2      7.5           8.8           42.2          0.894
======= ========= ========= ============= =========== ============= ========

Every settling time is under 44 ns, against the 2.048 us that the sequencer waits after power-up and the 512
ns that the FLL waits after a band or dac change. By the definition of the settling time, vload moves no more
than 5 mV once it has settled.

The figures were printed by ``signoff sim signoff/pathgate.toml power_up --corner typical,slow,fast,cold``,
run once on the slice with the main trim at code 32, pd fed eight times the reference and the band references
that follow part of vbe in idac (schematic), and are copied here rounded. The codes are the band sweep's. The time
step is at most 8 ps, so the rings read about 1.5 % slower than at the 0.5 ps
of the band sweep. A run takes one ngspice thread, 120 s at typical, 99 s at slow, 158 s at fast and 144 s at
cold on a shared machine. Before the trim, with pd fed four times the reference, the bias settled in 22.8,
33.6, 19.2 and 24.5 ns, and with twice the reference pd alone took 30.8, 34.9, 26.0 and 27.8 ns.
