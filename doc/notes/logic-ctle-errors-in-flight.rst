Errors in flight after the CTLE search
======================================

In the first logic bench run on the stand-in plant, the long channel locked at CTLE code 3 and the error
count read 12 in the locked state, although every word after lock was clean. The search ends on code 7,
which fails on that plant, and its errors were still in the PRBS checker's pipeline and the toggle handshake
when the sequencer entered the locked state and the error count started. pg_ctle_search now sets the final
code and waits one settling time (512 refclk cycles) before it signals done. The rerun counted 0 errors in
15433 words.
