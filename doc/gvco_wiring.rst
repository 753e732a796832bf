Gated oscillator wiring
=======================

Each oscillator of gvco_pair is a ring of four CML multiplexer cells (c1 to c4) and an output cell (co) of the
same kind. The data drives the select of c1 and c2 only. A data edge flips the polarity of both cells, so the
loop keeps exactly one inversion in either data state and the ring never latches. Every other cell has its
select tied high and takes the same source on both inputs, so that all five cells see the same load.

Wiring
------

Inverted means that the p and n wires of the pair are swapped at the cell input.

====  ==========================  ==========================  ============
Cell  Input used with data low    Input used with data high   Select
====  ==========================  ==========================  ============
c1    c4, true                    c4, inverted                datp, datn
c2    c1, inverted                c1, true                    datp, datn
c3    c2, true                    c2, true                    tied high
c4    c3, true                    c3, true                    tied high
co    c3, true                    c3, true                    tied high
====  ==========================  ==========================  ============

The clock (clkp, clkn) is the output of co, which buffers the c3 output and drives the dcc. The c1 output is
never used as a clock, because it crosses zero right at each data edge and can cross twice there. The replica is the
same netlist with the selects of its c1 and c2 tied high, and its co drives rclkp and rclkn into the dcc copy.
Both data states give the same loop delay, so the replica runs at the frequency of the main oscillator in
either of its loops.

::

          datp/datn         datp/datn
              |                 |
      +---> [ c1 ] --------> [ c2 ] -----> [ c3 ] --+--> [ c4 ] ---+
      |     low: true        low: inv                |              |
      |     high: inv        high: true              |              |
      |                                              +--> [ co ] --> clkp/clkn
      +-------------------------------------------------------------+

Why it realigns
---------------

Flipping c1 and c2 together has the same effect as inverting the single link from c1 to c2. If the c1 output is
at its zero crossing when the select switches, the inversion leaves the ring undisturbed. If it is early or
late, the inversion moves its crossing to the select edge, because a node that had not yet crossed is pushed
across and a node that had just crossed is pushed back. The ring therefore settles with the c1 output crossing
at each data edge, whatever its phase before and whichever way the data moves. Every clock edge then follows
at the delay of c2, c3 and co, and each ring node toggles once per UI, so the clock carries one edge per UI.

The correction is strongest near lock and weakest when the ring is half a UI off, where the c1 output is at its
peak when it is inverted. From that start the first clock edge after each of the first four data edges came
0.01, 0.40, 0.52 and 0.50 UI after it, against 0.50 in lock, so the preamble is enough. The ring corrects a
slow and a fast ring alike, so the FLL does not have to hold it on one side, and the wiring costs no jitter
tolerance.

Flipping two opposite cells instead inverts two successive links, which cannot both be at a zero crossing. The
ring then locks to one of two phases half a UI apart, chosen by its phase at the first data edge, and an
output multiplexer that follows the data suits only one of them.

Cell model
----------

The wiring was settled on a behavioural cell, a multiplexer with tanh input and select pairs, a cross-coupled
pair that takes part of the tail current, and one pole on each output. The output of each side swings from
vcc - 0.02 V down by 0.3 V at full steering. The pole was set so that the ring runs at 8.000 GHz with the data
held low, and the same ring runs at 8.000 GHz with the data held high.

==============================  ==========================================
Parameter                       Value
==============================  ==========================================
Input pair gain                 2 (tanh scale 0.15 V differential)
Select pair                     tanh scale 52 mV differential
Cross-coupled pair              20 % of the tail current, gain 3
Output pole                     14.8 ps on each side
Ring loop gain at 8 GHz         12.9
Ring loop gain at 24 GHz        0.25
==============================  ==========================================

The loop gain is the small-signal gain of one cell at its balanced point, raised to the fourth power. It stays
below one at three times the ring frequency, so three edges cannot keep circulating. The ring nodes reach
about 80 % of the full steering at 8 GHz (242 mV a side).

The cross-coupled share matters in both directions. Without it a gain-2 cell needs a 20.5 ps pole, which
filters the correction when the ring starts half a UI off, and some phases fail. With too much of it the
realignment under sinusoidal jitter degrades, and at 40 % it fails. Shares from 10 to 30 % pass every
condition (see Variants). The steering current of the transistor cell moves tail current between the
multiplexer and the cross-coupled pair, so its tuning range should keep the share within that band.

Realignment proof
-----------------

The data reaches the selects through a limamp model (gain 10, one pole) from a source with 25 ps edges, so the
select switches with 25.6 ps edges (10 to 90 %). The stimulus is 16 UI of settling, the 16 idle zeros, 1010
and 127 bits of PRBS7 (x^7 + x^6 + 1). The first data edge is placed at 32 phases spread over one clock period.
A phase passes when there is exactly one clock edge per UI from the 8th bit after the idle zeros, and when
every first clock edge after a data edge from that bit lies within 0.05 UI of a fixed delay. The fixed delay
is the median over all runs, 0.754 UI from the select crossing to the clock crossing at co. The sinusoidal
jitter is 0.5 UIpp at 160 MHz on the data, with its phase stepped with the start phase. The ring frequency is
set by scaling every cell pole, and the measured free-running error is printed with the results.

