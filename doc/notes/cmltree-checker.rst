Bit check inside the ngspice control block
==========================================

The first version of the cml_tree check read each output with ``meas tran ... find v(outp,outn) at=...``.
It reported 157 errors in 320 bits on a run whose waveforms were correct. The same check on a difference
vector built with ``let`` reports none, so the bench reads every differential signal from such a vector.

Timing was first measured with ``meas ... when`` inside a window after each clock edge. A window with no data
transition makes that measure fail and print an error, which voids a signoff run. The bench now runs the
transient with ``option interp`` on a 1 ps grid and counts samples in slices of the difference vectors, which
cannot fail.
