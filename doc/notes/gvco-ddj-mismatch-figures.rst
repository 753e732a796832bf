Clock DDJ of the six mismatch samples with the faster idac
==========================================================

The bench gvco_ddj reaches the operating point of every sample with node sets on the idac's nets (Operating
point search of gvco_ddj under mismatch, section Node sets in the bench), and sets the dac for each die as the
sequencer would. The run pauses at 1.95 ns, at the end of the idle bits, and reads the replica's frequency
over six periods from 0.9 ns. If another code lies nearer 8 GHz by the slope of 0.4 % a code, short runs of
the idle bits alone step there, by the secant of the last two codes after the first step, and the whole run
then starts again at the nearest code tried. The band stays the corner's. The nominal deck keeps its code
at both corners run, so it never repeats its run.

Figures
-------

signoff sim of gvco_ddj at typical and at slow (schematic, dcc trim code 8), six fixed-seed samples each.
DDJ, duty error, realignment and skew are in UI, and frequencies are those of the last idle nanosecond.

=========  ====  ======  ==========  =======  =========  ==========  =============  ======
Run        Dac   DDJ     Duty error  Realign  Data skew  Main (GHz)  Replica (GHz)  CPU (s)
=========  ====  ======  ==========  =======  =========  ==========  =============  ======
typical    33    0.0399  -0.0129     0.0277   0.0131     8.005       7.999          108
1          33    0.1419  -0.0838     0.0588   0.0419     7.979       7.992          117
2          22    0.0667  -0.0481     0.0259   -0.0064    8.015       8.004          174
3          34    0.1253  -0.0848     0.0389   0.0014     8.110       8.013          142
4          34    0.0351  -0.0051     0.0345   -0.0083    8.041       8.010          170
5          37    0.0392  0.0048      0.0344   0.0154     7.941       7.989          182
6          19    0.0392  0.0144      0.0271   0.0092     8.015       8.002          180
slow       9     0.0426  -0.0122     0.0305   0.0145     8.007       8.009          117
1          5     0.2008  -0.1132     0.0899   0.0653     8.002       8.002          208
2          0     0.0904  -0.0628     0.0316   -0.0136    8.044       7.999          205
3          16    0.1333  -0.1088     0.0291   -0.0153    7.992       7.997          180
4          9     0.0542  0.0028      0.0542   -0.0266    7.968       7.994          112
5          15    0.0273  0.0079      0.0183   -0.0028    8.011       8.005          197
6          0     0.0756  0.0363      0.0508   0.0220     7.948       7.941          201
=========  ====  ======  ==========  =======  =========  ==========  =============  ======

The clock_ddj_mismatch row is judged at typical, where four of six samples meet 0.08 UIpp. The nominal slow
figure is that of the bench before these changes (0.0426). The searching samples cost up to 1.8 times the
nominal run.

Samples 1 and 3 at typical miss by their duty error, -0.084 and -0.085 UI, and their realignment spread stays
below 0.06 UI. The samples at slow (not a row) show the same pattern, with a larger duty error in samples 1,
2 and 3. Sample 6 at slow runs out of dac at code 0 with its replica 0.74 % below 8 GHz, because band 3 is the
highest band and 8 GHz sits near its top at slow.

Earlier readings
----------------

Samples 2 and 6 at typical gave about 0.85 UIpp at the corner's fixed dac 33, where they run 3 % and 3.6 %
slow and one or two clock edges fall within 0.06 UI after a data edge. Their own dac (22 and 19) brings them
to 0.0667 and 0.0392. With the node sets and dac 33, samples 3 and 5 gave 0.1281 and 0.0273 (hand runs of the
bench's deck), the same as the runs started from a supply sweep. No reading near 0.55 UIpp for sample 3 or
0.15 UIpp for sample 5 was reproduced.

The post script took the first clock edge after each data edge. In sample 1 at slow, three data edges
follow a late clock edge of the bit before at 0.022 UI, which read as a spread of 0.968 UIpp. The script now
takes the clock edge in the bit after each data edge, the first from half a UI before the median delay,
the same window in which it counts added and lost edges. That gives 0.2008 UIpp there and changes no other
figure above.

Duty error
----------

The duty error spreads over 0.10 UI across the samples at typical (-0.085 UI to +0.014 UI), while
realignment leaves at most 0.021 UI for it (0.08 UIpp less 0.059 UI). No fixed code covers that spread. Each
dcc code moves the duty error by about -0.023 UI, and by hand samples 1 and 3 met 0.08 UIpp at codes 5 and 4
(0.0722 and 0.0406 UIpp, on the earlier hand-started runs). A duty detector at the dcc output, read by the
sequencer while the input is idle, would let the bring-up logic search the trim for each die as it already
searches the dac. Its offset must stay well below one trim step (0.023 UI, 1.4 ps at 16 Gb/s).
