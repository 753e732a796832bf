Supply sweep at fast and cold
=============================

The lane reaches the slice's operating point through a DC sweep of one source that scales every supply,
control level and driver level from zero to full (doc/notes/lane-operating-point.rst). At fast and cold the
sweep stopped at 72 % and 82 % of full supply in the lane bench, with ngspice naming the bias core's xq1, and
the bias core was taken for the cause. The runs below show that it is not. At fast the sweep is lost in the
main ring's dcc, and no circuit change has been made yet.

Bias core
---------

::

    vcc_ctl ──┬──────────────┬───────────────────────┐
              │              │                       │
             xrf           xrc2              10 kohm (lane, power_up)
              │              │ c2                    │
              a ──xrc1── c1  │                      iref
              │          │   │                       │ c
              ├──── b  xq2   │                a ── b xq3
              │          │ e                         │ e
              │        vbias ──── b xq1 (c = c1)     e3
              │          │          │ e              │
              │         xr1        vss              xr3
              │          │                           │
              │         vss                         vss

xq1 holds its VBE across xr1 and sinks the feed from xrf, xq2 follows node a into vbias, and xq3 repeats the
same VBE over the same rppd as the sink on iref. The core connects to the rest of the slice only through
vcc_ctl and vss, which are ideal sources in the sweep deck, and through iref and vbias, which go to ports.
Its solution in the slice is therefore the solution of the block alone at the same supply. At 80 % of full
supply at cold the slice's sweep gives node a at 1.661 V and c2 at 1.276 V, the same as the block alone.

The core does saturate on the way up. The bench's 10 kohm pull-up on iref takes the full sink current while
node a already sits near two VBE, so xq3's base-collector junction is forward biased over most of the ramp.
Figures are from the block alone with the same pull-up, swept in steps of 5 % of full supply.

======= ================= ================= ================= ================= =================
Corner  Peak VBC of xq3   Peak VBC of xq2   VBC of xq3, full  xq3 base, full    xq3 base, peak
======= ================= ================= ================= ================= =================
cold    0.822 V at 70 %   0.551 V at 70 %   0.253 V           0.11 uA           0.17 uA
fast    0.891 V at 65 %   0.527 V at 60 %   0.200 V           0.04 uA           1.02 uA
typical 0.768 V at 60 %   0.476 V at 60 %   -0.005 V          0.12 uA           0.29 uA
======= ================= ================= ================= ================= =================

This does not stop the block's own solution. An operating point of the block alone from zero at fast and
cold converges by direct iteration at every supply tried from 60 % to 100 % of full supply, and by dynamic gmin
stepping alone (``noopiter``) and by source stepping alone (``noopiter gminsteps=0``) at 72, 80, 82 and 100 %.

Why ngspice names xq1
---------------------

When an operating point ends in NaN, ngspice names the first npn13G2 of the netlist
(doc/notes/bias-idac-operating-point.rst), and xbias.xq1 is the first npn13G2 of rx_slice because the level
shifters ahead of it hold none. The runs below were stopped when ngspice started its transient operating
point, so they name no device. The message "The temperature limiting function received NaN" appears once in
the logs of passing and failing sweeps alike.

Sweeps of the slice
-------------------

Each run is operating_point() of benches/lane.py called from a harness outside the project, with the
corner's header and the cells' netlist written as signoff writes them, ctle code 2, dcc code 8 and d 0. A
failed sweep is one in which dynamic and true gmin stepping fail at a point and ngspice starts its transient
operating point, which run() stops. Fall-backs count the points that needed dynamic gmin stepping, the failed
point included. Times are wall clock on one thread at a load average of 4 to 8 on 8 cores.

======= ========= ====================================================== ========= ========== ========
Corner  Band, dac Slice                                                  Result    Fall-backs Time, s
======= ========= ====================================================== ========= ========== ========
cold    2, 22     as designed                                            full      9          1319
cold    1, 33     as designed                                            full      8          1203
fast    0, 61     as designed                                            failed    5          1107
fast    0, 61     bias removed, vbias and iref to vss through 1 Mohm     failed    6          1194
fast    0, 61     every lvlshift replaced by an ideal gain of 2.083      failed    5          1398
fast    0, 61     cml2cmos, tspc_demux8 and tspc_div removed             failed    5          387
fast    0, 61     gvco_pair, both dcc and the replica chain removed      full      4          344
fast    0, 61     both dcc and the replica chain removed                 full      3          344
fast    0, 61     replica chain removed (xdccr, xrdiv4, xrdiv2, xrcv,    failed    5          1043
                  xrtdiv)
fast    0, 61     main dcc (xdcc) removed                                full      4          512
======= ========= ====================================================== ========= ========== ========

Band 2, dac 22 at cold and band 0, dac 61 at fast are the codes nearest 8 GHz in the power_up bench. Where
a block was removed, the clock buffer's input is held by 1 kohm to vcc_clk and 1 Mohm to vss. The fast sweep
fails alike without the bias core, without the level shifters and without the replica chain. It passes once
the main dcc is removed, with gvco_pair and the replica chain still in place. The sweep at cold reached full
supply with both sets of codes tried. The failure at cold came from the lane bench with the codes of
its own training on the model, which these runs did not repeat.

Status
------

No change has been made to bias, because the sweep fails in the same way without it. At fast the solution
is lost in the main dcc (xdcc), which takes the main ring's output, at trim code 8. The replica's dcc at the
same code does not stop the sweep. Which stage of the dcc loses it, and at which point of the sweep, is not
known yet, because run() stops ngspice before the partial sweep is written.
doc/notes/dcc-fast-sweep.rst follows the sweep point by point and finds no dcc stage at fault: it stops at
72 %, where the clock tree behind the dcc turns on, and a deck of the clock tree stops there without the dcc.
doc/notes/bias-idac-operating-point.rst already records that gvco_pair with a dcc on each ring loses its
operating point at fast with both solvers.
The failure at cold has not been reproduced. No lane runs at fast and cold yet.
