Word latch racing the shift register
====================================

The first divider retimed its divide-by-eight on the rising edge of clk, meant to put the word latch capture
half a period away from the shift register, which moves on the falling edge. The retiming stage and the buffers
into the eight wclk inputs take about 0.28 ns at the typical corner, so wclk fell 42 ps after a falling edge of
clk, and the word latch captured while the shift register was changing. The bench showed 3 to 10 errors in every
lane, with bits swapped between neighbouring outputs. The divider now runs on the inverted clock, so wclk lags a
falling edge of clk by that delay and the capture lands between two shift register updates at every corner.
