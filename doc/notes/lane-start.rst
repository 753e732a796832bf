Lane start
==========

The transistor lane starts from a held power-up. Supplies, control bits and the victim driver's first level
ramp from zero over 1 ns with ``uic``, and the neighbours stay quiet. A bench current of 1 mA into c1p of the
main ring and of the replica holds both rings static while the bias settles. The hold lasts the power-up
bench's latest settling time of the corner (vload, idac's pd and steering outputs, both rings) plus 10 ns,
33.8, 44.7, 30.7 and 35.6 ns after the start of the ramp at typical, slow, fast and cold, and the current then
ramps off over 1.5 ns. The rings run free for 6 ns before the stimulus, whose 16 settling and 16 idle bits
follow. The hold is no part of the IP, in the same way as the short push that started the rings before.

Why not an operating point
--------------------------

rx_slice has no DC operating point that ngspice reaches at slow, fast and cold. gmin and source stepping fail
on the whole slice, because at 125 C a single npn13G2 gives NaN in the VBIC temperature limiter at its first
Newton step from zero bias. A DC sweep of every supply and level from zero reached full supply at typical and
slow, but at fast and cold it stopped at 72 % and 82 % of full supply, where the clock tree's latches turn on
with the clock near balance (a deck of the clock tree alone stops there with 2 % steps and passes with 0.5 %
steps, after which the main ring's output cell becomes bistable at 93 %). At slow the lane deck's own
operating point, with every named node held by .ic at the sweep's solution, failed by direct iteration, gmin
and source stepping after 29 minutes, and ngspice's transient operating point left the bias 20 to 100 mV
away. The sweep alone cost 26 CPU minutes at typical and about an hour at fast and cold before it failed.

The held start needs no operating point and reaches the bias at every corner.

Figures
-------

Each row is the lane bench run with ``signoff sim signoff/pathgate.toml lane --corner CORNER``, schematic,
with the codes that the logic found on the model (band 1, 3, 0 and 2, dac 33, 10, 60 and 21, CTLE code 3 at
every corner, dcc code 8, d code 0) and idac's pd fed four times the reference. The frequencies are the main
ring's over the last idle nanosecond before the preamble and over the flush. Drift is the mean over the last
nanosecond before the last compared bit less the mean over the nanosecond before the hold starts to ramp off.

======= ============= =========== =========== ============ ======== ========= ========== ============ ======
Corner  Errors, bits  First good  Idle, GHz   Flush, GHz   Apart, % vload, mV isteer, mV isteer_m, mV CPU
======= ============= =========== =========== ============ ======== ========= ========== ============ ======
typical 0 in 124      1           7.9949      7.9941       0.010    -0.00     0.02       0.14         2945 s
slow    0 in 124      1           7.9789      7.9807       -0.022   -0.62     0.12       0.02         3462 s
fast    0 in 124      1           8.0223      8.0182       0.050    -0.09     0.02       0.17         3198 s
cold    0 in 124      1           8.0077      8.0037       0.050    0.25      -0.00      0.08         3421 s
======= ============= =========== =========== ============ ======== ========= ========== ============ ======

The design review asks for the idle and flush frequencies within 0.1 % and every bias drift within 1 mV, and
both hold at every corner. The four runs shared the machine's 8 cores with each other and with up to four
other runs and took 49 to 56 minutes of wall time each.

The bias is read before the release, because the rings kick vload as they start. In the lane at typical with
7 ns of free run and pd at its former current, vload sat at 1014.77 mV in the hold, rose to 1019.5 mV while
the hold ramped off, fell to 1013.3 mV 2 ns later and was back within 0.5 mV of its held value 6 ns after the
release. Read over the nanosecond after the ramp, as the lane did before, that kick showed as a drift of
-2.03 mV although vload ended where the hold had left it. The ring's idle frequency, read 6 ns after the
release, judges the kick instead.

The same lanes with 2 ns of free run, the hold set by vload and ring settling alone and pd at its former
current had missed both limits:

======= ========= =========== ============ ==========
Corner  Codes     Idle, GHz   Flush, GHz   vload, mV
======= ========= =========== ============ ==========
typical 1, 33, 2  8.0095      7.9950       -2.07
slow    3, 10, 2  7.9800      7.9815       -4.22
fast    0, 60, 3  8.0296      8.0180       1.46
cold    2, 21, 2  8.0186      8.0046       -1.31
======= ========= =========== ============ ==========

Release transient
-----------------

The idle and flush frequencies differed because the ring was still settling when the idle bits were read. The
power-up bench's deck (bias, idac, level shifters, gvco_pair and a dcc on each ring, band 1, dac 33, typical,
2.5 ps, run by hand outside the project without the band step) was given the lane's 1 mA holds, released at
42 to 43.5 ns, and the main ring's frequency was read over 1 ns windows against its value at 65 to 70 ns.

