Steering reference settling after power-up
==========================================

Once vload settled within about 20 ns of the supply ramp, the rings of the power-up deck still ran at 9.0 GHz
instead of 8.0 GHz 25 ns after the ramp at the typical corner. The common gate pd of the steering sources
carries 600 um2 of sg13_hv gate and was fed with a quarter of the reference, about 30 uA. The ramp pulls pd up
to vcc through the sources' gate-source capacitance, so the steering current starts from zero, and in a deck
of idac with its level shifters and cell loads pd took more than 100 ns at every corner to come within 2 mV.

xmdn is now four of its former devices in parallel and xmpd has 108 units instead of 27, so pd gets four
times the current while a unit keeps its share of the reference. A single 4 um device would have lowered
the steering current by 3 % at typical and 11 % at fast, because the 1 um device's narrow-width offset is
part of the tuning of the bands. In the same deck pd now comes within 2 mV 36 to 49 ns after the ramp and 11
to 23 ns after a band step.

With the lane's held start, pd's remaining settling shows up as a ring still 0.1 % fast when the idle bits are
read (doc/notes/lane-start.rst). In the power-up bench's deck at typical (band 1, dac 33, 2.5 ps, no band
step, run by hand outside the project), scaling xmdn and xmpd together keeps each unit's current and brings
pd within 1 mV of its final value sooner:

============ ============== ================== ====================== ==========
xmdn, xmpd   pd within 1 mV isteer within 1 mV Main ring within 0.1 % Final ring
============ ============== ================== ====================== ==========
4, 108 (now) 46.9 ns        44.1 ns            45 ns                  7.9929 GHz
8, 216       30.8 ns        29.4 ns            32 ns                  7.9928 GHz
16, 432      22.8 ns        22.1 ns            28 ns                  7.9927 GHz
============ ============== ================== ====================== ==========

Sixteen and 432 add about 0.36 mA, under 0.06 pJ/bit, and move the final ring by 0.003 %. idac now has 16 and
432. In the power-up bench pd comes within 1 mV 22.8, 25.6, 19.2 and 20.6 ns after the ramp at typical, slow,
fast and cold (doc/power_up.rst).

With 16 and 432 the model bench's ring decks at slow found no operating point by gmin or source stepping,
while with 8 and 216 the realignment deck at typical found none, so neither size was safe on its own. The
operating point of idac alone, with a diode on each steering output, took 0.4 CPU s at typical, and the model
bench's ring, realignment and phase decks and ring_step now start from it through a .nodeset of vload and
every net inside idac. Run by hand with such a node set, the realignment deck at typical (8 and 216) converged
by direct iteration, and the slow ring deck (16 and 432) after true gmin stepping.
