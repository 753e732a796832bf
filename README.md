# pathgate

pathgate is a 16 Gb/s NRZ burst-mode receiver slice for chiplet links on IHP SG13G2. It takes a lane from
its pads to a parallel word within a few bits of waking. The clock comes from a half-rate gated oscillator
built of CML multiplexer cells, whose loop is chosen by the data itself, so every data edge realigns the
clock phase and the ring never latches. The fast path is npn13G2 CML on VCC (2.5 V). The demultiplexing and
control are sg13_lv CMOS on VDD (1.2 V).

```
 padp/padn -> rx_term -> ctle -> limamp -+-> match_delay -> ddff (2 x 8 Gb/s) -> cml_demux x2 -> cml_demux x4
                                         |                    ^ 8 GHz              ^ 4 GHz        ^ 2 GHz
                                         +-> gvco_pair.main -> dcc -> clkbuf -----+-> cml_div2 ---+-> cml_div2
                                             gvco_pair.replica -> dcc -> cml_div2 x2 -> cml2cmos -> tspc_div -> fll_clk
 8 x 2 Gb/s -> cml2cmos x8 -> tspc_demux8 x8 -> 64-bit word at 250 MHz (wclk from tspc_div)
 idac (6-bit steering DAC, 2-bit band, load bias) -> main, replica and match_delay;  lvlshift -> every control bit
```

## Results

Figures marked schematic are from ngspice on the transistor schematic (estimated wire loads, no extracted
layout) at the corners of the specification: typical (tt, 25 C), slow (ss, 125 C, VCC 2.375 V), fast (ff,
-40 C, VCC 2.625 V) and cold (ss, -40 C, VCC 2.375 V). Figures marked model are from the real-number SystemVerilog
model. The run that made each one is named in the table. "CI" marks the CI run of commit 4289336 (`make check`
on a clean clone with an empty HOME, 8 cores, 97 minutes of wall time), which ended SIGNOFF FAIL for reasons
that are mended since: at slow the model bench's realignment fit stopped, so neither the model bench nor the
lane ran there (doc/notes/model-realign-end-knot.rst), gvco_ddj found no operating point at slow from
typical's node set (doc/notes/gvco-ddj-idac-nodeset.rst), and gvco_tune hit its 30-minute time-out beside the
lanes. Slow lane figures marked "signoff sim" come from `signoff sim signoff/pathgate.toml lane --corner slow`
with idac's faster start, which releases the held start about 20 ns sooner than the CI run's lanes did. Rows
of the specification that are not met stand in `signoff/pending` with their figures. The oscillator pair is
drawn and checked outside CI (`doc/gvco_layout.rst`), and every bench still runs its schematic. The logic goes
through the kit's stock OpenROAD flow by `make flow` (`flow/`), which CI does not run yet (`signoff/pending`).
A short transistor run proves no error rate.

