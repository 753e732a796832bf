Sampler tails at the cold corner
================================

The latches of the double-edge sampler stack a data pair, a clock pair and a tail under rppd loads. The
clock reaches the clock pairs through one emitter follower, which puts their bases level with the data
pair emitters. At the cold corner (vcc 2.375 V, -40 C) the clock pair emitters then sit at 0.47 V. An
npn13G2 tail with the usual emitter degeneration needs about 1.0 V on its base at -40 C, so its
base-collector junction would be forward-biased by about 0.5 V, against the 0.3 V of DR-4. A level shift
smaller than one VBE would have to track VBE within about 50 mV to keep all three junctions of the
stack inside 0.3 V, and a second follower makes the tail worse.

The tails are therefore sg13_lv NMOS (l = 1 um), mirrored from the block's own reference. They see at
most 1.0 V at 125 C with 2.625 V, and at 0.47 V of drain voltage the cold corner still gives 0.95 mA
against 1.13 mA at typical, which follows the reference current.
