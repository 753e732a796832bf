Operating point of bias and idac
================================

The slice's operating point was reported to stop in bias (xq1) during source stepping. bias was not the cause.
Its core is fed from vcc through xrf, and the feed current must flow into xq1 or into the bases of xq2 and
xq3, so a state with no current in the core does not satisfy the circuit. Operating points of bias alone,
started from node sets with every core node at zero, with the core transistors off and with every node high,
all ended at the same solution at the four corners. Newton converges directly at typical, fast and cold, and
forced source stepping passes there.

At 125 C ngspice cannot start any npn13G2 from zero bias. A single npn13G2 diode fed from a resistor fails its
first Newton iteration with "The temperature limiting function received NaN" at 80, 100 and 125 C (not at 25
or 60 C), and dynamic gmin stepping then finds the solution. Source stepping starts from zero bias, so it
fails at the slow corner for every deck that holds an npn13G2. With selft=0 on the device the NaN goes and
source stepping passes, but Newton still needs gmin stepping.

When an operating point ends in NaN, ngspice names the first npn13G2 of the netlist as the trouble. In a deck
of bias, idac, the level shifters, gvco_pair and a dcc on each ring at fast it named xbias.xq1, without bias
it named xdac.xqra, and with gvco_pair and the dcc alone it named xosc.xqra.

idac needs dynamic gmin stepping at every corner, and it completes with both solvers. Its band reference
mirror (xqrb into the diode xmpb) fails a direct Newton solve with the same NaN, and at -40 C it also fails
source stepping. A 500 kohm rppd from pb to ra cured both in a deck of the mirror alone, but not in idac with
its band switches, and it moved vload by up to 7 mV, so it was not kept.

gvco_pair with a dcc on each ring, fed with ideal sources for vload and the steering currents, fails its
operating point at fast with both solvers, and with rshunt=1e9 it fails at slow instead. With bias, idac and
the level shifters in place of the ideal sources and rshunt=1e9, as in the lane deck, the operating point
converges at typical, slow and cold with both solvers and fails at fast with both. Without rshunt it also
fails at slow with the sparse solver and at cold with KLU, and these results changed with small changes in
idac. The power-up bench therefore takes its final values from the end of its run rather than from an
operating point.
