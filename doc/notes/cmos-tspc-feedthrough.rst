Clock feedthrough in the TSPC stages
====================================

Without keepers the peak voltage across an sg13_lv device in the cmos_demux bench was 1.57 V at the fast corner,
above the 1.5 V of DR-4. It sat across the clocked NMOS stack of the y stage. When the stage clock fell while x
was low, the node n between the two NMOS devices floated and the gate charge of the clocked device pulled it about
0.3 V below vss, while y was precharged to VDD. The x keeper now ties n to x in that phase, and the stack no
longer shows up among the largest figures.

With the first keepers the bench was rerun at fast with the largest gate-source, drain-source, gate-drain and bulk voltage of
every sg13_lv device printed. The peak moved to 1.505 V across the p stack node of the word latch (w0p to w0x),
and to 1.52 V in a later version (s0p to s0xb). With d high and the stage clock high, p is cut off from VDD and
from x, and the rising edge of d lifts it above VDD through the gate-drain capacitance of the input PMOS. A
0.15 um PMOS on the inverse clock now holds p at VDD whenever the stage clock is high. An NMOS that tied p to x
while d was high also removed the peak, but it cost the first stage 10 ps of setup time, because p then started
from zero when d fell.

After the fix the largest figure is 1.48 V at fast, at the output of the x keeper inverter of the first stage
(s0xb, about 0.22 V below vss when x rises). The figures below come from cmos_demux in the CI run of commit
dc45177 (schematic).

======== ============
Corner   lv_max_v (V)
======== ============
typical  1.418
slow     1.359
fast     1.477
cold     1.416
======== ============
