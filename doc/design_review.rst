Design review
=============

The architecture was reviewed before any circuit existed, against the specification alone, by reviewers who
worked concrete cases through it. A second reading of the plan added DR-16 to DR-19, and later findings are
grouped below by the work that raised them. The table keeps each failing case, its severity, the fix taken into
the design and the test or run that covers it.

Each status gives the covering test's result in the CI run of commit 8706343, which ran the transistor lane at
all four corners on the schematic, unless the row names another run. Since that run the clock outputs of both
rings have been moved one cell later (DR-42), the main trim and the new band references are in, and DR-39 to
DR-44 name the runs of those changes. The status words are the following:

- met: the covering row or test passes.
- partly met or partly built: part of the fix is in and passes, and the row says what is missing.
- missed: the covering figure is measured and fails.
- printed: the figure is printed and no row judges it yet.
- pending: the row or part stands in signoff/pending under the key given.
- not built: the covering part does not exist yet.
- open: the fix is being made, and the row says what is under way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - The gated oscillator launches each clock edge from its data edge, so sampling 0.5 UI after the edge
       leaves only (eye - 0.5 UI) on the late side of a lone bit after a long run.
     - serious
     - Sample d = 0.31 UI after the data edge, set by the ring tap and match_delay, with a 2-bit trim.
     - The lane prints d_ui and narrowest_bit_ui. Rows jtol_160mhz, prbs_long and ctle_eye.
     - printed. The median d is 0.28, 0.30, 0.26 and 0.29 UI at typical, slow, fast and cold (lowest 0.06 UI
       at cold), and the narrowest bit 0.80 to 0.85 UI, with 0 errors in 124 bits. jtol_160mhz, prbs_long and
       ctle_eye are met. d sits early (DR-37, DR-42).
   * - DR-2
     - Triode PMOS loads make the cell delay follow 1/beta, so f spreads about 2:1 over corners and a tail DAC
       only changes the swing. No band brackets 8 GHz at the extremes.
     - serious
     - The DAC steers constant tail current between the multiplexer and the cross-coupled pair. A replica-bias
       loop holds the loads at an rppd reference chosen by the band bits.
     - make bands (replica at dac 0 and 63, every band, four corners), row osc_freq_error and the logic case
       with no fitting band.
     - met. The replica brackets 8 GHz at four corners (*Band coverage*), osc_freq_error is 0.085 to 0.206 %,
       and the logic bench's case with no fitting band passes. The margin to the band ends is pending (DR-23).
   * - DR-3
     - match_delay had no tuning, so it drifted 0.07 to 0.10 UI from the tuned ring at the corner extremes.
     - major
     - match_delay copies the tuned cells under the same band, vload and a third DAC output.
     - The lane prints d_ui at every corner. prbs_long at slow and fast.
     - met. The lane has 0 errors in 124 bits at every corner.
   * - DR-4
     - sg13_lv tails and sinks at VCC - VBE exceed 1.5 V, and the off HBT of a follower-fed stage sees 2 VBE.
     - major
     - Limits are stated per device. Above 1.2 V sg13_hv, rppd or a cascode is used, and followers only where
       a stack needs them.
     - ctle_ac, gvco_ddj and cmos_demux print vce_max_v and lv_max_v at every corner.
     - missed, pending (device_limits). cmos_demux peaks at 1.477 V across an sg13_lv device at fast (*Clock
       feedthrough in the TSPC stages*). ddff, cml_div2 and cml_demux reach 0.31 to 0.41 V of base-collector
       forward bias and clkbuf 0.32 V, for a few ps at each clock edge at fast.
   * - DR-5
     - Replica and main differed in load, loop and random mismatch by more than the 0.4 % row.
     - major
     - Identical loads (the replica drives a dcc copy), and the main is measured in both loops.
     - osc_freq_error on both oscillators and a fixed-seed mismatch run of main against replica.
     - partly met. osc_freq_error holds at four corners. The mismatch run does not exist yet (DR-17).
   * - DR-6
     - The FLL ran once after reset, so a few kelvin of drift after lock moved the ring by up to 0.8 %.
     - serious
     - The FLL keeps counting once locked and moves the dac by one code when the error exceeds half a step
       (DR-16).
     - Model case ramping the ring by +5 K after lock, and a logic case for the tracking step.
     - met on the model with its test parameters. The logic bench's drift_5k case moves the dac once.
   * - DR-7
     - With 16 UI of flush the last group could complete too late, so bits_compared read 123.
     - major
     - 40 UI of flush. The comparer requires the last compared bit to be sampled 2 UI before the record ends.
     - bits_compared at every corner, and tests/test_compare.py with the last bit at each of the 8 group
       positions.
     - met. bits_compared is 124 at every corner, and the comparer test passes.
   * - DR-8
     - Random jitter in the model against silent transistors made the jitter agreement fail a correct model.
     - major
     - The comparison runs the model without random jitter, on the lane's own stimulus, seeds, codes and corner.
     - Rows model_eye_agreement and model_jitter_agreement.
     - partly met. The eyes agree within 0.66, 2.11, 0.69 and 1.95 % at typical, slow, fast and cold. The
       clock jitter is 32.3, 20.2, 21.8 and 3.3 % apart, pending (model_jitter_agreement). About 0.04 UIpp of
       the transistors' jitter at typical comes from outside the blocks that the model fits (*Model clock
       jitter against the transistor lane*).
   * - DR-9
     - The clock edges between ddff, dividers and TSPC were not fixed, and the lane stopped before the TSPC.
     - major
     - Each divider toggles on the edge opposite to the stage before it, and the TSPC samples on the opposite
       2 GHz edge. The lane runs through the word latch.
     - Lane errors and word_errors, and cmos_demux with the offset swept by a quarter period either way.
     - met. cmos_demux has 0 errors in 360 bits at every corner. The lane has 0 errors in 124 bits and no
       word error at every corner.
   * - DR-10
     - Silent devices leave a ring at its balanced point for 1.2 to 2.2 ns after the operating point.
     - major
     - An initial condition on a ring node in every deck, and a separate power-up deck.
     - Lane and gvco_ddj print clock_swing_ratio at the end of the idle bits.
     - met through the held start of DR-30, which replaced the push from the operating point. Over the last
       idle nanosecond the main ring is within 0.05 % of its flush frequency at every corner. The power_up
       bench ran at four corners outside CI (*Power-up settling*).
   * - DR-11
     - Eq. (7) of "A Multi-Band Burst-Mode Clock and Data Recovery Circuit" (Liang, Hwu and Liu, Section 3) is
       the small-angle form of its Eq. (6), too pessimistic above 400 MHz.
     - minor
     - make jtol holds the model within a stated band below Eq. (6).
     - make jtol, and a test of the bound against hand values.
     - met. make jtol with the model's test parameters gives 0.883 to 0.930 of the bound from 10 MHz to
       1 GHz, held within 0.85 to 1.0 (outside CI).
   * - DR-12
     - The lane left out the TSPC and the replica's divider chain, and had no quiet-neighbour run.
     - minor
     - The lane contains every block of the energy row, and a CTLE-only run with quiet neighbours.
     - Row energy with each block's share, and crosstalk_penalty.
     - met. The energy is 22.0 pJ/bit at typical (18.7, 26.7 and 17.6 pJ/bit printed at slow, fast and cold),
       and the crosstalk penalty is 0.089 to 0.100 UI.
   * - DR-13
     - CI came to 32 to 54 minutes against its 30 minute aim.
     - major
     - Model parameters are read at run time, and faults are aimed at single-corner short rows.
     - Wall time of each CI run recorded with its landing.
     - missed. The run took 58 minutes 28 s of wall time on 8 cores and about 336 CPU minutes, of which the
       four lane corners took 223, against the aim of 30 minutes.
   * - DR-14
     - The CTLE targets equalled the rows, so the best long-channel code was the last one.
     - minor
     - At the slow corner at most 1 dB at code 0 and at least 8 dB at code 7.
     - Rows ctle_boost_low and ctle_boost_high, and the trained codes printed.
     - met. The boost is 0.19 dB at code 0 and 8.25 dB at code 7 at slow, and training takes code 3 on both
       channels at every corner.
   * - DR-15
     - The oscillator's wiring was not settled by the reference text, and three readings fail in a binary
       timing model.
     - serious
     - The wiring is chosen in a behavioural model of band-limited cells and must pass a stated proof. Two
       adjacent cells that flip polarity with the data pass it, and the opposite-cell reading fails.
     - behav/realign_proof.py (*Gated oscillator wiring*), and gvco_ddj and the lane print added and lost
       clock edges.
     - met. The proof passes 32 of 32 phases in five conditions, and gvco_ddj adds and loses no clock edge.
   * - DR-16
     - One count of the 4096-cycle FLL window is 0.024 %, a dac step about 0.5 %. Tracking on any error over
       one count moves a locked code off its best value and back every window, and the main ring can then
       sit 0.55 % off.
     - serious
     - Track only when the count is off by 12 or more (0.29 %, over half a step). The logic bench's drift case
       checks that the code does not alternate.
     - Logic bench, drift case.
     - met on the model with its test parameters. The threshold is now half the measured step plus two counts
       (DR-24).
   * - DR-17
     - The main-to-replica budget of 0.1 % (3 sigma) needs over 200 um2 of gate a load, more than the cell can
       drive. Realistic loads give about 0.75 % (3 sigma), and no run looks at mismatch.
     - serious
     - A steering trim for the main ring alone, set at bring-up by counting wclk against refclk with the input
       idle, and a fixed-seed mismatch run of the main-to-replica difference.
     - Mismatch run of gvco_pair, and osc_freq_error on the main ring.
     - pending (main_trim). idac has no main trim yet. A 6-bit trim is being added and measured by gvco_tune
       (DR-39, DR-40).
   * - DR-18
     - Between bursts the ring free-runs, so a burst can start at any phase, while the transistor lane tries
       one phase a corner.
     - major
     - Sweep the first data edge over 32 phases of the clock period on the transistor oscillator at every
       corner, requiring one clock edge a UI from the 8th bit, and start the lane's burst at the worst phase.
     - 32-phase sweep on transistors.
     - printed; make phases on the schematic at typical, slow and cold (first good bit 11 at cold, phase
       56), fast not run
   * - DR-19
     - If both the word latch and the logic used the rising edge of wclk, the word would change about 0.1 ns
       after the edge while the logic captures it after its clock tree.
     - major
     - The word latch updates on the falling edge of wclk and the logic captures on the rising edge. The flow's
       input delays come from the simulated tspc_demux8 outputs.
     - The lane reads the word on the rising edge of wclk, and the flow's input delays.
     - partly built. tspc_demux8 latches on the falling edge, and the lane reads the word on the rising edge
       with no word error at every corner. The flow is not built (pending, flow).

