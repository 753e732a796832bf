Lane operating point
====================

The first lane deck asked ngspice for an operating point of the whole slice. Gmin and source stepping both
failed, and the transient operating point then stopped with a time step too small in an npn13G2 of the
ctle or of bias. Single blocks and the front end alone converge. The chain of CML latches, dividers,
converters and TSPC stages does not, even with node sets on the divided clocks, because every latch sits at
its balanced point and the dynamic TSPC nodes leave the matrix nearly singular.

The lane now starts from zero with uic and ramps both supplies over 1 ns, with the stimulus idle for 64 UI
of power-up before its 16 UI of settling. This is also the power-up deck that DR-10 asks for, since both rings
must start from the ramp alone.
