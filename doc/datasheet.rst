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

RESULTS
