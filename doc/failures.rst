.. ==============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ==============================================================================

2. Design failures
==================

Each failure below was met in simulation on the schematic. The cause and the
fix are given for each, grouped by block.

2.1 Array and bias
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VB 1.03 V and VCAS 2.09 V at the high range, above the 2.0 V clamp
       level.
     - Unit sources of W = 8 um and L = 4 um ran at 0.45 V of overdrive, and
       cascodes of 2.5 um per unit added their own.
     - Units of W = 24 um, cascodes of 5 um per unit, and a low-VT diode for
       the cascode source level (VCAS 1.55 V low, 1.82 V high at tt).
   * - IT sat at 0.32 V, no headroom for the trim DAC.
     - Low-VT range mirror units of W/L = 2 needed 1.48 V of VSG.
     - Units of W = 44 um and L = 2 um (IT near 0.99 V at tt).
   * - The full scale of a running bench read 18 % low and crept upward.
     - The co-simulated logic's outputs are low at the operating point, so
       the chain starts at code 0 and the 110 pF VB line settles for hundreds
       of nanoseconds after reset.
     - The LO holds still for the first 0.5 us of every running bench. The
       image, fund and power benches now drive the trim pins at the reset
       code from the start, so 0.1 us is enough.
   * - Range mirror units lengthened from L = 2 um to 4 um moved the lowest
       range ratio over mismatch at ss_cold only from 3.9207 to 3.9239
       (ratio bench, 30 samples).
     - The spread at ss_cold comes mostly from the master stack against the
       array at two currents, where the units run near weak inversion when
       cold, not from the range mirror alone.
     - Reverted to L = 2 um. The row is met at 3.9207.
   * - The VCAS branch's thin-oxide current source had its drain at
       2.29 V at ff_hot in the low range, and at 3.24 V with VDDIO alone.
     - It hung straight from the PMOS diode that sets the branch current
       from VDDIO.
     - A g5v0d10v5 cascode with its gate on VDD sits above it (drain at
       1.6 mV with VDDIO alone; supply bench, every corner).

2.2 RF path and cell logic
--------------------------

Each failure below was met on the two-cell design slice, the clocks bench or
the image bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The slice's first transient stopped at 0.4 ps with "timestep too
       small" and took minutes per nanosecond before that.
     - KLU did not converge on the slice with the new retiming flop (the
       full decks converge). The slice feeds IT from an ideal source.
     - The slice runs with ngspice's default solver. The full RF decks keep
       KLU, which runs their transient 1.4 times faster.
   * - L and LB crossed at 0.39 to 0.70 V at tt, and the data reached the
       switch gates 373 ps after the LO edge. The slice's image read
       -48.4 dBc.
     - The kit-cell LO buffer rose in 334 ps and fell in 249 ps, and the
       data clocks, which carry 40 flops each, lagged the LO lines.
     - Transistor-level LO buffers whose last stage rises faster than it
       falls, with two stages more than the data clock buffers (L and LB
       cross at 54 to 59 % of VDD, data 134 to 296 ps after the LO edge over
       the three corners). The slice then read -51.2 dBc at tt and -55.1 dBc
       at ff_hot.
   * - A first skewed LO buffer crossed at 95 % of VDD.
     - Every stage alternated a strong pull-up and a strong pull-down, so the
       skews added up.
     - Balanced stages with only the last one skewed.
   * - Held words never reached the cells, so the static full scale read
       while the LO was held came from the operating point's flop states.
     - CLK_D idled low until the LO started.
     - CLK_D runs on the LO's grid from the start of the run, so both data
       clocks follow it while the LO is held.
   * - A keep-alive current of an eighth of a half-cell on each cascode leg
       left the slice's image at -51.35 dBc against -51.2 dBc without.
     - The legs of a half turn fully off and take about 400 ps to charge
       their cascode's source in the low range, but the split halves see the
       same edges, so the residue is common to both words.
     - Not adopted. The full array reads -54.8 dBc at tt in the low range.
   * - The image and fund windows were checked once against later and longer
       ones at tt in the low range. The image, one tone period from 16 LO
       periods after the first word, read -55.97 dBc; one tone period from
       32 LO periods read -52.96 dBc, and two tone periods from 16 LO periods
       read -54.36 dBc. The fund ratio read 2.910 dB with windows 8 LO
       periods after each code and 2.961 dB with windows 16 LO periods after.
     - The bias lines still settle slowly after the LO starts, so the image
       moves by a few decibels between windows.
     - The windows stay at 16 and 8 LO periods. Every reading meets its row
       with more than 10 dB (image) and 0.4 dB (fund) to spare.
   * - The clocks bench found no data change on word B's first half.
     - Word B's first half changes while LO_Q is low, so its change shows on
       P2 and N2, not on P1 and N1.
     - The measurement reads P2 and N2 for that half, and takes only pulses
       that start on the LO edge.

