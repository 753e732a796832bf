CML demultiplexer tree
======================

The tree turns the two 8 Gb/s streams of the ddff into eight 2 Gb/s streams for the cml2cmos converters. A
first cml_div2 divides the 8 GHz clock to 4 GHz and clocks two cml_demux, one on each ddff output. A second
cml_div2 divides the 4 GHz clock to 2 GHz and clocks four cml_demux, one on each 4 Gb/s stream. Both blocks are
npn13G2 CML on vcc with the standard CML level at their inputs and outputs, and one subcircuit of each serves
both ranks.

Blocks
------

cml_div2 is a master-slave flip-flop whose inverted output feeds its own input. The slave is transparent while
ckp is above ckn, so the output toggles on the rising edge of ckp - ckn at the block's pins.

cml_demux holds five latches. The master-slave pair on the side of q0 samples on the rising edge of ckp - ckn.
The master-slave-latch chain on the side of q1 samples on the falling edge and is retimed by its third latch,
so both outputs change together on the rising edge. q1 therefore carries the earlier bit of each pair and q0
the later one.

In both blocks the clock reaches the clock pairs through a pair of emitter followers with rppd sinks, and
every latch has its own sg13_lv_nmos tail. The tails mirror a local reference, an rppd from vcc into a
diode-connected sg13_lv_nmos, with 0.2 V of rppd source degeneration in the same ratio. An npn13G2 tail does
not fit under the follower-fed clock pair at the cold corner (0.43 V of base-collector forward bias). One
master load of cml_div2 is 2 % short, so that the divider leaves its balanced operating point at power-up.

======== =========== ====================================================
Order    cml_div2    cml_demux
======== =========== ====================================================
1        ckp         dp
2        ckn         dn
3        outp        ckp
4        outn        ckn
5        vcc         q0p (bit sampled on the rising edge of ckp - ckn)
6        vss         q0n
7                    q1p (bit sampled on the falling edge of ckp - ckn)
8                    q1n
9                    vcc
10                   vss
======== =========== ====================================================

Clock edges
-----------

A demux samples its input on both clock edges, so each edge must fall in the middle of a bit. The data of
each rank changes a clock-to-output delay after the edge that updates the stage before it. A divider that
toggles on the opposite edge puts its output edges half a period of its input clock later, plus its own
delay. The sample then sits half a bit plus the divider delay minus the clock-to-output delay into the bit,
which is the centre when the two delays match (DR-9). With the other polarity the sample lands that
difference away from a data transition.

The connections below assume that the ddff updates q0 and q1 on the rising edge of ckp - ckn at its own
pins, with the clock nets named after the ddff's pins. If the ddff updates on the falling edge, the first
divider is connected straight and nothing else changes.

============================ ============ ============ ===========
Instance                     ckp          ckn          Polarity
============================ ============ ============ ===========
first cml_div2               ck8n         ck8p         swapped
two first-rank cml_demux     ck4p (outp)  ck4n (outn)  straight
second cml_div2              ck4n         ck4p         swapped
four second-rank cml_demux   ck2p (outp)  ck2n (outn)  straight
============================ ============ ============ ===========

The second-rank outputs change on the rising edge of ck2p - ck2n, so the tspc_demux8 must sample on the falling
edge of ck2p - ck2n.

The ddff's align latch moves q1 to the rising edge, so ddff q1 carries the earlier bit of each pair and ddff
q0 the later one, as in cml_demux. The first-rank demux on ddff q1 is A and the one on ddff q0 is B. The eight
streams then carry consecutive bits in the order below, earliest first. Each bit leaves through the
second-rank demux that hangs on the first-rank output given in the table, and reaches the CMOS stream named
in rx_slice.

===== ============================== =================== ======
Bit   First-rank demux and output    Second-rank output  Stream
===== ============================== =================== ======
0     A, q1                          q1                  s7
1     B, q1                          q1                  s3
2     A, q0                          q1                  s5
3     B, q0                          q1                  s1
4     A, q1                          q0                  s6
5     B, q1                          q0                  s2
6     A, q0                          q0                  s4
7     B, q0                          q0                  s0
===== ============================== =================== ======

