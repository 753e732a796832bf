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
-40 C, VCC 2.625 V) and cold (ss, -40 C, VCC 2.375 V). Figures marked model are from the real-number
SystemVerilog model. The run that made each one is named in the table; "signoff sim" runs were made with
`signoff sim signoff/pathgate.toml BENCH --corner CORNER` on the landed sources, outside the CI run. Rows of the
specification that are not met stand in `signoff/pending` with their figures. "CI" marks the CI run of commit
8706343 (`make check` on a clean clone with an empty HOME, 8 cores, 58 minutes 28 s of wall time, verdict
SIGNOFF OPEN with every failure on the pending list), which ran the transistor lane at all four corners. The
flow and the oscillator layout are not built yet. A short transistor run proves no error rate.

| Figure | Typical | Slow | Fast | Cold | Row and limit | Run, view |
|---|---|---|---|---|---|---|
| Long channel loss at 8 GHz | 7.25 dB | | | | channel_long_loss, 7.0 to 7.5: met | channel bench, channel model |
| Short channel loss at 8 GHz | 2.64 dB | | | | channel_short_loss, 2.5 to 2.8: met | channel bench, channel model |
| Far-end coupling at 8 GHz, each neighbour | -25.58 dB | | | | channel_fext, -26 to -25: met | channel bench, channel model |
| CTLE boost at code 0 | 0.22 dB | 0.19 dB | | | ctle_boost_low, at most 2 at slow: met | ctle_ac, schematic |
| CTLE boost at code 7 | 9.98 dB | 8.25 dB | | | ctle_boost_high, at least 6 at slow: met | ctle_ac, schematic |
| Clock DDJ, PRBS7 through the limamp | | 0.043 UIpp | | | clock_ddj, at most 0.08 at slow: met | gvco_ddj, CI, schematic |
| Clock DDJ, six mismatch samples, each at its own dac | 0.142, 0.066, 0.123, 0.034, 0.038, 0.040 UIpp | 0.201, 0.090, 0.133, 0.054, 0.027, 0.076 UIpp | | | clock_ddj_mismatch, at most 0.08: pending (samples 1 and 3 miss on duty error) | gvco_ddj, CI at typical, signoff sim at slow before the pd change, schematic |
| Converter and TSPC errors, offset swept | 0 of 360 | 0 of 360 | 0 of 360 | 0 of 360 | demux_errors 0 and demux_bits 64: met | cmos_demux, CI, schematic |
| Largest voltage across an sg13_lv device, CMOS demultiplexer | 1.418 V | 1.359 V | 1.477 V | 1.416 V | printed (DR-4), 1.5 V | cmos_demux, CI, schematic |
| Lane: errors, bits compared, first good bit | 0, 124, 1 | 0, 124, 1 | 0, 124, 1 | 0, 124, 1 | prbs_typical, prbs_long, bits_compared, burst_lock: met | lane, CI, schematic |
| Lane: 64-bit words read on wclk in error, compared bits they cover | 0 in 52 | 0 in 100 | 0 in 62 | 0 in 63 | word_errors, at most 0: met | lane, CI, schematic |
| Lane: runts at the ddff input, sampling point d (lowest to highest) | 0, 0.28 UI (0.09 to 0.35) | 0, 0.30 UI (0.18 to 0.37) | 0, 0.26 UI (0.15 to 0.34) | 0, 0.29 UI (0.06 to 0.34) | printed (DR-1, DR-21) | lane, CI, schematic |
| Lane: narrowest bit at the ddff input | 0.84 UI | 0.85 UI | 0.80 UI | 0.85 UI | printed (DR-1) | lane, CI, schematic |
| Lane: clock jitter at the ddff, transistors and model | 0.195 and 0.132 UIpp | 0.177 and 0.141 UIpp | 0.189 and 0.147 UIpp | 0.160 and 0.165 UIpp | model_jitter_agreement, at most 20 %: 32.3, 20.2, 21.8 and 3.3 %, pending | lane, CI, schematic and model |
| Lane: eye at the CTLE output, transistors and model | 0.814 and 0.819 UI | 0.825 and 0.808 UI | 0.830 and 0.835 UI | 0.812 and 0.796 UI | model_eye_agreement, at most 20 %: 0.66, 2.11, 0.69 and 1.95 %, met | lane, CI, schematic and model |
| Lane start: main ring over the last idle ns and in the flush | 7.9949 and 7.9941 GHz | 7.9789 and 7.9807 GHz | 8.0223 and 8.0182 GHz | 8.0077 and 8.0037 GHz | printed (DR-35: within 0.1 %, met: 0.010, -0.022, 0.050 and 0.050 %) | lane, CI, schematic |
| Lane start: vload drift from the release to the last compared bit | -0.00 mV | -0.62 mV | -0.09 mV | 0.25 mV | printed (DR-35: every bias node within 1 mV, met) | lane, CI, schematic |
| CTLE eye, long channel, neighbours on, chosen code (3) | 0.814 UI | 0.825 UI | 0.830 UI | 0.812 UI | ctle_eye, at least 0.55 at slow: met | lane, ctle-only runs, CI, schematic |
| Crosstalk penalty on that eye | 0.100 UI | 0.094 UI | 0.091 UI | 0.089 UI | crosstalk_penalty, printed | lane, ctle-only runs, CI, schematic |
| Lane energy, whole slice | 22.0 pJ/bit | 18.7 pJ/bit | 26.7 pJ/bit | 17.6 pJ/bit | energy, at most 25 at typical: met | lane, CI, schematic |
| Main ring at the lane's 2.5 ps maximum step against a 0.5 ps run | -0.195 % | -0.159 % | -0.173 % | -0.202 % | printed (DR-36: within 0.05 %, missed; 1.25 ps is the largest step within it) | ring_step, signoff sim, schematic |
| Sampler window: setup, hold, offset | 0.17 ps, 0.65 ps, -0.18 mV | -0.68 ps, 2.48 ps, -0.17 mV | 1.15 ps, -0.01 ps, 0.10 mV | 0.16 ps, 0.67 ps, -0.01 mV | printed (DR-32), doc/notes/ddff-window.rst | ddff_window, signoff sim, schematic |
| Sampler margins against the lane's d: early, late | 0.076, 0.481 UI | 0.188, 0.436 UI | 0.126, 0.469 UI | 0.040, 0.498 UI | printed (DR-32, DR-37), doc/timing_budget.rst | lane with the model bench's window search, CI, schematic |
| Power-up settling, vload, idac's pd and steering outputs, both rings | 22.8 ns | 33.6 ns | 19.6 ns | 24.5 ns | printed (DR-20), doc/power_up.rst | power_up, signoff sim, schematic |
| Oscillator frequency error at the trained codes | 0.085 % | 0.206 % | 0.187 % | 0.088 % | osc_freq_error, at most 0.4: met | model bench, CI, schematic beside model |
| Jitter tolerance at 160 MHz | 1.52 UIpp | 2.02 UIpp | 1.53 UIpp | 1.35 UIpp | jtol_160mhz, at least 0.5: met | model bench, CI, model (0.5 ps rms) |
| Trained codes, long and short channel | band 1, dac 33, trim 16, CTLE 3 and 3 | band 3, dac 10, trim 17, CTLE 3 and 3 | band 0, dac 60, trim 13, CTLE 3 and 3 | band 2, dac 21, trim 16, CTLE 3 and 3 | ctle_code_long, ctle_code_short, printed | model bench, CI, model |
| Logic bench cases and failures | 9 cases, 0 failures | | | | logic_cases, logic_failures: met | logic bench, CI, model |
| Logic outputs unknown after reset | 0 | | | | logic_reset: met | logic bench, CI, Icarus |
| Replica covers 8 GHz, four bands | yes | yes | yes | yes | printed (DR-2), step at most 0.488 % | make bands, schematic |
| Oscillator realignment, 32 start phases | 32 of 32 in each of five conditions | | | | printed (DR-15) | make proof, behavioural model |

