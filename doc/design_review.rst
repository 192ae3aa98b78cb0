.. ==============================================================================
.. design_review.rst  Review of the plan and its fixes
.. ==============================================================================

1. Design review
================

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases at the worst corner. A second reading of the plan
against the specification added four cases. Each case that held is listed
below with its fix and the run or test that covers it.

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
       (unsplit -36.3 dBc, split below -60 dBc)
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
     - Both data clocks pass through identical gated buffers, the second
       gated by LO_Q, so their edges are a quarter LO period apart at every
       corner.
     - image row at every corner
   * - The VB line needs 446 ns of a 500 ns step to settle at ss.
     - minor
     - Each trial spends 500 ns with S held before it integrates for 500 ns.
     - cmp bench, fs_low and fs_high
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
