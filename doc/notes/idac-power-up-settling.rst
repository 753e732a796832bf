idac settling after power-up
============================

With the six-bit main trim, the power-up bench (schematic) settled the bias in 38.7, 42.9, 33.2 and 35.7 ns at
typical, slow, fast and cold, against 22.8, 33.6, 19.2 and 24.5 ns before the trim. Three causes added up.

pd carried the trim's 63 long units and the sink reference's 32 besides the diode and the steering banks, about
15.5 pF of gate against a diode gm of 4 mS at typical, so its time constant grew from about 2.7 to 3.9 ns.

The long units (l=15u) draw their channel charge from their drains as their gate falls. Each drain node holds
only tens of femtofarads and has no path that can supply that charge, so the bit 5 group's drain and the sink
reference's fell several volts below vss and came back only once the gate had settled, through the units' own
few microamperes. The trim's current then reached isteer some nanoseconds before the sink's did, and isteer
rose by about 17 mV at typical around 31 ns before it settled. This was also the drift of isteer that the
first lane with the trim saw after its release (doc/notes/lane-start-isteer-drift.rst).

At slow the replica load works deep in triode and its gain is a quarter of that at typical, so the replica
amplifier's loop crossed over near 14 MHz with the 0.86 pF Miller capacitor. vload ended with a time constant of
about 11 ns and was still 7 mV from its final value 40 ns into the run. At the slow lane's release, 54 ns
after the ramp, that tail is about 2 mV, the drift of vload that the slow lane reported.

The trim's long units and the sink reference now sit on their own gate pt, fed at pd's current density from
half of pd's feed. The bit 5 group was taken out. The sink's reference stays on, and its output is switched onto
isteer only while mtrim5 is low, so at code 32 and above isteer carries no trim or sink current. NMOS clamps
from vcc, gated by na, supply the drains' charge. The Miller capacitor is 0.6 pF with a 3.75 kohm nulling
resistor. The bias then settles in 21.6, 19.8, 17.4 and 24.1 ns (doc/power_up.rst).

The same change with the 2.5 kohm resistor met 25 ns at typical, fast and cold but settled vload at slow in 33.2
ns, because its start-up slew ended 41 mV below the final value. With 3.75 kohm the slew ends 3 mV low, but
the 8 ns tail remains, and vload at slow is within 1 mV of its final value only about 34 ns after the ramp.
The lane's release at slow, 31 ns after the ramp, can therefore still see vload move by more than 1 mV. A
larger resistor or a smaller capacitor would speed up slow further but leaves fast with less than its present
45 degrees of phase margin. A loop whose gain does not fall with the replica's gain at slow would be needed to
do better.