Review of the first transistor lane and of the changed plan
-----------------------------------------------------------

DR-20 to DR-23 came from rerunning the first transistor lane at typical outside CI and reading its netlists.
DR-24 to DR-28 came from reading the changed plan again, and DR-29 from a first-edge sweep of the transistor
oscillator at cold. Figures named here come from the schematic unless the row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-20
     - From a 1 ns supply ramp with ``uic`` the replica-bias loop had not settled, so the main ring ran at 4.75
       to 6.4 GHz against 8.0 GHz, and the slice's operating point failed with both solvers.
     - serious
     - The lane starts from the slice's operating point, reached through a DC sweep of every supply from zero
       whose last point gives the node sets. idac's amplifier is faster. The supply ramp has its own bench.
     - Lane from the operating point at four corners, and the power_up bench at four corners.
     - superseded by DR-30 for rx_slice. power_up settles within 34 ns at every corner (*Power-up settling*,
       outside CI).
   * - DR-21
     - Two data edges 9 to 20 ps apart at the ddff input stopped the edge finder, so no lane figure was
       printed.
     - major
     - The comparison is printed first. Edges closer than 0.25 UI are counted as runts and merged.
     - The lane prints runts, and tests of the merge with a known runt.
     - met. The lane counts 0 runts at every corner.
   * - DR-22
     - The dcc trim is a register that nothing sets, and clock DDJ with mismatch reached 0.097 UIpp.
     - serious
     - The mismatch DDJ is split into duty and realignment parts. A duty detector read by the sequencer, or a
       smaller duty spread in gvco_pair, is still to come.
     - clock_ddj_mismatch, with gvco_ddj printing duty_error_ui, data_skew_ui and realign_uipp.
     - pending (clock_ddj_mismatch). Every sample reaches its operating point at the dac nearest 8 GHz. Four
       of six meet 0.08 UIpp at typical, and samples 1 and 3 miss at 0.142 and 0.123 UIpp, mostly on duty
       error, which needs the trim search (*Clock DDJ of the six mismatch samples with the faster idac*).
       clock_ddj is met at slow with 0.043 UIpp.
   * - DR-23
     - 8 GHz sits 2.6 % inside the top of the best band at slow and 1 % inside the bottom at fast.
     - serious
     - Each corner needs a band with 3 % to spare at the nearer end, on the extracted pair.
     - osc_coverage (gvco_tune, extracted pair) and the crossed-corner table.
     - partly met (band_margin). On the schematic every corner keeps 4.99 to 9.31 % (gvco_tune), but not the
       7.6 % that an estimated 8 fF a ring node takes off in extraction, and the typical overlap of bands 1 and
       2 is 0.330.
   * - DR-24
     - Setting the main trim while tracking holds the replica turns the replica's lock residual into a fixed
       main-to-replica offset.
     - serious
     - Tracking is held during the trim, and the first count after the trim is the target. The threshold is
       half the measured step plus two counts.
     - Logic bench drift cases.
     - met on the model with its test parameters (drift_5k, ramp_60k). DR-41 removes the trim's take-back
       after a dac move.
   * - DR-25
     - A straight line between dac 0 and 63 puts the model's frequency 0.63 % off at mid-band.
     - serious
     - The model takes f at dac 0, 16, 32, 48 and 63 and interpolates piecewise-cubic.
     - osc_freq_error with the model's frequency beside the transistors'.
     - met. osc_freq_error is 0.085, 0.206, 0.187 and 0.088 % at the trained codes at typical, slow, fast and
       cold, with the model's frequency printed beside the transistors'.
   * - DR-26
     - A trim of a quarter dac step reaches only about 0.5 % either way.
     - serious
     - A 5-bit trim on the main ring alone, at least 1.0 % either way in steps of at most 0.1 %.
     - main_trim_reach and main_trim_step (gvco_tune), and a logic case with the trim at an end code.
     - met on the schematic. idac has a 6-bit trim on isteer alone, whose reach is 1.74 to 2.66 % and largest
       step 0.059 to 0.098 % at the four corners (gvco_tune, signoff sim, schematic). Six fixed-seed mismatch
       samples at typical and fixed +0.75 % and -0.75 % offsets at slow and fast all end within 0.05 % of
       8 GHz (main_trim, signoff sim, schematic), and the logic case passes on the model. The kit's HBT area
       draw spreads the offset by 0.7 to 1.5 % (one sigma) in three draws of six, so the reach covers about 1.7
       sigma (doc/main_trim.rst).
   * - DR-27
     - A trim set at 25 C over-corrects by about 0.2 % at 85 C, because the offset falls with temperature.
     - serious
     - The trim is tracked on the main ring in idle gaps, and the model's offset scales with temperature.
     - Logic bench drift case with a 60 K ramp and a 3-sigma offset.
     - met on the model with its test parameters (main ring at most 0.17 % off). The offset's scaling with
       temperature is assumed, not simulated (pending, model).
   * - DR-28
     - A working lane has more clock edges, about 3.5 CPU s a bit, so CI grows past 30 minutes.
     - minor
     - Only block runs and training come before the transistor lane, and other runs take the spare cores.
     - CI wall time at each landing.
     - met in its order. The lane runs the model bench's block runs and training, then the transistor lane
       beside the ctle-only runs and the model's run of its stimulus. The four lane corners ended 51 to 57
       minutes after CI started.
   * - DR-29
     - A data edge that lands while the ring output switches leaves a runt that dcc and clkbuf can square
       into an extra clock pulse, in a window a few picoseconds wide.
     - serious
     - The first-edge sweep is refined down to 1/128 of the period around the smallest ring runt at every
       corner.
     - refined phase sweep at four corners, recorded by its make target.
     - printed; four corners on the schematic (commit 867f28d), worst first good bit 4, 11, 4 and 4 at
       typical, slow, fast and cold; the fault is open at slow (pending, burst_phase_sweep)

