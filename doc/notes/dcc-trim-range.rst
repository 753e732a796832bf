Trim range of the duty-cycle corrector
======================================

The trim moves both crossings of the output stage by an offset at its input. Each crossing moves by the
offset over the slope of that input, so the range in duty cycle is about the trim current over the input
stage current, times the edge time over the clock period. The first sizing took 0.4 of the input stage
current for the trim, with no capacitance at the input stage loads beyond the devices and wiring. It gave
-5.6 % and +4.9 % around code 8 at the typical corner with a 45 % input, short of 5 % on one side. A 20 fF
capacitor across the input stage loads now slows those edges and gives the range in the table below. The
edge time follows the rppd and cmim corners, so the range is smallest at the fast corner.

=======  ===================  =============  =============  ===============  ===============
Corner   Code 0, 8, 15 (%)    45 % input     55 % input     Output (mVppd)   Current (mA)
=======  ===================  =============  =============  ===============  ===============
typical  34.5, 44.7, 53.6     49.4, code 12  50.5, code 4   593              5.03
slow     32.2, 44.6, 55.7     50.5, code 12  49.6, code 4   509              4.39
fast     36.3, 44.8, 51.9     49.6, code 13  50.1, code 3   641              5.83
cold     33.0, 44.7, 54.7     50.0, code 12  49.9, code 4   533              4.11
=======  ===================  =============  =============  ===============  ===============

The second column is the output duty cycle with the 45 % input. The next two give the code nearest to
50 % and its duty cycle. Every step between adjacent codes is positive, between 0.85 % and 2.0 %. The
clock came from 100 ohm sources with 15 ps edges, and an Nx=4 pair of about 6 mA was the load. At the fast
corner, 50 ohm and 200 ohm sources moved no figure by more than 0.03 %.

The output swing at the slow corner was first 496 mVppd. The output stage tail ran at three times the
reference's current density, and the VT ln 3 term fell short at 125 C. That tail is now an Nx=10 device at
the reference's density.
