gvco_ddj: mismatch samples without an operating point
======================================================

With the main trim in idac and the band references that follow part of vbe, four of the six fixed-seed
samples of gvco_ddj at typical found no operating point ("Transient op failed, timestep too small" after gmin
and source stepping, with NaN in the first iterations), so clock_ddj_mismatch was not measured (signoff sim at
typical, schematic). The nominal run and the slow corner still converged.

Cause
-----

The deck starts idac's nets from a .nodeset of their values at typical. Those values were taken before idac
gained the trim bank, the trim sink and the shunts of the band reference, so the new nets (st0 to st5, sks,
nsk, nb1 to nb4) had no starting value and the old ones were a few millivolts off.

Fix
---

The node set was taken again from idac's own operating point at typical (band 1, dac 30, trim code 32, the
model bench's idac deck), leaving out the bit inverters' outputs. All six samples then reached their operating
point and printed their DDJ (0.086 to 0.211 UIpp).
