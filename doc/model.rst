Lane model
==========

The lane model is real-number SystemVerilog in model/, one module a block and one for the channels, with
pg_lane_model as the lane from the bench driver to the word latch. Verilator builds it once for training,
tolerance and long runs, and Icarus (``iverilog -g2012``) reads the same sources for the reset test. Every
parameter comes from a plain text file named by ``+params=FILE`` at run time, so one build serves every corner.
Each block's module states its equation in a comment, and the analog blocks stop the run with an assertion
when a parameter or an input leaves its range.

The model is stepped at 1 ps while data can move. Once the input has been idle for longer than the channel's
response, the data path is no longer evaluated, the limamp output is held at its idle level and the model moves
from clock edge to clock edge, because crosstalk alone cannot switch the limamp. Once the sampler has also
decided nothing but zeros for 320 UI, so that every stage of the demultiplexer tree holds zeros, the tree's
clock stops and wclk is counted from the ring's edges, one wake-up a wclk edge. idle is then read only at the
wclk edges, so a burst can start up to one wclk half period (2 ns) after idle falls, and the bits in between
are taken as idle. When the burst starts, the dividers are preset to the state that the skipped clock edges
would have left, so wclk keeps exactly the times that it has with ``+no_skip``, which turns this off.

Ports of pg_lane_model
----------------------

============== ========= ===================================================================================
Port           Direction Use
============== ========= ===================================================================================
band[1:0]      in        oscillator band
dac[5:0]       in        steering DAC, shared by both rings
trim[5:0]      in        main ring trim, code 32 at its zero
d_trim[4:0]    in        match_delay trim, two's complement, code 0 at the working point
ctle_code[2:0] in        CTLE code
dcc_trim[2:0]  in        not used by the model
idle           in        1 while no data reaches the pad; unknown counts as 1
dtemp          in (real) temperature offset in kelvin, moves both rings
fll_clk        out       replica ring over 64, 125 MHz at 8 GHz
wclk           out       main ring over 32, 250 MHz at 8 GHz
word[63:0]     out       demultiplexed word, word[0] the earliest bit, updated on the falling edge of wclk
============== ========= ===================================================================================

When idle falls, the victim sends 1010 and then PRBS7 (x^7 + x^6 + 1) from the all-ones seed, the bits of the
lane bench. Each bit leaves the driver with idle as it was 2 UI before the bit's start, because the model
computes up to a clock period ahead of the simulator and must read idle at a fixed time. The neighbours send
PRBS9 and PRBS11 from time zero. The plusargs of a run are listed below.

==================== =========================================================================== ===========
Plusarg              Use                                                                         Default
==================== =========================================================================== ===========
+params=FILE         parameter file (required)
+channel=NAME        long or short                                                                long
+quiet               neighbours held at zero
+sj_uipp, +sj_mhz    sinusoidal jitter on the victim's edges, peak-to-peak and frequency          0, 160
+sj_phase            its phase at time zero, in radians                                           0
+rj_ps, +seed        Gaussian random jitter on the victim's edges (rms) and its seed              0, 1
+trace=FILE          event trace for the runner (turns off the idle shortcuts)
+wave=FILE           CTLE and limamp outputs at every picosecond
+no_skip             keeps the demultiplexer tree clocked through idle stretches
==================== =========================================================================== ===========

The model's own testbench, pg_model_bench, sets the codes (+band, +dac, +trim, +dtrim, +ctle, +dtemp) and the bursts
(+burst_start and +burst_bits in UI, +bursts and +gap_ui for more than one, +stop_ui), prints the ring
frequencies at its codes with +frequencies and the replica's whole tuning table with +tuning, and logs the
word at every rising wclk edge with +words=FILE.

Blocks
------

A driver step on lane l (victim, neighbour a, neighbour b) leaving the driver at t_e reaches the CTLE output as
H_l(t - t_e). The edges of each lane are summed, the sum is limited and filtered by the limamp, delayed by
match_delay and sampled at the clock edges.

