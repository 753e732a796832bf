Operating point of gvco_tune at slow
====================================

The first run of gvco_tune at the slow corner (signoff sim, schematic) found no operating point in band 0 at
dac 0 and 63 nor in band 3 at dac 63. Dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed. At typical and fast every run of the same deck had needed source
stepping after both gmin methods failed. The failed measures in those runs kept the values of the run before
them, so band 3 at dac 63 printed band 2's frequency, and signoff voided the run on the ngspice errors.

The deck now starts from a node set on every net inside idac and on vload and the three steering outputs,
taken from the deck's own operating point at typical in band 1 at dac 33 (the band and bit inverter nets,
which follow the codes, are left out). Run by hand from the failing slow deck, band 0 at dac 0 and band 3
at dac 63 then converged after true gmin stepping. main_trim starts from the same node set.