================ ============= ============= ================================
Window start     With holds    No hold       With holds, no self-heating in
                                             gvco_pair
================ ============= ============= ================================
44 ns            +0.087 %      +0.109 %      +0.101 %
45 ns            +0.257 %                    +0.273 %
47 ns            +0.173 %                    +0.183 %
48 ns            +0.128 %      +0.052 %      +0.139 %
50 ns            +0.068 %                    +0.073 %
52 ns            +0.035 %      +0.023 %      +0.040 %
55 ns            +0.016 %                    +0.016 %
58 ns            +0.006 %                    +0.007 %
================ ============= ============= ================================

Two effects add. At the release vload dips by 1.3 mV and recovers with a time constant of about 3.7 ns, and
the ring runs up to 0.26 % fast meanwhile. The lane reads its idle nanosecond about 4 ns after the release,
which matches its 0.16 to 0.18 %. Without any hold the ring is still 0.11 % fast at 44 ns, because pd (1374.9
to 1373.1 mV from 44 to 64 ns) and isteer (842.4 to 843.5 mV) settle with a time constant of about 5.8 ns.
Self-heating is not the cause, because with selft=0 on every npn13G2 of gvco_pair the ring moves the same
within 0.015 %, and a hold ramped off over 6 ns instead of 1.5 ns left the ring 0.15 % fast 1 ns after it
ended. Meeting the 0.1 % therefore needs both a faster pd and 4 to 6 ns more free run after the release, at
about 90 CPU seconds a nanosecond. Both are in the lane now, with pd fed four times the reference
(doc/notes/idac-steering-reference-settling.rst).

The lane bench at typical with 7 ns of free run instead of 2 (``signoff sim`` with the constant changed in a
copy, schematic) read 7.9964 GHz over the last idle nanosecond and 7.9943 GHz in the flush, 0.027 % apart,
against 0.181 % with 2 ns. vload still drifted -2.03 mV and isteer_m 1.24 mV from the release to the last
compared bit, so the drift limit is still missed. The errors, first good bit and word errors stayed at zero,
one and zero, d came to 0.279 UI (0.176 to 0.338), and the clock jitter at the ddff fell from 0.171 to 0.163
UIpp. The bench took 3415 CPU s beside two other lane runs.

Time step
---------

A coarser step costs the rings' frequency before it costs errors or d. The ring_step bench runs the model
bench's ring deck (both rings of gvco_pair with idac and a dcc on each, main ring in one data loop, band and
dac of the power-up bench) at maximum steps of 0.25 to 5 ps and compares each ring's frequency with a 0.5 ps
run. The table gives the main ring's error (``signoff sim signoff/pathgate.toml ring_step --corner CORNER``,
schematic). The replica's differs from it by at most 0.016 %.

