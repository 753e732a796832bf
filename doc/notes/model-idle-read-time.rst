Time at which the model reads idle
==================================

The model computes the data path a picosecond at a time and waits for the simulator only at clock edges, so
when it starts a bit the simulator can be up to a clock period behind. It first read idle at that moment. A
test that moved every rising clock edge at the ddff 2 ps later and every falling one 2 ps earlier then saw the
clock edges of the two runs part at the first burst edge by 11.4 ps: the bench's idle edge fell between the
two runs' last clock edges before the burst, so one run started the burst a bit later than the other.

A process now records the last two changes of idle with their times, and each bit takes idle as it was 2 UI
before the bit's start, a time that the simulator has always passed. The model's bench lowers idle 2.5 UI
before the burst, so the burst keeps the lane bench's timing, and the clock-edge test passes.
