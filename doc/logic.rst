Bring-up logic
==============

The logic sets the slice's codes at bring-up and holds them against drift. It counts the replica oscillator
and the main ring's word clock against the bench reference, searches the band, the dac and the main ring's
trim, then sets the CTLE code to the centre of the codes that a PRBS7 checker finds error-free, and keeps
tracking both rings once locked. It also turns the 64-bit word at 250 MHz into 128 bits at 125 MHz. The logic is
synthesisable SystemVerilog in ``rtl/``, one module a file, for the sg13g2 standard cells at VDD.

============== ====================== ==============================================================
Module         Clocks                 Function
============== ====================== ==============================================================
pg_logic       all                    Top level, reset synchronisers, idle synchroniser, code select
pg_regs        refclk                 Register port and error count
pg_sequencer   refclk                 Bring-up steps, time-outs and status
pg_fll         refclk, fll_clk, wclk  Replica and main ring counts, band, dac and trim searches, tracking
pg_ctle_search refclk                 CTLE code search
pg_prbs_check  wclk, refclk           PRBS7 check of the word, error count to refclk
pg_gearbox     wclk                   Word capture, hclk and the 128-bit output
============== ====================== ==============================================================

Ports
-----

============ ====== ===== ========== ===================================================================
Port         Dir    Width Clock      Function
============ ====== ===== ========== ===================================================================
refclk       in     1                Reference, 125 MHz
rst_n        in     1     async      Reset, low active
fll_clk      in     1                Replica oscillator over 64, 125 MHz at 8 GHz
wclk         in     1                Main ring over 32, 250 MHz at 8 GHz
word         in     64    wclk       Word latch output, which changes on the falling edge of wclk
idle         in     1     async      High while no data is on the pad
addr         in     4     refclk     Register address
wdata        in     8     refclk     Write data
wr           in     1     refclk     Write strobe, one cycle
rdata        out    8     refclk     Read data of ``addr``, combinational
band         out    2     refclk     Oscillator band, to the idac
dac          out    6     refclk     Steering dac, to both rings and match_delay
trim         out    6     refclk     Main ring's steering trim, 32 at its zero
ctle_code    out    3     refclk     CTLE degeneration code
dcc_trim     out    4     refclk     dcc trim, from its register
d_trim       out    5     refclk     match_delay trim, two's complement, from its register
status       out    8     refclk     Status bits, as the status register
hclk         out    1     wclk       wclk over 2
data         out    128   hclk       Two words, ``data[63:0]`` the earlier, changing on the falling edge of hclk
============ ====== ===== ========== ===================================================================

refclk, fll_clk and wclk are unrelated. rst_n is asserted at once in every domain and released by a
two-stage synchroniser on each domain's own clock. idle is synchronised to refclk. The codes leave the
logic from refclk registers, through a multiplexer that selects the register values in manual mode.

Clock crossings
---------------

=================== ========================= =============================================================
Signal              From, to                  Crossing
=================== ========================= =============================================================
Replica count       fll_clk to refclk         16-bit free-running Gray counter, two-stage synchroniser
Word clock count    wclk to refclk            16-bit free-running Gray counter, two-stage synchroniser
Error count         wclk to refclk            Toggle handshake, the sums held from request to acknowledge
idle                pad side to refclk        Two-stage synchroniser
Word                word latch to wclk        Latched on the falling edge, captured on the rising edge
=================== ========================= =============================================================

The flow must treat the handshake's held sums and the Gray counters as asynchronous paths, and the word as
launched on the falling edge of wclk by tspc_demux8.

Bring-up
--------

A write of 1 to bit 0 of the control register starts bring-up. The sequencer runs three steps, each with its
own time-out in refclk cycles, and then stays locked with both tracking loops running.

==== ======= ============= ==========================================================================
Step Name    Time-out      Ends when
==== ======= ============= ==========================================================================
1    fll     131072 cycles A band brackets the target and the dac search is done, or no band fits
2    trim    131072 cycles The trim search is done and the tracking target is taken
3    ctle    131072 cycles Every code has been judged and the code is set
4    locked                Stays until the next start
==== ======= ============= ==========================================================================

A failure ends bring-up at the step where it happened. Its status bit and the step number stay until the
next start, and a time-out also stops the FLL and the search. The FLL keeps tracking after a CTLE failure.

Frequency loop
--------------

Both rings are counted over a window of 4096 refclk cycles (32.8 us). At 8 GHz the replica gives 4096 counts
(fll_clk at 125 MHz) and the word clock 8192, so one count is 0.024 % of the replica and 0.012 % of the main
ring. After every code change a window waits 512 refclk cycles for the idac and vload to settle.

