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

Every figure is from ngspice on the schematic (transistors, estimated wire loads, no extracted layout) at the
corners of the specification: typical (tt, 25 C), slow (ss, 125 C, VCC 2.375 V), fast (ff, -40 C, VCC 2.625 V)
and cold (ss, -40 C, VCC 2.375 V). The run that made each one is named in the table. Rows of the
specification that are not met stand in `signoff/pending` with their figures, and the model, the logic, the
flow and the oscillator layout are not built yet. A short transistor run proves no error rate.

| Figure | Typical | Slow | Fast | Cold | Row and limit | Run, view |
|---|---|---|---|---|---|---|
| Long channel loss at 8 GHz | 7.25 dB | | | | channel_long_loss, 7.0 to 7.5: met | channel bench, channel model |
| Short channel loss at 8 GHz | 2.64 dB | | | | channel_short_loss, 2.5 to 2.8: met | channel bench, channel model |
| Far-end coupling at 8 GHz, each neighbour | -25.58 dB | | | | channel_fext, -26 to -25: met | channel bench, channel model |
| CTLE boost at code 0 | 0.22 dB | 0.19 dB | | | ctle_boost_low, at most 2 at slow: met | ctle_ac, schematic |
| CTLE boost at code 7 | 9.98 dB | 8.25 dB | | | ctle_boost_high, at least 6 at slow: met | ctle_ac, schematic |
| Clock DDJ, PRBS7 through the limamp | | 0.045 UIpp | | | clock_ddj, at most 0.08 at slow: met | gvco_ddj, schematic |
| Clock DDJ, six mismatch samples | worst 0.097 UIpp, two samples without an operating point | | | | clock_ddj_mismatch, at most 0.08: pending | gvco_ddj, schematic |
| Added and lost clock edges, PRBS7 | | 0 and 0 | | | printed (DR-15) | gvco_ddj, schematic |
| Converter and TSPC errors, offset swept | 0 of 360 | 0 of 360 | 0 of 328 | 0 of 360 | demux_errors 0 and demux_bits 64: met | cmos_demux, schematic |
| Converted 2 GHz clock duty | 49.1 % | 47.6 % | 50.0 % | 51.7 % | printed, 45 to 55 % | cmos_demux, schematic |
| Replica covers 8 GHz, four bands | yes | yes | yes | yes | printed (DR-2), step at most 0.488 % | make bands, schematic |
| Replica frequency error at the swept codes | 0.094 % | 0.069 % | -0.034 % | 0.357 % | osc_freq_error needs the logic's codes: pending | lane bench, schematic |
| CTLE eye, long channel, neighbours on, best code | 0.81 UI | 0.82 UI | 0.82 UI | 0.81 UI | ctle_eye needs the whole lane: pending | lane bench, ctle-only runs, schematic |
| Lane: bits compared, errors, first good bit | not run: the slice's operating point is not found | not run | not run | not run | prbs_typical, prbs_long, bits_compared, burst_lock: pending | lane bench, schematic |
| Lane energy | | 18.6 pJ/bit, earlier landing, from a supply ramp | | | energy, at most 25 at typical: pending | lane bench, schematic |
| Oscillator realignment, 32 start phases | 32 of 32 in each of five conditions | | | | printed (DR-15) | make proof, behavioural model |

![CTLE output eye at typical](doc/img/lane_eye.png)

The eye above is the CTLE output in the transistor lane at typical (lane bench, `doc/plots/lane_eye.py`,
schematic). The datasheet (doc/datasheet.rst) gives the ports, the trained codes and the crosstalk penalty, and
doc/design_review.rst the review findings with the status of each covering test.

## Tools

The project needs the `signoff` command of this machine, which is its sign-off. `signoff run
signoff/pathgate.toml` runs every bench at the corners of `signoff/pathgate.limits.toml` and judges each
figure against the specification's rows. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which `make check` prints first.

ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest
(`requirements.txt`) and GNU make are needed as well.

## Use

```
make lane CORNER=typical     # the transistor lane at one corner (typical, slow, fast or cold)
make check                   # the project's tests, then signoff run
```

Other targets: `make bands` sweeps the replica oscillator at dac 0 and 63 of every band at all four corners
(results in `doc/band_coverage.rst`), `make proof` reruns the behavioural realignment proof of the oscillator
wiring (`behav/realign_results.txt`), and `make plots` redraws the figures in `doc/img/`.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per leaf block |
| lane/ | rx_slice, the slice above the leaves |
| channel/ | the short and long coupled RLGC channels and the bench driver |
| benches/ | ngspice decks and the command benches (channel, lane) |
| behav/ | the behavioural oscillator used to settle its wiring |
| pathgate/ | the measurements (PRBS, PWL, channel checks, edges, eye, comparison, energy) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | reference pages, the design review, failure notes and plots |
| tests/ | tests of the measurements, and the planted faults |
