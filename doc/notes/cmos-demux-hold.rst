Hold time at the early end of the offset sweep
==============================================

With a 2 um clock inverter in tspc_demux8 and d taken straight into the first stage, the lane whose data moves
125 ps before the rising clock crossing had 19 errors in 72 bits, while the other offsets had none. The clock
path (the converter's heavier load and the inverter) lagged the data path by about 75 ps, which left some 40 ps
between the sampling edge and the next data edge, less than the hold time of a TSPC stage with 150 ps clock
edges. The clock inverter is now 3 um (NMOS) and sharpens the edges, and two inverters delay d by about the same
amount as the clock path. With a 4 um inverter the margins came to about 120 ps on the hold side and 100 ps on
the setup side at the typical corner, and the sweep now runs without errors at all four corners.
