.. ==============================================================================
.. design_review.rst  Review of the plan and its fixes
.. ==============================================================================

1. Design review
================

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases at the worst corner. A second reading of the plan
against the specification added four cases. The first cut in transistors was
then reviewed from the netlists, benches and records of one whole sign-off,
and the plan's changes after it were reviewed once more. Each case that held
is listed below with its fix and the run or test that covers it.

1.1 Cases from the first review
-------------------------------

The table gives the failing case, its severity, the fix now in the design and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Words held for four LO periods put the negative sideband's copy at
       twice the LO onto the image, -36.3 dBc at LO/32 for any data instant.
     - serious
     - Each cell's source is split in two halves whose data change a quarter
       LO period apart. The 1-unit cell stays whole.
     - image row, both ranges; known-answer tests of the measurement code
       (unsplit -36.3 dBc, split below -60 dBc) and of the model on square
       LOs; the model_image row and its planted fault (a second half clocked
       with the first)
   * - A constant half LSB leaves the search error one-sided, up to -3.18 %
       at ff_hot.
     - serious
     - TRIM_HALF is low during the search and high after it.
     - fs_low and fs_high; the sweep of target codes in the logic bench
   * - A trim span of -19.5 % to +31.9 % misses a reference 25 % low.
     - serious
     - IT = IREF (52 + code)/64 with reset code 12, a span of -22.9 % to
       +23.1 %, and a reference amplifier offset under 2 mV at 3 sigma.
     - fs_low and fs_high at ss_cold and ff_hot, with the end code and
       TRIM_SAT printed
   * - A comparator error divided by the replica current reads 8 times too
       small.
     - serious
     - The error is (trip current - replica current) / Iu, as a magnitude.
     - cmp_error and cmp_error_mismatch
   * - Node S climbs to the reference source's rail whenever the replica
       carries less, on a thin-oxide input.
     - serious
     - S is held at the trip level while the code settles, then integrates,
       and is clamped near the trip level.
     - cmp bench from both sides; the trim bench prints the highest voltage
       of S
   * - The reference amplifier's tail has 20 mV at ss_cold with its inputs at
       0.45 V.
     - serious
     - The amplifier inputs sit at a tap of 7/24 of VEB.
     - refloop prints the tail's VDS (0.187 V at ss_cold); startup at
       ss_cold
   * - The bench CPU time was never multiplied by corners, ranges and samples.
     - serious for landing
     - Benches that need no running LO hold it, ratio and drift are operating
       points, and the LO starts only once the search is done.
     - .ci/run prints each configuration's time; the README lists each
       bench's CPU time
   * - A kit flop spreads from 0.17 to 0.66 ns, so at ss_cold a data change
       can land on an LO_Q edge.
     - minor
     - The retiming flop is a leaf of 13 transistors, and the LO buffers
       carry two stages more than the data clock buffers, so the data change
       follows its LO edge at the switch gates by a delay that tracks the
       corners. The first cut marked this case fixed while its covering row
       was still open.
     - the data_instant rows of the clocks bench (100 to 476 ps at every
       corner, CLK_D moved 150 ps early and late); image row
   * - The VB line needs 446 ns of a 500 ns step to settle at ss.
     - minor
     - Each trial spends 500 ns with S held before it integrates for 500 ns.
     - cmp bench, fs_low and fs_high
   * - The power margin was stated as 13 mW, and the whole-circuit figure was
       to be read at the balun output, which attenuates the LO/32 sidebands
       by about 4 dB.
     - minor
     - The margin is 15 mW, and the whole-circuit figure compares the
       differential pin current with the ideal of the same words.
     - power row; main_typical and main_corners
   * - TRIM_SAT is raised when code 0 is the right answer.
     - minor
     - TRIM_SAT follows one more comparison at the end code, with the half
       LSB only at code 31.
     - cases in the logic bench (right answers of 0 and 31, targets outside
       the span, missing reference)

1.2 Cases from the second reading
---------------------------------

The table gives the four further cases in the same form.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The second half's flop samples the first half's output, and at ss_cold
       it keeps the old bit.
     - serious
     - The decoder changes the bits on the falling edge of CLK_D, and both
       halves' flops sample the pins directly.
     - logic bench (bits hold until the falling edge); image row
   * - An amplifier offset of the wrong sign can hold the reference in a
       resistor-only state.
     - serious
     - The start-up circuit releases only once the junctions conduct.
     - startup runs with the input pair skewed by +2 and -2 mV and prints the
       final current's deviation
   * - Error figures with only a maximum pass when large and negative.
     - serious
     - sideband_err_db, err_pct and drift_pct are magnitudes.
     - test of the whole-bench figure in both directions
   * - Two CLK_T edges a period cannot time hold, integration and strobe.
     - minor
     - CLK_T runs at 2 MHz with four cycles a trial: settle, integrate,
       strobe, store.
     - logic bench (no strobe while S is held); cmp bench timing

1.3 Cases from the review of the first cut
------------------------------------------

