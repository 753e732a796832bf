Sampler latch swing over corners
================================

The first reference of the sampler was an rppd from vcc into a degenerated npn13G2 diode, mirrored
through sg13_hv PMOS into an sg13_lv NMOS diode (l = 0.5 um) that sets the tails. Its current follows
vcc minus VBE, which falls by 11 % at the cold corner and rises by 13 % at 125 C with 2.625 V. The
NMOS mirror, whose tails see 0.47 V of drain voltage at cold against 0.76 V at the diode, loses a
further 4 % there even with l = 1 um. The static latch swing was 284 mV at typical, 252 mV at slow, 313 mV at fast, 241 mV at cold
and 328 mV at 125 C with 2.625 V, outside 250 to 300 mV at both ends.

The reference now adds a VBE/r current from a follower-driven npn13G2 to the (vcc - VBE)/r current, in
a ratio of about 3 to 7, so the sum follows vcc more than temperature. The NMOS devices have l = 1 um,
and the loads are 4 um wide so that the head resistance is a small part of them. The static swing is
then 276 mV at typical, 253 mV at slow, 300 mV at fast, 251 mV at cold and 298 mV at 125 C with
2.625 V. What is left of the spread is the 5 % of vcc, which this reference does not remove.

Each clock edge still pulls the low output of the latches 30 to 45 mV below its settled level for a
few picoseconds (typical corner), while the charge on the tail and emitter nodes follows the clock
crossing. The peak base-collector forward bias printed by the ddff_tr bench includes this dip, so it
reaches 0.33 V at typical and 0.34 V at fast and at 125 C with 2.625 V, although the settled value stays near 0.30 V. This is
still open against DR-4.
