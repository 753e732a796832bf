Lane start: isteer drift with the main trim
===========================================

The first lane run with idac's six-bit main trim in the slice (typical, band 1, dac 33, main trim 33, commit
12b8ec4, schematic) printed "start not settled": isteer moved by -10.96 mV between the nanosecond before the
hold ramps off and the last compared bit, against 1 mV. vload moved by -0.13 mV, isteer_r by 0.74 mV and
isteer_m by 0.84 mV, and the main ring's idle and flush frequencies agreed within 0.074 % (8.000 against 7.994
GHz), inside the 0.1 % of the held start. The lane itself made no error.

The main trim acts on isteer alone, and isteer is the only node past its limit, so the trim's own branch is
the likely cause: it settles more slowly than the held start allows for, or it moves with the rings' start.
This was not traced further here. The held start's settling times (power-up bench) were measured before the
trim existed, so a power-up run with the trim would show whether the hold must grow at this corner.

The power-up bench later traced it to the trim's long units, whose drains recover slowly after power-up, and
idac was changed (doc/notes/idac-power-up-settling.rst).
