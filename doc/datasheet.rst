pathgate datasheet
==================

pathgate receives one 16 Gb/s NRZ lane of a chiplet link and delivers it as a 64-bit word at 250 MHz. Its
clock is a half-rate gated oscillator that the data realigns at every edge, so the slice needs no phase
tracking. The CML path runs from VCC (2.5 V) and the CMOS demultiplexer and controls from VDD (1.2 V).

In the lane bench's runs at typical, slow, fast and cold (CI run of commit 59378d9, schematic), every bit is
correct from the first or second preamble bit. Each of those runs starts its burst at one phase of the
free-running clock. The first-edge phase sweep (phase_sweep by signoff sim on the schematic, commit 867f28d,
every corner) finds the first good bit at or before the fourth at typical, fast and cold over every phase run.
At slow one phase gives first good bit 11, because the preamble leaves the clock about a quarter UI early and
it stays there through the zeros that follow until the data edge of bit 11 (*First-edge phase sweep*,
Corners). This is a design fault of the ring's realignment, not fixed and listed in signoff/pending under
burst_phase_sweep.

Every figure below comes from a transistor simulation of the schematic in ngspice, with estimated wire loads
and no extracted layout. The run that made each figure is named with it. ngspice's devices are silent in a
transient, so the lane's error counts are counts of simulated bits and prove no error rate.

Operating conditions
--------------------

=========================== ============================================
Condition                   Range
=========================== ============================================
VCC                         2.375 to 2.625 V
VDD                         1.14 to 1.26 V
Junction temperature        -40 to 125 C
Data rate                   16 Gb/s NRZ (UI 62.5 ps)
Input                       differential, 100 ohm, terminated to 0.8 VCC
=========================== ============================================

Ports of rx_slice
-----------------

=============================== ========= ===================================================================
Port                            Level     Function
=============================== ========= ===================================================================
padp, padn                      CML       lane input, 50 ohm to vtt each side
code0 .. code2                  VDD       CTLE boost code, 0 (least boost) to 7
dac0 .. dac5                    VDD       oscillator steering DAC, shared by main, replica and match_delay
band0, band1                    VDD       oscillator band
trim0 .. trim3                  VDD       DCC trim, code 8 at the middle
mtrim0 .. mtrim5                VDD       main ring trim, code 32 the zero, a higher code slows the main ring
dtrim0 .. dtrim4                VDD       sampling-point trim, two's complement, a positive code samples later
w0_0 .. w7_7                    VDD       64-bit word, stream s bit b is ws_b; latched on the falling wclk
wclk                            VDD       word clock, 250 MHz
fll_clk                         VDD       replica oscillator over 64, 125 MHz, for the frequency-locked loop
iref, vbias                     analog    bias reference sink and its VBE, for monitoring
vcc_*, vdd_*, vss               supply    one VCC or VDD port a block group, so each group's current is read
=============================== ========= ===================================================================

Bit order
---------

Each group of eight consecutive bits leaves on the CMOS streams in the order s7, s3, s5, s1, s6, s2, s4, s0,
earliest bit first (*CML demultiplexer tree*, Clock edges). Which group of eight starts a word depends on the
dividers' start phase, so the word boundary is found by the comparison or by the logic.

Codes
-----

The bring-up logic (doc/logic.rst) sets the codes by counting the replica oscillator against refclk, trimming
the main ring in the idle input, and searching the CTLE codes with the PRBS checker. The model bench trains them
on the real-number model with block parameters simulated at each corner (benches/model.py). The codes below
come from the model bench in the CI run of commit 4289336 at typical, fast and cold and from signoff sim at slow
(model, on block parameters from the schematic). The transistor oscillators at those band, dac and trim codes
are within 0.14 % of 8 GHz at every corner (osc_freq_error).

======= ==== === ==== ================ =================
Corner  Band Dac Trim CTLE code, long  CTLE code, short
======= ==== === ==== ================ =================
typical 1    30  32   2                3
slow    3    20  33   3                3
fast    0    52  35   3                3
cold    3    33  33   2                3
======= ==== === ==== ================ =================

At typical and cold the long channel's top codes are no longer error-free in the model, so the centre of the
error-free codes falls to code 2 there, while the short channel keeps code 3.

The transistor lane takes its band, dac and CTLE code from the same training on the model, made by the lane
bench itself from its own block simulations at its corner, with the dcc trim at its middle code 8 and the d trim
at 0. The trained main trim code drives idac's main trim in the transistor lane.

