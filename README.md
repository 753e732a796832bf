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

RESULTS_TABLE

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
