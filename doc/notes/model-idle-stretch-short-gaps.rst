Idle stretch with short gaps
============================

The first run of the logic bench's gaps_12k case (0.5 us bursts every microsecond) stopped 325 us after lock
on the model's assertion "clock edge at 1.445e+09 ps is in the past". The lane model skips a long idle stretch
by counting wclk from the ring edges, and on leaving it puts the ring edge taken last back in the clock queue
at its time at the ddff. That edge is committed before the data path has reached it, so a data edge that
arrives first and realigns the ring can queue an earlier edge behind it. Long gaps have never shown it,
which suggests it needs a data edge within a clock path's delay of the stretch's end.

The model's own bench did not reproduce it: 400 bursts of 8000 UI with 8000 UI gaps (band 1, dac 31, trim
37), and 150 such bursts at dtemp 2.3, 5.7, 9.1 and 11.9 K with dac 28 and 30, all ran to the end. In the logic
bench the temperature ramp changes dtemp every microsecond, on the same grid as the bursts, and the FLL moves
the dac, which the model's bench does not do.

The case now runs with ``+no_skip``, which keeps the data path stepping through every gap, at about 140 CPU
seconds for the case. The stretch itself was not changed and its cause above is not confirmed by a run.