CPU of each bench in the CI run of 8706343 (`cpu_s`, the bench and its simulators; gvco_ddj's six mismatch
samples run at typical):

| Bench | Typical | Slow | Fast | Cold | No corner |
|---|---|---|---|---|---|
| lane | 3091 s | 3534 s | 3282 s | 3473 s | |
| model | 859 s | 962 s | 915 s | 854 s | |
| cmos_demux | 352 s | 383 s | 444 s | 510 s | |
| gvco_ddj | 157 to 253 s a sample, 1196 s for six | 177 s | | | |
| ctle_ac | | 4 s | | | |
| logic | | | | | 116 s |
| channel | | | | | 14 s |

These add up to about 336 CPU minutes, against an aim of 200, of which the four lane corners take 223. The
lanes ran side by side and ended 51 to 57 minutes after CI started, and the planted faults took 62 s of wall
time after them. The CPU seconds that a bench prints grow with the machine's load.
ddff_window, power_up and ring_step have no row, so signoff run does not run them.

The crossed corners (doc/crossed_corners.rst, `make crossed`, outside CI) held the CTLE boost rows and the
CMOS demultiplexer at all four crossings. gvco_ddj missed at three of them because its deck takes the band and
dac of the nearest locked corner, which leaves the ring 25 to 35 % off 8 GHz, and lost its operating point at
the fourth; power_up has no codes for them.

![CTLE output eye at typical](doc/img/lane_eye.png)

The eye above is the CTLE output in the transistor lane at typical (lane bench, `doc/plots/lane_eye.py`,
schematic). The datasheet (doc/datasheet.rst) gives the ports, the trained codes and the crosstalk penalty, and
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
benches.cmos_demux_deck`.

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
