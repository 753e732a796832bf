Model time spent on idle clock edges
====================================

With the logic bench's long case (1 ms, mostly idle) the first model took 76 s. In an idle stretch it still
woke for every clock edge, one a UI, and drove the ddff and the demultiplexer tree. A bare Verilator 5.046
loop that only waits for a real-valued delay and toggles a clock into two dividers costs about 0.5 us a
toggle on this machine, so the scheduler alone set the pace.

The model now stops the tree's clock once the sampler has decided only zeros for 320 UI, counts wclk from the
ring's edges with one wake-up a wclk edge, and presets the dividers to the state that the skipped edges would
have left when idle falls. With the made-up parameters, 1 ms of idle lane takes 2.8 s, and wclk keeps the same
edge times as with the tree clocked (checked up to the start of the next burst in tests/test_model.py). The
long case then took 36 s, and 32 s once the CTLE output was computed a UI at a time and the limamp's tanh
through one exponential, with the machine's eight cores busy. Most of that is the 30 us bursts of the CTLE
search. The price is that a burst starts up to 2 ns after idle falls.
