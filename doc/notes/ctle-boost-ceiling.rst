CTLE boost ceiling at the slow corner
=====================================

The first sizing of the CTLE used an npn13G2 pair of Nx=3 at about 2 mA a side at the slow corner,
65 ohm loads and about 1 pF of bank at code 7. It gave only 6.4 dB of boost at 8 GHz at the slow corner,
from a DC gain of -2.5 dB. Once the bank shorts the emitters, the gain of the pair is bounded by the load
over the sum of the emitter resistance (VT/I), the model's own emitter resistance (about 9.5 ohm at Nx=3) and
half the switch resistance. At 125 C that bound is about 6 dB, and the testbench measured 3.9 dB at 8 GHz,
while a DC gain near 0 dB needs 8 dB there. Wider switches did not solve it, because the junction
capacitance of the off switches adds boost at code 0. In a trial with an Nx=6 pair, the gain at 8 GHz
over the gain at 1 GHz at code 0 rose from 0.03 dB with 40 um of switch per unit to 0.7 dB with 70 um.

The pair is now Nx=8 (3.6 ohm of emitter resistance), the loads give 0.33 V of full-steer swing at the
slow corner, and the degeneration was raised to about 105 ohm to hold the DC gain near 0 dB. The bank
has 60 um of sg13_hv switch per unit of capacitance.

========  ============  ==================  ===================
Corner    DC gain (dB)  Boost, code 0 (dB)  Boost, code 7 (dB)
========  ============  ==================  ===================
slow      -0.58         0.43                8.50
typical   0.18          0.42                10.18
fast      0.65          0.40                11.06
cold      0.26          0.39                10.62
========  ============  ==================  ===================

The figures are schematic results of the ctle_ac bench, with the gain taken from the pads to the CTLE
output and the limamp as the load.
