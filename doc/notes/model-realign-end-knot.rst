Realignment fit at slow: an unreached phase knot
================================================

The model bench at slow stopped in its characterisation with "the edges can't tell the run lengths, duty,
skew and phase terms apart", so neither the model bench nor the lane bench ran anything after it at that corner
(signoff run of signoff/pathgate.toml on the slice with the clock outputs on c3, the main trim and the new band
references, schematic). Typical, fast and cold fitted.

Cause
-----

The fit gives the ring's phase response G at knots of -0.5, -0.25, 0, 0.25 and 0.5 UI of phase error. At slow
no kept data edge of the realignment and phase runs came with a phase error above 0.25 UI, so the +0.5 UI
column of the fit was all zero and the matrix lost a rank. The phase run moves each edge by a random share of
PHASE_SHIFT_UI, and the ring's own error at each edge decides where it lands, so how far the errors reach
depends on the corner.

Fix
---

An end knot that no kept edge reaches (less than 0.3 of an edge's weight) is held at its inner neighbour's
value, and its weight is added to the neighbour's column. An inner knot without support still fails the fit.
On the CI run's waveforms at slow the fit then converges with 68 of 80 edges kept; in its last rounds the
+0.5 UI knot is reached again and fitted (-28.5 ps, as at cold). The figures at typical are unchanged.
