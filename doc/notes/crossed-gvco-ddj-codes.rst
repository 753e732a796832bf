Oscillator codes of gvco_ddj at the crossed corners
===================================================

``benches/gvco_ddj.sp`` chooses its band and dac from the temperature and VCC, which tells the four locked
corners apart. Every crossed corner matches one of those tests, so each ran with the codes of a locked corner
whose passives and HBTs are of the other sense:

============== =============== ==== === ================
Corner         Codes taken of  Band Dac Replica (GHz)
============== =============== ==== === ================
hot_fast_low   slow            3    9   no operating point
cold_slow_high fast            0    61  5.85
hot_slow_bcs   slow            3    9   10.77
cold_fast_wcs  fast            0    61  5.98
============== =============== ==== === ================

The replica frequency was read from rising zero crossings of the replica clock in ``gvco_ddj.txt``, from a
second run of the bench at each corner that gave the same figures as the recorded one. The ring is 25 to 35 %
away from 8 GHz, so DDJ measures the ring's drift between data edges, not the realignment. It read 0.63 to
1.10 UIpp against 0.08, with 16 or 17 lost clock edges where the ring was slow and 55 added edges where it was
fast. The passive and HBT corner alone moves the replica from 8.01 GHz at slow to 10.77 GHz at hot_slow_bcs,
and from 8.00 GHz at fast to 5.98 GHz at cold_fast_wcs (doc/band_coverage.rst), because each pair differs only
in res, cap and hbt.

These misses stay recorded. They say that the bench's codes do not fit the crossed corners, and they say
nothing of the clock path at the codes that the FLL would choose there. That needs a band sweep at the crossed
corners (band_margin in signoff/pending, DR-23, asks for 3 % to spare there) and codes in the deck that come
with the corner, for example as corner params, instead of being inferred from temperature and VCC.
