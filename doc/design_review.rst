Design review
=============

The architecture was reviewed before any circuit existed, against the specification alone, by reviewers who
worked concrete cases through it. A second reading of the plan added DR-16 to DR-19. The table keeps each
failing case, its severity, the fix taken into the design and the test or run that covers it, with that
test's status at the last CI run. Status words mean: met (the covering row or test passes), printed (the
figure is printed and judged by no row yet), pending (listed in signoff/pending), not built (the covering
part does not exist yet).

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
     - lane prints d_ui and narrowest_bit_ui; rows jtol_160mhz, prbs_long, ctle_eye.
     - printed; d 0.28 UI and narrowest bit 0.77 UI at typical with 0 errors in 124 bits (lane, schematic);
       other corners not run
   * - DR-2
     - Triode PMOS loads make the cell delay follow 1/beta, so f spreads about 2:1 over corners and a tail DAC
       only changes the swing. No band brackets 8 GHz at the extremes.
     - serious
     - The DAC steers constant tail current between multiplexer and cross-coupled pair; a replica-bias loop
       holds the loads at an rppd reference chosen by the band bits.
     - make bands (replica at dac 0 and 63, every band, four corners); row osc_freq_error; logic case with no
       fitting band.
     - bands met at four corners (doc/band_coverage.rst); osc_freq_error pending
   * - DR-3
     - match_delay had no tuning, so it drifted 0.07 to 0.10 UI from the tuned ring at the corner extremes.
     - major
     - match_delay copies the tuned cells under the same band, vload and a third DAC output.
     - lane prints d_ui at every corner; prbs_long at slow and fast.
     - met at typical (lane, 0 errors); the lane has not run at the other corners
   * - DR-4
     - sg13_lv tails and sinks at VCC - VBE exceed 1.5 V; the off HBT of a follower-fed stage sees 2 VBE.
     - major
     - Limits per device; sg13_hv, rppd or a cascode above 1.2 V; followers only where a stack needs them.
     - ctle_ac, gvco_ddj and cmos_demux print vce_max_v and lv_max_v at every corner.
     - printed; with keepers in the TSPC stages cmos_demux peaks at 1.478 V across an sg13_lv device at fast
       (doc/notes/cmos-tspc-feedthrough.rst), and the ddff and CML tree latches peak at 0.31 to 0.41 V of
       base-collector forward bias for a few ps at each clock edge
   * - DR-5
     - Replica and main differed in load, loop and random mismatch by more than the 0.4 % row.
     - major
     - Identical loads (the replica drives a dcc copy); the main measured in both loops.
     - osc_freq_error on both oscillators; a fixed-seed mismatch run of main against replica.
     - pending
   * - DR-6
     - The FLL ran once after reset, so a few kelvin of drift after lock moved the ring by up to 0.8 %.
     - serious
     - The FLL keeps counting once locked and moves the dac by one code when the error exceeds half a step
       (DR-16).
     - model case ramping the ring by +5 K after lock; logic case for the tracking step.
     - met on the model with its test parameters (logic bench drift_5k, one dac move)
   * - DR-7
     - With 16 UI of flush the last group could complete too late, so bits_compared read 123.
     - major
     - 40 UI of flush; the comparer requires the last compared bit to be sampled 2 UI before the record ends.
     - bits_compared at every corner; tests/test_compare.py with the last bit at each of the 8 group positions.
     - met (test)
   * - DR-8
     - Random jitter in the model against silent transistors made the jitter agreement fail a correct model.
     - major
     - The comparison runs the model without random jitter, on the lane's own stimulus, seeds, codes and corner.
     - rows model_eye_agreement and model_jitter_agreement.
     - eye 0.31 % met at typical; jitter pending at 69.5 % (transistors 0.133 UIpp against the model's
       0.041 UIpp), because the ring takes up only part of each data edge's displacement and match_delay's
       delay depends on run length, and the model carries neither; no lane at the other corners
   * - DR-9
     - The clock edges between ddff, dividers and TSPC were not fixed, and the lane stopped before the TSPC.
     - major
     - Each divider toggles on the edge opposite to the stage before it; the TSPC samples on the opposite
       2 GHz edge; the lane runs through the word latch.
     - lane errors and word_errors; cmos_demux with the offset swept by a quarter period either way.
     - cmos_demux met at four corners; lane 0 errors in 124 bits and 0 word errors in 97 bits at typical
   * - DR-10
     - Silent devices leave a ring at its balanced point for 1.2 to 2.2 ns after the operating point.
     - major
     - Initial conditions on a ring node in every deck; a separate power-up deck.
     - lane and gvco_ddj print clock_swing_ratio at the end of the idle bits.
     - the lane starts from the slice's operating point with a push on each ring; power_up bench at four corners
   * - DR-11
     - Eq. (7) of the burst-mode paper is the small-angle form of Eq. (6), too pessimistic above 400 MHz.
     - minor
     - make jtol holds the model within a stated band below Eq. (6).
     - make jtol; a test of the bound against hand values.
     - make jtol with the model's test parameters: 0.883 to 0.930 of the bound from 10 MHz to 1 GHz, held within
       0.85 to 1.0
   * - DR-12
     - The lane left out the TSPC and the replica's divider chain, and had no quiet-neighbour run.
     - minor
     - The lane contains every block of the energy row, and a CTLE-only run with quiet neighbours.
     - row energy with each block's share; crosstalk_penalty.
     - met at typical: 21.9 pJ/bit (lane, schematic)
   * - DR-13
     - CI came to 32 to 54 minutes against its 30 minute aim.
     - major
     - Model parameters read at run time; faults on single-corner short rows.
     - wall time of each CI run recorded with its landing.
     - recorded with each landing: the CI run of commit db2ace9 took 70 minutes 47 s on 8 cores
   * - DR-14
     - The CTLE targets equalled the rows, so the best long-channel code was the last one.
     - minor
     - At the slow corner at most 1 dB at code 0 and at least 8 dB at code 7.
     - rows ctle_boost_low and ctle_boost_high; trained codes printed.
     - met (0.19 dB and 8.25 dB at slow)
   * - DR-15
     - The oscillator's wiring was not settled by the reference text, and three readings fail in a binary
       timing model.
     - serious
     - The wiring is chosen in a behavioural model of band-limited cells and must pass a stated proof. Two
       adjacent cells that flip polarity with the data pass it, and the opposite-cell reading fails.
     - behav/realign_proof.py (doc/gvco_wiring.rst); gvco_ddj and lane print added and lost clock edges.
     - proof met (32 of 32 phases in five conditions); gvco_ddj 0 added and 0 lost
   * - DR-16
     - One count of the 4096-cycle FLL window is 0.024 %, a dac step about 0.5 %. Tracking on any error over
       one count moves a locked code off its best value and back every window, and the main ring can then
       sit 0.55 % off.
     - serious
     - Track only when the count is off by 12 or more (0.29 %, over half a step). The logic bench's drift case
       checks that the code does not alternate.
     - logic bench, drift case.
     - met on the model with its test parameters; the threshold is half the measured step plus two counts
       (DR-24)
   * - DR-17
     - The main-to-replica budget of 0.1 % (3 sigma) needs over 200 um2 of gate a load, more than the cell can
       drive; realistic loads give about 0.75 % (3 sigma), and no run looks at mismatch.
     - serious
     - A steering trim for the main ring alone, set at bring-up by counting wclk against refclk with the input
       idle; a fixed-seed mismatch run of the main-to-replica difference.
     - mismatch run of gvco_pair; osc_freq_error on the main ring.
     - pending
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
     - The word latch updates on the falling edge of wclk and the logic captures on the rising edge; the flow's
       input delays come from the simulated tspc_demux8 outputs.
     - lane reads the word on the rising edge of wclk; flow input delays.
     - tspc_demux8 latches on the falling edge; flow not built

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
     - lane from the operating point at four corners; power_up bench at four corners.
     - superseded by DR-30 for rx_slice; power_up settles within 34 ns at four corners (doc/power_up.rst)
   * - DR-21
     - Two data edges 9 to 20 ps apart at the ddff input stopped the edge finder, so no lane figure was
       printed.
     - major
     - The comparison is printed first. Edges closer than 0.25 UI are counted as runts and merged.
     - lane prints runts; tests of the merge with a known runt.
     - met; 0 runts at typical
   * - DR-22
     - The dcc trim is a register that nothing sets, and clock DDJ with mismatch reached 0.097 UIpp.
     - serious
     - The mismatch DDJ is split into duty and realignment parts; a duty detector read by the sequencer, or a
       smaller duty spread in gvco_pair, is still to come.
     - clock_ddj_mismatch; gvco_ddj prints duty_error_ui, data_skew_ui and realign_uipp.
     - pending; with node sets on idac's nets every sample reaches its operating point and takes the dac
       nearest 8 GHz, four of six meet 0.08 UIpp at typical and samples 1 and 3 miss on duty error (0.142
       and 0.125 UIpp), which needs the trim search (doc/notes/gvco-ddj-mismatch-figures.rst)
   * - DR-23
     - 8 GHz sits 2.6 % inside the top of the best band at slow and 1 % inside the bottom at fast.
     - serious
     - Each corner needs a band with 3 % to spare at the nearer end, on the extracted pair.
     - osc_coverage (gvco_tune, extracted pair); crossed-corner table.
     - pending; gvco_pair not drawn
   * - DR-24
     - Setting the main trim while tracking holds the replica turns the replica's lock residual into a fixed
       main-to-replica offset.
     - serious
     - Tracking is held during the trim; the first count after the trim is the target; the threshold is half
       the measured step plus two counts.
     - logic bench drift cases.
     - met on the model with its test parameters (drift_5k, ramp_60k)
   * - DR-25
     - A straight line between dac 0 and 63 puts the model's frequency 0.63 % off at mid-band.
     - serious
     - The model takes f at dac 0, 16, 32, 48 and 63 and interpolates piecewise-cubic.
     - osc_freq_error with the model's frequency beside the transistors'.
     - model bench outside CI at typical: 0.087 % at the trained codes, model beside transistors; slow not
       trained
   * - DR-26
     - A trim of a quarter dac step reaches only about 0.5 % either way.
     - serious
     - A 5-bit trim on the main ring alone, at least 1.0 % either way in steps of at most 0.1 %.
     - main_trim_reach and main_trim_step (gvco_tune); logic case with the trim at an end code.
     - logic case met on the model; the trim is not yet in idac and gvco_pair
   * - DR-27
     - A trim set at 25 C over-corrects by about 0.2 % at 85 C, because the offset falls with temperature.
     - serious
     - The trim is tracked on the main ring in idle gaps; the model's offset scales with temperature.
     - logic bench drift case with a 60 K ramp and a 3-sigma offset.
     - met on the model with its test parameters (main ring at most 0.17 % off)
   * - DR-28
     - A working lane has more clock edges, about 3.5 CPU s a bit, so CI grows past 30 minutes.
     - minor
     - Only block runs and training come before the transistor lane; other runs take the spare cores.
     - CI wall time at each landing.
     - the lane runs the model bench's block runs and training, then the transistor lane beside the CTLE-only
       runs and the model's run of its stimulus; the CI wall time of each landing is in the README
   * - DR-29
     - A data edge that lands while the ring output switches leaves a runt that dcc and clkbuf can square
       into an extra clock pulse, in a window a few picoseconds wide.
     - serious
     - The first-edge sweep is refined down to 1/128 of the period around the smallest ring runt at every
       corner.
     - refined phase sweep at four corners, recorded by its make target.
     - printed; typical, slow and cold on the schematic, worst first good bit 5, 5 and 11; fast not run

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
       settles, then released (doc/notes/lane-start.rst).
     - lane at four corners, printing the bias drift and the ring's idle and flush frequency.
     - met; 0 errors in 124 bits, first good bit 1 and no word error at four corners (signoff sim, and
       signoff run takes the lane at every corner)
   * - DR-31
     - A lane corner costs over an hour of CPU and CI took 128 minutes against its limit of 120.
     - major
     - KLU, only the read vectors saved, a larger maximum step checked against a 2.5 ps run, a shorter model
       characterisation, CI within 90 minutes of wall and 200 of CPU.
     - CI wall time and CPU at each landing; each bench prints cpu_s.
     - partly met; KLU and saved vectors are in, every bench prints cpu_s, and with pd settled before the
       release a lane corner costs 49 to 58 CPU minutes, so CI runs the lane at four corners; no larger step
       is taken, because 2.5 ps already reads the rings 0.2 % slow (DR-36), and total CPU stays above the
       aim of 200 minutes (README)
   * - DR-32
     - The sampler's setup and hold window is not measured, so the early margin is unknown.
     - serious
     - A ddff window bench; match_delay's trim two-sided; the lane prints early and late margins.
     - ddff window bench and lane margins at four corners; margin-scan plot.
     - partly built; the ddff window bench gives setup -0.7 to 1.1 ps, hold 0.0 to 2.5 ps and offset within
       0.2 mV at four corners, which leaves an early margin of 0.057 UI at cold against the lane's d
       (doc/notes/ddff-window.rst); the model bench measures setup, hold and offset at its corner and the
       model's sampler uses them, the lane prints early_margin_ui and late_margin_ui from them (not yet run
       on transistors), and match_delay's trim is still one-sided
   * - DR-33
     - The CTLE search ranks codes by a sampling-clock delay that exists in the logic and the model only.
     - serious
     - The search takes the centre of the error-free codes; sample_delay leaves the logic and the model.
     - logic bench crosstalk case; eye at every CTLE code on both channels.
     - partly built; sample_delay is out of the logic and the model, the search takes the centre of the
       error-free codes, and the logic bench's crosstalk case sets code 2 against the long channel's 3; the
       eye at every code is not tabled yet
   * - DR-34
     - At the measured rates the lane and the other benches exceed the plan's CPU table.
     - serious
     - The table is rebuilt from the CPU that each bench prints; a cheaper start; a shorter characterisation
       and cmos_demux sweep where no figure moves.
     - cpu_s of each bench; CI wall and CPU.
     - pending; cpu_s is printed; cmos_demux's sweep cut to two lanes moved lv_max_v by 0.3 mV, so it was not
       kept (doc/notes/cmos-demux-two-lanes.rst)
   * - DR-35
     - A 30 ns hold releases before the bias settles, and the ring then drifts by up to 2.2 %.
     - serious
     - Hold for the corner's settling time plus 10 ns, ramp the hold off over 1 to 2 ns, judge the start on
       the ring (within 0.1 %) and the bias drift (within 1 mV).
     - lane prints both frequencies and the drift at four corners.
     - met; with pd fed four times the reference, each hold set by the latest of vload, pd, the steering
       outputs and the rings, and 6 ns of free run, idle and flush are 0.010, -0.022, 0.050 and 0.050 %
       apart and every bias node drifts less than 0.7 mV from the release to the last compared bit
       (doc/notes/lane-start.rst)
   * - DR-36
     - A coarse step can leave the rings 1.5 % slow while errors, d, jitter and energy hold.
     - major
     - The step comparison includes the ring's idle and flush frequency against a 0.5 ps run, within 0.05 %.
     - step-size note.
     - missed; against a 0.5 ps run the rings read 0.16 to 0.20 % slow at the lane's 2.5 ps and 0.035 to
       0.043 % slow at 1.25 ps (ring_step, four corners); the lane keeps 2.5 ps because of its cost
       (doc/notes/lane-start.rst)
   * - DR-37
     - The timing budget still assumes 0.05 UIpp of data-dependent jitter at the sampler.
     - major
     - The budget is redone from the lane's d_min and d_max and the ddff window bench.
     - lane margins at four corners.
     - budget redone (doc/timing_budget.rst); after setup and random jitter the early side keeps 0.027,
       0.130, 0.073 and -0.003 UI at typical, slow, fast and cold and the late side about 0.4 UI, so d sits
       too early and is not centred yet (DR-32)
   * - DR-38
     - The word comparison chose its own alignment and printed word_errors = 2 at slow where the words were
       right.
     - major
     - The word's alignment comes from the streams' comparison, and each word bit is checked against the
       stream bit it latched; a test with a word that covers fewer than 64 compared bits.
     - row word_errors; measurement tests.
     - met at typical in CI (0 in 110 compared bits); 0 at slow, fast and cold from signoff sim waveforms