The first cut met 13 of its 14 transistor rows at the three corners. The table
gives the cases that its review showed, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One cascode pair shared by both halves of a cell made the settling
       after the second half's step depend on the first half's, so the
       halves no longer cancelled the hold image (-39.3 dBc at tt, -37.2 dBc
       at ff_hot, low range).
     - serious
     - Each half has its own g5v0d10v5 cascode pair, one device a leg, and
       four identical switch drivers, each the AND of its LO phase with a
       NAND of bit and sign. The 1-unit cell keeps its single pair.
     - image row at every corner in both ranges; the two-cell design slice
   * - The first half's data clock took its edge from CLK_D and the second's
       from LO_Q, so the quarter-period offset held only while CLK_D rose
       with LO_I, and the second clock pulsed twice a data period.
     - serious
     - Each data clock is its LO phase gated by the CLK_D window, through
       identical buffers, one pulse a data period. CLK_D is a window one LO
       period wide with its edges in the quarters where LO_I and LO_Q are
       both low.
     - clock_quarter row (within 5 ps, CLK_D moved 150 ps early and late, at
       every corner)
   * - The image window opened 8 LO periods after the LO started, before the
       record had settled, which left the figure uncertain by about 2.5 dB.
     - serious for the figure
     - The image, power and whole windows open 16 LO periods after the first
       word reaches the array, and the fund windows open 8 LO periods after
       each code reaches it.
     - image, fund, power and whole benches; the check against a window
       twice as long in the design failures
   * - The VCAS mirror put 2.29 V across a thin-oxide device at ff_hot and
       3.24 V with VDDIO alone.
     - serious
     - Every thin-oxide device that hangs from VDDIO sits under a g5v0d10v5
       device whose gate VDD holds.
     - supply row (VDD alone, VDDIO alone and both, at every corner)
   * - Five of the ratio bench's 90 samples fell outside the trim span.
     - serious
     - IT = IREF (40 + code)/52, with a smaller reference amplifier offset.
     - span_margin row over 30 samples at every corner
   * - S reached 1.49 V after an 8-LSB step in the high range, and the cmp
       bench ran the low range only with 1 uA preconditioning steps.
     - serious
     - The clamp taps come from a divider of their own, so hold current into
       VT no longer lifts them, and the lower clamp is damped. The cmp bench
       precedes its first trial with the search's largest step, and a bench
       of its own runs the high range.
     - s_max row of the trim bench; cmp_error, cmp_error_mismatch and
       cmp_high
   * - The SAR's first trial settled for half the time of the others, and a
       logic that released S on the edge that applied the next code passed
       the logic bench.
     - serious
     - Every trial takes four CLK_T cycles, the first included.
     - the logic bench's trial monitor, which fails on the old RTL and on
       mutants that release S early
   * - The decoder check compared a signal with itself.
     - serious
     - The bits are stored before CLK_D's rising edge and compared after it,
       with a new word every data period.
     - the logic bench, which fails on a decoder that changes on the rising
       edge
   * - One whole sign-off took about 400 CPU minutes.
     - serious for landing
     - The RF benches that measure a static or periodic code drive decoded
       PWL bits through the logic's buffers and carry no XSPICE element, the
       cell logic is cut to one bit and one sign flop a half with a leaf
       flop, and the whole bench runs its tone at LO/16.
     - the README's table of CPU minutes from the last whole run
   * - The ratio and drift benches read the split state of every cell.
     - minor
     - Both steer word A, as the trim bench does.
     - range_ratio, range_ratio_mismatch and drift
   * - Nothing checked the RF amplitude in the high range.
     - minor
     - The image bench compares its wanted sideband with the same run's
       static full scale, read while the LO is held.
     - image_wanted row in both ranges
   * - At tt the search ends at the reset code, so a dead search passed the
       whole bench.
     - minor
     - The whole bench's TRIM_DONE and TRIM_SAT before the LO starts are
       rows.
     - whole_done and whole_sat rows
   * - L and LB sat below mid-rail together for about 50 ps at every LO edge,
       so a half's source had no path.
     - minor
     - The LO buffers' last stage rises faster than it falls, so L and LB
       cross above mid-rail.
     - the clocks bench prints the crossing as a share of VDD
   * - The Makefile accepted any netlist with .subckt and .ends, so a missing
       symbol passed.
     - minor
     - The netlist rule reads xschem's log and netlist and fails on every
       error but the known bus-pin one, and on a missing instance.
     - tests/logic/test_netlist_rule.py
   * - The README's untrimmed high-range full scale was read before VB had
       settled, and its figures named no revision.
     - minor
     - The untrimmed full scale comes from the ratio bench's operating
       points, and the results name their run.
     - README results table
   * - The replica chain's noise, sampled over 0.5 us, is frozen into the
       trim code (0.3 % of full scale at 3 sigma).
     - minor
     - It is carried in the full-scale budget.
     - fs_low and fs_high

1.4 Cases from the review of the change
---------------------------------------

