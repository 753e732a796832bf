Termination legs and input common mode
======================================

The first termination legs (rppd, w = 2 um, l = 0.56 um) measured 107 ohm at the typical corner instead
of 50 ohm. Their sizing had left out the rppd head resistance of about 35 ohm um divided by the width
at each end, which is 35 ohm at w = 2 um. The legs are now 10 um wide and 1.655 um long, which gives
50.0 ohm at typical, 54.6 ohm at slow, 45.8 ohm at fast and 54.3 ohm at cold.

The pad common mode (vtt) was first set at vcc - 0.6 V. With 800 mVppd at the pads, the off side of
the CTLE pair then reached 1.63 V of VCE at the fast corner, above the 1.6 V limit of the npn13G2.
Raising vtt to 0.84 vcc moved the fault to the base-collector junction. At code 7 the bank's charging
current adds to the tail current during an input edge, so the collector of the conducting transistor
drops below its static low level while its base is high, and the junction was forward-biased by 0.34 V
at the fast corner. The divider now holds vtt at 0.8 vcc (about vcc - 0.5 V), which keeps both limits
at every corner.

========  ===========  ===========
Corner    VCE max (V)  VBC max (V)
========  ===========  ===========
slow      1.32         0.18
typical   1.44         0.23
fast      1.52         0.24
cold      1.46         0.23
========  ===========  ===========

The values are the peaks over both CTLE copies of the ctle_ac bench (codes 0 and 7) during an 800 mVppd
square wave with 25 ps edges. A private run at 125 C with vcc at 2.625 V gave 1.42 V and 0.20 V for both
the ss and ff MOS corners.
