Offset sweep of cmos_demux cut to its ends
==========================================

cmos_demux simulates five lanes whose data edges sit at -125, -62.5, 0, +62.5 and +125 ps from the rising
clock crossing. The two ends are the hold and the setup side of the falling-edge sample, so a version with
those two lanes alone was tried. The clock and wclk inputs of the six demultiplexers left out were lumped
into the spare loads (twice the former inverters and 200 fF each), and the run stayed at 45 ns.

Both row figures held, and the run took a third of the CPU time. The largest voltage across an sg13_lv
device fell by 0.3 mV at typical, however, so the bench keeps all five lanes. The duty cycle of clk moved by
about 0.1 %, because the spare loads do not copy the stage gates behind each input inverter exactly. The drop
may come from that change in the clock net rather than from the lanes left out. The figures come from
`signoff sim signoff/pathgate.toml cmos_demux` on the schematic, and the CPU time is that of the whole
command (signoff, ngspice and the post script).

============== ============ ============ ============ ============
Figure         Typical, 5   Typical, 2   Cold, 5      Cold, 2
============== ============ ============ ============ ============
errors         0            0            0            0
bits_compared  360          144          360          144
lv_max_v       1.41847      1.41818      1.41561      1.41628
vce_max_v      1.3766       1.3766       1.5116       1.5116
vbc_max_v      0.178836     0.178836     0.0094682    0.0094676
duty_pct       48.98        49.09        51.55        51.63
CPU (s)        938          307          1239         361
============== ============ ============ ============ ============

The run length was not cut. The post script needs 64 bits a lane, and 45 ns gives 72 (nine words after the
6 ns settling time), so one word less would save about a tenth of the run.
