Clock feedthrough in the TSPC stages
====================================

The peak voltage across an sg13_lv device in the cmos_demux bench is 1.57 V at the fast corner, above the 1.5 V of
DR-4 (1.46 V typical, 1.39 V slow, 1.48 V cold). It sits across the clocked NMOS stack of the second TSPC stage.
When the stage clock falls while x is low, the node between the two NMOS devices floats and the gate charge of the
clocked device pulls it about 0.3 V below vss, while y is precharged to VDD. Putting the clocked devices at the top
of the stacks moved the floating node but left the peak at 1.55 V, and shrinking the clocked pair of the second
stage to 0.5 and 0.7 um in that order gave 1.56 V. The peak stays open. A fix would hold that node at vss while the
clock is low (an NMOS on clk, the complement of the stage clock) or give it more capacitance, at some cost in
speed.