2.3 Reference and trim DAC
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Amplifier offset of up to 7 mV at ss_cold and ff_hot.
     - A single stage drove the gate line, which swings 0.35 to 0.93 V over
       the corners against a fixed load diode.
     - A second stage into a diode-connected mirror unit, with the first
       stage's output at the load diode's voltage (offset under 0.3 mV).
   * - Pair tail left with 0.10 to 0.12 V at ss_cold.
     - Narrow pair and a tap too high on VEB.
     - Pair of W = 80 um and L = 4 um, tap at 7/24 (0.187 V of tail at
       ss_cold).
   * - Start-up took 4.4 us at tt with -2 mV of skew.
     - The kick stopped where the start-up comparator balanced, and the
       amplifier output then crept through the compensation capacitor.
     - The kick acts on the amplifier output through an inverter.
   * - Kick and release oscillated at tt and ss_cold.
     - The kick device was too strong.
     - A weak kick device of W = 0.42 um and L = 8 um.
   * - Phase margin 46 to 52 degrees and 6.5 dB of gain margin.
     - The gate-line pole sat near 7 MHz.
     - A full mirror unit as the second stage's load and a four times wider
       second stage (69 to 74 degrees).
   * - Start-up comparator chattered at ss_cold with +2 mV of skew.
     - A 2:1 mirror of unequal narrow devices and 38 mV of margin.
     - Three equal devices for the 2:1 ratio, and 26 resistor units on the
       sense copy.
   * - Half LSB at 0.31 to 0.42 LSB, code 31 about 0.3 LSB low.
     - Narrow sub-unit sources lost current to the narrow-width effect.
     - Series stacks of full-width units, now about 10 % short (still open,
       listed in signoff/pending).
   * - Tian's loop gain read 89 degrees of margin at tt.
     - The probe current entered the formula with the wrong sign.
     - Sign corrected; the loop gain falls to -60 dB at high frequency.
   * - The reference carried a 0 V source, Vloop, as the loop-break point of
       the refloop bench.
     - Tian's probe needs a break point, and the cell kept it as an ideal
       element that the layout would not have.
     - The cell brings the amplifier output and the second stage's gate out
       as AMP_OUT and STAGE_IN. The top level joins them by a node, the
       refloop bench through its probe. Phase margin (71.3 degrees) and
       start-up (2.47 us) at tt did not move.
   * - Half LSB still 0.44 LSB after the series stacks.
     - A stack of units in series is not an exact fraction of a unit.
     - Bits 1 and 0 and the half LSB each take one whole unit and split it
       between 2, 4 or 8 equal cascodes, one to IT.
   * - Half LSB of the split branch at 0.451 to 0.471 LSB with L = 2 um
       cascodes, 0.474 to 0.487 LSB with L = 4 um.
     - The cascodes that dump their share drained to VDD, 0.6 to 0.8 V above
       IT, and took more than their share.
     - Each split dumps into its own low-VT diode near the current density
       of the range mirror input. The half LSB is 0.494 to 0.499 LSB and the
       DNL within 0.03 LSB at the three corners (DAC alone, ideal 64.5 uA
       input).
   * - Untrimmed full scale spread 4.1 % (1 sigma) at tt, enough to leave
       the widened span at ff_hot.
     - An amplifier offset of 0.61 mV (1 sigma) and the tap ratios of the
       two dividers, whose 2 by 10 um units match to 0.6 %, act alike
       through the tap, at 3.8 % of IREF a millivolt.
     - Input pair of 640 um2 a device (0.49 mV) and divider units of 4 by
       21.2 um. IREF spreads 2.9 % (1 sigma) instead of 3.7 % over 30 seeds
       at tt (reference and trim DAC alone), and the span margin is at least
       1.99 LSB over the ratio bench's 90 samples.
   * - Input pair of 1280 um2 a device: 48 degrees of phase margin and
       4.90 us of start-up at ss_cold.
     - The pair's gate capacitance on the taps adds a pole.
     - Pair of 640 um2 (60 degrees, 3.76 us at ss_cold).
   * - Mirror units of L = 2 um for matching, with that pair and larger
       loads: phase margin 11 to 25 degrees.
     - Four times the gate capacitance on pg brings its pole down to the
       unity-gain frequency.
     - Mirror units stay at L = 1 um. Moving the dominant pole onto a
       larger second stage (L = 16 um) restored 60 degrees but took 7.5 us
       to start at ss_cold, and a stronger kick overshot to 145 uA and did
       not settle at ff_hot.
   * - Load devices of 128 um2 on the first stage: 29 degrees at ss_cold.
     - The mirror pole at d1 falls with the larger load.
     - Loads stay at 4 by 8 um.

2.4 Comparator
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Hold switch of 127 kohm at ss_cold.
     - A standard nfet with its source at VDD/2.
     - A low-VT switch, widened to W = 6 um so that chain noise sampled
       through it stays small.
   * - Upper clamp could not conduct at ss_cold.
     - Standard pfet detector with 1.1 V across it against a 1.17 V VTH.
     - Low-VT PMOS detector and replica.
   * - Clamp leakage into S of 60 nA at tt and 4 uA at ff_hot.
     - A plain follower needs five decades of current within 0.35 V.
     - Detector-plus-mirror clamps with output gates resting beyond S and
       L = 2 um detectors (1 to 6 nA).
   * - 70 nA of hysteresis.
     - A NAND latch loaded the StrongARM outputs unequally with its state.
     - Inverters, then a NOR latch.
   * - 48 nA in one mismatch sample at ss_cold.
     - The preamplifier tail had 80 mV and a gain of 3.4.
     - Weak-inversion pair of W = 16 um and L = 2 um with 59 kohm loads
       (18 nA).
   * - 165 nA error at the high range.
     - The replica current was read with S away from the trip level.
     - The replica is read at the end of the last trial's hold.
   * - Low-range search at ff_hot ends at code 9 with the IREF/52 trim DAC,
       a full scale of 1.114 mA (trim bench).
     - With the replica about 8 % above IREF_EXT, S relaxes in a 170 ns
       sawtooth between 0.65 and 1.2 V through hold and integration, so the
       strobe's decision depends on its phase. The first-cut trim DAC's
       code-8 trial shows the same sawtooth and was read the right way by
       chance.
     - Open: the lower clamp of the sense node.
   * - S reached 1.475 V at tt in the high range, 235 ns after a hold
       that began with an 8-LSB code step (16 to 8).
     - The hold current runs into VT, whose divider also gives the clamp
       taps, so VT and both clamp levels rise together. The NMOS hold switch
       also opens as S and VT pass 1.1 V.
     - Clamp taps from a string of their own, a low-VT PMOS beside the hold
       switch, 8 pF on VT and the upper tap at 0.15 V held S to 1.33 V at tt
       and 1.36 V at ff_hot on the cmp benches, but the trim searches then
       kept wrong codes (code 18 in the low range at ff_hot, 15 in the high
       range at tt). At tt the upper clamp loop rang by 0.19 V with a period
       near 400 ns after each turn-on, which left S 25 mV from VT at a
       strobe. With the upper tap back at 0.2 V and the separate string
       kept, a search without the PMOS or with VT at 1.8 pF still kept a
       wrong code at ff_hot (18 in the low range, 8 in the high range). The
       comparator is back at its first cut.
   * - The same excursion, second attempt: S reached 1.51 V at tt in the
       trim bench's high range.
     - As above. The first attempt's wrong codes at ff_hot came from the
       lower clamp's relaxation, which the damping capacitor on its follower
       gate now removes.
     - VT has a divider of its own (the same ratio and 13 kohm), and the
       clamp taps come from the first string. S now peaks at 1.35 V at tt,
       1.34 V at ff_hot and 1.20 V at ss_cold in the trim bench, with the
       searches ending at codes 12, 4 and 22.
   * - After the 8-LSB step onto a code near balance in the high range, S
       reached 1.416 V at tt and 1.512 V at ff_hot in the cmp_high bench,
       0.50 V from VT and above the 1.4 V compliance of IREF_EXT. The trim
       searches reached VT + 0.45 V at tt.
     - Each clamp's detector took its current from S, so it ran on 0.25 uA
       to keep its leakage near 1 nA. It then needed tens of ns to lift its
       output gate while S rose by up to 10 mV/ns, and it overshot by 0.15 V
       even on the slow ramps of 1-LSB trials.
     - First attempt: the old detectors boosted tenfold while S is held,
       with a transmission-gate hold and a capacitor from S to the upper
       output gate. The code-step peak fell to 1.20 V at tt, but trials of
       6 to 12 uA still overshot by 0.34 to 0.42 V at tt and ff_hot (a
       comparator-only deck driven by the recorded replica current), because
       the detector is starved again while S integrates. Not kept.
   * - The first differential-pair clamps rang, the upper one by 0.27 V peak
       to peak at ff_hot and a follower lower clamp by 55 to 110 mV, and a
       cmp_high run at tt took 5,190 timepoints against 3,202.
     - The mirror into each output device adds a pole that falls with the
       clamp current, and S is a bare capacitor while it integrates.
     - Second attempt, kept: differential-pair detectors (an NMOS pair with
       a 24 uA tail against a tap at VT + 0.18 V, a low-VT PMOS pair with a
       33 uA tail against VT - 0.14 V) with S on a gate only and a dead zone
       of a third of the tail, each mirrored into an output device with a
       gain of 100, 32 fF from S to each output gate, and a PMOS output from
       VDD in the lower clamp. Current into S at VT is 0.6 nA at ff_hot.
       S now peaks at 1.130 / 1.056 / 1.203 V (cmp_high) and 1.121 / 1.037 /
       1.176 V (trim) at tt / ss_cold / ff_hot, within 0.25 V of VT, and
       cmp_high reads 0.105 / 0.153 / 0.102 % of a unit (single signoff sim
       runs on the extracted core). The comparator draws 57 uA more at tt.

