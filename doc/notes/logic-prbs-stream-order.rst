PRBS check and the demultiplexer's bit order
============================================

The first PRBS checker applied the recurrence to the 64 bits of the word in order, word[0] first. The word is
assembled from eight TSPC streams, and which bit of each group of eight a stream carries depends on the state
of the dividers after power-up. While the lane model was being written its word changed from grouping each
stream's eight bits together to serial order, so the first checker and a second, per-stream one each fitted
only one of the two. The checker now takes every eighth bit of the word (bits s, s + 8, ... s + 56) as one
stream and checks each of the eight with x^7 + x^6 + 1 on its own. A PRBS7 sequence taken every eighth bit is
the same sequence, so the check holds for any order of the bits within a group of eight that is the same in
every group. The stand-in plant now writes its groups of eight rotated by three places, and the logic bench on
it gave 0 failures in all eight cases.
