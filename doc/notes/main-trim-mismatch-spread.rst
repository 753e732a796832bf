Main-to-replica offset under mismatch
=====================================

In the six fixed-seed mismatch samples of main_trim at typical (``make main-trim``, schematic, kit mismatch
models) the main ring sat -2.67, +0.07, +1.72, +0.41, +0.27 and -1.26 % from the replica at trim code 32, a
spread of 1.52 % (one sigma over six samples). The plan assumed about 0.75 % at three sigma. Sample 1 took
trim code 0 and still ended 0.48 % below 8 GHz, against 0.4 %, because the trim reaches 1.88 % at typical.
The other five ended within 0.02 % of 8 GHz.

How the offset divides between the rings' own devices, idac's three steering banks and the trim's sink
mirror was not measured, and nothing was changed. A run with mismatch switched off device group by group
(``mm_ok=0`` on the group, as in the note on gvco_ddj's operating point under mismatch) would show it. If
the rings' loads dominate, the trim needs a reach near 3 % at typical, which its step limit at fast does not
allow with a linear trim of 64 codes.