2.5 Benches and tools
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 55 ns transient of the whole array ran for over 18 minutes.
     - ngspice limits the step to the print step when no maximum is given,
       and a 2 ps print step forced 27,000 points.
     - A 50 ps print step with an explicit maximum, and KLU (3 times faster
       on the array).
   * - Figures lost after the second analysis of a deck.
     - Each analysis opens a new plot, and vectors made with let stay in the
       old one.
     - Loop state is kept in the const plot.
   * - Start-up read 12 us at tt and ff_hot, the end of the run.
     - At the default tolerance the settled current ripples across the 1 %
       band, so its last crossing came at the end.
     - The start-up bench holds reltol at 1e-4 (2.5 us at tt).
   * - A long PWL of the trim burst failed to parse.
     - ngspice rejects the line once its parameters are expanded.
     - The burst gates free-running pulses with a window in the bench's
       source.
   * - The cmp bench's high range at ff_hot read 8.9 % of a unit.
     - The operating point that centres the search window was solved with
       IREF_EXT 78 uA away from the replica, and the replica moves by
       30 uA/V of S, so the window missed the trip by 6 uA.
     - The operating point is solved five times, each with IREF_EXT at the
       last replica current (0.10 %).
   * - The supply bench read a reference node 3 mV above VDD 19 us after
       the ramps.
     - A 200 ns maximum step left the node's integration error in place.
     - A 10 ns maximum step over a 10 us run (VDD plus 0.1 mV), and the
       figure is given to the millivolt.
   * - The supply bench's six transients took 2 minutes each.
     - With a start time of 19.9 us and no maximum step, ngspice limited
       the step to a fiftieth of the saved window, 2 ns.
     - An explicit maximum step.
   * - xschem exits 10 on schematics with bus pins once their symbol sits
       beside them.
     - The netlist is complete, but the exit code reports a pin check.
     - The Makefile reads xschem's log and netlist, and lets only that pin
       report through.
   * - range_ratio_mismatch reads 3.8997 at ss_cold (sample 18) with the
       first-cut reference and trim DAC once the ratio bench steers word A,
       and 3.9207 (sample 2) with the new ones.
     - One word's 62 units average less array mismatch than the 126 units
       of the split state that the bench read before, and the ratio spreads
       most at ss_cold (1.1 % at 1 sigma, against 0.6 % at tt).
     - The row is met at 3.9207. Longer range mirror units did not help
       (section 2.1).

   * - `make all` in a clone whose path held the word "mirror" failed
       with "netlist of ashmap_binary failed: xschem errors".
     - The netlist rule's error filter matched "rror" in the schematic
       paths that xschem prints.
     - The filter matches the whole word (Error, error or ERROR).

2.6 Crossed corners
-------------------

Each block's shortest bench was run once outside CI at corners that cross the
locked ones, with the make targets crossed-startup, crossed-refloop,
crossed-ratio, crossed-cmp, crossed-supply and crossed-clocks (signoff sim on
the crossed-corner configuration, schematic, no mismatch). The corners are
ss_cold_res_low (ss, 1.62 V, -40 C, low resistors and capacitors, VDDIO
3.0 V), ss_cold_high_supply (ss, 1.98 V, -40 C, high passives, 3.6 V),
ff_hot_low_supply (ff, 1.62 V, 125 C, low passives, 3.0 V) and
ff_hot_res_high (ff, 1.98 V, 125 C, high passives, 3.6 V). Nothing failed
there, so no block was mended for them and no row was added. The table gives
the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold_res_low
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_hot_res_high
     - Bound
   * - startup, t99 (us)
     - 2.77
     - 3.44
     - 2.78
     - 2.95
     - 2.92
     - at most 5
   * - refloop, phase margin (deg)
     - 64.8
     - 61.0
     - 58.7
     - 69.8
     - 69.3
     - at least 45
   * - ratio, range ratio
     - 3.995
     - 3.977
     - 3.994
     - 4.026
     - 4.005
     - 3.92 to 4.08
   * - ratio, span margin (LSB)
     - 12.6
     - 7.2
     - 10.8
     - 5.1
     - 11.8
     - at least 0.5
   * - cmp, error (% of unit)
     - 0.169
     - 0.208
     - 0.166
     - 0.179
     - 0.296
     - at most 0.5
   * - supply, largest thin-oxide voltage (V)
     - 1.80
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - at most 1.98
   * - clocks, quarter-period error (ps)
     - 0.001
     - 0.003
     - 0.001
     - 0.001
     - 0.001
     - at most 5
   * - clocks, data instant (ps)
     - 180 to 193
     - 276 to 296
     - 183 to 191
     - 180 to 198
     - 134 to 153
     - 100 to 476
   * - clocks, L and LB crossing (% of VDD)
     - 57.4
     - 54.3
     - 57.3
     - 57.6
     - 58.6
     - above 50

