Main ring window with short gaps
================================

pg_fll counted the word clock in chunks of 32 refclk cycles (256 ns) and added a chunk only when the chunks on
both sides of it were idle too, so a gap had to last at least three chunks (768 ns) to add anything. With
bursts 0.5 us apart the main ring's window never ended and trim tracking stopped. Each dac move also moved
the trim back by the dac step in trim codes. Under drift that both rings share, the dac move is what corrects
the main ring, so the take-back undid it, and nothing else moved the trim while the window could not end.

The chunks are now 8 refclk cycles (64 ns), still with one dropped chunk on each side of every burst, so a
0.5 us gap adds four to six chunks and a window of 512 chunks ends after about 110 us of such traffic. The
take-back is gone. Trim tracking compares the word clock count with 8192 + 2 (R - T), R being the replica's
latest count and T its target, so the trim follows only the main ring's drift against the replica.

The logic bench's gaps_12k case (0.5 us bursts every microsecond, +12 K over 1 ms after lock, test parameters
of the lane model) passes with the main ring at most 0.264 % off and 12 main windows ended. The same case run
on the previous pg_fll (5-bit trim, 256 ns chunks, take-back) ended no main window, left the trim at code 0
after three dac moves, and had the main ring 0.824 % off, failing three of its ten checks.

Without the take-back the main ring moves with the replica inside its tracking band, so the worst main error
rose in the drift cases: 0.228 % in drift_5k (0.100 % before) and 0.308 % in ramp_60k (0.181 % before). The
bound is the replica's band (half the dac step plus two counts) plus one trim step. With a dac step of 0.48 %
and a trim step of 0.1 % (fast, band 0, near dac 61) that is 0.39 %, close to the 0.4 % row, so the band at
that corner is worth checking in a drift case with the measured steps.

The model ran into "clock edge in the past" in the first gaps_12k run, 325 us after lock, with its idle
stretch enabled. Short gaps gain little from the stretch, so the case runs with ``+no_skip`` (see the note on
the idle stretch with short gaps).
