Model bench parameters
======================

The model bench (``python3 -m benches.model``) simulates each block at the bench's corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the model's parameter file with
``pathgate.model_params.write_parameters``, trains the logic on the model, runs both oscillators on
transistors at the trained codes and estimates the jitter tolerance. Every run is one ngspice thread, four at a
time, with a 0.5 ps time step, but for the ring runs, which take 1 ps (below).

================================ ===========================================================================
Parameter                        Source
================================ ===========================================================================
osc_band0_ghz .. osc_band3_ghz   Replica frequency (gvco_pair with idac, a dcc on each ring, main ring in its
                                 data-high loop) at dac 0 and 63 of every band, and at dac 16, 32 and 48 of
                                 each band that brackets 8 GHz, over 0.8 to 1.6 ns
osc_offset_pct                   Main over replica at the dac nearest 8 GHz by the band ends, main ring in its
                                 data-low loop, because the logic sets the trim with the input idle
osc_temp_pct_per_k               The same run at the corner's temperature plus 10 K, replica ring
osc_trim_pct_per_code            The main ring in its data-low loop at the same dac, at main trim code 0 against
                                 code 32: the change over 32 codes, divided by -32
match_delay_trim_ps_per_code     Two match_delay copies on one limamp output, at d trim -16 and 15, over the
                                 realignment pattern: the mean shift of their output edges, divided by 31
osc_realign_ps, osc_phase_ps     Realignment and phase runs together: delay from each limamp output
                                 crossing to the clkbuf output crossing of the ring edge that it moves,
                                 fitted as a delay for each run length, the phase response, and duty and
                                 skew terms, less clock_delay_ps
clock_duty_ps, osc_skew_ps       The duty and skew terms of that fit
clock_delay_ps                   Realignment run: ring output to clkbuf output, a mean over the burst
match_delay_ps,                  Both runs: limamp output to match_delay output (d trim 0) of each data
match_delay_skew_ps              edge, fitted as a straight line through the intervals of the table plus a
                                 skew term
ctle_code0_step .. code7         0.2 V differential step at the pads with a 1 ps edge, rx_term in place,
                                 limamp as the load, 1.2 ns after the step
channel_*                        Pulse at the victim's pads for one bit (0.8 V open-circuit differential,
                                 0.4 V at a matched pad, 25 ps edges) of the bench driver on each lane, with
                                 rx_term and the CTLE at the victim's far end, 2 ns after the bit's first edge
limamp_gain, limamp_bandwidth    AC run behind 60 ohm at the limamp input, two select pairs as its load
limamp_swing_v                   Half the peak-to-peak output of a DC sweep of the input from -0.4 to 0.4 V
sampler_setup_ps,                The ddff window bench's window and offset searches at the corner, on a
sampler_hold_ps                  shorter grid (below); the worst setup and hold times over both clock edges
                                 and data senses
sampler_offset_v                 The offset of the same searches, the clock edge with the larger magnitude,
                                 in volts at the ddff pins
================================ ===========================================================================

The realignment run is gvco_pair with idac, a dcc on each ring and the clkbuf behind the main ring's dcc,
driven by the limamp through 60 ohm, with match_delay on the limamp output. It carries 16 idle zeros, 1010, a
run of nine zeros, runs of 1 to 7 bits of each sense and a run of eight ones, 78 bits in all, so every run
length of the table is seen in both senses after a settled ring. A run of 1.6 ns
gave the same replica frequency as the lane's run of 2.5 ns within 0.002 % at typical (band 1, dac 32,
8.0182 GHz). A 1 ps time step moves the rings by 0.020 to 0.025 % against a 0.5 ps run at the four corners
(ring_step, doc/notes/lane-start.rst), inside the 0.05 % that the design review asks for, so the ring runs take
1 ps; the realignment, phase and d trim runs keep 0.5 ps (doc/notes/model-bench-step.rst).

Parameters that are not simulated
---------------------------------

One parameter is not simulated by this bench. It does not change the long and short training cases or the
jitter tolerance at 160 MHz.

========================== ========== =====================================================================
Parameter                  Value      Reason
========================== ========== =====================================================================
osc_offset_scale_per_k     0 /K       The offset on the schematic is systematic; its scaling with
                                      temperature comes from a mismatch run at -40 and 125 C, which this
                                      bench does not run
========================== ========== =====================================================================

The transistor rings of the oscillator runs use the trained band, dac and main trim. The trim step is taken
over 32 codes, so it is the mean step on the fast side of code 32, not the largest step between neighbours,
which gvco_tune holds with main_trim_step. The two match_delay copies of the d trim run load the limamp with
twice the lane's match_delay, so that run gives the step alone, and the delay at code 0 still comes from the
realignment and phase runs.