The clocks figures were taken before the clocks bench's window was shortened
from 115 ns to 85 ns; the circuit was the same.

2.7 Core layout
---------------

Each failure below was met while the layout script of ashmap_core was brought
to a clean DRC and LVS in the analog configuration, or on its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every generated device cell was written empty, and LVS found no
       device in the layout.
     - The script defined its own Tcl procedure named snap, which replaced
       Magic's command of that name, and the kit's device generator calls
       that command while it draws.
     - The procedure was renamed on_grid. No other name of the script is a
       Magic command.
   * - 756 spacing errors to wide metal1 (met1.3b) around the ground bands.
     - The ground bands between unit columns were 3.1 um wide, so every
       gate pad and strip within 0.28 um of them fell under the wide-metal
       rule.
     - Bands of 2.4 um, joined to the unit sources by three short pieces
       each side, so that no part of the ground metal is wider than 3 um.
   * - 968 metal1 spacing errors at the unit gate pads (met1.2).
     - The widened gate pad was drawn 0.135 um from the drain and source
       strips, whose metal reaches 0.06 um past their last contact.
     - The pad was moved up by 0.03 um, with its vias and the VB lines.
   * - Metal1 minimum area at the quad switches' gate pads, and metal3
       minimum area at the drain via stacks.
     - The kit's pads of a 0.15 um gate are 0.076 um², under the 0.083 um²
       rule once the label's square no longer covered them, and a lone via2
       leaves 0.16 um² of metal3.
     - Each gate pad is widened to 0.44 um, and each via stack gets a
       0.6 um square of metal3.
   * - P-diffusion more than 15 um from an n-tap (LU.3) at the range
       switches and the inverter.
     - The well's only tap ran along the mirror's top edge.
     - A second tap row between the mirror and the switches, tied to the
       VDD spine.
   * - The extracted leg of the first half of cell A0 carried 70.1 fF
       against 78.9 fF for its second half, and other cells differed by up
       to 6 fF.
     - Each half's two columns were joined on a metal4 line in a shared
       channel, and adjacent lines coupled about 19 fF to each other, so a
       line's load depended on its neighbours. The two halves also used
       tracks at different offsets and rows.
     - The second half is now the mirror image of the first, units, tracks
       and tile together, and every channel line runs between grounded
       shield lines. The halves of each cell now differ by 0.2 fF at most
       (84.4 and 84.5 fF for A0).
   * - The range-mirror fault, which patches the schematic alone, would no
       longer have moved range_ratio.
     - Once ashmap_core is drawn, every bench simulates its extracted
       netlist, which the schematic does not change.
     - The fault now makes the same slip in the schematic and in the layout
       script, so the layout still matches and range_ratio falls.

2.8 Rows on the extracted core
------------------------------

Once every bench simulated the extracted core, one row moved out of its
bound. Each attempt below was a whole-bench run at tt with `signoff sim`.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - main_typical read 0.673 dB against its 0.5 dB bound (0.394 dB on the
       schematic), and the image bench's wanted sideband moved from 0.31 dB to
       0.53 dB away from what its static full scale gives in the low range.
       The wanted sideband lies below the ideal in both (after the fix below,
       at tt, 1.076 mA against 1.139 mA in the whole bench and 1.152 mA
       against 1.201 mA in the image bench).
     - The extracted leg nodes add wiring capacitance to each half's common
       source h (about 85 fF) and to each cascode's source (11.5 fF). Each
       output edge is then a fast step of about 60 % followed by a slow tail
       of about 0.6 ns in the low range, while the cascode source slews on
       the half's current, and the tail lowers the fundamental. Image runs
       on copies of the extracted netlist with the wiring capacitors of h
       removed, or of the cascode sources removed, read 0.33 dB and 0.32 dB;
       without only the coupling between them, 0.46 dB; without those of
       OUTP and OUTN, 0.54 dB.
     - First attempt: the quad was mirrored about the tile's centre, so that
       h couples equally into both legs (1.83 and 1.82 fF), and the second
       word's track was moved to the tile's centre line. main_typical read
       0.660 dB and the image bench's wanted sideband 0.52 dB.
   * - main_typical at 0.660 dB after the first attempt.
     - The off leg's cascode source still swings between the keep-alive
       level and the full half current, and must slew through its extracted
       capacitance at each edge before the leg carries its full current.
     - Second attempt: each leg's keep-alive source was raised from an
       eighth to a quarter of its half (L from 4 to 2 um, W unchanged, in the
       core and the binary cells). main_typical read 0.491 dB, the image
       bench's wanted sideband 0.36 dB and its image -53.7 dBc in the low
       range, and power rose from 38.96 to 44.70 mW, all at tt. The image of
       the whole bench's LO/16 tone, which no row bounds, read -45.0 dBc
       against -49.6 dBc before.
   * - main_typical read 0.5288 dB at tt in the sign-off of revision
       df436b8, against 0.4908 dB at revision 6a8dd4b, at the same trim code
       (12 with the half step) and with the same VB, VCAS and S.
     - The whole bench's fundamental agrees period by period between the two
       revisions until the eleventh LO period and then differs by about 1 %
       either way: the spread is the transient's error at reltol 1e-3, not
       the comparator's new clamps. Third attempt, three whole-bench runs at
       tt: xtrtol 1 instead of 7 read 0.5130 dB; reltol 1e-4 read 0.51294 dB
       with the new comparator and 0.51293 dB with the old one. The converged
       figure, about 0.513 dB, is over the bound by 0.013 dB whichever
       comparator the core has, so the RF path's loss (finding 31 of the
       design review) leaves no margin at tt.
     - Open: the row stays in signoff/pending with its figure until the RF
       loss is reduced by design, as the design review's finding 31 plans.
       The bench's tolerances are not changed, as the tighter runs take
       twice the time (1,988 s of analysis against 915 s) and do not bring
       the row within its bound.

