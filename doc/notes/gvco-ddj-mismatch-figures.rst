Clock DDJ of the six mismatch samples with the faster idac
==========================================================

The six samples of clock_ddj_mismatch (gvco_ddj, typical, seeds 1 to 6) were run by hand from the supply sweep
and its node sets (gvco-ddj-mismatch-search.rst), with the bench's own deck, codes and dcc trim code 8. Since
the idac's device list changed, these samples draw other values for gvco_pair, dcc and clkbuf than those of
gvco-ddj-mismatch-duty.rst. Frequencies are those of the idle clock before the burst.

========  ======  ==========  =======  =========  ==========  =============
Sample    DDJ     Duty error  Realign  Data skew  Main (GHz)  Replica (GHz)
========  ======  ==========  =======  =========  ==========  =============
1         0.1419  -0.0838     0.0588   0.0419     7.935       7.962
2         0.8236  -0.0161     0.8236   -0.0492    7.760       7.750
3         0.1281  -0.0854     0.0407   0.0019     8.138       8.039
4         0.0364  -0.0057     0.0364   -0.0085    8.082       8.033
5         0.0273  0.0009      0.0273   0.0056     8.061       8.094
6         0.8588  -0.0486     0.8588   -0.0531    7.713       7.703
========  ======  ==========  =======  =========  ==========  =============

DDJ, duty error, realignment and skew are in UI. The slow corner without mismatch gave 0.0426 in the same
bench (duty error -0.0122, realignment 0.0305).

Samples 2 and 6 run 3 % and 3.6 % slow at the bench's fixed dac code (33), and one or two clock edges
fall within 0.06 UI after a data edge, so their spread takes in a whole UI. They were run again at the dac
code that brings the replica near 8 GHz, as the replica loop would:

==============  ======  ==========  =======  =========  ==========  =============
Sample          DDJ     Duty error  Realign  Data skew  Main (GHz)  Replica (GHz)
==============  ======  ==========  =======  =========  ==========  =============
2, dac 22       0.0667  -0.0481     0.0259   -0.0064    8.002       7.966
6, dac 20       0.0405  0.0147      0.0294   0.0097     7.985       7.957
==============  ======  ==========  =======  =========  ==========  =============

Duty error
----------

At the middle trim code, samples 1 and 3 miss 0.08 UIpp, and in both the duty error is most of the miss.
Sample 1 has 0.084 UI of duty error in its 0.142 UIpp, and sample 3 has 0.085 UI in its 0.128 UIpp. The
realignment spread of every sample stays at or below 0.059 UI once the dac suits the ring. The earlier runs, on other draws, found the duty error in gvco_pair's output
cell and ring cells. Each dcc code moves it by about -0.023 UI, and both samples meet 0.08 UIpp at the code
nearest to zero duty error:

==========  ====  ======  ==========  =======
Sample      Code  DDJ     Duty error  Realign
==========  ====  ======  ==========  =======
1           8     0.1419  -0.0838     0.0588
1           5     0.0722  -0.0141     0.0588
3           8     0.1281  -0.0854     0.0407
3           4     0.0406  0.0088      0.0406
==========  ====  ======  ==========  =======

The duty error spreads over 0.10 UI across the samples (-0.085 UI to +0.015 UI), while realignment leaves
it at most 0.021 UI (0.08 UIpp less 0.059 UI). No fixed code covers that spread. Codes 4 and 5 suit samples
1 and 3, and by the slope above sample 6 at dac 20 would reach about +0.085 UI at code 5.

A duty detector at the dcc output, read by the sequencer while the input is idle, would let the bring-up
logic search the trim for each die as it already searches the dac. Its offset must stay well below one trim
step (0.023 UI, 1.4 ps at 16 Gb/s).
