Supply sweep at fast through the main clock path
================================================

The main ring's output cell co drives the dcc, the dcc drives clkbuf, and clkbuf clocks ddff, the two cml_div2
and, through them, the six cml_demux. In the supply sweep of the lane bench
(doc/notes/lane-operating-point.rst) both rings sit at their balanced DC point, so the clock level that
reaches the latches is only what the path from co onwards adds by itself.

::

    c2p/c2n ──> co ──> clkp/clkn ──> xdcc ──> dccp/dccn ──> xbuf ──> ckp/ckn ──┬──> xff (data latches)
                                     code 8                                     └──> xdiv4 ──> xdiv2
                                                            xff ──> xdmev, xdmod (clock c4) ──> four cml_demux (clock c2)

    co: loads xlcop and xlcon (sg13_hv_pmos on vload), pairs from c2, cross-coupled xqcoxa and xqcoxb on xmcox

Failure
-------

At fast (ff, -40 C, VCC 2.625 V, VDD 1.26 V) with band 0, dac 61 and dcc code 8, the bench's sweep of 50
points stops at 72 % of full supply (VCC 1.890 V). The point at 70 % converges only by dynamic gmin stepping,
and at 72 % dynamic and true gmin stepping fail.

No device of the dcc goes wrong there. No node of the dcc sits at a rail and none reads NaN. The tails (xqt1,
xqtr0 to xqtr3, xqt2) are saturated over most of the ramp, because nbias comes up with one VBE while the input
stage's emitters stay one VBE below the ring's output, which is close to VCC. They leave saturation near 80 %
of full supply. The table gives the tails' base-collector voltages and the differential outputs of the dcc and
clkbuf in the slice without its CMOS blocks, swept in steps of 0.5 %.

=============  ========  ========  ========  ===================  ==================
Supply         xqt1      xqtr3     xqt2      dccp - dccn          ckp - ckn
=============  ========  ========  ========  ===================  ==================
30 %           0.75 V    0.69 V    0.76 V    0.000 V              0.000 V
50 %           0.47 V    0.49 V    0.52 V    0.034 V              0.056 V
70 %           0.13 V    0.23 V    0.18 V    0.005 V              0.040 V
72 %           0.10 V    0.20 V    0.14 V    0.006 V              0.049 V
80 %           -0.03 V   0.09 V    0.00 V    0.010 V              0.095 V
92 %           -0.26 V   -0.09 V   -0.22 V   0.016 V              0.180 V
=============  ========  ========  ========  ===================  ==================

Between 69 % and 75 % the tails of the clock tree turn on and each latch of ddff, cml_div2 and cml_demux
settles into one state. With the ring balanced, the dcc passes on only its code-8 offset, and the clock at the
latches is 35 to 65 mV in that window, so every latch turns on with both halves partly conducting. With the
dcc removed and the buffer's input held by 1 kohm to VCC and 1 Mohm to VSS, the clock is 0.18 to 0.19 V there.

With a step of 0.5 % the slice passes 72 % and stops at 93 % (VCC 2.441 V) instead. There the cross-coupled
pair of co reaches unity loop gain at DC, and co leaves its balanced state by itself. clkp - clkn goes from 0
to 6.7 mV between 92.5 % and 93 %, and grows as the square root of the distance to 24 mV at full supply. The
replica's output cell does the same. Nothing but rounding chooses the side, and the dcc carries the step to
the clock (dccp - dccn from 0.017 V to 0.082 V within that 0.5 % step).

Runs
----

Each deck is swept from zero in one source as the lane bench does, with the corner header that signoff writes,
one ngspice thread and the bench's options (rshunt 1e9, itl2 400, optran 1 1 0 1p 2p 0). Data and controls of
the small decks are ideal sources scaled by the sweep. The slice without CMOS blocks is rx_slice without
cml2cmos, tspc_demux8, tspc_div and the replica's cml2cmos and tspc_div, driven through the long channel as in
the lane bench. Times are wall clock while the machine ran other simulations (load average 15 to 22 on 8 cores
for most runs).

=============================================================  ======  ===========================  ========
Deck                                                           Step    Result                       Time, s
=============================================================  ======  ===========================  ========
gvco_pair, idac, dcc, clkbuf                                   2 %     full supply                  14
the same with xdiv4 and xdiv2 on the clock                     2 %     full supply                  5
the same with ddff and the six cml_demux (clock tree deck)     2 %     stops at 72 %                129
clock tree deck                                                0.5 %   full supply                  12
clock tree deck                                                0.25 %  full supply                  20
clock tree deck, dcc removed, buffer input held                2 %     stops at 72 %                144
slice without CMOS blocks                                      2 %     stops at 72 %                under 400
slice without CMOS blocks                                      0.5 %   stops at 93 %                307
slice without CMOS blocks, main dcc removed                    2 %     full supply                  126
slice without CMOS blocks, main dcc removed                    0.5 %   full supply                  82
slice without CMOS blocks, dcc code 15                         2 %     stops at 74 %                over 320
=============================================================  ======  ===========================  ========