2.9 Model and logic benches
---------------------------

Each failure below was met while the model's parameters, its measurement and
the logic's own benches were built. The model runs were made with
`signoff sim` at tt, and the logic runs with `python3 -m ashmap.logic`.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's image of the LO/32 tone read -34.8 dBc without mismatch,
       against -53.7 dBc on transistors, and its fundamental at the
       orthogonal code read 0.34 dB above the transistors'.
     - Word B's edge delay was read from the steps of the orthogonal code's
       staircase, between levels taken at the source edges. Each step starts
       from a level that the other word's step, a quarter period earlier,
       has not finished, so word B came out 13 ps later than word A. The
       model turns 13 ps of skew between the words into 2 degrees of
       quadrature error.
     - Word A's response is fitted where it steers alone, after word B steps
       to 0, with a two-pole step (switch and cascode leg) in steady state,
       and word B's edges follow word A's by the skew of the LO path at the
       switch gates. The model's image read -68.2 dBc and its fundamental
       0.22 dB below the transistors'.
   * - Word B's delay taken from the fundamental's phase, word B's phasor
       being the orthogonal code's less word A's alone, came out 18 ps early.
     - Word A's contribution at the orthogonal code is not the same as when
       it steers alone, so the difference of the two phasors is not word
       B's. The model, which adds the halves linearly, reads 0.4 ps on its
       own record with the same method.
     - Dropped in favour of the gate skew above.
   * - The first fit of the two-pole step recovered a slow share of 0.14
       from a model record made with 0.29.
     - The fit took each step's start from its middle sampled at 2 ps, and
       the error rises steeply with a start 6 ps off.
     - The middle is interpolated between samples and the start is iterated
       six times; the fit then recovers 0.33 against 0.29 on the grid of time
       constants (tests/test_model.py).
   * - The model's hold image without the split read -32.3 dBc, not the
       -36.3 dBc that the plan gives for four-period words.
     - The plan's figure is for sine LOs. On square LOs the LO's harmonics
       fold the hold image too; ashmap.ideal gives -32.3 dBc for the same
       words.
     - The known-answer test compares the model with ashmap.ideal's square-LO
       figure; the sine-LO figure stays tested in tests/test_hold_image.py.
   * - The long model records, taken from the model bench's folder of the
       sign-off, were made with a slow share of 0.501 where the bench itself
       had fitted 0.520.
     - The model's own record of the fund stimulus was written as fund.txt in
       the bench's folder, over the transistors' record of the same name,
       after the bench had read it. The sweep read the folder again and
       fitted the model's own record.
     - The model's records are named model_*, a test checks that they leave
       the transistor records alone, and the long records were made again
       from a model run at tt with that fix.
   * - The reset test read all 32 outputs as unknown.
     - RST_N started low at time 0, which gives no falling edge, so the
       flops with an asynchronous reset were never reset, and sampling also
       fired at time 0.
     - RST_N starts unknown and falls at 10 ns, and outputs are sampled only
       while RST_N is high.
   * - The logic bench's search could not reach IREF at +30 % of nominal in
       the sweep.
     - At +30 % the replica at code 0 lies 0.01 LSB below IREF_EXT, less than
       the comparator's offset budget, so a negative offset rightly raises
       TRIM_SAT.
     - The sweep stops at +29 %, and both ends of the span are tested at
       points set by code, a quarter LSB inside and outside.

2.10 Logic through the flow
---------------------------

Each failure below was met in the flow's own runs (`make flow`) while its
constraints were set.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The decoder's outputs missed a bound of 1.5 ns after CLK_D's falling
       edge by 0.50 ns at the slow corner, and still reached 1.90 ns with a
       buf_6 output buffer.
     - The clock tree and a dfrtn_1 flop alone take about 1.6 ns at
       ss_n40C_1v60 with the 5 % derate.
     - The outputs are bound to 2.5 ns from the falling edge, which the
       clocks bench now assumes too (its decoder_setup row stays at 4.7 ns
       at tt); the array's first-half flops take the bits 7.2 ns after it.
       The routed worst is 2.22 ns at the slow corner.
   * - The decoder's half-cycle path, from the word register on CLK_D's rise
       to the bit register on its fall, missed setup by 0.116 ns.
     - The decode has 2.3 ns, and an or3_1 falls in 1.02 ns at the slow
       corner. The resizer does not restructure gates.
     - OR cells are kept out of synthesis (DONT_USE_CELLS), which leaves
       0.103 ns of setup slack.
   * - The worst slack of each corner could not be read with
       report_worst_slack.
     - This OpenROAD prints only the largest slack there, and -corner has
       become -scenes.
     - The flow's final hook reports each corner with report_checks -scenes,
       and hold is checked against the finish stage's metrics.

2.11 Simulation time
--------------------

The comparator benches are the largest share of the sign-off's time. Each
attempt below was measured with `signoff sim` on the cmp bench at tt, run
against the bench before it in pairs, with ngspice's own time per analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A cmp run took about 4 minutes of ngspice time on the extracted core
       against the plan's 35 s, 149 CPU minutes over the 36 runs of the last
       whole sign-off.
     - Four operating points, each with gmin stepping under ngbehavior=hsa,
       took 27 s; 16 trials of 2 us took 132 s (4,536 timepoints, about
       210 a trial at the clock and code edges); the .ac on SPARSE 10 s and
       the two .noise runs 21 s.
     - The replica is centred by three passes inside the first hold and a
       secant step, after one operating point; the bisection window is half
       as wide with one step fewer, on the same grid; the .ac runs on KLU;
       the chain's own noise, which no row uses, is run at the corners only.
       A tt run fell from 250 to 150 s, err_pct moved by at most 0.009 % of a
       unit and irep_ua by at most 0.001 uA. A trip in either end cell of the
       window now reports twice the window, so the row fails.
   * - reltol of 1e-3 in the transient moved err_pct from 0.170 to 0.235 %.
     - The Newton tolerance on the 127 uA replica is about 127 nA.
     - Not kept.
   * - trtol of 14 moved err_pct from 0.169 to 0.232 %.
     - The integration error at the edges sets the trip.
     - Not kept.
   * - option bypass=1 made 6,484 timepoints instead of 4,536, and
       preconditioning trials decided the wrong way.
     - Not traced further.
     - Not kept.
   * - .noise on KLU stopped the run.
     - ngspice 45 refuses noise analysis with option KLU.
     - .noise stays on SPARSE.