A replica window starts only after the replica count has moved. A dead fll_clk therefore holds the FLL at
the start of its first window, and the sequencer's fll time-out ends bring-up with ``timeout`` set. A zero
count would otherwise read as a ring too slow for every band.

The word clock is counted only while the input is idle, because a burst realigns the main ring to the data.
The count is taken in chunks of 8 refclk cycles (64 ns). A chunk is added to the window only when it and the
chunks on either side of it were idle throughout, so the chunks next to each burst edge are dropped. A window
ends after 512 chunks, so the idle time of many short gaps adds up to a full window. A gap of 0.5 us gives
four to six chunks, and a window then takes about 110 us with 0.5 us bursts every microsecond. With a busy
input the window never ends, and the trim step times out.

The acquisition runs as follows:

1. Band search. Each band is counted at dac 32.
2. Bracket check. The band whose dac-32 count is nearest the target is counted at dac 0 and 63. It fits when
   the two counts bracket the target, and the order of the two counts gives the sign of the dac. A band that
   does not fit is marked, and the next nearest is tried. When no band fits, ``fll_fail`` is set.
3. Dac search. A binary search from the top bit keeps each bit while the count is not yet past the target.
4. Neighbour check. The code found and its two neighbours are counted, and the nearest of the three to the
   target is kept. Half the count difference between the neighbours is the dac step ``s``.
5. Trim search, with the dac held and the input idle. The main trim is counted at codes 0 and 63 for its
   sign, then searched from code 32 and checked against its neighbours in the same way against 8192 word
   clock counts. Half the count difference between the trim's neighbours is the trim step ``t``. ``trim_sat``
   is set when the code kept is 0 or 63.
6. Tracking target. The replica count of the first window after the trim is the target ``T``.

Once locked, the replica and the word clock are counted continuously:

- When the replica count is off ``T`` by more than s / 2 + 2 counts, the dac moves one code toward it. A move
  leaves the count at most s / 2 - 2 counts off on the other side, so the code cannot move back while the
  ring stands still.
- A dac move changes both rings by the same share, so it corrects the main ring too, and the trim is left as
  it is. Both windows restart after the move.
- The main ring is expected at 8192 + 2 (R - T) word clock counts, where R is the replica's latest window.
  When an idle window's word clock count is off that by more than ``t``, the trim moves one code toward it
  and the main window restarts. The trim therefore takes out only the main ring's own drift against the
  replica (its offset changes with temperature), and not the common drift that the dac follows.

The replica's count at 8 GHz is fixed by the reference, so tracking holds the replica within s / 2 + 2
counts of the count found right after the trim, and the main ring within that band plus one trim step.

CTLE search
-----------

The search takes the codes 0 to 7 in turn. After each code change it waits 512 refclk cycles, so that errors
of the previous code still in the checker and the handshake are dropped, and then counts checked words. A code
is error-free after 1024 words (65536 bits) with no error, and is left at its first error. The result is held
in the clean register.

The code set is the centre of the error-free codes. An even number of them takes the lower of the two middle
codes, because extra boost only amplifies crosstalk on the short channel. When the error-free codes are not
contiguous, the centre of the longest run is taken, and of two runs of the same length the lower one, so that
an error-free code isolated among failing codes is not mistaken for the middle of an open range. When no code
is error-free, ``ctle_fail`` is set and the code is 0.

========================== =========
Error-free codes           Code set
========================== =========
0 to 7                     3
1 to 5                     3
0 to 5                     2
0 to 2 and 5 to 7          1
1 to 2 and 4 to 6          5
none                       0, ``ctle_fail``
========================== =========

After code 7 the search sets the code and waits another 512 cycles before it signals done, so that errors of
code 7 still in flight are not counted as the lane's. Words count only inside bursts, so the search needs data,
and on an idle input the sequencer's ctle time-out of 131072 cycles ends bring-up with ``timeout`` set. With
30 us bursts one code takes about 8.2 us.

The clock is launched by the data edge whose bit it samples, so in the lane model every code is error-free on
both channels unless crosstalk or loss closes the eye (late margin 0.46 to 0.64 UI at every code with the test
parameters). The code then falls at the middle of the range. Crosstalk rises with boost, because the far-end
coupling grows with frequency, so it closes the top codes first and moves the centre down.

PRBS check
----------