======= ========= ======== ======== ======== ======== ======== ====
Corner  0.5 ps    0.25 ps  1 ps     1.25 ps  2.5 ps   5 ps     CPU
======= ========= ======== ======== ======== ======== ======== ====
typical 7.999 GHz +0.006 % -0.024 % -0.043 % -0.195 % -0.810 % 92 s
slow    8.002 GHz +0.005 % -0.020 % -0.035 % -0.159 % -0.660 % 98 s
fast    7.976 GHz +0.005 % -0.022 % -0.038 % -0.173 % -0.697 % 83 s
cold    7.985 GHz +0.006 % -0.025 % -0.043 % -0.202 % -0.832 % 63 s
======= ========= ======== ======== ======== ======== ======== ====

The error grows with the square of the step, as the trapezoidal rule's phase error does, and 1.25 ps is the
largest step that keeps both rings within the 0.05 % that the design review asks for at every corner. The lane
runs at 2.5 ps, so its rings read 0.16 to 0.20 % slow. The idle and flush frequencies of the start are read
at the same step, so their difference keeps its meaning, but their absolute values do not meet the 0.05 %.
The whole lane at typical was run at both steps (lane bench with ``signoff sim`` on the same sources, the
maximum step set in a copy, schematic, codes 1, 33 and 2, both runs on the same machine at a load of about 6).

=============================== ========== ==========
Figure                          2.5 ps     1.25 ps
=============================== ========== ==========
Errors, first good bit, runts   0, 1, 0    0, 1, 0
Main ring, last idle ns         8.0095 GHz 8.0201 GHz
Main ring, flush                7.9950 GHz 8.0054 GHz
Idle against flush              0.181 %    0.183 %
vload drift                     -2.07 mV   -2.07 mV
d                               0.278 UI   0.276 UI
d, lowest                       0.171 UI   0.172 UI
d, highest                      0.342 UI   0.341 UI
Narrowest bit                   0.776 UI   0.775 UI
Clock jitter at the ddff        0.171 UIpp 0.170 UIpp
Energy                          21.94 pJ   21.95 pJ
Lane bench CPU (cpu_s)          2494 s     3939 s
=============================== ========== ==========

Halving the step moves the ring's frequency by 0.13 %, close to the 0.15 % that ring_step gives between the
two steps, and moves no other figure by more than 0.002 UI or 0.1 %. It costs 58 % more CPU, about 24 minutes
a corner, which would take CI's longest path past its limit.

In ngspice's transient loop a breakpoint cuts the next step to a tenth of the smaller of the last step and
the gap to the following breakpoint, with the integration order set to one, so a dummy source with closely
spaced corners cannot give the burst a finer step than the hold. A whole lane at 1.25 ps is the only way that
this build of ngspice offers.

Cost
----

The lane bench took 5753 CPU seconds at typical and 6046 at cold (cpu_s of the runs above), of which the
transient takes about 75 minutes. The CPU seconds that a bench prints grow with the machine's load: the same lane
bench at typical took 2494 CPU s beside about five other runs and 5280 s in the CI run of commit e08b166, where
every core was busy. The held slice costs about 80 CPU seconds a nanosecond at a 2.5 ps maximum
step with KLU and only the read vectors saved. KLU took 13 % less CPU than the sparse solver over the first
5 ns of a held start at fast, and saving only the read vectors took a held lane at fast from 69 to 46 CPU
minutes (both outside the project, on the same netlists). A maximum step of 10 ps or more lost the held start
at fast and at slow within 12.5 ps of the end of the ramp, with the VBIC temperature limiter receiving NaN in
the held ring cell or the replica's cml2cmos, and so did a 2 ns raised-cosine ramp with a 10 ps step, so the
whole run keeps 2.5 ps. The drivers are PWL sources, and each corner of their edges is a breakpoint that cuts
the step. Written as behavioural sources of time, which set no breakpoints, they saved 8 % of the CPU of a
lane deck at typical with its hold shortened to 4 ns (844 against 917 CPU s for 21 ns, outside the project),
too little to change the drivers.

With pd settled before the release, the holds are 4 to 13 ns shorter at typical, fast and cold and 0.5 ns
longer at slow, and the free run is 4 ns longer, so a corner costs 49 to 58 CPU minutes, and ``make check`` runs the
transistor lane at all four corners side by side.