============== =================== =====================================================================
Block          Module              Equation
============== =================== =====================================================================
channel        pg_channel          v(t) = sum_k s_k p(t - k UI), s_k = +1 or -1; as edges, with
                                   h(t) = sum_n p(t - n UI), v(t) = -h(inf) + sum_e ds_e h(t - t_e)
CTLE           pg_ctle             y = x * g_code (convolution), g_code the derivative of the step response,
                                   so H_l = h_l * g_code, computed once per code
limamp         pg_limamp           dy/dt = 2 pi bw (swing tanh(gain x / swing) - y)
match_delay    pg_match_delay      d(t) = y(t - M(interval) - s skew_md / 2 - c m), M a straight line
                                   through its values at intervals of 0.5, 1, 2 .. 8 UI, held beyond
                                   them, c the d trim code and m the delay a code
sampler (ddff) pg_sampler, pg_ddff q = 1 when the mean of d over [t - setup, t + hold] exceeds
                                   the offset, t being the clock edge; q0 on the rising edge, q1 on the
                                   falling edge retimed to the rising edge
gvco_pair      pg_gvco_pair        f_replica = F_band(dac) (1 + tc dtemp), f_main = f_replica
                                   (1 + offset (1 + k dtemp)) (1 + step (trim - 32)); clock edges
                                   every 1 / (2 f_main); a data edge at t aims the nearest edge at
                                   T = t + D(run) + s skew / 2 and moves it to T + G(p - T), p being
                                   its free-running time; at the ddff a rising clock edge comes
                                   duty / 2 late and a falling one duty / 2 early
cml_div2       pg_cml_div2         toggles on the rising edge of its clock
cml_demux      pg_cml_demux        as the ddff, on its divided clock
tspc_demux8    pg_tspc_demux8      shift register on the falling edge of clk2, word latch on the
                                   falling edge of wclk
tspc divider   pg_tspc_div         clk2 over 8 on its falling edges, wclk 250 ps after the edge
============== =================== =====================================================================

In these equations s is +1 after a rising data edge and -1 after a falling one, and the interval is the time
from the previous data edge at the limamp output. A sample at the ddff reads the limamp output through the
delay of the data edge that reaches the ddff nearest to it.

The sampler's window runs from the setup time before the clock edge to the hold time after it, a positive
setup time meaning data ahead of the clock, as the ddff window bench measures them. Either can be negative,
but the window can't be. A data crossing outside the window leaves the decision alone. A sharp crossing
inside it turns the decision over where it passes the middle of the window, t + (hold - setup) / 2, which the
ddff leaves undecided. Setup and hold times of a / 2 each give a centred aperture a.

F_band is the monotone piecewise-cubic Hermite curve (Fritsch and Carlson) through the frequencies at dac 0,
16, 32, 48 and 63 of a band that brackets 8 GHz. A band characterised at dac 0 and 63 only is a straight line
between them, because the FLL never settles in it. D(run) is the delay from the limamp crossing to the ring
output edge for the number of UIs since the previous data edge (1 to 7, and 8 for 8 or more). The first data
edge of a burst is taken as a run of 8. G is the ring's phase response, a straight line through its values at
phase errors p - T of -0.5, -0.25, 0, 0.25 and 0.5 UI, held beyond them, with G(0) = 0. G = 0 would be full
realignment and G(x) = x none. The moved edge is the
pending one, or the one after it when the pending edge comes more than a quarter period before the target, so
the model never adds a clock edge at a data edge (the runt that a transistor ring can leave at the first edge
of a burst is left to its first-edge sweep). The clock reaches the ddff clock_delay_ps after the ring edge.

The dividers and demultiplexers are wired as in rx_slice. Within each group of eight consecutive bits the
streams carry the bits in the order 7, 3, 5, 1, 6, 2, 4, 0, as the lane bench finds them on transistors.
word[8 b + k] is group b (0 the oldest) of the k-th stream in that order, so word[0] comes from stream 7.

