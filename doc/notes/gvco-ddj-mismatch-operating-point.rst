Operating point of gvco_ddj under mismatch
==========================================

In two of the six mismatch samples of gvco_ddj at typical (seeds 3 and 6) the operating point failed. Dynamic
gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, every node
ended as NaN, and ngspice named "trouble with xlim.xqref", the limamp's reference transistor. Over seeds 1 to
30 the operating point failed in 4 (seeds 3, 6, 9 and 14). These runs used the committed gvco_pair and idac.

The limamp's reference is not the cause. Once the solution has gone to NaN, ngspice names the first npn13G2 of
the netlist. With a spare npn13G2 placed ahead of the limamp and left out of the mismatch draw (``mm_ok=0``,
so every other device keeps its draw), the failing seeds named that device instead. The limamp with its load
reaches its operating point by direct iteration in all 30 seeds, with the reference node between 1.161 V and
1.176 V. In a deck of the limamp, idac and gvco_pair alone, seed 14 still failed with the reference node held
by an ideal source at 1.174 V.

The operating point itself exists. A DC sweep of vcc from 0 V to 2.5 V, with the band, dac and trim bits and
the input common mode following vcc, reached it in seeds 3 and 14, and the limamp's reference ended at its
usual 1.170 V and 1.174 V. In 5 mV steps no node of seed 14 moved by more than 40 mV from one step to the
next. With node sets on every node taken from the end of that sweep, seed 14 converged by direct iteration.

What fails is ngspice's search from its starting point, and under mismatch the outcome is erratic. A node set
on the limamp's reference, the oscillator, the dcc or the idac rescued seed 3 (one on the clkbuf did not).
Each of the following rescued some of the four failing seeds and not the others:

- a lower value of the limamp's base-lead rppd (seeds 3, 6 and 9)
- the node set on the limamp's reference alone (seeds 3, 6 and 9)
- ``rshunt`` of 1e8 ohm (seeds 3, 6 and 9) or 1e7 ohm (seeds 6 and 9)
- the band, dac and trim bits driven from the vcc node, so that source stepping scales them (seeds 6 and 14)

``itl1=1000``, ``gminsteps=100`` and a fixed ladder of 50 source steps rescued none. Ideal sources in place
of the limamp's outputs at the oscillator's data inputs rescued seed 14 and made seeds 7 and 8 fail. As in
the lane, the VBIC temperature limiter receives NaN in the first iteration once gvco_pair is in the deck,
which the limamp with its load alone never does.

The limamp was left as it is. No change to its reference can remove a failure that persists with that
reference ideal, and a change to its device list would also move every later draw of the six samples. With
the gvco_pair and idac then in the working tree, all six samples failed, with or without the node set on the
limamp's reference, and the typical corner without mismatch converged.

The bench now reaches the operating point of every sample and of the nominal deck at the four corners with
node sets on the idac's nets (Operating point search of gvco_ddj under mismatch, section Node sets in the
bench).
