Trim steps read in one transient
================================

The first four-corner trim run of gvco_tune held each trim code for 4 ns and read the main ring against the
replica over the last 1.5 ns. At slow (band 3, dac 9) it printed steps from 0.015 % (code 0 to 1) to
0.112 % (15 to 16), and a reach of 1.59 % up and 1.32 % down. At typical and fast the same dwell gave steps of
0.057 to 0.064 % and 0.086 to 0.095 %.

The slow figures were the bench's, not the trim's. At slow the steering node settles with a time constant of
about 1 ns (0.45 ns at typical), because its current is low at dac 9, and the carry from 15 to 16 kicked
isteer up by 11.5 mV before it settled 1.9 mV from where it started. A code read 2.5 ns after it was set still
held part of the previous code's frequency. Held for 8 ns in a deck of the same circuit by hand (2.5 ps step),
codes 8, 15 and 16 gave 0.050 % a code from 8 to 15 and 0.053 % from 15 to 16.

Each code is now held for 7 ns and read after 5.5 ns, which leaves under 0.01 % of a 7-code jump at slow.
The first code after the start, reached by a jump from 32 to 0, is held for 8.5 ns. A 5 ps maximum step
would have halved the cost, but it moved the slow step from 15 to 16 by 0.004 %, so the run keeps 2.5 ps.