Review of the third landing
---------------------------

DR-30 and DR-31 came from rerunning the landed lane at typical and running the whole slice at slow, fast and
cold from a held transient power-up. DR-32 to DR-37 came from one more reading of the changed plan, and DR-38
from a held lane at slow. Figures named here come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-30
     - No DC operating point of rx_slice is reachable at slow, fast and cold, so the lane ran at typical alone
       after a 26 CPU minute supply sweep.
     - serious
     - Every whole-slice deck starts from zero with ``uic``, both rings held by a bench current while the bias
       settles, then released (*Lane start*).
     - Lane at four corners, printing the bias drift and the ring's idle and flush frequency.
     - met. The lane gives 0 errors in 124 bits, first good bit 1 and no word error at every corner.
   * - DR-31
     - A lane corner costs over an hour of CPU and CI took 128 minutes against its limit of 120.
     - major
     - KLU, only the read vectors saved, a larger maximum step checked against a 2.5 ps run, a shorter model
       characterisation, and CI within 90 minutes of wall and 200 of CPU.
     - CI wall time and CPU at each landing, with cpu_s printed by each bench.
     - partly met. KLU and the saved vectors are in, and every bench prints cpu_s. A lane corner took 52 to
       59 CPU minutes and CI 58 minutes 28 s of wall time. The total of about 336 CPU minutes is above 200,
       and no larger step is taken, because 2.5 ps already reads the rings 0.2 % slow (DR-36).
   * - DR-32
     - The sampler's setup and hold window is not measured, so the early margin is unknown.
     - serious
     - A ddff window bench, a two-sided match_delay trim, and early and late margins printed by the lane.
     - ddff window bench and lane margins at four corners, and a margin-scan plot.
     - partly built. The ddff window bench gives setup -0.68 to 1.15 ps, hold -0.01 to 2.48 ps and offset
       within 0.18 mV at four corners (*Sampler window and offset*, outside CI). The lane prints early
       margins of 0.076, 0.188, 0.126 and 0.040 UI and late margins of 0.481, 0.436, 0.469 and 0.498 UI at
       typical, slow, fast and cold. match_delay's trim is still one-sided, and the margin-scan plot is not
       made (pending, sampling_margin).
   * - DR-33
     - The CTLE search ranks codes by a sampling-clock delay that exists in the logic and the model only.
     - serious
     - The search takes the centre of the error-free codes, and sample_delay leaves the logic and the model.
     - Logic bench crosstalk case, and the eye at every CTLE code on both channels.
     - met. sample_delay is out of the logic and the model, and training takes code 3 on both channels at
       every corner. The logic bench's crosstalk case sets code 2 against the long channel's 3. The eye at
       every code on both channels is tabled in the datasheet from make eyes at typical, outside CI.
   * - DR-34
     - At the measured rates the lane and the other benches exceed the plan's CPU table.
     - serious
     - The table is rebuilt from the CPU that each bench prints. The start is made cheaper, and the
       characterisation and cmos_demux sweep are shortened where no figure moves.
     - cpu_s of each bench, and CI wall and CPU.
     - partly met. The CPU of every bench in the run is tabled in the README, about 336 CPU minutes in all.
       cmos_demux's sweep cut to two lanes moved lv_max_v by 0.3 mV and was not kept (*Offset sweep of
       cmos_demux cut to its ends*).
   * - DR-35
     - A 30 ns hold releases before the bias settles, and the ring then drifts by up to 2.2 %.
     - serious
     - Hold for the corner's settling time plus 10 ns, ramp the hold off over 1 to 2 ns, and judge the start
       on the ring (within 0.1 %) and the bias drift (within 1 mV).
     - The lane prints both frequencies and the drift at four corners.
     - met. Idle and flush frequencies are 0.010, -0.022, 0.050 and 0.050 % apart at typical, slow, fast and
       cold, and every bias node drifts less than 0.7 mV from the release to the last compared bit (*Lane
       start*).
   * - DR-36
     - A coarse step can leave the rings 1.5 % slow while errors, d, jitter and energy hold.
     - major
     - The step comparison includes the ring's idle and flush frequency against a 0.5 ps run, within 0.05 %.
     - ring_step at four corners.
     - missed, pending (time_step). Against a 0.5 ps run the rings read 0.16 to 0.20 % slow at the lane's
       2.5 ps and 0.035 to 0.043 % slow at 1.25 ps (ring_step, four corners, outside CI). The lane keeps
       2.5 ps because halving it costs 58 % more CPU (*Lane start*).
   * - DR-37
     - The timing budget still assumes 0.05 UIpp of data-dependent jitter at the sampler.
     - major
     - The budget is redone from the lane's d_min and d_max and the ddff window bench.
     - Lane margins at four corners.
     - partly met. After setup and random jitter the early side keeps 0.027, 0.130, 0.073 and -0.003 UI at
       typical, slow, fast and cold and the late side about 0.4 UI (*Timing budget at the sampler*, Budget by
       corner). The early minimum at typical and cold is the first preamble edge's (DR-44), and d is moved
       later by DR-42.
   * - DR-38
     - The word comparison chose its own alignment and printed word_errors = 2 at slow where the words were
       right.
     - major
     - The word's alignment comes from the streams' comparison, and each word bit is checked against the
       stream bit it latched. A test covers a word that holds fewer than 64 compared bits.
     - Row word_errors, and the measurement tests.
     - met. word_errors is 0 at every corner, over 52, 100, 62 and 63 compared bits.