A run stops where dynamic and true gmin stepping fail at a point. The point is found from the sweep's rows,
which ngspice writes as it goes (``ngspice -b -r``), and from the count of fall-backs in the log. The runs
that stop at 74 % were stopped by hand once dynamic gmin stepping had failed there.

The deck of the ring, idac, dcc and clkbuf alone passes. The smallest deck that stops at 72 % holds the clock
tree, and it stops there with the dcc removed as well, so the step of 2 % is too coarse for the turn-on of the
clock tree whatever the clock level. It passes with steps of 0.5 % and 0.25 % without a single fall-back to
gmin stepping.

Change tried
------------

The first remedy tried gave the main path a DC polarity of its own, the same means as the 2 % short xrmp in
cml_div2. xlcop was drawn 2 % wider than xlcon (51 um against 50 um). co then leans to clkp at DC, by 2.0 mV
at 68 %, 5.1 mV at 72 % and 35 mV at full supply. At 72 % the dcc gives 0.039 V and the clock 0.179 V, and the
main output passes 93 % without a step.

=============================================================  ======  ==================================  ========
Deck, with xlcop at 51 um                                      Step    Result                              Time, s
=============================================================  ======  ==================================  ========
slice without CMOS blocks                                      0.5 %   full supply                         88
slice without CMOS blocks                                      2 %     full supply                         184
clock tree deck                                                2 %     stops at 72 %                       116
slice without CMOS blocks, xlcon at 51 um instead              2 %     stops at 74 %                       328
whole slice (lane bench's operating_point, outside CI)         2 %     dynamic gmin stepping fails at its  3129
                                                                       fifth fall-back, stopped in true
                                                                       gmin stepping
whole slice                                                    0.5 %   full supply                         1461
=============================================================  ======  ==================================  ========

The lean moves the duty cycle of the clock, and bench gvco_ddj (signoff sim, without the mismatch samples)
shows its cost.

=======  =============  ====================  =============  ==================
Corner   DDJ as drawn   Duty error as drawn   DDJ, 51 um     Duty error, 51 um
=======  =============  ====================  =============  ==================
fast     0.030 UIpp     -0.011 UI             0.055 UIpp     -0.031 UI
typical  0.040 UIpp     -0.013 UI             0.053 UIpp     -0.025 UI
=======  =============  ====================  =============  ==================

The whole slice still stops, and the duty error doubles, so the change was not kept and gvco_pair is as drawn.

Output cell at DC
-----------------

The step at 93 % can also be removed at its source. With xmcox halved (w=5u, ng=1, the steering current once),
co's cross-coupled pair stays below unity loop gain at DC, and clkp - clkn stays at zero up to full supply.
The slice without CMOS blocks then reaches full supply with steps of 0.5 % (94 s), while the replica's output
cell, left as drawn, still leaves its balanced state at 93 %. The whole slice with steps of 0.5 % did not,
because dynamic gmin stepping failed at 73 %, where the clock tree turns on with the clock near balance
(stopped in true gmin stepping after 1564 s). At 8 GHz the clock keeps its duty cycle and moves up to 1.7 ps
earlier.

=======  =============  ====================  =============  ==================  ===============
Corner   DDJ as drawn   DDJ, xmcox halved     Duty error     d as drawn          d, xmcox halved
=======  =============  ====================  =============  ==================  ===============
fast     0.030 UIpp     0.028 UIpp            -0.011 UI      0.754 UI            0.727 UI
typical  0.040 UIpp     0.037 UIpp            -0.013 UI      0.816 UI            0.806 UI
slow     0.043 UIpp     0.038 UIpp            -0.012 UI      0.892 UI            0.889 UI
=======  =============  ====================  =============  ==================  ===============

The duty error is the same to 0.0001 UI with and without the change. d is the median delay from a data edge to
the next clock edge in gvco_ddj, and the lane's sampling point depends on it through match_delay, so the
change was not made without a lane run.

Status
------

No circuit change has been made, and the lane bench is unchanged. The sweep at fast is not lost in a device of
the dcc. With the bench's steps of 2 % it stops where the clock tree turns on, and a deck of the clock tree
stops there with or without the dcc and passes with steps of 0.5 %. With steps of 0.5 % the slice without CMOS
blocks passes that point and stops where co leaves its balanced state, which the dcc passes on to the clock
tree. The whole slice has reached full supply at fast only once, with steps of 0.5 % and xlcop at 51 um, the
one variant that steers the clock while the tree turns on and also unfolds co's step. With the bench's steps
of 2 % the whole slice with xlcop at 51 um still stopped. The sweep at cold is not covered here.
