Channels and bench driver
=========================

The far end of the lane is a bench driver on each of three lanes, and the package route between the driver pads
and the receiver pads is one of two channel models, ``channel_short`` and ``channel_long``. Both are the project's
own lumped, coupled RLGC ladders of organic package line, and no compliance with a standard is claimed. The victim
lane runs between two neighbour lanes, so each model has six conductors, in this order across the route:
neighbour 1 (p, n), victim (p, n), neighbour 2 (p, n). Adjacent conductors are coupled, which gives the victim
its far-end coupling from the inner conductor of each neighbour.

The netlists ``channel/channel_short.sp`` and ``channel/channel_long.sp`` are written by ``channel/generate.py``
from its table of values per millimetre. Change the table and run the generator, never the netlists.

.. image:: img/channel_loss.png

The figure is made by ``doc/plots/channel_loss.py``, which reruns the ac analysis of the bench.

Ports
-----

Both subcircuits have the same ports.

===== ===== ====================================
Order Port  Connection
===== ===== ====================================
1     vinp  victim, driver end, p
2     vinn  victim, driver end, n
3     voutp victim, receiver end, p
4     voutn victim, receiver end, n
5     ainp  neighbour 1, driver end, p
6     ainn  neighbour 1, driver end, n
7     aoutp neighbour 1, receiver end, p
8     aoutn neighbour 1, receiver end, n
9     binp  neighbour 2, driver end, p
10    binn  neighbour 2, driver end, n
11    boutp neighbour 2, receiver end, p
12    boutn neighbour 2, receiver end, n
13    gnd   reference plane
===== ===== ====================================

Structure
---------

A channel is cut into sections of 1 mm (about 7 ps), so the lumped ladder stays close to a line well past
20 GHz while the whole three-lane model holds about 1400 (short) or 2800 (long) elements. Each section carries,
on each conductor:

- a series resistor for the DC resistance and an inductor for the external inductance, coupled by a K element to
  the inductors of the adjacent conductors,
- a skin-effect ladder of five parallel R-L pairs in series, with corners at 0.5, 1.5, 4.5, 13.5 and 40.5 GHz. The
  resistances are a least-squares fit from 0.1 to 25 GHz to the added resistance
  sqrt(r_dc\ :sup:`2` + r_skin\ :sup:`2` f / 1 GHz) - r_dc, so the line keeps its DC resistance at low frequency.
  The pairs also give the internal inductance that goes with the rising resistance.

Every node carries a capacitor to gnd with four series R-C branches for dielectric loss, and coupling capacitors
to the adjacent conductors. The branches have corners at 0.1, 1, 10 and 100 GHz and a capacitance of
tan(delta) x C x 2 ln(10) / pi each, which holds the loss tangent of the ground capacitance between 0.82 and
1.0 times tan(delta) from 0.3 to 30 GHz. The shunt at both end nodes has half weight so the ladder is symmetric.

Values per millimetre
---------------------

======================= ======== ======== ==================================================================
Value                   Short    Long     Reason
======================= ======== ======== ==================================================================
length, sections        10 mm    20 mm    a short and a long route on the package, 1 mm a section
inductance              0.361 nH 0.361 nH with the capacitances, 50 ohm odd-mode and 6.7 to 6.8 ps/mm
c_ground                97 fF    97 fF
c_pair (p to n)         10 fF    10 fF
c_gap (lane to lane)    4 fF     4 fF
k_pair (p to n)         0.10     0.10     loosely coupled pair, about 100 ohm differential
k_gap (lane to lane)    0.116    0.107    sets the far-end coupling at 8 GHz
r_dc                    0.6 ohm  1.0 ohm  narrow traces, the short one wider
r_skin                  0.97 ohm 1.40 ohm sets the loss at 8 GHz (ohm at 1 GHz, rising as the root of f)
tan(delta)              0.02     0.02     organic build-up dielectric
======================= ======== ======== ==================================================================

The far-end coupling comes from the inductive coupling between lanes exceeding the capacitive coupling, as on a
microstrip. The short channel needs a larger k_gap than the long one to reach the same coupling over half the
length.

Measured figures
----------------

