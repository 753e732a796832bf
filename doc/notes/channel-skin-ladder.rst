Internal inductance of the skin-effect ladder
=============================================

The first generated ladders fitted the added resistance to a pure root-of-frequency law with R-L corners from
62.5 MHz upwards. Each R-L pair is an inductor below its corner, so the low corners added about 0.85 nH/mm of
internal inductance at low frequency, more than twice the external 0.36 nH/mm, which would have made the low
frequencies travel about 1.8 times slower than the high ones. The fit now targets sqrt(r_dc^2 + r_skin^2 f) - r_dc,
which stays at the DC resistance until the skin depth is reached, with corners from 0.5 GHz. The ladders keep
0.27 nH/mm (short) and 0.37 nH/mm (long) of internal inductance at low frequency. That is close to the 0.25 and
0.31 nH/mm of the causal skin-effect impedance r_dc sqrt(1 + j f / f0) with the same resistance at high frequency,
so it was kept.