Review of the fourth landing
----------------------------

DR-39 to DR-43 came from reading the plan, the landed oscillator pair, idac, match_delay and the FLL against
the specification before the pair is drawn. DR-44 came from reading the landed lane's waveforms at the four
corners. Each changed the design as stated, and none eases a requirement. Figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-39
     - The main trim must take up the main-to-replica offset (0.75 %, 3 sigma), its drift with temperature
       (about 0.2 %, DR-27), the replica's lock residual and its tracking band (half a dac step each, plus two
       counts). At fast in band 0 near dac 61 the step is 0.48 %, so the trim needs about 1.5 %. A 1.0 % trim
       saturates there and leaves the main ring 0.3 to 0.5 % off.
     - serious
     - The oscillator pair's configuration holds the same figure to its own row main_trim_need, at least
       1.5 %. The locked row of 1.0 % stays as it is.
     - gvco_tune at four corners, on the schematic now and on the extracted pair later.
     - met on the schematic. gvco_tune reaches 1.90, 1.73, 2.65 and 1.83 % at typical, slow, fast and cold
       (main_trim_need, signoff/gvco_pair.toml). The six mismatch samples spread 1.52 % (one sigma), far
       past the 0.75 % of three sigma assumed here, and one ends 0.48 % off (pending, main_trim).
   * - DR-40
     - Every reference in idac scales with the band, so a trim unit that is a fixed share of a dac unit moves
       the ring by a share of the local dac step, from about 0.25 % (slow, band 3) to 0.48 % (fast, band 0).
       Five bits cannot give 1.5 % at slow and still keep 0.1 % a code at fast.
     - serious
     - The trim has 6 bits, signed with zero at the middle, at about a fifth of a dac unit a code. That gives
       about 0.05 % a code and 1.5 % of reach at slow, and 0.1 % a code at fast. pg_fll, pg_regs and the
       model widen with it, and the model takes the measured trim step at each corner.
     - main_trim_reach and main_trim_step at four corners, and the logic case with the trim at an end code.
     - met on the schematic. The trim unit is 0.188 of a dac unit, and the largest step is 0.069, 0.062,
       0.090 and 0.065 % at typical, slow, fast and cold (gvco_tune). The model bench measures the step at
       its corner, and the logic case trim_end holds the trim at code 63.
   * - DR-41
     - pg_fll moves the main trim back by one step after each dac move (trim_after_faster and
       trim_after_slower). Under drift common to both rings the dac move is the correction, so the take-back
       undoes it, and trim tracking counts only 256 ns chunks with idle on both sides. With bursts 0.5 us
       apart the tracking window never completes. At typical the main ring is then about 0.5 % off after
       +6 K, and at +12 K the trim reaches its end code with the ring about 1 % off. The logic bench's traffic
       (0.5 us of burst in 24 us) cannot show it.
     - serious
     - A dac move stands for both rings and leaves the trim alone. Trim tracking in idle windows takes out
       only the main ring's own drift against the replica, so the main ring stays within the replica's
       tracking band plus that drift.
     - Logic bench drift case with gaps shorter than 768 ns, the main ring within 0.4 % throughout.
     - met on the model with its test parameters. pg_fll has no take-back, trim tracking counts 64 ns
       chunks, and the gaps_12k case (bursts 0.5 us apart, +12 K) keeps the main ring within 0.264 %. That
       case runs the model without its idle stretch (pending, logic_short_gaps).
   * - DR-42
     - Centring d needs it 0.12 to 0.21 UI later (*Timing budget at the sampler*, Reading the budget), and
       still about 0.15 UI later over the compared bits alone (DR-44). match_delay cannot lose that much
       delay, because its dcc and clkbuf copies alone take 20.7 ps of its 40.7 ps, and the signed trim bank
       designed for it reaches only 5.3 to 8.0 ps later.
     - serious
     - The shift is taken on the clock side, which tracks the ring. The clock output cell of each ring is fed
       from c3 instead of c2 (one cell, UI/4), and match_delay is lengthened by a few ps so that trim code
       zero sits at the centre of the measured window. The trim then moves d at least 0.15 UI either way.
       The pair changes before it is drawn, and the first-edge phase sweep (DR-29) is rerun.
     - Lane margins at four corners, each side at least 0.15 UI after random jitter, and the phase sweep at
       four corners.
     - partly met. Both rings' clock outputs are tapped from c3 and match_delay is lengthened. At typical
       the lane keeps 0.217 UI early and 0.241 UI late after random jitter, before the band references
       changed. The 5-bit signed d trim reaches only 5.5 to 7.4 ps either way against 9.4 ps (pending,
       sampling_margin), and the phase sweep finds bad bits past the 8th at slow (pending,
       burst_phase_sweep).
   * - DR-43
     - main_trim_step is the largest move between adjacent trim codes, so a gvco_tune run code by code costs
       about 43 ring runs a corner (every trim code, the band ends and the nearest dac). That is 11 to 43 CPU
       minutes a corner on the schematic, before extraction adds to it.
     - major
     - gvco_tune steps the trim codes inside one transient a corner and measures the step at the carries and
       the end codes. It prints its CPU, and its budget comes from one measured corner.
     - cpu_s of gvco_tune, and the CI wall time.
     - met. gvco_tune steps 18 trim codes inside one 130 ns transient a corner and takes 552 to 802 CPU s a
       corner, more than planned, because at slow the steering node needs each code held for 7 ns.
   * - DR-44
     - The lane's early margin takes d_min over every data edge of the burst, and at typical and cold that
       minimum is the first preamble edge, whose clock edge comes from a free-running ring only partly
       realigned. The first edge's d is 0.086, 0.175, 0.159 and 0.056 UI at typical, slow, fast and cold,
       while d_min over the compared bits is 0.152, 0.187, 0.147 and 0.179 UI. In a stressed held-start run
       at fast outside the project the first edge's d fell to 0.001 UI and the first preamble bit was lost
       (first good bit 2), while the compared bits kept d of at least 0.192 UI. The budget's early side of
       -0.003 UI at cold is therefore the first preamble bit's, and the steady-state early side is about
       0.12 UI after setup and random jitter, against about 0.4 UI late.
     - major
     - The lane prints the margins over the compared bits (early_margin_ui, late_margin_ui) and, apart from
       them, the first edge's d as the lock margin. The timing budget gives both. Centring aims at the
       compared bits' margins, and the phase sweep prints the first edge's d at every start phase.
     - Lane margins at four corners, and the phase sweep.
     - met at typical. The lane prints early_margin_ui and late_margin_ui over the compared bits and
       first_edge_d_ui apart (0.419 UI at typical), and the phase sweep prints the first edge's d at every
       phase. The other corners come from the next CI run.
