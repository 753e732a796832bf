Keepers in the TSPC stages
==========================

The TSPC stages of tspc_demux8 and tspc_div hold their state on node capacitance alone. Between two bursts
the ring, and with it the clock of every TSPC stage, may stop for microseconds, so a held node leaks away and
the first word after the gap can carry stale or half-level bits. The same floating nodes left the slice
without an operating point: while the clock is static the word latch devices of tspc_demux8 and the stages of
tspc_div had no DC path, and ngspice stopped on a singular matrix.

Every dynamic node now has a weak keeper. Node x is held by an inverter and a feedback pair (0.15/0.5 um) whose
pull-down goes through the stage's clocked node n, so it acts only in the phase that owns x. Node y and the
stage output are held by their own inverters. A 0.15 um PMOS on the inverse clock holds the PMOS stack node p
at VDD while the stage clock is high (doc/notes/cmos-tspc-feedthrough.rst). The first stage of tspc_demux8,
which samples d across clock domains, is twice the size of the others, so its keepers cost little setup time,
and its input buffer doubles with it. tspc_div starts its operating point from all outputs low with node sets
inside the cell, away from the balance point of the keepers.

With the keepers the cmos_demux bench starts from its operating point instead of a supply ramp, and every
corner gives 0 errors in 360 bits with the offset swept (cmos_demux in the CI run of commit dc45177,
schematic). The keepers about double the bench's run time, and the cold run needed more than the 20 minutes
that signoff waited for it, so the bench's limit is 60 minutes.
