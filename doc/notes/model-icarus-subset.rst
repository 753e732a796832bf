Model constructs that Icarus does not read
==========================================

The model must also load in Icarus 13 for the logic's reset test. Three constructs that Verilator accepts
stopped it: an indexed array property of a class ("sorry: Array index of array properties not supported"),
an unpacked array localparam, and variables named step, before and after, which Icarus parses as keywords.
The blocks are therefore modules with functions called by hierarchical name, the stream order is a packed
constant, and those names are not used.

Loading the made-up parameters first took 64 s in Icarus, almost all of it the CTLE convolution called a
function for every tap. The taps are now copied into a fixed array and cut after the last one above a
millionth of the largest, and the load takes about 8 s.
