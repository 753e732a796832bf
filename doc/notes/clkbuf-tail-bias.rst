Clock buffer tail bias
======================

The clock buffer has two stages at the standard level, so its tail nodes sit one VBE below the input
high level, between 1.40 V at the cold corner and 1.79 V at 125 C with 2.625 V. That is too high for a
bare sg13_lv tail, and two other tails were tried before the present one.

sg13_hv NMOS tails (l = 1 um) mirrored from an hv NMOS diode needed 1.73 V of gate voltage at typical
and 1.95 V at 125 C with 2.625 V, above their own drains, so the tails ran in the linear region. The
static output swing was 278 mV at typical, 234 mV at slow, 309 mV at fast, 262 mV at cold and 286 mV at
125 C with 2.625 V.

npn13G2 tails with 0.5 V of emitter degeneration, mirrored from a 0.17 mA diode (Nx = 1), gave 275 mV
at typical but 205 mV at slow and 322 mV at fast. The tails run at 4.4 times the density of the diode,
so a VT ln 4.4 term that grows with temperature is taken from the degeneration, and their base current
of about 30 uA was drawn from the reference. An NMOS follower that supplies the base current raised
the diode's collector to 2.01 V at cold and left the PMOS mirror above it only 0.36 V, and the swing
was still 247 mV at slow and 324 mV at fast.

The tails are now sg13_lv NMOS (l = 1 um) biased like those of the sampler, each behind an rppd that
drops about 0.6 V. The NMOS devices then see at most 1.19 V (125 C with 2.625 V), and the rppd also keeps
most of their drain capacitance away from the tail node. The static output swing is 277 mV at
typical, 250 mV at slow, 302 mV at fast, 259 mV at cold and 292 mV at 125 C with 2.625 V.

The output pair is driven by the full input stage swing, so with the dip at each crossing its
base-collector junction reaches 0.32 V of forward bias at the fast corner and 0.30 V at 125 C with
2.625 V. The fast corner is still open against DR-4.
