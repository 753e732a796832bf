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
