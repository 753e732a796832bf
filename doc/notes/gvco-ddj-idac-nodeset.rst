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

At slow
-------

The node set taken at typical then stopped the nominal run at slow from finding its operating point ("Transient
op failed, timestep too small" at the limamp's xqref), so clock_ddj was not measured in the whole CI run of
that commit. Without any node set the run at slow fails the same way. At slow band 3 vload sits at 0.35 V
against 1.02 V at typical, and pb, na and the band switch nets are several hundred millivolts off, too far for
gmin stepping to recover.

The deck now carries one node set a corner, picked by an .if chain on vcc and on a parameter hot that its
control section sets from the temperature before the first run. benches/ddj_nodeset.py writes the chain from
idac alone at each corner's band and dac with the trim at code 32 (``make ddj-nodeset``), so it is taken again
whenever idac changes. With it the nominal runs at slow and cold converged and printed ddj_uipp 0.0576 and
0.0779 UIpp (signoff sim of gvco_ddj at slow and cold, schematic).
