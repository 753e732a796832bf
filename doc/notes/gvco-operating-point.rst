Operating point of the oscillator pair
======================================

The operating point of gvco_pair with idac often failed, with ngspice reporting that the npn13G2 temperature
limiting function had received NaN. Each npn13G2 carries a thermal node with about 11 K/mW at Nx=1, and early
Newton iterations that put the supply across a junction overflow it. Switching self-heating off on the reference
transistors (``selft=0``) did not help, because the ring and follower transistors fail the same way, and feeding
the select-tie follower's base through an rppd instead of tying it to vcc only moved the failure to other codes.

``.option rshunt=1e9`` (1 Gohm from every node to ground, 2.5 nA at vcc) made every corner, band and code
converge, and the benches that hold gvco_pair set it. The rppd in the tie follower's base lead was kept, since it
costs nothing and helped the cases without rshunt.