The word holds 64 consecutive bits, ``word[0]`` the earliest in the lane model's order. Every eighth bit
(bits s, s + 8, ... s + 56) is taken as a stream, and each of the eight streams is checked on its own with
x^7 + x^6 + 1, using the last seven bits of the same stream in the previous word. A PRBS7 sequence taken every
eighth bit is the same sequence, so the check holds whatever the order of the bits within each group of eight,
as long as it is the same in every group, and needs no knowledge of the demultiplexer's rotation. A word is
checked only when the two words before it and the word after it contain a one, because the idle zeros and the
preamble break a stream's recurrence for its next seven bits. A single wrong bit is counted three times. The
checked words and the error bits are summed in the wclk domain and handed to refclk by the toggle handshake.

Gearbox
-------

The word latch changes on the falling edge of wclk, and the gearbox captures it on the rising edge. hclk is
wclk divided by two. ``data`` takes the word captured while hclk is high as its upper half and the one before
it as its lower half, and changes on the falling edge of hclk.

Registers
---------

All registers are in the refclk domain. Codes marked live read the value on the slice's port. Their written
value is used only in manual mode.

======= ============ ====== ====== ===========================================================================
Address Name         Access Reset  Content
======= ============ ====== ====== ===========================================================================
0       control      rw     0x02   bit 0 start (write 1, reads 0), bit 1 track, bit 2 manual
1       status       r             Status bits below
2       step         r      0      Step running, or the step that failed (0 idle, 1 fll, 2 trim, 3 ctle, 4
                                   locked)
3       band         rw     0      Band, live
4       dac          rw     32     Dac code, live
5       ctle         rw     0      CTLE code, live
6       dcc_trim     rw     8      dcc trim, bits 3 to 0
7       d_trim       rw     0      match_delay trim, bits 4 to 0, two's complement (-16 to 15). Reads
                                   sign-extended to 8 bits. Positive codes sample later
8       main_trim    rw     32     Main ring trim, bits 5 to 0, live. 32 is the zero of the trim, and a
                                   higher code slows the main ring
9       errors_low   rw     0      Error count, bits 7 to 0. A write clears the count
10      errors_high  rw     0      Error count, bits 15 to 8. A write clears the count
11      clean        r      0      Bit n set when CTLE code n was error-free in the last search
======= ============ ====== ====== ===========================================================================

The reset values of the live codes are those of the FLL and the search before a start. The error count sums
error bits while locked, saturates at 65535, and clears at every start. Tracking runs while bit 1 of the control
register is set. A write to the control register sets all three bits, so a start with tracking is a write of
0x03. Addresses 12 to 15 read 0.

=== ========== ===================================================================
Bit Name       Set when
=== ========== ===================================================================
0   busy       A bring-up step is running
1   locked     Bring-up has ended without a failure
2   fll_fail   No band brackets the target between dac 0 and 63
3   trim_sat   The trim search ended at code 0 or 63
4   ctle_fail  No CTLE code was error-free
5   timeout    A step did not end within its time-out
=== ========== ===================================================================

``trim_sat`` does not stop bring-up. The main ring is then left off 8 GHz by what the trim cannot reach.

Verification
------------

The logic bench (``python3 -m benches.logic``) closes the loops around the lane model
``model/pg_lane_model.sv`` with its fixed test parameters (``tests/cases/model_params.txt``), or, where the
model is absent, around the small stand-in plant ``benches/logic/plant_standin.sv`` with
``tests/cases/logic_standin.params``. It builds once with Verilator and runs each case from reset with a start
through the register port. The testbench acts as the link: the input is idle through the FLL and trim steps,
carries 30 us bursts with 2 us gaps during the CTLE search, and 0.5 us bursts every 24 us once locked (every
microsecond in gaps_12k, which runs the model with ``+no_skip``). The main
ring's frequency is measured in the testbench over eight wclk periods inside the idle gaps.

============== =============================================== ==========================================
Case           Lane                                            Checked
============== =============================================== ==========================================
long           Long channel                                    Locked, no error in 400 us of bursts, main
                                                               ring within 0.4 %, replica within the
                                                               threshold of the target, no reversed move,
                                                               two main windows ended or more, trim off
                                                               its end codes
short          Short channel                                   As long
crosstalk      Short channel, both far-end pulses times 10     As long, and its CTLE code below the long
                                                               channel's
no_band        Every band's frequency times 0.7                fll_fail, step 1, held for 100 us
dead_fll_clk   fll_clk held low at the logic's input           timeout, step 1, held for 100 us
no_clean_code  Every code in error                             ctle_fail, step 3, no clean code, held
trim_end       Main-to-replica offset 0.4 % beyond the trim's  trim_sat with the trim at 0 or 63, held
               reach (2.64 % with the test parameters)
