Clock DDJ under mismatch
========================

With device mismatch the recovered clock's DDJ (bench gvco_ddj, typical corner, dcc at trim code 8) rose from
0.043 UIpp to as much as 0.097 UIpp, against 0.08. The post script now splits it by the sense of the clock edge
that follows each data edge. Both senses of clock edge follow both senses of data edge, so the delays are
fitted with two additive terms:

==============  ===========================================================================================
Figure          Meaning
==============  ===========================================================================================
duty_error_ui   mean delay to a rising clock edge less that to a falling one, the clock's duty error
data_skew_ui    mean delay after a rising data edge less that after a falling one
realign_uipp    the larger peak-to-peak spread of the delays to rising and to falling clock edges, each
                about its own mean, which holds the realignment error and data_skew_ui
==============  ===========================================================================================

Samples
-------

The six samples are those of the clock_ddj_mismatch row (seeds 1 to 6). Samples 3 and 6 ran by hand with a
node set on the limamp's reference, because their operating point fails in the bench as it stands (see
gvco-ddj-mismatch-operating-point.rst). Frequencies are those of the idle clock before the burst.

========  ======  ==========  =======  =========  ============  ===============
Sample    DDJ     Duty error  Realign  Data skew  Main (GHz)    Replica (GHz)
========  ======  ==========  =======  =========  ============  ===============
nominal   0.0427  -0.0132     0.0298   0.0129     8.014         8.013
1         0.0968  0.0470      0.0470   0.0196     8.114         8.034
2         0.0525  -0.0172     0.0410   -0.0029    7.903         7.890
3         0.0435  0.0139      0.0328   0.0082     8.186         8.037
4         0.0818  -0.0505     0.0299   0.0014     8.121         8.066
5         0.0455  0.0074      0.0449   0.0226     8.074         7.943
6         0.8472  n/a         0.8472   n/a        7.650         7.794
========  ======  ==========  =======  =========  ============  ===============

DDJ, duty error, realignment and skew are in UI, and the first row has no mismatch. The DDJ comes to
roughly the realignment spread plus the magnitude of the duty error. In samples 1 and 4, which miss at these
codes, the duty error dominates.

Sample 6 fails for another reason. At the bench's fixed codes (band 1, dac 33) its main ring runs 4.4 % slow,
and after the longest runs of the burst some clock edges fall within 0.1 UI after a data edge. With the dac
that brings its replica nearest 8 GHz, as the replica loop would, it gives the figures below.

======================  ======  ==========  =======  ============  ===============
Sample 6                DDJ     Duty error  Realign  Main (GHz)    Replica (GHz)
======================  ======  ==========  =======  ============  ===============
dac 26                  0.0959  0.0289      0.0846   7.806         7.907
dac 23                  0.0762  0.0318      0.0565   7.870         7.962
======================  ======  ==========  =======  ============  ===============

Source of the duty error
------------------------

Samples 1 and 4 were run again with mismatch on one block only. The kit's mismatch libraries were copied with
each random term scaled by an instance parameter, so that every draw is made as in the full sample and only
the chosen block keeps its own.

=======================  ================  ================
Mismatch on              Sample 1          Sample 4
=======================  ================  ================
none                     0.0412, -0.0129   0.0412, -0.0129
limamp                   0.0354, -0.0127   0.0422, -0.0130
gvco_pair                0.1111, 0.0561    0.0826, -0.0563
gvco_pair output cell    0.0459, 0.0200    0.0765, -0.0431
idac                     0.0400, -0.0128   0.0488, -0.0151
dcc, both copies         0.0504, -0.0212   0.0307, -0.0037
clkbuf                   0.0415, -0.0132   not run
=======================  ================  ================

Each entry is the DDJ and the duty error in UI. The first row is the copied library with no block's draw
applied, which gives slightly less than the typical models (0.0427). The duty error comes from gvco_pair.
Its clock output cell (co, Nx=1 pairs driven from ring cell c2) gives about half of it in sample 1 and most
of it in sample 4, and the ring cells give the rest. The dcc's own mismatch moves the duty error by less than
0.01 UI, the limamp's offset moves only the data skew (by at most 0.006 UI), and idac and clkbuf move
neither.

Trim code
---------

Each dcc code moves the duty error by about -0.024 UI (-0.025 in sample 1, -0.022 in sample 4). The codes
below are those nearest to zero duty error, from the measured error at code 8 and that slope. Samples 1 and 4
were run at these codes and at the next code on the other side of 8.

==========  ====  ==========================================
Sample      Code  Runs (code: DDJ, duty error)
==========  ====  ==========================================
1           10    10: 0.0470, -0.0030 and 7: 0.1205, 0.0708
2           7     none
3           9     none
4           6     6: 0.0373, -0.0062 and 9: 0.1086, -0.0771
5           8     8: 0.0455, 0.0074
6, dac 23   9     none
==========  ====  ==========================================

No fixed code meets 0.08 UIpp in every sample. With the DDJ taken as the realignment spread plus the duty
error, sample 1 needs a code from 9 to 11 and sample 4 one from 6 to 7, and the runs at codes 7 and 9 confirm
it (0.1205 and 0.1086). The middle code 8 gives 0.0968 and 0.0818. The clock path therefore needs the trim
set for each die, or a smaller duty spread from gvco_pair's output cell and ring cells.

These samples were drawn before the idac's faster amplifier. The bench's present samples, with the dac that
each die's replica needs, are in Clock DDJ of the six mismatch samples with the faster idac.
