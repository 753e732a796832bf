Driver swing measured on the channel
====================================

The first driver check measured the peak-to-peak voltage at the driver pad with the long channel connected and read
1.01 Vppd against the expected 0.80. The channel's input is not 50 ohm at low frequency, because its 20 ohm of DC
resistance per conductor sits in series with the far-end termination, and near-end crosstalk and reflections add to
it. The swing is now checked with each driver in a matched 100 ohm load, where it reads 0.800 Vppd. The larger
swing on the channel is a property of the line and stays in the lane.