Which group of eight lands in a word depends on the phases that the two dividers take at power-up, so the lane
still finds the rotation. The order inside the group does not change.

Timing
------

The delays below are measured in the cml_tree bench, between crossings of the differential signals at the
block pins. The bench's stand-in for the ddff changes its outputs 25 ps after the rising 8 GHz crossing. The
bench counts on a 1 ps grid, so each figure is good to about 1 ps.

====================================== ======== ======== ======== ========
Figure (ps)                            typical  slow     fast     cold
====================================== ======== ======== ======== ========
first cml_div2, clock to output        11.5     15.5     9.5      12.5
second cml_div2, clock to output       16.5     22.5     13.5     19.0
first-rank cml_demux, clock to output  17.0     23.5     12.5     19.5
second-rank cml_demux, clock to output 18.3     24.5     13.5     19.5
first rank, data edge to sample        48.5     51.5     45.5     49.5
first rank, sample to data edge        76.5     73.5     79.5     75.5
second rank, data edge to sample       123.5    123.5    125.5    124.5
second rank, sample to data edge       125.5    126.5    124.5    125.5
====================================== ======== ======== ======== ========

The first rank samples 11 to 17 ps ahead of the centre of its 125 ps bit, because the divider is faster than
the assumed ddff delay. The second rank samples within 2 ps of the centre of its 250 ps bit, because the
second divider and the first-rank demux have nearly equal delays at every corner.

With the first divider connected straight, the typical corner still gives no errors in 320 bits, but the
first rank then samples 13.5 ps before each data transition. That leaves no room for the spread of the ddff's
delay or for jitter, which ngspice does not model.

Verification
------------

``benches/cml_tree.sp`` drives the whole tree from an 8 GHz clock and two 8 Gb/s PRBS7 streams, each through
a source impedance (150 ohm for the clock, 250 ohm for the data) with 25 ps and 20 ps edges. The 8 GHz net
carries a copy of an input pair as the ddff's clock load, and every output and the 2 GHz clock drive a copy of
the cml2cmos input (an npn13G2 pair of about 1 mA and 10 fF a side). The deck reads the eight outputs at the
middle of 40 bits each and compares them bit by bit with PRBS7 in the order above, after finding the rotation
on the first output. A sample within 0.1 V of the threshold counts every bit as an error.

The deck is not yet listed in ``signoff/pathgate.toml``. The figures below come from the deck on the
schematic, run by ngspice under the corner header that signoff writes (the typical corner also through
``signoff sim``, with the same figures).

================================== ======== ======== ======== ========
Figure                             typical  slow     fast     cold
================================== ======== ======== ======== ========
errors                             0        0        0        0
bits compared                      320      320      320      320
output swing at mid-bit (V)        0.287    0.267    0.301    0.253
cml_div2 at 8 GHz (mA)             3.74     3.20     4.39     3.07
cml_demux at 4 GHz (mA)            4.58     3.90     5.41     3.76
tree, 2 + 6 blocks (mA)            35.0     29.9     41.2     28.7
peak npn13G2 VCE (V)               1.30     1.07     1.25     1.20
peak base-collector forward (V)    0.372    0.355    0.412    0.348
peak across an sg13_lv device (V)  0.54     0.58     0.53     0.59
================================== ======== ======== ======== ========

The stress figures cover the first cml_div2 and one first-rank cml_demux over the whole run. The settled
base-collector forward bias of a latch transistor equals the swing, but the low output dips by about 0.1 V
for a few picoseconds at each clock edge, while the tail node recharges. The peaks are therefore above the
0.3 V of DR-4 at every corner, and the settled value at the fast corner (0.305 V) is just above it. Both are
open.

Because one subcircuit serves both ranks, the second divider and the four second-rank demultiplexers draw
their 8 GHz and 4 GHz currents. The tree takes 35.0 mA at the typical corner against 32 mA in the energy
budget of the architecture.
