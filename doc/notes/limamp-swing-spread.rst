Limiting amplifier swing over corners
=====================================

With the reference at a half to a third of the tails' current density and no correction for base current, the
output swing was 12 % below typical at the slow and cold corners and 12 % above it at the fast corner.
The fast corner then put the input devices 0.33 V into forward base-collector bias with a 600 mVppd input,
over the 0.3 V limit. Three causes were found at the slow corner. The tails' base current, with a beta
near 200 at 125 C, took about 5 % from the reference. The density mismatch added a VT ln 3 term that grows
with temperature, and vcc minus VBE fell by 2 %.

The reference now runs at the tails' density (1 mA in an Nx=1 device), and a 3 kohm rppd in the
reference's base lead raises the bias as beta falls. The spread is now -9 % at slow, -11 % at cold and
+8 % at fast. The remaining cold shortfall is vcc minus VBE, which this reference cannot remove. The input
stage swing was cut to 0.2 V and the level shift raised to 60 mV, so that both stages stay within
0.3 V of forward bias at the fast corner with a 600 mVppd input (0.298 V measured).
