npn13G2 tails under a follower-fed clock pair
=============================================

The first cml_div2 used npn13G2 tails with rppd emitter degeneration, mirrored from a diode-connected npn13G2.
At the cold corner the data pair's emitters sit near 1.44 V and the follower-shifted clock near 1.45 V, so the
clock pair's emitters fall to about 0.52 V. The tail's base sits at VBE plus the degeneration drop, about 0.98 V,
which forward biases its base-collector junction by 0.43 V against the 0.3 V limit of DR-4. A larger emitter and
no degeneration still leave it at 0.31 V, with no margin.

The tails of cml_div2 and cml_demux are sg13_lv_nmos instead, each mirrored from an rppd reference into a
diode-connected sg13_lv_nmos with 0.2 V of rppd source degeneration in the same ratio. The tail needs only about
0.3 V at the cold corner, and no tail or reference device sees more than 0.9 V.
