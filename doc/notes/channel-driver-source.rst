Driver stimulus from a file
===========================

ngspice 45 refuses a voltage source written as ``pwl file="name"`` ("parameter value out of range or the wrong
type"), so ``channel_driver`` reads its file with an XSPICE ``filesource`` instead. Three traps of that model were
met on the way. It does not read SPICE scale suffixes, so a file with times such as ``1n`` gave a wrong waveform,
and ``pathgate.pwl`` writes every value in exponent form. After its last point it drops to 0 V rather than holding
the last value, so the writer ends every file with a point at 1 s. It puts no breakpoints at the corners of the
file, and a transient with 30 ps steps jumped over a 25 ps edge, so every deck that uses the driver must cap its
step at 1 ps or less.
