pathgate datasheet
==================

pathgate receives one 16 Gb/s NRZ lane of a chiplet link and delivers it as a 64-bit word at 250 MHz. Its
clock is a half-rate gated oscillator that the data realigns at every edge, so the slice needs no phase
tracking and delivers correct bits from the eighth bit of a burst. The CML path runs from VCC (2.5 V) and the
CMOS demultiplexer and controls from VDD (1.2 V).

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
dtrim0, dtrim1                  VDD       sampling-point trim; a set bit delays the data by about 2.5 ps
w0_0 .. w7_7                    VDD       64-bit word, stream s bit b is ws_b; latched on the falling wclk
wclk                            VDD       word clock, 250 MHz
fll_clk                         VDD       replica oscillator over 64, 125 MHz, for the frequency-locked loop
iref, vbias                     analog    bias reference sink and its VBE, for monitoring
vcc_*, vdd_*, vss               supply    one VCC or VDD port a block group, so each group's current is read
=============================== ========= ===================================================================

Bit order
---------

Each group of eight consecutive bits leaves on the eight CMOS streams in a fixed order, set by the ddff and
the CML tree (doc/cml_tree.rst). Which group of eight starts a word depends on the dividers' start phase, so
the word boundary is found by the comparison or by the logic.

Codes
-----

The logic does not train the slice yet. The codes below come from the lane bench at each corner: the band and
dac from a transistor sweep of the replica oscillator (nearest to 8 GHz), and the CTLE code as the middle of the
codes whose eye, in a pad-to-limamp run on the long channel with both neighbours switching, lies within 0.02 UI
of the widest.

======= ==== === ================= ==================== =========================
Corner  Band Dac Replica frequency CTLE code, long      Eye at that code
======= ==== === ================= ==================== =========================
typical 1    33  8.0075 GHz        3                    0.80 UI
slow    3    9   8.0055 GHz        3                    0.81 UI
fast    0    61  7.9972 GHz        3                    0.80 UI
cold    2    21  8.0286 GHz        2                    0.81 UI
======= ==== === ================= ==================== =========================

No code has been trained on the short channel. The CTLE's own bench suggests code 1 there, from a
peak-distortion estimate outside CI.

Crosstalk penalty
-----------------

At the slow corner the eye at the CTLE output on the long channel, code 3, is 0.81 UI with both neighbours
switching and 0.92 UI with them quiet, a penalty of 0.11 UI (lane bench, schematic).

Blocks
------

================= ======= =================================================================================
Block             Current Figures (schematic, own bench or private deck at the four corners)
================= ======= =================================================================================
ctle              5.7 mA  0.2 dB of boost at code 0 and 8.3 dB at code 7 at slow
limamp            14.4 mA 18.6 dB and 12.1 GHz at typical, 13.6 dB and 11.3 GHz at slow
gvco_pair, idac   16.0 mA both rings and the DAC, band 1 dac 33 at typical
dcc               5.0 mA  trim range -8.5 to +7.1 % of duty around code 8
clkbuf            12.1 mA 5.1 to 9.5 ps of delay over the corners
ddff              8.5 mA  0 errors in 254 bits at 19 ps after the data edge, 60 ps window, at every corner
cml tree          35.0 mA 0 errors in 320 bits at every corner
cml2cmos          1.2 mA  duty 47.6 to 51.7 % at 2 GHz
================= ======= =================================================================================

The lane's own supply currents at slow give 18.6 pJ/bit for the whole slice with the replica chain, the clock
buffers and the CMOS demultiplexers. The lane does not deliver bits yet, so this figure was taken with the
oscillators not settled and is not the energy row's figure.
