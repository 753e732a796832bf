Starting the converter and demultiplexer bench
==============================================

With five tspc_demux8, the divider and six converters, ngspice found no operating point: gmin and source
stepping both failed, and the same deck converged or not depending on device details as small as an m factor.
The bench now starts from zero with uic and ramps both supplies over 0.5 ns. Every CML source is written as a
B source referred to v(vcc), so no npn13G2 sees a forward base-collector bias during the ramp, and the clock
starts 1 ns after the supplies settle.

The stress figures loop over instance names in the control section. ngspice reads ``$c.fp`` as a variable named
``c.fp`` and quietly drops the line, so the deck writes ``$c[1].fp``, whose index ends the variable name.
