Starting the converter and demultiplexer bench
==============================================

With five tspc_demux8, the divider and six converters, ngspice found no operating point while the TSPC stages
had no keepers: gmin and source stepping both failed, then the transient operating point stopped on a time step
too small, and the same deck converged or not depending on device details as small as an m factor. The bench
then started from zero with uic and a 0.5 ns supply ramp. With the keepers of tspc-keepers.rst the bench starts
from its operating point, with the clock and data static as between two bursts. At all four corners the
operating point converged with the sparse solver by dynamic gmin stepping. Every CML source is still written as
a B source referred to v(vcc), so no npn13G2 sees a forward base-collector bias.

The keepers about double the run time. On this machine, shared with other runs, a corner took 16 to 19 minutes
of transient and 2 minutes of stress figures, and the cold run passed the 20 minutes that signoff then waited
for ngspice, so the bench now has 60 minutes.

The stress figures loop over instance names in the control section. ngspice reads ``$c.fp`` as a variable named
``c.fp`` and quietly drops the line, so the deck writes ``$c[1].fp``, whose index ends the variable name. The
sg13_lv figure covers every terminal pair of every lv device, bulk included, so a device added to a block needs
its pairs added to the deck.
