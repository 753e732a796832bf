Main trim unit at slow and fast
===============================

The main ring trim in idac was sized at a fifth of a dac unit a code, the middle of the window that the
expected local dac steps allowed (about 0.25 % at slow in band 3 and 0.48 % at fast in band 0). The trim
unit is an sg13_hv PMOS 15 um long on the dac's gate, and idac alone at typical gave 0.188 of a dac unit.

gvco_tune at four corners (signoff run of signoff/gvco_pair.toml, schematic, the band references of this
branch) met the step limit everywhere, 0.097 % at fast (band 0, dac 60) being the largest, but left a reach
of 1.34 % at slow (band 3, dac 9) towards code 63 against the 1.5 % of main_trim_need. Towards code 0 the
reach was 1.59 %. At dac 9 the steering current is low and the ring's frequency bends strongly with it, so
the steps fall from 0.058 % near code 0 to 0.039 % near code 63.

For 1.5 % at slow the unit would need about 0.210 of a dac unit, and for 0.1 % at fast at most 0.198, so no
single share of a dac unit meets both at these band positions. The unit was left at 0.188. Two ways out
remain and neither was tried here: a trim unit whose share of a dac unit is about 7 % larger at 125 C on
slow devices than at -40 C on fast ones, or band references that put 8 GHz further from dac 0 at slow and
from dac 63 at fast, which the 3 % coverage of osc_coverage asks for in any case. The trim must be
measured again with gvco_tune once the band references change.
