Model clock jitter against the transistor lane
==============================================

At typical the transistor lane's clock jitter, the spread of the delay from each data edge at the ddff input to
the next clock edge, is 0.133 UIpp (d from 0.190 to 0.323 UI), while the model on the same stimulus, codes and
corner gives 0.041 UIpp (0.244 to 0.289 UI), a 69.5 % miss against the 20 % of model_jitter_agreement (lane
bench in the CI run of commit dc45177, schematic and model).

The waveforms of 64 data edges from a signoff sim run of the lane bench at typical on the same sources split d into the match_delay delay (limamp edge to ddff input edge) and the
oscillator's delay (limamp edge to the next clock edge). Two effects are missing from the model.

- The oscillator's delay follows 0.37 of each edge's interval error, the distance from the previous limamp
  edge less a whole number of UI (correlation 0.86, 0.21 UIpp of ISI at the limamp output). The ring takes up
  only part of each edge's displacement, while the model realigns fully, with a delay set by run length alone.
- match_delay's delay depends on run length: 0.610 UI after a 1-UI run against 0.654 to 0.675 UI after longer
  runs. The model holds it fixed.

The fix gives match_delay a delay per run length and the ring a realignment that depends on its phase at the
data edge, both characterised on transistors in the model bench's block runs. On the typical lane's stimulus,
run outside the lane bench, the model then gives 0.110 UIpp (17.3 %) with the eye unchanged. That change has
not landed yet, because the lane bench has not run with it.
