Operating point of gvco_ddj at hot_fast_low
===========================================

At the crossed corner hot_fast_low (ff devices, 125 C, VDD 1.14 V, VCC 2.375 V, bcs passives and HBTs) the
gvco_ddj deck found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, every node ended as NaN, and ngspice named "trouble with xlim.xqref".
As in the mismatch samples (gvco-ddj-mismatch-operating-point.rst), that name is only the first npn13G2 of the
netlist and points to no faulty device.

The VBIC temperature limiter receives NaN in the first iteration at all four crossed corners. At
cold_slow_high and cold_fast_wcs dynamic gmin stepping then converged, and at hot_slow_bcs it failed and true
gmin stepping converged. So the search from ngspice's starting point is marginal at 125 C, and at
hot_fast_low it gives out. Whether a solution exists there was not checked (a vcc sweep from 0 V and node sets
from its end reached the operating point in the mismatch cases). The failure stays recorded in
doc/crossed_corners.rst, and no DDJ figure exists at this corner.
