CTLE search by the centre of the error-free codes
=================================================

The margin search ranked the CTLE codes by a late margin found with ``sample_delay``, a delay of the sampling
clock in steps of UI / 64. The slice has no such delay, so the codes that the model bench trained could not
be reproduced on the slice. ``sample_delay`` has been taken out of the logic, the model and the benches, and
the search now takes the centre of the error-free codes, the lower middle code of an even count.

Without crosstalk strong enough to close a code, every code is error-free on both channels and the centre is
code 3. This held in the logic bench with the test parameters and in the model bench at all four corners
(signoff sim, schematic block parameters, model), where the short channel's far-end coupling is about -26 dB
at 8 GHz. The short channel therefore trains to the same code as the long one, where the margin search gave
it one code less at slow and fast. The short channel's code moves below the long channel's only once the
crosstalk closes its top codes. The logic bench's crosstalk case shows this with both far-end pulses of the
short channel multiplied by 10 (codes 0 to 5 error-free, code 2 against the long channel's 3). At 4 times the
coupling no code failed in a run of the model alone on a 1500-bit burst with the test parameters, and at 8 times
only code 7 did.