The RF benches' attempts below were run by hand at tt, baseline against
candidate, on copies of the sign-off's run folders (extracted core). A change
was kept only where no figure moved by more than 0.02 dB (fund ratio,
wanted sideband), 1 dB (image below -50 dBc) or 0.05 mW (power). The image
figure moved by 1 to 5 dB under every change while the wanted sideband and
the static full scale moved by less than 0.15 %, so an image A/B cannot be
judged to 1 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - abstol=1e-10 and vntol=1e-5 on the image deck moved image_dbc from
       -53.71 to -56.98 dBc (range 0) and from -62.70 to -61.74 dBc
       (range 1).
     - The tolerances do not set the step: 5,529 timepoints against 5,545
       and 2 % fewer iterations, with no CPU time saved.
     - Not kept, and not tried on the other RF decks.
   * - method=gear on the image deck took 7,352 timepoints against 5,545 and
       45 % more CPU time, and moved image_dbc to -58.58 and -66.94 dBc.
     - Gear takes more steps at the LO and data edges and rejects more of
       them (1,816 against 1,179).
     - Not kept.
   * - A 50 ns held start on the image deck read static_ma 0.071 % (range 0)
       and 0.134 % (range 1) high, and moved image_dbc to -59.14 and
       -61.04 dBc, for 6 % fewer timepoints.
     - The bias still creeps through the 0.1 us hold, by about 0.02 % of full
       scale a CLK_D period in the low range and 0.03 % in the high range.
     - Not kept. The image bench keeps its 0.1 us hold.
   * - The fund bench held its LO for 0.1 us, about 690 of its 3,372
       timepoints, though its figure reads only the running LO.
     - The hold was taken over from the image bench, which reads word A's
       static full scale in it.
     - The LO starts at 30 ns. ratio_db moved by less than 0.001 dB in both
       ranges, with 2,938 timepoints against 3,372 and 12 % fewer iterations.
   * - The power bench ran 16 LO periods of tone before its window.
     - The window was taken over from the image bench.
     - The window opens 4 LO periods after the first word: pdc_mw 44.707
       against 44.697 mW, 4,320 timepoints against 5,498.
   * - A 40 ns held start on top of the shorter window read pdc_mw
       44.750 mW, 0.053 mW above the baseline.
     - The bias creep, about 0.001 mW an LO period in the window.
     - Not kept.
   * - Starting the whole bench's LO at 17.5 us instead of 18 us moved
       main_typical from 0.4908 to 0.5001 dB and saved no CPU time (6,948
       timepoints against 7,012).
     - The held LO after the search runs at the 10 ns step limit, and the
       wanted sideband is 0.1 % lower with 0.5 us less settling after trim.
     - Not kept.
   * - The RF decks' trim search by operating points took 45 s a point
       where Newton's method failed and gmin stepping took over (a step of
       8 or 16 LSB moves the whole current chain).
     - Newton's default 100 iterations a point are too few from the last
       point's solution.
     - itl1=400: two of the four later points converged in 131 and 234
       iterations, and a search of five points took 3,710 iterations
       against 5,424. An image run at tt with its search took 16.1 minutes
       against 16.8 minutes at the reset code, because the transient's own
       first operating point starts from the search's last.
   * - The comparator deck with the new clamps and the IREF_EXT mirror took
       199 s of ngspice time at tt in cmp_high against 180 s.
     - The transient is unchanged (3,332 timepoints against 3,202); the
       operating points before .ac and .noise take 7,784 gmin-stepping
       iterations against 5,376, not traced further.
     - Kept, as the cost of the clamps.

2.12 The model as a prediction
------------------------------

