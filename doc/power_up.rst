Power-up settling
=================

The power-up bench (``benches/power_up.py``) simulates bias, idac, the level shifters on the control bits,
gvco_pair and a dcc on each ring, with the main ring's data input idle. Both supplies ramp from zero over 1 ns
with the band and dac nearest 8 GHz from doc/band_coverage.rst. At 60 ns the band steps to its neighbour, and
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
typical 1    33  21.3      22.8    22.8       20.4          20.4        1.015    7.837
slow    3    9   33.6      25.6    33.6       16.1          16.7        0.455    7.873
fast    0    61  15.0      19.2    19.2       19.6          18.8        1.295    7.813
cold    2    22  24.5      20.6    24.5       23.1          22.9        0.839    7.828
======= ==== === ========= ======= ========== ============= =========== ======== ==============

After a band step
-----------------

The band steps up where there is a band above. Overshoot is the largest excursion of vload past its final
value after the step. Switching a band branch in makes the band reference overshoot for a few nanoseconds, so
the replica's current and the output sink's current overshoot with it. At fast and cold vload then dips well
past its final value before the loop brings it back, without ringing.

======= ========= ========= ============= =========== ============= ========
Corner  Band step vload, ns Main ring, ns Replica, ns Overshoot, mV vload, V
======= ========= ========= ============= =========== ============= ========
typical 1 to 2    3.4       3.4           3.5         7.0           0.891
slow    3 to 2    26.1      18.5          18.4        0.7           0.641
fast    0 to 1    5.1       5.0           5.0         62.9          1.211
cold    2 to 3    10.9      7.5           7.7         79.6          0.739
======= ========= ========= ============= =========== ============= ========

Every settling time is under 34 ns, against the 2.048 us that the sequencer waits after power-up and the 512
ns that the FLL waits after a band or dac change. By the definition of the settling time, vload moves no more
than 5 mV once it has settled.

The figures were printed by ``signoff sim signoff/pathgate.toml power_up --corner CORNER``, run once for each
corner with pd fed four times the reference (schematic), and are copied here rounded. The time step is at most
8 ps, so the rings read about 1.5 % slower than at the 0.5 ps of the band sweep. A run takes one ngspice
thread. Its CPU time on a shared machine was 104 s at typical, 89 s at slow, 139 s at fast and 122 s at cold.
With pd fed twice the reference, pd settled 30.8, 34.9, 26.0 and 27.8 ns after the ramp (same bench).
