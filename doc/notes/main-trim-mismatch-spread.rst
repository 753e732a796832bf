Main-to-replica offset under mismatch
=====================================

In the first six fixed-seed mismatch samples of main_trim at typical (``make main-trim``, schematic, kit
mismatch models, before the band references followed part of vbe) the main ring sat -2.67, +0.07, +1.72,
+0.41, +0.27 and -1.26 % from the replica at trim code 32, a spread of 1.52 % (one sigma over six samples).
The plan assumed about 0.75 % at three sigma. Sample 1 took trim code 0 and still ended 0.48 % below 8 GHz,
against 0.4 %, because the trim reaches 1.88 % at typical.

With the band references that follow part of vbe the same bench gave +0.67, +0.19, +0.07, +2.33, +0.16 and
-1.04 % (1.1 % one sigma), and every sample ended within 0.4 % of 8 GHz, sample 4 at +0.397 % with the trim
at code 63 (``signoff sim signoff/gvco_pair.toml main_trim --corner typical --samples 6``, schematic).

Where the offset comes from
---------------------------

The six samples were run again outside the project with the mismatch switched off by device type
(``mm_ok=0`` on each instance of the type, in copies of the samples' decks):

=================================== ============================================ ========== ========
Mismatch on                         Offset at trim code 32, %                    Mean, %    Sigma, %
=================================== ============================================ ========== ========
every device                        +0.67 +0.19 +0.07 +2.33 +0.16 -1.04          +0.40      1.10
npn13G2 alone                       -1.59 +0.52 -0.13 +2.10 +0.02 -0.66          +0.04      1.25
MOS and rppd, no npn13G2            +1.00 -0.08 +0.69 +0.70 +0.85 +0.75          +0.65      0.37
=================================== ============================================ ========== ========

The remaining devices did not keep the draws of the full samples (sample 1 moved from +0.67 to -1.59 % with
the npn13G2 devices alone), so the rows are not the same dies split into parts, but their spreads compare. The spread comes from the npn13G2 devices. The kit draws
their emitter area with a sigma of 10 % for every device whatever its Nx (qarea in the kit's HBT mismatch
model), so a larger HBT in the rings does not reduce it, and the remedy is the trim's reach. The MOS and rppd
devices add a spread of 0.37 % and shift the mean by +0.65 % against the +0.10 % of the nominal run, a shift
that was not traced.

A reach of three sigma, 3.3 % either way, needs 0.105 % a code at typical with 64 codes, against the locked
step of at most 0.1 %, and the fast corner's step is about 1.3 times typical's. The 6-bit linear trim
therefore holds about 1.7 sigma at typical, and a sample beyond it ends outside 0.4 % of 8 GHz.