drift_5k       +5 K over 1 ms after lock                       As long, and at least one dac move when
                                                               5 K moves the ring by more than 0.5 %
gaps_12k       0.5 us bursts every microsecond once locked,    As drift_5k
               +12 K over 1 ms after lock
ramp_60k       Offset 0.75 %, 60 K ramp from the end of the    As long, from the end of the trim to the
               trim at 0.001 % of f a microsecond              end of the run
============== =============================================== ==========================================

In the crosstalk case the bench multiplies both neighbours' pulses of the short channel in the test parameters
by 10, which puts the far-end coupling at about -6 dB at 8 GHz. In the lane model that closes codes 6 and 7 of
the short channel and leaves its lower codes error-free, while the long channel keeps every code. On the
stand-in plant every code outside a window of codes has errors, the crosstalk case keeps the lower half of the
long channel's window on the short channel, and the no-clean-code case empties the window. The lane model has
no parameter that spoils every code, so in that case the testbench inverts bit 0 of the word
whenever bits 1 and 9 are both set. A reversed move is a dac move opposite to the move before it.

The bench prints ``failures`` (failed checks of all cases, and the crosstalk case's code not below the long
channel's), ``cases`` and ``unknown_outputs``. The last comes from a reset test in Icarus (``iverilog
-g2012``), which runs pg_logic alone with all three clocks, and counts the output bits that are unknown while
reset is held, on release, at every register address and 2 us later.

Results
-------

The figures below come from ``python3 -m benches.logic`` on the lane model with the test parameters, run one
case at a time (PARALLEL 1), which took 247 CPU seconds (``cpu_s``).

========================================= ========================================================
Figure                                    Lane model
========================================= ========================================================
Codes, long channel (band, dac, trim,     1, 31, 37, 3
CTLE)
CTLE code, short channel                  3
CTLE code, short channel with crosstalk   2
Error-free CTLE codes                     0 to 7 on the long and short channels, 0 to 5 with
                                          crosstalk
Bring-up time, long channel               1070 us
Worst main ring error, long and short     0.007 %
Worst main ring error, +5 K               0.228 %, 1 dac move
Worst main ring error, gaps_12k           0.264 %, 3 dac moves, 12 main windows
Worst main ring error, 60 K ramp          0.308 %, 15 dac moves
Trim, trim_end                            63, trim_sat set
Reversed dac moves, all cases             0
Errors while locked, all cases            0
no_band, dead_fll_clk, no_clean_code,     pass
trim_end
failures                                  0
cases                                     10
unknown_outputs                           0
========================================= ========================================================

The main ring errors are measured in the idle gaps only, where the ring runs free. With the trim tracking
the main ring against the replica, the main ring moves with the replica inside the replica's tracking band
(half the dac step plus two counts), so the drift cases sit nearer that band than they did when the trim was
held at 8192 counts. The search's 2 us gaps fill a main window too, now that the chunks are 64 ns.

On the stand-in plant (``python3 -m benches.logic`` with the lane model absent, one case at a time, 28 CPU
seconds) all ten cases passed with 0 failures and 0 unknown outputs. The search set code 3 on the long channel (error-free codes 1 to
5), code 1 on the short channel (0 to 3) and code 2 with crosstalk (1 to 3).

The planted fault ``tests/faults/logic_track_sign.patch`` reverses the direction of the dac tracking step.
With the margin search that this search replaced, the full bench on the lane model gave 5 failures with it
(drift_5k and ramp_60k lost the replica, by 283 and 540 counts, the main ring was 5.9 % and 11.7 % off, and the
ramp made errors while locked), and on the stand-in plant 6 failures. Rewritten for the 6-bit trim's tracking
step, it gave 2 failures in drift_5k on the lane model (the replica 272 counts off its target and the main ring
6.9 % off), in a run of the long and drift_5k cases only.

.. image:: img/training_trace.png

The figure shows the long case's bring-up: the replica count error and the dac code through the band, dac and
trim searches and in tracking, the word clock count error and the main trim code of the trim search, then the
CTLE codes. It is made by ``doc/plots/training_trace.py`` from ``training_trace.csv``, which
``python3 -m benches.logic --case long`` writes in its work folder, and was last drawn from that run on the
lane model with the 6-bit main trim (model, with the parameters in tests/cases/model_params.txt).
