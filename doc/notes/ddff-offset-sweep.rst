Sampler offset sweep with a drifting clock
==========================================

The first offset sweep of the ddff_tr bench ran the clock 0.1 % slow, so that its edges moved 0.125 ps
a period through the data edges, and read the window from one long run. It found a switching band
narrower than 0.6 ps at every corner. A fixed clock at -0.5 ps then gave 21 errors in 254 bits at
typical, inside what the sweep had called the window. Each offset had been visited by a single sample,
so only a few of the pattern's transitions were tried near each edge of the band, and the transitions
that decide late or early were missed.

The bench now searches the band with fixed offsets, each run covering every bit of the pattern once.
Two runs check that -5 ps takes every old bit and 3 ps every new one, and five halvings find each edge
to 0.25 ps. At typical the band is 2.0 ps wide.
