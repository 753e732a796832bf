Swing spread of the tail reference
==================================

The tails of cml_div2 and cml_demux mirror the current of an rppd from vcc into a diode-connected sg13_lv_nmos,
so the swing follows vcc minus the diode drop. Without source degeneration the divider's swing ran from 0.35 V
at the slow corner to 0.45 V at the fast corner, a ratio of 1.29, because the ff diode drops least at the
highest vcc. A 0.05 V degeneration gave 1.25, and 0.2 V gave 1.19 at a channel length of 1 um.

The standard level needs at least 0.25 V at every corner, and the 0.3 V base-collector limit of DR-4 caps the
settled swing, so the window allows a ratio of 1.2. The blocks now sit at both ends of it (0.250 V at the cold
corner, 0.30 V at the fast corner). Any further spread must come out of the reference, for example with a
bandgap-derived current from the bias block.