The model's parameters were moved from the fund bench's own record to block
decks, and the model was set against transistor runs that it was not fitted
on. Each model run below is a `signoff sim` of the model bench at tt; the
image runs are copies of the sign-off's image runs at tt (revision 8eeda8a,
trim code 12 with the half LSB), run again with a tighter reltol.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With its edge response from one cell of each word in a block deck
       (the pins on the balun), the model's fundamental at the orthogonal
       code read 0.118 dB above the transistors' in the low range (1.696
       against 1.673 mA) and its wanted sideband at the image bench's tone
       0.154 dB below them (1.1405 against 1.1609 mA); in the high range
       0.031 dB above and 0.068 dB below.
     - The transistors lose more against the static full scale at the
       orthogonal code (0.58 dB) than at the tone (0.33 dB). The array
       drives the balun's tank through its own differential output
       admittance, 87.6 uS and 287 fF in the low range at tt: at the LO the
       tank is resistive and the admittance keeps about 0.04 dB of the
       current inside the array; at the tone's wanted sideband, 13.6 MHz
       below the LO, the tank's phase turns the capacitance into a gain of
       about 0.15 dB. The model had no load, and the block deck's isolated
       edges, 6 ns apart, held only the start of the tank's 15 ns response.
     - The edges deck holds its pins at VDDIO, so that each word's edges are
       the array's own; the output admittance comes from a small-signal run
       of the static array at the trim code (benches/model/output.sp); and
       the model drives the benches' tank through it (model/ashmap_load.sv,
       with known-answer tests of its share at the LO and at the tone). The
       agreement at the orthogonal code, 4 to 8 LO periods after the LO
       starts, read 0.018 dB (low range) and 0.055 dB (high range) at tt,
       0.004 and 0.050 dB at ss_cold and 0.115 and 0.016 dB at ff_hot, and
       the wanted sideband at tt lay 0.032 dB and 0.013 dB below the
       transistors' at reltol 1e-4.
   * - The image bench's image at tt read -58.00 dBc (low range) and
       -60.83 dBc (high range) in the sign-off, against the model's -66.50
       and -65.53 dBc.
     - The same runs at reltol 1e-4 read -63.16 and -67.48 dBc (12,938 and
       12,963 timepoints against about 5,500, 26 minutes each), with the
       wanted sideband moved by 0.15 % and 0.26 %. At the sign-off's 1e-3
       the transient's own error, about a thousandth of the current, sets
       most of the image, which is why every tolerance or step change moved
       it by 1 to 5 dB (section 2.11). The image row, at most -40 dBc, is
       met either way.
     - The comparison takes the image bench at reltol 1e-4 from its own
       configuration (ashmapbias_compare.toml, `make model-compare`). The
       model's image then lay 3.34 dB below the transistors' in the low
       range and 1.95 dB above in the high range. A run of the low range at
       reltol 1e-5, to see whether 1e-4 had converged, was stopped after 60
       minutes at 173 ns of its 212.5 ns, short of its tone window, so the
       low range's transistor image at 1e-4 may still hold some of the
       transient's error; the 3.34 dB stands as a miss of the comparison.
   * - Edge by edge, the model's pin current at the image bench's tone did
       not line up with the transistors' at all (0.70 mA rms of a 1 mA
       swing).
     - The model's words reach the array one word (4 LO periods) later than
       the image bench's, which turns both sidebands alike and leaves every
       figure unchanged. Aligned by that word, the two differ by 0.08 mA rms.
     - The edge-by-edge reading aligns the records first. Over the quarter
       period after each LO edge, the charge that the transistors move
       ahead of the model, regressed on the word's step at that edge, is
       that of edges 9.1 ps (word A) and 7.3 ps (word B) a unit step faster
       than the model's in the low range at reltol 1e-4, and 14.2 and
       10.1 ps in the high range: the whole array's edges are a few
       picoseconds faster than those of the block deck's single cell. The
       reading also holds the tail of the other word's last edge, so its
       difference between the words is not a skew between them (2 ps of
       skew alone would give about -51 dBc of image), and it does not
       resolve what sets the transistors' image.
   * - The model's orthogonal deck searched its trim code on the whole top
       level, about 190 s of its 290 s at tt.
     - The search's five operating points run the cell logic and LO path of
       the whole array, which the search does not reach.
     - A search deck of the current chain, the static array and the
       comparator (benches/model/search.sp) finds the same codes in 19 s
       (low range) and 41 s (high range), and the orthogonal deck runs at
       that code over its own window, 4 to 8 LO periods after the LO starts.
       A model run at tt alone then took 13 minutes: two orthogonal runs of
       190 and 186 s, edges 70 and 89 s, the gates' timing 62 s, the
       searches 19 and 41 s, the unit and output decks 3 to 6 s each, and
       about 2 minutes of fits and Icarus. In the sign-off of revision
       44548f8 the model bench took 48.5 minutes over its three corners,
       against 32.6 minutes for the model before it in the sign-off of
       8eeda8a, on a machine that ran every unchanged bench 1.5 to 1.9 times
       as long.

2.13 Margins of the RF loss and the range ratio
-----------------------------------------------

The RF loss was taken apart on the leg deck (benches/design/leg.sp): one half
of a cell steered at the LO through its own switch drivers, with the
extracted wiring of h (85 fF) and of each cascode source (11.5 fF) lumped in.
Its loss is the fundamental of the differential current against the ideal
square wave of the static half current, low range. Each figure below is a
run of that deck at tt unless a corner is named, with VCAS forced to the
value given where the row says so. The extracted-core figures come from
`signoff sim` runs of the image, ratio, whole and power benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the cascodes on VCAS (1.54 V at tt) the leg deck lost 0.56 dB,
       0.69 dB at ff_hot. Without the wiring of h it lost 0.42 dB, without
       that of the cascode sources 0.40 dB, without both 0.28 dB. Narrower
       cascodes made it worse (0.62 dB at 10 um, 0.77 dB at 6 um), and so
       did a wider one (0.68 dB at 40 um) or wider quad switches (0.71 dB
       at 8 um).
     - The conducting quad switch is in triode (20 mV across it), so h
       follows its leg's cascode source. The leg that turns on sits 92 mV
       above the on level, because it carried only the keep-alive current,
       and when its switch closes h shares charge with it and rises. Both
       nodes must then fall together through the cascode's gm, a time
       constant of a few hundred picoseconds on 150 fF or more, which is the
       slow tail of each edge.
     - The array's cascodes take a bias of their own, VCASA, from one unit
       into a low-VT PMOS diode (8/0.5 um) to VDD, about VDD + 0.59 V. The
       on switch is then in saturation (0.38 V across it at tt), h is set by
       the switch's gate and stays still, and only the cascode source's own
       capacitance moves. With a fixed VCAS the loss fell to 0.41, 0.20,
       0.12 and 0.11 dB at 1.8, 2.0, 2.2 and 2.4 V. The replica's cascode
       keeps VCAS, because its drain is the sense node at the trip level,
       and so does the master stack's, whose drain is VB. The keep-alive
       went from a quarter to 5/24 of a half (W 12 to 10 um), which brought
       power at tt to 43.51 mW (44.70 mW before). With the quad switches of
       the row below the leg deck read -0.065 dB at tt and -0.012 dB at
       ff_hot.
   * - The image bench at tt on the new bias read -52.2 dBc in the low range
       (-58.0 dBc before), while its wanted sideband came within 0.033 dB of
       the static full scale in both ranges (0.327 and 0.094 dB before).
     - The new VCASA line had no capacitance but the cascodes' gates. Each
       edge of one word kicks the line through its cascodes' gate-source
       capacitance and moves the current of the other word's cells.
     - 3.2 pF of MIM capacitance on VCASA in the bias generator. A copy of
       the same image run with it read -64.4 dBc and 0.033 dB. The image
       bench at ff_hot then read -56.4 and -62.9 dBc and 0.059 and
       0.048 dB (low and high range).
   * - On the new bias the range ratio at ss_cold spread from 3.889 to
       4.071 over its 30 samples (ratio bench), against 3.928 to 4.073
       before. The range mirror had just been drawn at 88/4 um, four times
       its gate area, which alone gave a sigma of 0.76 % (3.958 to 4.081).
     - The ratio bench holds word B at a zero bit, which turns on P1 and
       N1 of every half, and the split of each half between its legs offsets
       the full scale. The offset is a larger share of the full scale in the
       low range, so it does not cancel in the ratio. In triode the split
       was set by the cascodes' mismatch (0.026 % of the half a millivolt of
       switch offset at ss_cold), with saturated switches by the switches'
       own (0.59 % a millivolt), like a differential pair. Sample by sample
       runs with mismatch in parts of the circuit only gave the range mirror
       a share of 0.46 % before and 0.22 % after its redraw, and the master
       stack almost none, so the earlier reading of section 2.1 (the master
       stack against the array) is not borne out.
     - The quad switches were lengthened from 0.15 to 0.5 um at the same
       width, which cuts their offset by about 1.8 and their split by a
       further quarter. The ratio at ss_cold then spread from 3.946 to 4.005
       (sigma 0.40 %), at tt from 3.938 to 3.982 (0.32 %) and at ff_hot
       from 3.959 to 3.994 (0.22 %). The nominal ratio fell to 3.958 at tt
       (4.005 before): the units' drains now sit at h, about 0.9 V in the low
       range and lower in the high range, against the master stack's 0.5 V,
       and the units' output conductance turns that into a gain that
       differs between the ranges. In the sign-off of revision d83830e the
       3-sigma row held with 0.001 to spare at tt (3.9212) and 0.006 at
       ss_cold, image_wanted read at most 0.228 dB (ss_cold, low range),
       the image at most -53.2 dBc, main_typical 0.154 dB and power
       44.15 mW. A zero bit that steers the first half to
       P and the second to N, instead of splitting both, would remove the
       split altogether; it changes the cell logic and was not made.
   * - Over tones other than the image bench's own, both lower-sideband
       tones (I = cos, Q = -sin) lost more than any upper one in the low
       range at tt: radius 43 read 0.336 dB and radius 10 at 33.75 degrees
       0.244 dB below what the static full scale gives, beyond the 0.25 dB
       that image_wanted holds, against 0.005 to 0.033 dB for four upper
       tones (radius 43 at 0 and 22.5 degrees, 30 at 11.25, 20 at 0). In
       the high range the three tones run read 0.012 to 0.033 dB.
     - The array's differential output capacitance (282 fF in the low range
       at tt, from a small-signal run of the static array at code 12) sits
       across the balun's tank. Off resonance the tank's phase turns it into
       a gain of about 0.16 dB at LO - fm, where an upper tone's wanted
       sideband lies, and a loss of about 0.17 dB at LO + fm, which accounts
       for 0.33 dB of the 0.37 dB between the two directions at radius 43.
       With that share taken out, the array itself loses 0.08 to 0.17 dB on
       every tone. The runs are copies of the image bench at tt made by
       `python3 -m ashmap.tones`, of revision 7cbc32e (VCASA without its
       capacitor, quad switches of 0.15 um); the final revision was not run
       over these tones.
     - Open. A lower tone must be run beside the bench's own, and the
       array's own loss in the low range or its output capacitance must come
       down, before every tone meets 0.25 dB.

