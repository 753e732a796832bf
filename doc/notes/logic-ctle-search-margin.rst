CTLE search by late margin
==========================

The logic bench chose CTLE code 3 on both channels, because every code was error-free on both in the lane
model, with the test parameters and with the model bench's parameters at typical. The clock is launched by
the data edge whose bit it samples, so the early margin is the same at every code (0.27 UI with the test
parameters), and the late margin, which the code does set, was 0.46 to 0.64 UI. A bit error count at the
normal sampling point cannot see a margin that large.

The search now delays the sampling clock in steps of UI / 64 (``sample_delay``) and takes each code's last
error-free step as its margin. The best codes are those within one step of the largest margin, and the search
takes the centre of their longest run. With the test parameters the logic bench chose code 5 on the long
channel (margins 31 steps at code 0 to 37 at code 5) and code 4 on the short one (37 or 38 at every code).
A run of the long and short cases with the model bench's parameters at typical in place of the test
parameters chose code 2 and code 1.

With the lower middle code of an even run, as before, that run tied at code 1, because the long channel's
best codes were 1 and 2. An even run now takes the higher middle code, since the margin falls faster
toward less boost. The slice has no delay of its sampling clock, so ``sample_delay`` exists in the model and
the logic only.

The margin search has since been replaced by the centre of the error-free codes, and ``sample_delay`` has
left the logic and the model (Bring-up logic, section CTLE search).
