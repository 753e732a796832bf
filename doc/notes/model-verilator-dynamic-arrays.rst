Model speed with dynamic arrays
===============================

The first build of the lane model kept the channel, CTLE and response tables in dynamic arrays. It ran a
microsecond of PRBS7 through the long channel in 2.4 s, and a profile put about 40 % of the time in the deque
that Verilator 5.046 uses for a dynamic array and its iterator. The tables are now fixed arrays sized for the
longest table the parameter file may hold, which brought the same run to 1.4 s.

Most of what remained was the sum over every edge still within the channel's response, about 30 a
picosecond with both neighbours. Edges older than a lane's near limit are now summed three times a UI and
taken as a parabola in between, with the limit set where that parabola stays within 3e-4 of the victim's
peak response. The run then took 0.35 s, and 10 us of data took 3.3 s.