Eye at the CTLE output by code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eye at the CTLE output at every code is given below beside the trained code, which is 3 on both channels at
typical. Each figure comes from the lane bench's ctle-only run (pad to CTLE output, limamp as the load) with the
channel named, run by ``make eyes`` at typical on the schematic at commit 0e1a5e1, 32 ngspice runs in 238 CPU
seconds. The eye is measured with both neighbours switching, and the penalty is its widening when they are
quiet. No eye height is measured.

====== =============== ================= ================ ==================
Code   Long eye (UI)   Long penalty (UI) Short eye (UI)   Short penalty (UI)
====== =============== ================= ================ ==================
0      0.746           0.064             0.872            0.077
1      0.813           0.080             0.897            0.081
2      0.836           0.095             0.876            0.068
3      0.814           0.100             0.850            0.059
4      0.793           0.094             0.838            0.045
5      0.780           0.075             0.834            0.027
6      0.777           0.053             0.825            0.017
7      0.778           0.028             0.810            0.018
====== =============== ================= ================ ==================

The widest eye is at code 2 on the long channel and at code 1 on the short channel. The trained code 3 gives up
0.022 UI and 0.047 UI against them. Above code 3 the penalty falls on both channels while the eye with the
neighbours switching keeps narrowing. Code 3 on the long channel repeats the typical row of the crosstalk
penalty table below.

Crosstalk penalty
-----------------

The eye at the CTLE output on the long channel at the trained code, with both neighbours switching, and its
widening with them quiet come from the lane bench's ctle-only runs in the CI run of commit 4289336
(schematic). Slow was not run there.

======= ==== ========== =================
Corner  Code Eye (UI)   Penalty (UI)
======= ==== ========== =================
typical 2    0.836      0.095
fast    3    0.830      0.091
cold    2    0.834      0.089
======= ==== ========== =================

Energy
------

The lane at typical (lane bench in the CI run of commit 4289336, schematic, 0 errors in 124 bits) draws 21.96
pJ/bit for the whole slice with the replica chain, the clock buffers and the CMOS demultiplexers.

=================================== ==========
Supply group                        pJ/bit
=================================== ==========
front end (rx_term, ctle, limamp)   3.18
oscillators and idac                4.18
clock (dcc, clkbuf)                 2.70
match_delay                         3.17
ddff                                1.35
cml tree                            5.47
cml2cmos, VCC side                  0.94
controls, VCC side                  0.41
cml2cmos, VDD side                  0.24
tspc                                0.27
controls, VDD side                  0.05
=================================== ==========

Registers
---------

======= ============ ====== ====== ===========================================================================
Address Name         Access Reset  Content
======= ============ ====== ====== ===========================================================================
0       control      rw     0x02   bit 0 start (write 1, reads 0), bit 1 track, bit 2 manual
1       status       r             Status bits below
2       step         r      0      Step running, or the step that failed (0 idle, 1 fll, 2 trim, 3 ctle, 4
                                   locked)
3       band         rw     0      Band, live
4       dac          rw     32     Dac code, live
5       ctle         rw     0      CTLE code, live
6       dcc_trim     rw     8      dcc trim, bits 3 to 0
7       d_trim       rw     0      match_delay trim, bits 4 to 0, two's complement (-16 to 15). Reads
                                   sign-extended to 8 bits. Positive codes sample later
8       main_trim    rw     32     Main ring trim, bits 5 to 0, live. 32 is the zero of the trim, and a
                                   higher code slows the main ring
9       errors_low   rw     0      Error count, bits 7 to 0. A write clears the count
10      errors_high  rw     0      Error count, bits 15 to 8. A write clears the count
11      clean        r      0      Bit n set when CTLE code n was error-free in the last search
======= ============ ====== ====== ===========================================================================

Blocks
------

================= ======= =================================================================================
Block             Current Figures (schematic, own bench or private deck at the four corners)
================= ======= =================================================================================
ctle              5.7 mA  0.2 dB of boost at code 0 and 8.3 dB at code 7 at slow
limamp            14.4 mA 18.6 dB and 12.1 GHz at typical, 13.6 dB and 11.3 GHz at slow
gvco_pair, idac   16.5 mA both rings and the DAC, band 1 dac 33 at typical: 16.0 mA before the trim got its own
                          gate pt, whose diode adds 0.48 mA (idac's DC operating point at typical)
dcc               5.0 mA  trim range -8.5 to +7.1 % of duty around code 8
clkbuf            12.1 mA 5.1 to 9.5 ps of delay over the corners
ddff              8.5 mA  0 errors in 254 bits at 19 ps after the data edge, 60 ps window, at every corner
cml tree          35.0 mA 0 errors in 320 bits at every corner
cml2cmos          1.2 mA  duty 47.6 to 51.7 % at 2 GHz
================= ======= =================================================================================