The figures below come from the channel bench, run with
``signoff sim signoff/pathgate.toml channel --corner typical``. No corner bears on the channels, which contain no
kit device. Loss and coupling are mixed-mode (differential) figures between ideal 50 ohm single-ended
(100 ohm differential) references, on a linear ac grid of 25 MHz from 0 Hz to 100 GHz. Far-end coupling is the
victim's differential voltage at its receiver end for a differential wave launched at the driver end of one
neighbour, all other ports terminated.

============================================== ======= ======= ===============================
Figure                                         Short   Long    Limit
============================================== ======= ======= ===============================
insertion loss at 8 GHz (dB)                   2.643   7.253   2.5 to 2.8, 7.0 to 7.5
far-end coupling at 8 GHz, each neighbour (dB) -25.577 -25.575 -26 to -25 (long channel row)
insertion loss at DC (dB)                      0.506   1.584
group delay, 1 to 8 GHz (ps)                   67.0    136.8
return loss at 8 GHz (dB)                      28.3    21.6
pulse response against FFT of S21 (%)          0.011   0.010   at most 3
============================================== ======= ======= ===============================

The pulse check drives the victim with a one-UI pulse (62.5 ps between 50 % points, 25 ps edges) through ideal
50 ohm legs, runs a transient with a 0.25 ps step, and compares the receiver-end voltage with the inverse FFT of
the ac S21 times the pulse spectrum. The largest difference is given in percent of the pulse peak, and the bench
exits non-zero above 3 % or when any simulation fails.

Note that 1.6 dB of the long channel's 7.25 dB at 8 GHz is DC resistance, so its loss at 8 GHz over DC is
5.7 dB.

Bench driver
------------

``channel/driver.sp`` holds ``channel_driver``, the far-end driver of one lane. It is a bench stimulus and not
part of the IP. An XSPICE ``filesource`` reads the open-circuit p and n voltages from a file and drives each pad
through 50 ohm, and each pad carries 200 fF.

========= ======================================================
Port      Connection
========= ======================================================
padp      driver pad, p
padn      driver pad, n
gnd       reference
file      parameter, the PWL file (default ``driver.pwl``)
========= ======================================================

The file is written by ``pathgate.pwl.write_pwl`` and holds three columns (time, p, n). Each edge takes 25 ps
from 0 to 100 % with its 50 % point on the bit boundary. The default amplitude is 1.6 Vppd open circuit, which
gives the driver's 800 mVppd at a matched pad. ``offset`` sets the common level of both outputs. For a DC-coupled
lane it should equal the vtt of ``rx_term`` at the corner, to avoid a common-mode current in the termination.
The file ends with a point at 1 s that holds the last bit, because a ``filesource`` drops to 0 V after its last
point.

The victim carries PRBS7 and the neighbours PRBS9 and PRBS11 (``pathgate.prbs.prbs``), each at the same swing.
Every sequence starts from its all-ones register (0x7F, 0x1FF, 0x7FF), so PRBS7 begins 0000001. The bench
drives all three drivers into matched loads and requires 0.79 to 0.81 Vppd at each pad and the right sign at
every bit centre.

Using the channel in a deck
---------------------------

Write the three files, for example::

    from pathgate.prbs import prbs
    from pathgate.pwl import UI, write_pwl

    write_pwl(folder / "victim.pwl", victim_bits, offset=vtt, idle_time=16 * UI, idle_level=-0.8)
    write_pwl(folder / "neighbour1.pwl", prbs(9, bit_count), offset=vtt)
    write_pwl(folder / "neighbour2.pwl", prbs(11, bit_count), offset=vtt)

and place the drivers, the channel and a receiver input on every far end::

    .include channel/channel_long.sp
    .include channel/driver.sp
    xdriver_v dvp dvn 0 channel_driver file="victim.pwl"
    xdriver_a dap dan 0 channel_driver file="neighbour1.pwl"
    xdriver_b dbp dbn 0 channel_driver file="neighbour2.pwl"
    xchannel dvp dvn padp padn dap dan rap ran dbp dbn rbp rbn 0 channel_long
    xterm padp padn vtt vcc 0 rx_term
    xterm_a rap ran vtt_a vcc 0 rx_term
    xterm_b rbp rbn vtt_b vcc 0 rx_term

The file names are taken relative to the folder in which ngspice runs. A ``filesource`` puts no breakpoints at
the corners of its file, so the transient must cap its step at 1 ps or less, or the edges are cut short.