The channel pulse follows the model's equation with symbols of +1 and -1 and the lane's 800 mVppd at a matched
pad. The made-up set in tests/cases/model_params.txt has half that pulse.

The phase run drives the same circuit with 16 idle zeros, 1010 and 127 bits of PRBS7 whose edges are each
moved by a seeded uniform shift of up to 0.25 UI either way, so that the data edges meet the ring at phase
errors across half a UI and follow intervals from 0.5 to 7.5 UI. The free-running half period is the median
ring edge spacing of both runs. An edge whose residual exceeds six times the median residual (a ring that
slipped a cycle near a phase error of half a UI) is left out of the fit, which is repeated until the moved
edges and the kept edges settle (``pathgate.characterise.realignment_phase_terms``).

A first realignment pattern had each run length in one sense only. Its skew could not be told from the run
lengths, and a table taken as plain means by run carried the skew that the model adds again. The pattern now
has both senses of every run, and the delays, duty and skew are fitted together
(now in ``pathgate.characterise.realignment_phase_terms``).

A ring run at a code that is both a tuning point and the code nearest 8 GHz was first submitted twice, and the
two runs wrote the same deck and data file. The data-high run at that code is now taken from the tuning point.

Results at typical
------------------

The bench ran through ``signoff sim`` with a scratch copy of the configuration that adds the bench, on the
schematic at typical, on a machine shared with other runs (load about 9 on 8 cores).

================================= ===================================================================
Figure                            Value
================================= ===================================================================
Band bracketing 8 GHz             band 1 alone (8.799 to 7.206 GHz); 8.018 GHz at dac 32
Main over replica at dac 32       +0.070 % (data low), +0.069 % (data high)
osc_temp_pct_per_k                -0.078 %/K
osc_realign_ps, runs 1 to 8       36.3 to 37.2 ps, rising with run length
clock_delay_ps, match_delay_ps    20.7 ps, 40.7 ps
clock_duty_ps, osc_skew_ps        -0.90 ps, +1.00 ps
d at the ddff (transistors)       0.263 UI
Limamp                            gain 8.53, 19.0 GHz, 0.302 V peak
CTLE                              DC gain 1.05 at every code, step peak 1.18 (code 0) to 2.31 (code 7)
Trained codes                     band 1, dac 33, trim 16, CTLE code 3 on both channels
Replica, main (data high, low)    7.9930, 7.9985, 7.9986 GHz on transistors; model 7.9934, 7.9990 GHz
freq_error_pct                    0.087 %
jtol_uipp at 160 MHz              1.81 UIpp (long channel, 7.03 x 0.5 ps rms random jitter)
================================= ===================================================================

Both training cases passed all nine checks of the logic's testbench. Every CTLE code was clean on both
channels, so the search took the middle code, 3, on each.

======================= ========== ==========
Stage                   CPU        Wall
======================= ========== ==========
Block runs, parameters  1140 s     551 s
Training                254 s      108 s
Oscillators             121 s      64 s
Jitter tolerance        7 s        7 s
======================= ========== ==========

Training includes both Verilator builds (the logic's testbench and the model runner).

Results with the main trim and the d trim
-----------------------------------------

After the 6-bit main trim (idac) and the 5-bit d trim (match_delay, with its trim units spread over the
select-path cell and both copies) landed, and with the clock outputs of gvco_pair tapped from c3, the bench ran
once at typical on the schematic through ``signoff sim signoff/pathgate.toml model --corner typical``, one
ngspice at a time.

================================= ===================================================================
Figure                            Value
================================= ===================================================================
Main over replica at dac 32       +0.120 % (data low), +0.119 % (data high)
osc_trim_pct_per_code             -0.0579 % (main ring, data low, band 1, dac 32, codes 0 and 32)
match_delay_trim_ps_per_code      -0.484 ps (0.0077 UI later a code, about 0.12 UI either way over the
                                  range); the edge shifts between codes -16 and 15 ran from -16.4 to
                                  -5.6 ps, the narrow preamble pulses moving least
d at the ddff (transistors)       0.395 UI
Trained codes                     band 1, dac 33, trim 33, CTLE code 3 on both channels
Replica, main (data high, low)    7.9946, 7.9994, 7.9994 GHz on transistors; model 7.9949, 7.9999 GHz
freq_error_pct                    0.067 %
jtol_uipp at 160 MHz              1.751 UIpp (early margin 0.284 UI, late 0.329 UI at zero jitter)
CPU                               724 s block runs, 85 s training, 35 s oscillators, 3 s jtol, 846 s in all
================================= ===================================================================

Both training cases passed all eleven checks of the logic's testbench. By the median edge shift the d trim
reaches about 0.12 UI each way, short of the 0.15 UI that the plan asks of match_delay. An earlier run with
the first d trim bank (trim units in one place) gave -0.789 ps a code, with edge shifts from -26.8 to +1.5 ps.
