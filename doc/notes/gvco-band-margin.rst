Band margin at the corners
==========================

With the clock outputs tapped from c3, the band sweep of the schematic put 8 GHz 2.6 % inside the top of band 3
at slow (8.209 GHz at dac 0) and 1.3 % above the bottom of band 0 at fast (7.895 GHz at dac 63), against the
3 % that each corner needs at the nearer end of its best band. The same sweep first stopped at slow in band 0,
where the ring deck found no operating point from zero. The sweep now starts each ring deck from idac's own
operating point, as the model bench does.

Cause
-----

At one band and code the fast corner runs 1.63 times faster than slow (band 0, dac 63). Between fast and cold,
which share -40 C, process and supply give 1.48, of which the rppd corners (234 against 286 ohm a square) give
1.22. Temperature gives only 1.10 between cold and slow. Fitted over the four bands, the replica frequency
follows the reference current to about the 0.63 power at dac 0 and 0.73 at dac 63 at fast, so a band widens as
its current falls. Band 0 at fast already had a step of 0.489 % from dac 62 to 63, so its current can hardly
fall, while the overlaps at slow (0.33 to 0.35) hold the spacing of the bands. Both ends are therefore held by
the spread over corners.

A temperature share in the reference is the lever left, since slow is hot and fast is cold. A reference of the
form vcc - n vbe also moves with vcc, and cold, at the low supply and the highest vbe, falls two to three times
as fast as fast does. The top of band 3 at cold, 9.39 GHz, is what pays for it.

Wire load
---------

The ring nodes carry 4 fF each as cw_ estimates. A drawn ring of this size should carry about 8 fF a node,
some 50 um of Metal2 and Metal3 from each cell to the next and inside it, beside its differential partner, at
about 0.15 fF/um. With 8 fF on every ring and clock output node of both rings, the replica of the first sweep
fell from 8.209 to 7.828 GHz at slow band 3 dac 0 (4.6 %) and from 7.895 to 7.422 GHz at fast band 0 dac 63
(6.0 %). The band sweep repeats this run on the current design at both ends. To leave 3 % after extraction at
slow, the schematic needs about 7.6 % there.

First attempt
-------------

idac's reference got a shunt from ra to vss beside each branch, at 1/0.56 of the branch resistance, so its
current follows vcc - 1.56 vbe. The replica loop sets the load from idac's reference, so the rings speed up
with temperature. gvco_pair and match_delay keep vcc - vbe for the cells' current, so the steering share also
grows with temperature, which narrows the bands at -40 C and relieves the step at fast. The ladders were fitted
from the first sweep, but band 2 and 3 at slow came out 7 % low, because the 1 um band switches in idac had
about 6 kohm at slow against 18 kohm of branch. They are now 10 um wide. The sweep gave margins of 9.1 %
(typical), 5.0 % (slow), 4.4 % (fast) and 8.5 % (cold), but band 2 sat too high: the overlaps from band 1 to 2
were 0.307 at slow and 0.313 at typical.

Second attempt
--------------

The shunt is now at 1/0.75 of each branch (vcc - 1.75 vbe), band 2 is 1.3 % lower in current and the ladder is
scaled band by band for each band's vbe. The sweep gave margins of 9.3 % (typical), 6.4 % (slow), 5.0 %
(fast) and 9.4 % (cold). The step from dac 62 to 63 in band 0 at fast is 0.485 %, and every overlap holds a third
except band 1 to 2 at typical, 0.330. The wire-load run on this design moves the top end at slow by -4.57 % and
the bottom end at fast by -6.08 %, so the 7.6 % that the slow end needs on the schematic is not reached.

Where this stands
-----------------

The coverage margin is met at every corner on the schematic, but the typical overlap from band 1 to 2 misses a
third by 0.003 and needs band 2 about 0.3 % lower in current, which was not swept. The allowance for extraction
is not met at either end. The fast end is held by the step of band 0, and a stronger vbe share would take the
top of band 3 at cold below the slow end's need. Both ends would gain from a steering share that is
proportional to absolute temperature, or from a dac law whose step is even in percent over the codes, since band
0 at fast steps 0.485 % at dac 62 to 63 and only 0.404 % at dac 31 to 32. Both are in idac's steering section.

Two side effects were not run on a bench. vload at slow in band 3 is now 0.35 V, below the 0.45 V at which the
replica amplifier's sink and loop were checked, and the cells' current is, by the two references' formulas,
about 14 % above the replica's at cold, which raises the ring and clock-output swing there against the 0.3 V
base-collector limit.

gvco_ddj at slow on the schematic, with band 3 and dac 20 from the sweep, kept its code and gave 0.0576 UIpp of
clock DDJ, no added or lost edges and a peak VCE of 1.17 V. Its six mismatch samples gave 0.113 to 0.240 UIpp
against 0.027 to 0.201 before, at dac codes 3 to 24, with duty errors of -0.074 to 0.035 UI.
