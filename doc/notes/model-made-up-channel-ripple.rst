Ripple in the made-up channel's step response
=============================================

The first made-up channel pulse for the model's tests had a loss of exp(-a sqrt(f) - b f) with no matching
phase, and was sampled from a 2.44 ps FFT grid onto 1 ps by straight lines. The step response built from it as
a sum of shifted pulses carried a ripple of about 3 mV at the UI period, 1.7 % of its final value, so the
response never became smooth enough for the parabola over a UI and every edge stayed in the per-picosecond sum
(near limit 1205 ps).

The pulse now comes from a causal loss, exp(-c sqrt(j f)) and two real poles, computed straight onto the 1 ps
grid by zero padding, and the model fills the half-picosecond points of the step sum by Catmull-Rom
interpolation rather than straight lines. The ripple fell to 16 uV and the near limit to about 250 ps. A pulse
from the channel ladder must be sampled finely enough for the same reason.
