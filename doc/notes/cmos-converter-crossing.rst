Converter crossing from VCC to VDD
==================================

The first converter mirrored the collector currents of an npn13G2 pair into the VDD domain through sg13_hv_pmos
diodes at VCC. The kit's HV PMOS needs 1.6 to 2.1 V of source-gate voltage at 300 uA (w = 4 to 8 um,
l = 0.45 um), so the collectors would have sat up to 0.8 V below their bases, well past the 0.3 V of forward
base-collector bias allowed by DR-4. That route was dropped before any transient.

A single follower with a resistive divider (0.55 to 0.64 of the emitter level) straight into an sg13_lv_nmos pair
with a PMOS mirror gave only ±0.1 V at the pair. The pair never steered its whole tail (the mirror output swung
between 76 and 157 uA of a 227 uA tail at the slow corner), the mirror output rose slowly, and the duty cycle at
2 GHz fell to 29 % at slow and 38 % at cold. Inverters fed straight from the divided taps did worse, from 26 to
85 % over the corners, because the tap common mode follows VCC and VBE while the inverter threshold follows VDD.
The converter now amplifies first with an npn13G2 pair (0.7 V swing behind a second follower and a 0.8 divider
with a cmim across its upper leg), so the NMOS comparator steers its whole tail. On its own it holds 48.9 to 52.1 % at all four
corners with 8 and 80 fF of load, and 47.6 to 51.7 % on the clock net of the cmos_demux bench.
