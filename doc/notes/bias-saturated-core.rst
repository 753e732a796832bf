Bias reference core
===================

The first bias block closed its VBE-over-rppd loop through an sg13_hv PMOS mirror. The diode-connected PMOS
needed 1.7 V of gate drive at 70 uA, which left its npn13G2 with 15 mV of VCE at the operating point, and the
slice's operating point stopped in that device. The core is now fed from vcc through an rppd, with an npn13G2
follower into the VBE resistor and a third transistor as the reference sink. It has no zero-current state,
so it needs no start-up branch, and rppd in the collectors keep every VCE under 1.6 V up to 2.625 V at 125 C.
