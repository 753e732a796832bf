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
typical 1    30  21.6      19.6    21.6       20.3          20.1        1.021    7.844
slow    3    20  12.4      19.8    19.8       9.7           9.7         0.350    7.891
fast    0    52  15.4      17.3    17.4       18.6          18.9        1.317    7.863
cold    3    33  24.1      16.9    24.1       22.9          22.6        0.810    7.846
======= ==== === ========= ======= ========== ============= =========== ======== ==============

pd and the three steering outputs settle within 0.5 ns of each other, in 17 to 20 ns. pd drives the steering
banks alone, and the trim's long units hang on their own gate pt (doc/main_trim.rst). At code 32 the trim and
its sink leave isteer alone, so isteer settles with isteer_r.

vload is the latest bias node at typical and cold. At slow the replica load works deep in triode and its gain
is a quarter of that at typical, so the replica amplifier's loop crosses over near 20 MHz and vload's last
approach has a time constant of about 8 ns. The nulling resistor is sized so that the start-up slew ends within
a few millivolts of vload's final value at slow, so the slow figure depends on where the slew lands. In the run
below vload is 3.3 mV low 15 ns after the ramp, 1.6 mV low at 30 ns and 0.9 mV low at 35 ns. With a 2.5 kohm
resistor (``--out build/signoff/power_up_settle`` at commit 903d8ca, otherwise the same) it landed 41 mV low
and settled in 33.2 ns (doc/notes/idac-power-up-settling.rst).

After a band step
-----------------

The band steps up where there is a band above. Overshoot is the largest excursion of vload past its final
value after the step. Switching a band branch in makes the band reference overshoot for a few nanoseconds, so
the replica's current and the output sink's current overshoot with it. At fast and cold vload then swings well
past its final value once before the loop brings it back.

======= ========= ========= ============= =========== ============= ========
Corner  Band step vload, ns Main ring, ns Replica, ns Overshoot, mV vload, V
======= ========= ========= ============= =========== ============= ========
typical 1 to 2    12.1      6.7           7.1           0.6           0.888
slow    3 to 2    19.6      12.1          12.2          0.3           0.555
fast    0 to 1    5.9       5.6           5.6           98.2          1.227
cold    3 to 2    10.6      8.2           8.3           67.3          0.894
======= ========= ========= ============= =========== ============= ========

Every settling time is under 25 ns, against the 2.048 us that the sequencer waits after power-up and the 512
ns that the FLL waits after a band or dac change. By the definition of the settling time, vload moves no more
than 5 mV once it has settled.

The figures were printed by ``signoff sim signoff/pathgate.toml power_up --corner typical,slow,fast,cold -j 1
--out build/signoff/power_up_settle2`` at commit bdcfaba, run once on the slice's schematic with the main trim
at code 32, and are copied here rounded. The codes are the band sweep's. The time step is at most 8 ps, so the
rings read about 1.5 % slower than at the 0.5 ps of the band sweep. A run takes one ngspice thread, 129 s at
typical, 109 s at slow, 179 s at fast and 158 s at cold on a shared machine.

With the trim units and a second sink reference on pd, a fixed sink and the 2.5 kohm nulling resistor, the
bias settled in 38.7, 42.9, 33.2 and 35.7 ns, led by isteer at typical, fast and cold and by vload at slow.
Before the trim, with pd fed four times the reference, it settled in 22.8, 33.6, 19.2 and 24.5 ns.