The plan's changes after the first cut were reviewed once more. The table
gives the five cases shown, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With CLK_D rising before LO_I, a decoder registered on that edge
       delivers its bits after the first half's clock at ss.
     - serious
     - The decoder changes its bits and signs on CLK_D's falling edge.
     - decoder_setup row of the clocks bench (bits 2.5 ns after CLK_D
       falls, the flow's bound); the flow's slack rows
   * - An LO held with LO_Q low never clocks the second halves, and one held
       with every phase low leaves every switch off.
     - serious
     - Wherever the LO is held, LO_I and LO_Q are high and LO_IB and LO_QB
       low, and CLK_D runs while it is held.
     - the held start of the image, fund, power and whole benches; the image
       bench's static full scale
   * - A range change after one search showed an untrimmed output as done.
     - serious
     - Each range keeps its own done and saturation flags beside its code,
       and TRIM_HALF is added only to a searched code.
     - the logic bench's range-change checks and their mutants
   * - The wider span raised the worst half LSB to 1.25 %, and the budget had
       left out the sampled chain noise.
     - moderate
     - IT = IREF (40 + code)/52 with a smaller amplifier offset, and the
       full-scale budget restated at 2.71 %.
     - span_margin row; fs_low and fs_high
   * - The simulation budget did not close.
     - serious for landing
     - The budget is rebuilt run by run from devices, window and step.
     - the README's table of CPU minutes from the last whole run

1.5 Cases from the review of the drawn core, the model and the logic
--------------------------------------------------------------------

The landed design, with every row met on the extracted core, was reviewed
once more from a whole sign-off in a clean clone, the RF records read again,
held-out words on the fund and image benches, and the netlists, benches and
model. The table gives the seven cases shown. Those marked open are carried
by the work that follows and stay open until their covering test stands.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model's edge response was fitted on the fund bench's own record
       and then compared with it, so a record with a 10 % (0.92 dB) swing
       error fitted within 0.037 dB.
     - serious
     - The unit current, the output admittance and each word's edge
       response come from block decks at the trimmed code, with each edge's
       swing from the block's static levels, and agreement is judged against
       a transistor run of the orthogonal code in both ranges.
     - model_agreement in both ranges; a known-answer test of a 10 % swing
       error
   * - The model's image of the LO/32 tone read -68.9 dBc against the image
       bench's -53.7 dBc at tt, and its two-tone IM3 equalled the rounding
       floor of ideal LOs.
     - serious for the model's rows
     - The wanted sideband's loss was traced to each word's edge response
       and the pins' load through the array's output admittance, both now
       in the model with block parameters; the image bench's image at
       reltol 1e-3 was found to be mostly the transient's own error, so the
       comparison runs it at 1e-4 and records the outcome in the datasheet.
     - a make target that runs both at tt in both ranges
   * - After the search's 8-LSB step onto a code near balance in the high
       range, S reached 1.416 V at tt and 1.512 V at ff_hot, above the
       1.4 V compliance of IREF_EXT, and no row saw it.
     - serious
     - S is held within 0.4 V of the trip level and at or below 1.4 V, the
       comparator benches feed IREF_EXT through a device-level source whose
       compliance ends at 1.4 V, and S's peak is printed on every bench
       that searches.
     - s_max rows of the trim, cmp and cmp_high benches; s_trip rows
   * - fund, image and power ran at the reset code, so the array carried 17 %
       less current at ss_cold and 17 % more at ff_hot than after trim.
     - moderate
     - Each RF deck finds its corner's code by operating points with the
       SAR's rule before its transient, prints it and runs at it.
     - fund, image and power rows, each with its trim_code
   * - main_typical passed with 0.009 dB to spare, because the RF path loses
       about 0.43 dB against the static full scale, so a trim landing 0.8 %
       low fails it.
     - moderate
     - Open. The RF loss is reduced by design to within 0.25 dB of the static
       full scale for any tone.
     - image_wanted at 0.25 dB; main_typical and main_corners
   * - The range ratio's 30 samples at ss_cold have a sigma of 1.00 %, so the
       limit lies 1.93 sigma from the mean.
     - serious for yield
     - Open. The range mirror is sized for a sigma of at most 0.6 % and drawn
       again with its common centroid.
     - a row of the ratio at 3 sigma beside range_ratio_mismatch
   * - The sign-off took about 405 CPU minutes and held 21.4 GB while eight
       RF runs shared the machine, and four more simulations beside it got
       eleven runs stopped by the kernel.
     - serious for landing
     - CI lets no more runs share the machine than its memory holds with
       2 GB to spare, and held starts, windows and tolerances were cut where
       A/B runs showed no figure moving beyond its tolerance.
     - the README's table of CPU minutes and peak memory; ci_time in the
       pending list while the sign-off exceeds 200 CPU minutes
   * - Slow devices at 1.62 V and 125 C left the units below VDSAT, and the
       replica's stack differed from a half's.
     - serious
     - Low-VT 4/0.35 switches, the replica's halves under quad switches.
     - fs_low_temp, fs_high_temp, range_ratio_temp
