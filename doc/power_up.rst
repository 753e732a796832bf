Power-up settling
=================

The power-up bench (``benches/power_up.py``) simulates bias, idac, the level shifters on the control bits,
gvco_pair and a dcc on each ring, with the main ring's data input idle. Both supplies ramp from zero over 1 ns
with the band and dac nearest 8 GHz from doc/band_coverage.rst. At 60 ns the band steps to its neighbour, and
the run ends at 100 ns.

A settling time is counted from the end of the ramp, or from the band step, to the point after which vload
stays within 5 mV of its final value and each ring's period, measured cycle by cycle, stays within 1 % of its
final period. The final values are the means over the last 5 ns before the band step and before the end of
the run. The bench fails if they still move by more than a fifth of their tolerance within that window.

After power-up
--------------

======= ==== === ========= ============= =========== ======== ==============
Corner  Band Dac vload, ns Main ring, ns Replica, ns vload, V Main ring, GHz
======= ==== === ========= ============= =========== ======== ==============
typical 1    33  21.3      31.0          30.8        1.015    7.869
slow    3    9   33.2      19.9          20.1        0.455    7.913
fast    0    61  15.1      32.5          32.6        1.295    7.849
cold    2    22  24.6      28.3          28.0        0.839    7.840
======= ==== === ========= ============= =========== ======== ==============

After a band step
-----------------

The band steps up where there is a band above. Overshoot is the largest excursion of vload past its final
value after the step. Switching a band branch in makes the band reference overshoot for a few nanoseconds, so
the replica's current and the output sink's current overshoot with it. At fast and cold vload then dips well
past its final value before the loop brings it back, without ringing.

======= ========= ========= ============= =========== ============= ========
Corner  Band step vload, ns Main ring, ns Replica, ns Overshoot, mV vload, V
======= ========= ========= ============= =========== ============= ========
typical 1 to 2    3.1       2.0           2.1         0.7           0.891
slow    3 to 2    26.9      18.6          18.8        1.0           0.641
fast    0 to 1    5.2       7.5           7.4         64.1          1.211
cold    2 to 3    10.5      8.1           8.1         74.2          0.739
======= ========= ========= ============= =========== ============= ========

Every settling time is under 34 ns, against the 2.048 us that the sequencer waits after power-up and the 512
ns that the FLL waits after a band or dac change. By the definition of the settling time, vload moves no more
than 5 mV once it has settled.

The figures were printed by ``signoff sim signoff/pathgate.toml power_up --corner CORNER``, run once for each
corner, and are copied here unchanged. The time step is at most 8 ps, so the rings read about 1.5 % slower
than at the 0.5 ps of the band sweep. A run takes one ngspice thread. Its CPU time on a shared machine (load
average about 8 on 8 cores) was 343 s at typical, 307 s at slow, 435 s at fast, 396 s at cold.