2.14 Headroom of the unit sources and the replica
-------------------------------------------------

The rows fs_low_temp, fs_high_temp and range_ratio_temp run the trim and
ratio benches at -40 and 125 C with each corner's process and supply. The
figures below come from `signoff sim` runs of those benches on the extracted
core, and the switch studies from operating points of one half, or of the
static chain on the schematic, over process, supply (1.62, 1.8 and 1.98 V)
and temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With ss_cold's process and supply at 125 C the trim bench ended at
       3.831 mA in the high range (-4.2 %) and the range ratio read 3.913.
       With ff_hot's at -40 C the low range ended at 1.0323 mA (+3.2 %).
     - Each half's common source h sits one quad switch VGS below VDD. A
       4/0.5 um switch needs 1.31 V of VGS for a half's 258 uA at 1.62 V
       and 125 C, which left the units 0.31 V against a VDSAT of 0.33 V,
       and the high range lost about 4 %. The replica's units sat under
       one 8/0.15 um switch and a cascode on VCAS, near 0.5 V at every
       corner, while h ranged from 0.31 to 0.95 V. The units' output
       conductance (3.5 to 5 % a volt at L = 4 um) turned that into up to
       2 % between the replica and the array, which the trim cannot see.
     - The quad switches became low-VT 4/0.35 um (h at least 0.52 V at
       1.62 V and 125 C in the high range, 0.18 V above VDSAT). The
       replica's eight units stand in two halves of four, each under a
       switch of the quad's size with its gate on VDD and its drain on S,
       so that they follow h, less the switch's triode drop to S at the
       trip level (at most 0.6 % of current in the schematic study). The
       replica's cascode went, and with it the core's VCAS pin. The trim
       bench then ended within 0.994 to 1.009 mA and 3.984 to 4.048 mA at
       every corner and both temperatures (on low-VT 5/0.35 switches).
   * - Regular switches of 8/0.5 um held h at 0.51 V or more, but the leg
       deck's fundamental rose 0.34 dB above the half's static current at
       ss_cold in the low range.
     - The switches' gate capacitance couples the LO into the legs.
     - Not kept.
   * - Low-VT switches of 5/0.35 um widened the range ratio's sigma at tt
       from 0.31 to 0.52 % (3.919 to 4.010 over 30 samples, 3-sigma 3.903).
       On the same switches the image bench's wanted sideband at ss_cold in
       the low range read 0.253 dB above the static full scale.
     - A zero bit splits its half between two switches, and a wider switch
       at a lower overdrive turns its offset into a larger split in the low
       range. The RF excess follows the trim's landing: with the old
       switches and the new replica the low range trims to code 21, 2.8 %
       below the old landing at code 22, and the LO feedthrough, which does
       not scale with the current, is a larger share of it (0.270 dB
       against 0.228 dB). Low-VT 4/0.5 and regular 5/0.35 um switches read
       0.263 and 0.266 dB.
     - Low-VT 4/0.35 um switches read 0.180 dB. The nominal ratio was
       raised instead, in the row below.
   * - The nominal range ratio sat near 3.96 at tt and 3.945 with ff_hot's
       process and supply at -40 C.
     - The master stack holds its units' drains near 0.45 V in both
       ranges, while h sits higher in the low range by the difference of
       the switch's VGS between a half's two currents (about 0.2 V), so
       the array gains more from its output conductance in the low range.
       The master's drains cannot follow h there, because its cascode's
       drain is VB.
     - In the low range a 16/0.15 um switch bypasses the master's cascode,
       and its units' drains rise to VB less the always-on switch's drop.
       Nominal ratios then read 3.980 to 4.030 over the three corners and
       both temperatures, and the 3-sigma rows 3.926 to 4.077.