| Figure | Typical | Slow | Fast | Cold | Row and limit | Run, view |
|---|---|---|---|---|---|---|
| Long channel loss at 8 GHz | 7.25 dB | | | | channel_long_loss, 7.0 to 7.5: met | channel bench, channel model |
| Short channel loss at 8 GHz | 2.64 dB | | | | channel_short_loss, 2.5 to 2.8: met | channel bench, channel model |
| Far-end coupling at 8 GHz, each neighbour | -25.58 dB | | | | channel_fext, -26 to -25: met | channel bench, channel model |
| CTLE boost at code 0 and 7 | | 0.19 and 8.25 dB | | | ctle_boost_low at most 2, ctle_boost_high at least 6: met | ctle_ac, CI, schematic |
| Clock DDJ, PRBS7 through the limamp | 0.085 UIpp | 0.058 UIpp | | | clock_ddj, at most 0.08 at slow: met | gvco_ddj, signoff sim, schematic (slow with idac's faster start) |
| Clock DDJ, six mismatch samples | 0.117 to 0.324 UIpp | | | | clock_ddj_mismatch, at most 0.08: pending | gvco_ddj, signoff sim with idac's faster start, schematic |
| Lane: errors, bits compared, first good bit | 0, 124, 1 | 0, 124, 2 (signoff sim) | 0, 124, 1 | 0, 124, 1 | prbs_typical, prbs_long, bits_compared, burst_lock: met where run | lane, CI, schematic |
| Lane: 64-bit words read on wclk in error, compared bits they cover | 0 in 63 | 0 in 66 (signoff sim) | 0 in 60 | 0 in 69 | word_errors, at most 0: met where run | lane, CI, schematic |
| Lane: runts at the ddff input, d over the compared bits | 0, 0.31 to 0.53 UI | 0, 0.34 to 0.60 UI (signoff sim) | 0, 0.23 to 0.55 UI | 0, 0.29 to 0.53 UI | printed (DR-1, DR-21) | lane, CI, schematic |
| Lane: narrowest compared bit at the ddff input | 0.81 UI | 0.83 UI (signoff sim) | 0.81 UI | 0.82 UI | printed (DR-1) | lane, CI, schematic |
| Lane: early and late margin over the compared bits | 0.300, 0.266 UI | 0.347, 0.186 UI (signoff sim) | 0.205, 0.264 UI | 0.274, 0.278 UI | printed (DR-32, DR-44), doc/timing_budget.rst | lane, CI, schematic |
| Lane: first preamble edge's d (lock margin) | 0.238 UI | 1.322 UI, lost (signoff sim) | 0.352 UI | 0.420 UI | printed (DR-44) | lane, CI, schematic |
| Lane: clock jitter at the ddff, transistors and model | 0.219 and 0.207 UIpp | 0.261 and 0.202 UIpp (signoff sim) | 0.329 and 0.270 UIpp | 0.236 and 0.204 UIpp | model_jitter_agreement, at most 20 %: 5.3, 22.4, 17.7 and 13.8 %, pending | lane, CI, schematic and model |
| Lane: eye at the CTLE output, transistors and model | 0.836 and 0.838 UI | 0.825 and 0.808 UI (signoff sim) | 0.830 and 0.835 UI | 0.834 and 0.833 UI | model_eye_agreement, at most 20 %: 0.31, 2.11, 0.69 and 0.06 % | lane, CI, schematic and model |
| Lane start: main ring over the last idle ns against the flush | 0.033 % | 0.059 % (signoff sim) | 0.025 % | 0.039 % | printed (DR-35: within 0.1 %, met) | lane, CI, schematic |
| Lane start: largest bias drift from the release to the last compared bit | 0.13 mV | 7.53 mV, missed (signoff sim) | 0.18 mV | 0.11 mV | printed (DR-35: within 1 mV, met) | lane, CI, schematic |
| CTLE eye, long channel, neighbours on, chosen code | 0.836 UI (code 2) | 0.825 UI (code 3, signoff sim) | 0.830 UI (code 3) | 0.834 UI (code 2) | ctle_eye, at least 0.55 at slow: met | lane, ctle-only runs, CI, schematic |
| Crosstalk penalty on that eye | 0.095 UI | 0.094 UI (signoff sim) | 0.091 UI | 0.089 UI | crosstalk_penalty, printed | lane, ctle-only runs, CI, schematic |
| Lane energy, whole slice | 21.96 pJ/bit | 18.65 pJ/bit (signoff sim) | 26.74 pJ/bit | 17.91 pJ/bit | energy, at most 25 at typical: met | lane, CI, schematic |
| Oscillator frequency error at the trained codes | 0.122 % | 0.111 % | 0.131 % | 0.110 % | osc_freq_error, at most 0.4: met | model bench, CI and signoff sim at slow, schematic beside model |
| Jitter tolerance at 160 MHz | 1.66 UIpp | 1.62 UIpp | 1.49 UIpp | 1.46 UIpp | jtol_160mhz, at least 0.5: met | model bench, CI and signoff sim at slow, model (0.5 ps rms) |
| Trained codes: band, dac, main trim, CTLE long and short | 1, 30, 32, 2 and 3 | 3, 20, 33, 3 and 3 | 0, 52, 35, 3 and 3 | 3, 33, 33, 2 and 3 | ctle_code_long, ctle_code_short, printed | model bench, CI and signoff sim at slow, model |
| Band coverage of 8 GHz, best band | 9.26 % | 6.38 % | 5.08 % | 9.29 % | osc_coverage, at least 3 (on the extracted pair): met on the schematic | gvco_tune, signoff sim, schematic |
| Main trim reach and largest step | 1.87, 0.068 % | 1.74, 0.059 % | 2.66, 0.098 % | 1.82, 0.061 % | main_trim_reach at least 1.0, main_trim_need at least 1.5, main_trim_step at most 0.1: met on the schematic | gvco_tune, signoff sim, schematic |
| Main ring after the trim, six mismatch samples and fixed offsets of 0.75 % | all six within 0.05 % | both within 0.02 % | both within 0.04 % | | printed (DR-26), within 0.4 %, doc/main_trim.rst | main_trim, signoff sim, schematic |
| First-edge phase sweep, worst first good bit | 4 (phase 60) | 11 (phase 3) | 4 (phase 47) | 4 (phase 121) | printed (DR-29), doc/phase_sweep.rst: past the 8th bit at slow, a design fault | phase_sweep, signoff sim, schematic, 867f28d |
| Converter and TSPC errors, offset swept | 0 of 360 | 0 of 360 | 0 of 360 | 0 of 360 | demux_errors 0 and demux_bits 64: met | cmos_demux, CI, schematic |
| Logic bench cases and failures | 10 cases, 0 failures | | | | logic_cases, logic_failures: met | logic bench, CI, model |
| Logic outputs unknown after reset | 0 | | | | logic_reset: met | logic bench, CI, Icarus |
| Routed logic: worst slack, route violations | | 0.044 ns | 0.060 ns | | slack_slow and slack_fast at least 0, route_violations 0: met in that run, pending because CI does not run the flow | flow, signoff sim, kit's slow and fast Liberty with a 5 % derate |
| Oscillator realignment, 32 start phases | 32 of 32 in each of five conditions | | | | printed (DR-15) | make proof, behavioural model |

CPU of each bench in the CI run of commit c8be25e (`.ci/run` on a clean clone with an empty HOME, 8 cores, 125
minutes of wall time and 774 CPU minutes, with one further lane deck of 34 ns run beside it for 26 minutes;
`cpu_s`, the bench and its simulators; gvco_ddj's six mismatch samples run at typical). The lane's figure holds
the block characterisation that the lane and model benches share at a corner (2196 to 2518 s) and the training
(180 to 237 s); the model bench took the lane's record:

| Bench | Typical | Slow | Fast | Cold | No corner |
|---|---|---|---|---|---|
| lane | 7131 s | 6628 s | 7635 s | 7601 s | |
| model | 372 s | 300 s | 325 s | 259 s | |
| cmos_demux | 657 s | 680 s | 813 s | 1004 s | |
| gvco_ddj | 591 to 774 s a sample | 453 s | | | |
| gvco_tune | 1756 s | 1634 s | 2027 s | 1961 s | |
| ctle_ac | | 8 s | | | |
| channel | | | | | 32 s |
| logic | | | | | 582 s |

The run took longer than CI's 120-minute limit allows. The lanes characterised in 25 to 27 minutes, and their
transistor runs, started 26 to 28 minutes into signoff run, took 67, 77, 83 and 90 minutes at slow, typical, fast
and cold. The logic fault ran after them for 6 minutes. Every bench's CPU seconds were half as large again or
more than in the CI run of f2683c1 (79 minutes, 503 CPU minutes), whose lanes took 3800 to 4289 s in all with the
same blocks. The circuits did not change in between, and the cause of the slower runs was not traced.

The lanes hold their start for idac's settling time in the power-up bench plus 10 ns (doc/power_up.rst). The held
start is a large part of a lane's time. The typical lane deck of the CI run of c8be25e, cut off at the end of the
release (34.2 of 52.9 ns), took 2366 CPU s on 8 cores with at most two other decks running, at the 2.5 ps maximum
step throughout (13,700 steps, 0.17 s a step); the whole deck, run beside it, had taken 59 CPU minutes and not
ended when this was written. The CPU seconds that a bench prints grow with the machine's load. ddff_window,
power_up, ring_step and phase_sweep have no row, so signoff run does not run them.

The crossed corners (doc/crossed_corners.rst, `make crossed`, outside CI) held the CTLE boost rows and the
CMOS demultiplexer at all four crossings. gvco_ddj missed at three of them because its deck takes the band and
dac of the nearest locked corner, which leaves the ring 25 to 35 % off 8 GHz, and lost its operating point at
the fourth; power_up has no codes for them.

![CTLE output eye at typical](doc/img/lane_eye.png)

The eye above is the CTLE output at typical on the long channel with both neighbours switching, at the trained
code 2, from the lane bench's ctle-only run in the CI run of 4289336 (`doc/plots/lane_eye.py`, schematic, 0.84
UI). The margin scan (`make margin`, doc/img/margin_scan.png) draws the model's early and late margins against
the d trim code at each corner from the model parameters of that run (slow from signoff sim), with the
transistor lane's margins at code 0 where the lane ran. The datasheet (doc/datasheet.rst) gives the ports, the trained codes and the crosstalk penalty, and
doc/design_review.rst the review findings with the status of each covering test.

## Tools

The project needs the `signoff` command of this machine, which is its sign-off. `signoff run
signoff/pathgate.toml` runs every bench at the corners of `signoff/pathgate.limits.toml` and judges each
figure against the specification's rows, and `signoff run signoff/gvco_pair.toml` does the same for the
oscillator pair's own rows (`signoff/gvco_pair.limits.toml`), on its schematic until the pair is drawn. `make
check` runs both. Only the last line `SIGNOFF PASS` of each means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make check` prints first.

ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest
(`requirements.txt`), Verilator 5 (model and logic bench), Icarus Verilog (reset test), Yosys with read_slang
(synthesis check of the logic) and GNU make are needed as well.

## Use

```
make lane CORNER=typical     # the transistor lane at one corner (typical, slow, fast or cold)
make check                   # the project's tests, then signoff run
```

The transistor lane starts from a held power-up (doc/notes/lane-start.rst) and costs about 50 CPU minutes a
corner, so signoff run spends most of its time on the four lane corners, which run side by side.
`PATHGATE_LANE_CORNERS=typical` (a comma-separated list of corners) limits the transistor lane to the corners
named, while the lane bench still prints its ctle-only and model figures at the others. It is meant for work on
one corner and is not set by `make check`.

Other targets: `make logic` runs the logic bench around the model, `make model` and `make jtol` run the model
with its test parameters, `make crossed` runs the crossed corners, `make eyes` gives the eye at the CTLE output
at every code on both channels at typical (doc/datasheet.rst), `make bands` sweeps the replica oscillator at
dac 0 and 63 of every band at all four corners (results in `doc/band_coverage.rst`), `make main-trim` runs the
main trim's fixed-seed mismatch samples and fixed offsets (`doc/main_trim.rst`), `make phases` sweeps the first
data edge over the clock period on the transistor pair at every corner (`doc/phase_sweep.rst`), `make margin`
draws the model's margin scan against the d trim code, `make proof` reruns the behavioural realignment proof of
the oscillator wiring (`behav/realign_results.txt`), and `make plots` redraws the figures in `doc/img/`. `make
setup` installs the Python requirements, which `make lane` and `make check` do first. Benches with no row, so
that `signoff run` leaves them out, are run by hand: `signoff sim signoff/pathgate.toml ring_step --corner
CORNER` compares the rings' frequency at maximum time steps of 0.25 to 5 ps with a 0.5 ps run
(doc/notes/lane-start.rst), and `signoff sim corners/match_delay.toml match_delay_trim --corner CORNER`
measures match_delay's delay at every d trim code. `benches/cmos_demux.sp` is written by `python3 -m
benches.cmos_demux_deck`. `make layout` draws the oscillator pair and its PNG, and `make layout-check` runs signoff's DRC, LVS
and extraction on it and gvco_tune on the extracted pair at every corner, outside CI (`doc/gvco_layout.rst`).

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per leaf block |
| lane/ | rx_slice, the slice above the leaves |
| channel/ | the short and long coupled RLGC channels and the bench driver |
| benches/ | ngspice decks and the command benches (channel, lane) |
| behav/ | the behavioural oscillator used to settle its wiring |
| pathgate/ | the measurements (PRBS, PWL, channel checks, edges, eye, comparison, energy) and the model's runner |
| rtl/ | the bring-up logic, synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model of the lane |
| corners/ | the crossed corners, run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | reference pages, the design review, failure notes and plots |
| tests/ | tests of the measurements, and the planted faults |
