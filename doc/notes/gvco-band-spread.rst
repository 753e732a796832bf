Frequency spread over corners
=============================

The first tail reference was an rppd from vcc into a diode-connected sg13_hv_nmos. Its current follows
vcc - VGS, and VGS rises with temperature in the hv device, so the cells' current fell at the slow corner while
the swing reference (a fraction of vcc) did not. At one code the ring ran 2.0 times faster at the fast corner
than at the slow one (12.1 against 5.9 GHz in band 0 at dac 0), more than four bands with a third of a band
of overlap and a 0.5 % dac step can span.

The reference is now an rppd into a degenerated npn13G2 diode. Its vcc - VBE term rises with temperature and
with vcc much as the swing reference does, so the load resistance that the replica loop sets follows the rppd
and hardly vcc or temperature. The ratio at one code fell to 1.76. The rppd corners (plus and minus 10 %) and
the devices' own speed make up the rest, and the four bands with a dac range of 1.18 to 1.30 cover it.

The band bits first weighted the current by 1, 1.21, 1.46 and 1.67. With the frequency rising as about the 0.55
power of the current, the steps in frequency came out uneven and the overlap at the slow corner fell to 0.22 of a
band between bands 2 and 3. A fourth reference branch that conducts only with both band bits set lets the three
steps be chosen apart, and they are now about 1.13 each at the slow corner.