The table was made by ``python3 -m behav.realign_proof`` (behavioural model, ngspice), which writes it to
behav/realign_results.txt. It exits with an error when a phase fails, or when the behavioural gvco_pair below
adds or loses a clock edge or leaves the standard CML level.

====================================  ==============  ============  ==================  ==================
Condition                             Phases passing  Worst edge    Worst realignment   Worst distance
                                                      count error   spread (UIpp)       from fixed (UI)
====================================  ==============  ============  ==================  ==================
Ring 0.4 % slow                       32 of 32        0             0.008               0.005
Ring 0.4 % fast                       32 of 32        0             0.011               0.006
0.5 UIpp at 160 MHz                   32 of 32        0             0.055               0.029
0.5 UIpp at 160 MHz, ring 0.4 % slow  32 of 32        0             0.058               0.034
0.5 UIpp at 160 MHz, ring 0.4 % fast  32 of 32        0             0.050               0.026
====================================  ==============  ============  ==================  ==================

The spread with the ring off frequency and no jitter is the data-dependent jitter of the clock in this model.
With jitter it also holds the drift of the ring against the moving data over the long runs of PRBS7. The model
has no noise, and the transistor oscillator must still show its own figures on gvco_ddj.

Variants
--------

Each row is the proof with the options shown added to the command. The rows marked with the 30 % cell were run
with ``--latch 0.3`` as well and only the first three conditions (``--conditions 1,2,3``).

=================================  ==============================  ============  =============  ==============
Variant                            Options                         Loop gain     Phases         Worst distance
                                                                   at 24 GHz     failing        from fixed
=================================  ==============================  ============  =============  ==============
No cross-coupled pair              ``--latch 0``                   0.14          2 (fast)       1.34 UI
No cross-coupled pair, gain 3      ``--latch 0 --vlin 0.1``        0.56          1 (slow)       0.44 UI
10 % share                         ``--latch 0.1``                 0.19          none           0.050 UI
25 % share                         ``--latch 0.25``                0.28          none           0.033 UI
30 % share                         ``--latch 0.3``                 0.32          none           0.045 UI
40 % share                         ``--latch 0.4``                 0.40          15 (jitter)    0.075 UI
30 % cell, select edges 14 ps      ``--limamp-tau 6e-12``          0.32          none           0.038 UI
30 % cell, select edges 44 ps      ``--limamp-tau 20e-12``         0.32          none           0.043 UI
30 % cell, select 400 mVppd        ``--limamp-swing 0.2``          0.32          none           0.040 UI
30 % cell, clock from c3           ``--tap c3``                    0.32          none           0.042 UI
=================================  ==============================  ============  =============  ==============

The two rows without a cross-coupled pair ran the first three conditions only. The variants were run with co
on c2. Taking the clock from c3 moved the fixed delay to 0.753 UI and changed nothing else, so co was moved to
c3 in both the transistor and the behavioural pair to set d at the sampler, and the proof above runs with it.

The wirings that failed, and why, are kept in the design notes on the opposite polarity cells, the XOR reading,
the idle branch one cell short and the ring cell latch share.

Behavioural gvco_pair
---------------------

behav/blocks/gvco_pair.sp holds a behavioural gvco_pair with the ports of the transistor block, built from the
cell above, so that the lane can run before the transistor oscillator exists. It is a bench model and is never
listed as a block. The proof runs it once, driven by PRBS7 through 50 ohm with 25 ps edges and with 10 fF on
each clock output, and prints its figures with the results.

==========  ===================================================================
Port        Use in the behavioural model
==========  ===================================================================
datp, datn  Selects of c1 and c2 in the main ring, 10 fF to vss on each side
clkp, clkn  Output of co in the main ring
rclkp       Output of co in the replica, whose selects are tied high
rclkn       As rclkp
vload       Ignored, 1 Gohm to vss
isteer      Ignored, 2 kohm to vss
isteer_r    Ignored, 2 kohm to vss
band0       Ignored, 1 Gohm to vss
band1       Ignored, 1 Gohm to vss
==========  ===================================================================

==============================================  ===============================
Figure (PRBS7, typical supply)                  Value
==============================================  ===============================
Clock side, highest                             vcc - 0.051 V
Clock side, lowest                              vcc - 0.311 V
Main ring, idle                                 8.0008 GHz
Replica                                         8.0010 GHz
Delay from datp/datn to clkp/clkn crossing      0.754 UI
Realignment spread                              0.0003 UIpp
Added and lost clock edges from the 8th bit     0 and 0
==============================================  ===============================

The parameter ferr sets the frequency error of both rings (0.004 is 0.4 % fast), and the controls do not tune
it. The output cell co has a full swing of 0.32 V so that the clock meets the standard CML level, and it
expects about 10 fF of load on each side. Each ring is held off its balanced point for its first 20 ps, so no
initial condition is needed.