The CTLE output is computed once a UI for the whole UI. Edges older than a lane's reach add only their settled
value. Edges older than its near limit are summed at the start, middle and end of the UI and taken as a
parabola in between. Both limits are set where the error falls below 3e-4 of the victim's peak response.

Parameter file
--------------

The file begins with the line ``pathgate_model 1``. Each entry is a name, the count of its values and the
values, separated by white space. A missing, unknown, repeated or short entry and a value that is not a
finite number stop both the model and ``pathgate.model_params.read_parameters``. A value outside its range
stops the model, while ``read_parameters`` does not check ranges. The
function ``parameters_from_results`` turns block simulation results into these entries, and
``write_parameters`` writes them. tests/cases/model_params.txt is a made-up set for the tests, written by
tests/cases/model_params.py.

========================== ======= ======= ===================================================== =============
Name                       Values  Unit    Meaning                                               Range
========================== ======= ======= ===================================================== =============
osc_dac_codes              5               the codes of the tuning points, 0 16 32 48 63          exact
osc_band0_ghz .. band3     2 or 5  GHz     replica frequency at dac 0 and 63, or at the five     1 to 40,
                                           codes                                                  monotonic
osc_trim_pct_per_code      1       %       main ring change per trim code, negative when a       -1 to 1
                                           higher code slows the ring (the idac's sense)
osc_temp_pct_per_k         1       %/K     both rings                                            -2 to 2
osc_offset_pct             1       %       main over replica at dtemp 0                          -5 to 5
osc_offset_scale_per_k     1       1/K     relative change of that offset per kelvin              -0.05 to 0.05
osc_realign_ps             8       ps      D(run) for runs of 1 to 7 and 8 or more               1 to 125
osc_phase_ps               5       ps      G at -0.5, -0.25, 0, 0.25 and 0.5 UI                  -31.25 to
                                                                                                 31.25
clock_delay_ps             1       ps      ring output to ddff clock (dcc and clkbuf)            0 to 500
clock_duty_ps              1       ps      rising less falling clock edge delay at the ddff      -10 to 10
osc_skew_ps                1       ps      delay after a rising less after a falling data edge   -10 to 10
limamp_gain                1               small-signal gain                                     1 to 1000
limamp_swing_v             1       V       differential output limit (peak)                      0.05 to 1.5
limamp_bandwidth_ghz       1       GHz     output pole                                           1 to 200
match_delay_ps             9       ps      M, limamp output to ddff data, after intervals of     0 to 500
                                           0.5, 1, 2, 3, 4, 5, 6, 7 and 8 UI
match_delay_skew_ps        1       ps      M after a rising less after a falling data edge       -10 to 10
match_delay_trim_ps_per_code 1     ps      m, the delay change a d trim code, negative when a    -10 to 10
                                           positive code samples later
sampler_offset_v           1       V       decision threshold at the ddff input                  -0.2 to 0.2
sampler_setup_ps           1       ps      start of the decision window before the clock edge    -15 to 15
sampler_hold_ps            1       ps      end of the decision window after the clock edge       -15 to 15
ctle_code0_step .. code7   16-2048 V/V     CTLE unit-step response at 1 ps                       DC gain 0.05
                                                                                                 to 20
channel_long_victim        64-8192 V       pulse at the pads for one UI of +0.4 V from the       peak 0.01 to 1
                                           driver, at 1 ps
channel_long_fext_a, _b    64-8192 V       the same from each neighbour's driver                 within 1 V
channel_short_*            64-8192 V       as channel_long_*
========================== ======= ======= ===================================================== =============

The pulse starts at the driver's first bit edge. The shortest delay of match_delay_ps less half of
match_delay_skew_ps, at the d trim code that shortens it most, must cover the hold time, so that a decision reads only the past. The window's width,
setup plus hold, must lie between 0 and 30 ps. clock_duty_ps and osc_skew_ps are the duty and data-skew terms
that gvco_ddj fits to its delays (duty_error_ui and data_skew_ui). Only the sum of osc_realign_ps and clock_delay_ps reaches the ddff, so delays measured up to the
ddff clock go with a clock_delay_ps of 0. The model bench fits D, G, the duty and skew terms and M to its
realignment and phase runs (pathgate.characterise, ``realignment_phase_terms`` and ``match_delay_terms``).

Runner
------

``python3 -m pathgate.model PARAMS`` builds the model in build/model (or under $SIGNOFF_DIR), once for each
version of the sources, with ``-O2`` and no host-specific code generation. Unless given, the band, dac and trim
are those nearest 8 GHz by the model's own tuning, and the CTLE code is the middle of the codes whose eye lies
within 0.02 UI of the widest, the lane bench's rule. These codes are the runner's own and are not the logic's.
Options select the channel, the codes and the frequencies of jitter tolerance estimates (``--jtol-mhz``,
repeatable). Every figure is printed as ``name = value`` and comes from the model.

====================== ======= ======================================================================
Figure                 Unit    Definition
====================== ======= ======================================================================
errors, bits_compared,         decisions at the ddff against the sent bits, compared as the lane
first_good_bit                 bench compares its streams (8th bit after the idle zeros to the last
                               PRBS7 bit)
eye_ui                 UI      eye width at the CTLE output, crossings folded onto one UI, over the
                               lane bench's window
jitter_uipp            UIpp    spread of the delay from each data edge at the ddff input, from the
                               8th bit on, to the next clock edge (as ddj_uipp of gvco_ddj)
d_ui, d_min_ui,        UI      the lane bench's median, earliest and latest such delay over the whole
d_max_ui                       burst, runts merged
margin_early_ui,       UI      worst early and late margin of the samples from the 8th bit (defined below)
margin_late_ui
ber_estimate                   mean over those samples of the chance that 0.5 ps rms of Gaussian jitter
                               moves an edge past the sample, on either side; timing only, and left out
                               when the run has errors
main_ghz, replica_ghz  GHz     ring frequencies at the codes, with their errors from 8 GHz in %
jtol_Fmhz_uipp         UIpp    largest sinusoidal jitter at F MHz with zero errors and every sample's
                               margins on both sides at least 7.03 x 0.5 ps (BER 1e-12, an estimate)
====================== ======= ======================================================================

The lane figures run on the lane bench's stimulus without random jitter, so two seeds give the same edges.
A sample's early margin is its time less the last data edge before it at the sampler's threshold, and its late
margin is the next such edge less its time. The setup time is taken off the early margin and the hold time
off the late one. A tolerance run carries at least 4064
bits and two periods of the jitter. The amplitude is doubled until a run fails and then bisected to 1 %. Random
jitter enters the estimate through the 7.03 sigma allowance. ``+rj_ps`` adds the seeded Gaussian to the edges
of a run for an error count.

Jitter tolerance against Eq. (6)
--------------------------------

``python3 -m pathgate.jtol PARAMS`` estimates the tolerance at 10, 20, 40, 80, 160, 400, 700 and 1000 MHz,
writes jtol.txt and jtol.png to build/jtol (``--out``), and exits with an error when a point leaves the band.
The bound is Eq. (6) of "A Multi-Band Burst-Mode Clock and Data Recovery Circuit" (Liang, Hwu and Liu,
Section 3) with k = 7, the longest run of PRBS7, written in UIpp as N / sin(pi f T k). Because the sample sits
d after its data edge, sinusoidal jitter eats the late side only, so the numerator N is the model's own late
side: its worst late margin without sinusoidal jitter, less 7.03 x 0.5 ps. That margin holds the model's time
uncertainty U and the drift of its own frequency error over the longest run, the two terms of Eq. (6), with
the paper's half UI replaced by the late side 1 - d. The table's header gives N, d, the frequency error and
U = (1 - d) - (worst late margin) - 7 x (frequency error). The model must lie between 0.85 and 1.0 times the
bound at every point.

On tests/cases/model_params.txt (made-up parameters, long channel, band 1, dac 31, trim 11 of the earlier 5-bit
trim, CTLE code 6, main ring +0.007 %), the run gave a numerator of 0.505 UI, d = 0.314 UI and U = 0.124 UI.
All eight points lay between 0.883 and 0.930 times the bound, and four of them are listed here.

============== ============ ============ =======
Frequency      Model        Eq. (6)      Ratio
============== ============ ============ =======
10 MHz         33.9 UIpp    36.8 UIpp    0.922
160 MHz        2.15 UIpp    2.32 UIpp    0.930
400 MHz        0.899 UIpp   0.967 UIpp   0.930
1 GHz          0.471 UIpp   0.515 UIpp   0.914
============== ============ ============ =======

These figures come from made-up parameters and say nothing of the transistor lane.

Speed
-----

On this machine a Verilator build takes about 30 s on two jobs. With the made-up parameters the model runs
about 7 us of data-carrying lane a second and about 360 us of idle lane a second. Icarus spends about 8 s
loading the made-up parameters and then runs about 7 ns of lane a second.

Margin scan
-----------

``make margin`` (doc/plots/margin_scan.py) runs the model on the lane's stimulus, without random jitter, at
every d trim code from -16 to 15, with the parameters that the model bench left for each corner, and plots the
worst early and late margin of the compared bits against the code into doc/img/margin_scan.png. The band, dac
and trim are the model's own nearest 8 GHz and the CTLE code is 3. Where the lane bench's run folder holds a
log with early_margin_ui and late_margin_ui, the plot marks them at code 0, the lane's code, and otherwise it
says that no lane figures exist.

.. image:: img/margin_scan.png

The plot in the repository comes from the model only, with the parameters of one model bench run at typical on
the schematic (``signoff sim signoff/pathgate.toml model --corner typical``: band 1, dac 33, trim 33, d trim
step -0.484 ps a code). No model bench ran at slow, fast or cold, and no lane run was at hand, so those panels
and the lane's marks are empty. At typical no code gave an error. The early margin runs from 0.233 UI at code
-16 to 0.473 UI at code 15 and the late margin from 0.484 to 0.244 UI, and they are equal at code 0 (0.357 and
0.360 UI).

Tests
-----

tests/test_model.py checks the piecewise-cubic curve against a known tuning curve and the model's tuning against
it at every code, the eye, jitter and margin measures on signals with known answers, the bound against hand
values and an ideal gated oscillator against Eq. (6), broken parameter files in Python and in the model, a
PRBS7 burst through the long channel with no errors, the word order, and that a seed changes nothing without
random jitter, that wclk keeps its edge times through an idle stretch, that the duty and skew parameters
move the clock edges by half their value each way, that match_delay follows its interval curve and skew and
that the phase response moves the realigned edges, that the d trim moves the sample by its step at codes 15
and -16 and refuses code 16, and that Icarus reads the sources. The tests build the
model in build/model unless PATHGATE_MODEL_BUILD names another folder.

Beside the test set, tests/cases holds three made-up variants for the logic bench's failure cases, written by
the same script.

============================= ===============================================================================
File                          Change from model_params.txt
============================= ===============================================================================
model_params_no_band.txt      band 1 runs from 7.95 to 6.55 GHz, so no band brackets 8 GHz
model_params_closed.txt       both channels lose 30 dB at 8 GHz, so the eye is closed at every CTLE code
model_params_trim_end.txt     the main ring runs 2.8 % above the replica, beyond the trim's reach
============================= ===============================================================================

The logic bench's crosstalk case writes its own variant of model_params.txt, with both far-end pulses of the
short channel multiplied by 10 (about -6 dB of coupling at 8 GHz). In the model the crosstalk that the CTLE
passes grows with its boost, so this closes codes 6 and 7 of the short channel and leaves codes 0 to 5
error-free, and the logic's search sets code 2 there against code 3 on the long channel (Bring-up logic,
section CTLE search).
