Trim current switches of the duty-cycle corrector
=================================================

The trim currents of the duty-cycle corrector are steered into the input stage loads, which sit within
0.35 V of vcc. An npn13G2 tail with its collector on a load would see about 2 V from collector to emitter,
over the 1.6 V limit, so each tail feeds a pair of sg13_hv NMOS switches that also act as its cascode. The
switches have their body on vss, and the body effect sets their gate-source voltage. With a 2 um switch at
256 uA the common node fell to 0.44 V at the slow corner and 0.66 V at the cold corner, which puts the tail
deep into saturation. The switches are now sized at 31 um per mA of bit current, which holds the tail
collectors within 0.05 V of their base at the slow and cold corners. The tails' base-collector junction
therefore stays well short of the 0.3 V limit, and the tail current is kept.
