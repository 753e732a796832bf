Record length of the jitter tolerance runs
==========================================

The first tolerance search at 10 MHz stopped with "the received record does not cover every compared bit".
Each victim edge is delayed by the jitter's peak so that none leaves before its bit, and the sinusoid moves the
last bits by up to another peak, so at 37 UIpp the last compared bit was sampled after the end of the run.
Every tolerance run now lasts the amplitude in UI plus 2 UI longer, and a run whose errors leave no alignment
that covers the burst counts as a failure of that amplitude.
