PRBS checker count at the slow corner
=====================================

The first run of the stock flow on the logic (make flow, kit's slow and fast Liberty with a 5 % derate) missed
setup at slow by 1.19 ns on seven endpoints, with 0.05 ns of hold slack at fast and no route violation. Every
failing path ended in pg_prbs_check's flag_count.

Cause
-----

The checker counted the 64 flag bits of a word in one wclk cycle (4 ns), as a chain of 64 additions. At the
slow Liberty with the derate that logic took about 5.1 ns against about 3.9 ns available, and the flow's
repairs brought the miss from about -1.3 ns only to -1.2 ns.

Fix
---

The flags are counted a byte at a time into eight 4-bit registers, and the eight counts are summed a cycle
later, with count_valid delayed to match. The error sums lag by one wclk cycle, which the transfer to refclk
does not see. The logic bench passed with it (10 cases, 0 failures, 0 outputs unknown after reset), and the
flow then gave 0.044 ns of setup slack at slow, 0.060 ns of hold slack at fast and 0 route violations (flow
bench by signoff sim).
