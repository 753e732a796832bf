Trace plusarg of the logic bench
================================

The logic testbench first took its training trace file from +trace=FILE. The lane model reads a plusarg of
that name for its own edge trace, so in the first run on the model both opened the same file, the model wrote
every clock edge into it, and, with a trace open, the model stepped at 1 ps through the idle input as well.
The run was stopped after 362 us of simulated time. The testbench now reads +training_trace=FILE, and the
next run of the long case on the model took 156 s for 1.5 ms and wrote a 58-row trace.
