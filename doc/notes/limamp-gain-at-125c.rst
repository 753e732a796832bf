Limiting amplifier gain at 125 C
================================

The first sizing used Nx=2 input devices at 4.5 mA. Their emitter resistance (about 14 ohm) was as large
as 1/gm, so the input stage gave a gain of 1.4 instead of 4 and the amplifier reached only 11.6 dB. The input
devices were raised to Nx=8 and the output devices to Nx=8, which brought the typical corner to 18.6 dB and
12.1 GHz at 14.4 mA.

The slow corner stays short. Each stage's gain is bounded by its swing over 2 VT, which at the slow
corner is about 3 dB lower per stage than at typical, and the 0.3 V base-collector limit caps the two
swings together. Trials with larger devices, with cross-coupled neutralising capacitors and with a
cross-coupled load pair all kept the gain-bandwidth product at the slow corner near the same value. Each
raised the gain by up to 3 dB and lowered the bandwidth to 10.5 GHz or less.

=========================================  =============  ================  ==============
Variant (slow corner)                      Gain (dB)      Bandwidth (GHz)   Typical (dB)
=========================================  =============  ================  ==============
Nx=8 and Nx=8, as built                    13.6           11.3              18.6
Nx=8 and Nx=10                             14.2           10.5              19.3
Nx=10 and Nx=14, neutralising capacitors   16.6           8.0               22.7
Output stage with a 0.8 mA load pair       16.0           9.9               22.8
=========================================  =============  ================  ==============

At the slow corner a PRBS7 input of 100 mVppd therefore gives 396 mVppd at the output, and the output
reaches 500 mVppd from an input of about 170 mVppd. The gain and bandwidth in the table are small-signal
figures from the source to the output, with 75 ohm of source resistance and two 3 mA select pairs as the load.
The last two rows were run with the earlier input-stage swing of 0.25 V.
