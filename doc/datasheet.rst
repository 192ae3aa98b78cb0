.. Written by python3 -m ashmap.datasheet (make datasheet) from the sign-off run of revision 44548f8; edit doc/datasheet.in.rst or that module, not this file.

========================================
ashmapbias IQ-mapping transmit DAC
========================================

1. Design
=========

ashmapbias is an IQ-mapping current-steering transmit DAC for the 433.92 MHz
transmitter of an industrial telemetry transceiver, on SKY130. Two signed
words, A = I+Q and B = Q-I, each steer up to 63 unit currents onto a
differential output. Word A mixes with the in-phase LO and word B with the
quadrature LO inside every cell, so the output carries (1+j)(I - jQ) at the LO
frequency. A word's full scale (62 units) is trimmed by a 5-bit
successive-approximation search to 1 mA for a 50 ohm load or 4 mA for a 12 ohm
pre-driver, against a reference current supplied on IREF_EXT.

The current chain starts at a PTAT-plus-CTAT reference with its start-up
circuit, feeds a 5-bit trim DAC and a 2-of-8 or 8-of-8 range mirror, and sets
the unit sources and their cascodes through a wide-swing bias generator. A
StrongARM comparator compares an 8-unit replica with IREF_EXT on node S. Each
cell's source is split in two halves whose data change a quarter LO period
apart, which nulls the hold image of four-period words. Each half has its own
cascode pair, its own keep-alive current and four identical switch drivers.

The figures below come from the sign-off run of revision 44548f8. The array
core (ashmap_core) is simulated from its extracted layout, with capacitance
only, in every bench that holds it. Every other block is simulated from its
schematic. The model figures come from the real-number SystemVerilog model,
whose parameters are taken from block simulations at the same corner.

2. Block diagram
================

The diagram shows the current chain, the array and the logic beside it.

::

    reference --IREF--> trim DAC --IT--> range mirror --IM--> cascode bias --VB,VCAS--> cell array --> OUTP, OUTN
    (PTAT+CTAT)         (5 bit)          (RANGE)              generator                 word A, word B
                           ^                                                           replica --> S
                           | TRIM[4:0], TRIM_HALF                                          |
    WORD_A, WORD_B --> logic: SAR trim search, decoders <--CMP_OUT-- StrongARM comparator <--+-- IREF_EXT
    CLK_D, CLK_T        (SystemVerilog)                  --CMP_CLK-->
    LO_I, LO_IB, LO_Q, LO_QB, CLK_D --> LO and data clock buffers --> cells (retiming flops, gates, quads)

3. Pins
=======

The analog top has the pins below. The logic sits beside it and is joined to it
through the kit's standard-cell buffers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     -
     - 1.62 to 1.98 V
     - core supply and ground
   * - VDDIO
     - supply
     -
     - 3.0 to 3.6 V
     - output supply and the cascode bias branch
   * - OUTP, OUTN
     - current
     - out
     - 2.9 V to VDDIO
     - differential output into the balun's centre-tapped primary
   * - LO_I, LO_IB, LO_Q, LO_QB
     - digital
     - in
     - VDD CMOS, 433.92 MHz, 50 %
     - LO phases at 0, 180, 90 and 270 degrees
   * - CLK_D
     - digital
     - in
     - VDD CMOS, LO/4
     - data clock window, one LO period wide, edges within 150 ps of nominal
   * - A_BIT[9:0], A_SIGN, B_BIT[9:0], B_SIGN
     - digital
     - in
     - VDD CMOS
     - decoded bits (7 thermometer, then 4, 2, 1 units) and word signs
   * - TRIM[4:0], TRIM_HALF
     - digital
     - in
     - VDD CMOS
     - trim code and the half-LSB current that is off during a search
   * - RANGE
     - digital
     - in
     - VDD CMOS
     - 0 selects 1 mA, 1 selects 4 mA full scale
   * - S_HOLD, CMP_CLK
     - digital
     - in
     - VDD CMOS
     - hold of node S while the code settles, comparator strobe
   * - CMP_OUT
     - digital
     - out
     - VDD CMOS
     - 1 when the replica carries less than IREF_EXT
   * - IREF_EXT
     - current
     - in
     - 0.4 to 1.4 V
     - reference of 8 target units, 129.03 uA (low range) or 516.13 uA (high range)

The logic takes CLK_D, CLK_T (2 MHz), RST_N, RANGE, TRIM_START, CMP_OUT and the
sign-magnitude words WORD_A[6:0] and WORD_B[6:0], and drives the trim, strobe
and hold pins, TRIM_DONE, TRIM_SAT and the decoded bits.

4. Default conditions
=====================

Each figure is given at the three corners below. The balun is a lumped
centre-tapped tank with a loaded Q of 20 at the LO.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VDDIO (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 3.3
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - 3.0
     - -40
     - high
   * - ff_hot
     - fast
     - 1.98
     - 3.6
     - 125
     - low

5. Results
==========

The table gives each row of the specification and of the project at tt,
ss_cold and ff_hot in that order. A cell that covers several runs (both
ranges, three CLK_D offsets or mismatch samples) gives the least and greatest
value. The column says what was simulated: the extracted core with the other
blocks as schematics, every block as a schematic, or the model. The logic rows
come from Icarus and from the kit's OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted core
     - Model or logic
     - Status
   * - fs_low (mA)
     - at least 0.97, at most 1.03
     - 
     - 0.9930 to 0.9935 / 1.006 to 1.006 / 1.000 to 1.001
     - 
     - met
   * - fs_high (mA)
     - at least 3.88, at most 4.12
     - 
     - 3.975 to 3.977 / 4.019 to 4.022 / 4.013 to 4.015
     - 
     - met
   * - drift (%)
     - at most 8
     - 
     - 1.471 / 2.159 / 1.243
     - 
     - met
   * - range_ratio
     - at least 3.92, at most 4.08
     - 
     - 4.003 / 4.002 / 4.020
     - 
     - met
   * - range_ratio_mismatch
     - at least 3.92, at most 4.08
     - 
     - 3.949 to 4.053 / 3.928 to 4.073 / 3.978 to 4.056
     - 
     - met
   * - cmp_error (% of unit)
     - at most 0.5
     - 
     - 0.1695 / 0.1423 / 0.1124
     - 
     - met
   * - cmp_error_mismatch (% of unit)
     - at most 0.5
     - 
     - 0.05761 to 0.1858
     - 
     - met
   * - fund_ratio (dB)
     - at least 2.51, at most 3.51
     - 
     - 2.855 to 2.942 / 2.864 to 2.934 / 2.830 to 2.948
     - 
     - met
   * - image (dBc)
     - at most -40
     - 
     - -60.83 to -58.00 / -59.29 to -59.20 / -56.86 to -51.16
     - 
     - met
   * - power (mW)
     - at most 58
     - 
     - 45.09
     - 
     - met
   * - main_typical (dB)
     - at most 0.5
     - 
     - 0.5288
     - 
     - missed
   * - main_corners (dB)
     - at most 1
     - 
     - 0.5288 / 0.1968 / 0.6651
     - 
     - met
   * - startup (us)
     - at most 5
     - 2.773 / 3.759 / 2.293
     - 
     - 
     - met
   * - ref_stability (deg)
     - at least 45
     - 64.83 / 60.22 / 69.23
     - 
     - 
     - met
   * - model_agreement (dB)
     - at most 0.3
     - 
     - 
     - 0.05467 / 0.04994 / 0.1150
     - met
   * - im3 (dBc)
     - at most -50
     - 
     - 
     - -57.97 / -57.92 / -57.99
     - met (stretch)
   * - image_mismatch (dBc)
     - at most -45
     - 
     - 
     - -55.57 / -55.76 / -57.06
     - met (stretch)
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - met
   * - flow_setup_slack (ns)
     - at least 0
     - 0.1032
     - 
     - 
     - met
   * - flow_hold_slack (ns)
     - at least 0
     - 0.09740
     - 
     - 
     - met
   * - image_wanted (dB)
     - at most 1
     - 
     - 0.09407 to 0.3267 / 0.08542 to 0.1076 / 0.1916 to 0.5184
     - 
     - met
   * - whole_done
     - at least 1
     - 
     - 1 / 1 / 1
     - 
     - met
   * - whole_sat
     - at most 0
     - 
     - 0 / 0 / 0
     - 
     - met
   * - clock_quarter (ps)
     - at most 5
     - 0.0008043 to 0.003444 / 0.001091 to 0.01313 / 0.0004685 to 0.002406
     - 
     - 
     - met
   * - data_instant_early (ps)
     - at least 100
     - 179.6 to 179.7 / 275.5 to 275.5 / 134.2 to 134.2
     - 
     - 
     - met
   * - data_instant_late (ps)
     - at most 476
     - 192.8 to 193.1 / 295.7 to 295.9 / 153.1 to 153.2
     - 
     - 
     - met
   * - decoder_setup (ps)
     - at least 0
     - 4683 to 4983 / 4706 to 5005 / 4671 to 4971
     - 
     - 
     - met
   * - span_margin (LSB)
     - at least 0.5
     - 
     - 9.325 to 15.11 / 2.107 to 12.30 / 1.906 to 6.930
     - 
     - met
   * - supply (V)
     - at most 1.98
     - 
     - 1.800 / 1.620 / 1.980
     - 
     - met
   * - cmp_high (% of unit)
     - at most 0.5
     - 
     - 0.1048 / 0.1525 / 0.1019
     - 
     - met
   * - s_max (V)
     - at most 1.4
     - 
     - 1.121 / 1.037 / 1.176
     - 
     - met
   * - s_trip (V)
     - at most 0.4
     - 
     - 0.2290 / 0.2275 / 0.2111
     - 
     - met
   * - cmp_s_max (V)
     - at most 1.4
     - 
     - 1.093 / 1.016 / 1.176
     - 
     - met
   * - cmp_s_trip (V)
     - at most 0.4
     - 
     - 0.1797 / 0.1903 / 0.1745
     - 
     - met
   * - cmp_high_s_max (V)
     - at most 1.4
     - 
     - 1.130 / 1.056 / 1.203
     - 
     - met
   * - cmp_high_s_trip (V)
     - at most 0.4
     - 
     - 0.2351 / 0.2485 / 0.2102
     - 
     - met
   * - model_image (dBc)
     - at most -40
     - 
     - 
     - -67.98 / -71.15 / -66.62
     - met

The drawn core's own row is judged in its analog configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted core
     - Model or logic
     - Status
   * - core_range_ratio
     - at least 3.92, at most 4.08
     - 
     - 4.005 / 4.000 / 4.013
     - 
     - met

The fund, image and power benches each search their trim code at their
corner and range by operating points with the SAR's rule, and run their
transient at that code with the half LSB. The codes they ran at are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - fund, low
     - fund, high
     - image, low
     - image, high
     - power, high
   * - tt
     - 12
     - 12
     - 12
     - 12
     - 12
   * - ss_cold
     - 23
     - 23
     - 23
     - 23
     - not run
   * - ff_hot
     - 4
     - 4
     - 4
     - 4
     - not run

6. Spread before trim
=====================

The spread of the untrimmed full scale at the reset code is reported, not
bound. It comes from the ratio bench's 30 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner and range
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
   * - tt, low range (mA)
     - 30
     - 0.9765
     - 0.03440
     - 0.9248
     - 1.054
   * - tt, high range (mA)
     - 30
     - 3.910
     - 0.1270
     - 3.676
     - 4.193
   * - ss_cold, low range (mA)
     - 30
     - 0.8226
     - 0.03227
     - 0.7662
     - 0.8925
   * - ss_cold, high range (mA)
     - 30
     - 3.292
     - 0.1232
     - 3.019
     - 3.543
   * - ff_hot, low range (mA)
     - 30
     - 1.159
     - 0.03433
     - 1.108
     - 1.239
   * - ff_hot, high range (mA)
     - 30
     - 4.658
     - 0.1302
     - 4.431
     - 4.963

The trim bench's searches end at the codes below, with the full scale of each
word after the search (the worse word).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, low range
     - Code, high range
     - Full scale, low (mA)
     - Full scale, high (mA)
   * - tt
     - 12
     - 12
     - 0.9930
     - 3.975
   * - ss_cold
     - 23
     - 23
     - 1.006
     - 4.022
   * - ff_hot
     - 4
     - 4
     - 1.001
     - 4.015

.. image:: datasheet_trim_code.png

7. Mismatch
===========

The rows that are judged over fixed-seed mismatch samples have the statistics
below.

.. list-table::
   :header-rows: 1

   * - Row and corner
     - Unit
     - Mean
     - Sigma
     - Least
     - Greatest
   * - range_ratio_mismatch, tt
     - 
     - 4.005
     - 0.02707
     - 3.949
     - 4.053
   * - range_ratio_mismatch, ss_cold
     - 
     - 4.003
     - 0.03986
     - 3.928
     - 4.073
   * - range_ratio_mismatch, ff_hot
     - 
     - 4.021
     - 0.01938
     - 3.978
     - 4.056
   * - cmp_error_mismatch, tt
     - % of unit
     - 0.1260
     - 0.03618
     - 0.05761
     - 0.1858
   * - span_margin, tt
     - LSB
     - 13.03
     - 1.600
     - 9.325
     - 15.11
   * - span_margin, ss_cold
     - LSB
     - 7.467
     - 2.444
     - 2.107
     - 12.30
   * - span_margin, ff_hot
     - LSB
     - 4.677
     - 1.235
     - 1.906
     - 6.930

8. Power
========

Total DC power is measured in the high range at the typical corner while the
image tone is transmitted, averaged over whole tone periods. The power bench
splits it by supply. Inside VDDIO the array's share follows from the trimmed
unit current, and the rest is taken by difference.

.. list-table::
   :header-rows: 1

   * - Supply and part
     - Power (mW)
     - Source
   * - VDD: reference, trim DAC, master stack, comparator, LO and clock buffers, cell logic
     - 5.548
     - power bench
   * - VDDIO: the 126 array units
     - 26.67
     - trimmed unit current of the trim bench, times 126 units and 3.3 V
   * - VDDIO: keep-alive currents and the cascode bias branch
     - 12.87
     - the rest of VDDIO
   * - total
     - 45.09
     - power bench

9. Start-up and stability
=========================

Both supplies ramp from 0 in 1 us in the start-up bench. The table gives the
time at which the reference current stays within 1 % of its final value, the
reference amplifier loop's phase margin, and the supply bench's largest
voltage across a thin-oxide device with VDD alone, VDDIO alone and both.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 99 % of the reference current after the ramp (us)
     - 2.773
     - 3.759
     - 2.293
   * - phase margin of the reference loop (deg)
     - 64.83
     - 60.22
     - 69.23
   * - largest voltage on a thin-oxide device (V)
     - 1.800
     - 1.620
     - 1.980

10. Inputs outside their range
==============================

The behaviour below follows from the design and from the benches named.

- A magnitude of 63 turns on every cell, the 1-unit cell included, and
  gives 63 units. The decoder accepts it, and the logic bench checks every
  value from -63 to 63 through the decoders into the array model.
- The IP takes the mapped words A and B, not I and Q. With abs(I) + abs(Q)
  above 62 a word's magnitude may reach 63, which is still steered exactly,
  so the output rises above the 62-unit full scale on that word. A magnitude
  above 63 cannot be written in the words' 7-bit sign-magnitude format.
- A missing IREF_EXT, or one outside the trim span, ends the search at code 0
  or 31 with TRIM_SAT raised after one more comparison at the end code. The
  logic bench checks both ends of the span and points a quarter LSB inside and
  outside them.
- Either supply may come up first. With VDDIO alone the cascodes stay off;
  with VDD alone the array carries no current (supply bench).
- CLK_D's edges sit in the middle of quarters of the LO period in which LO_I
  and LO_Q are both low, which leaves them 288 ps of room by design. The clocks
  bench moves CLK_D by 150 ps either way and shows that neither data clock
  moves (rows clock_quarter and data_instant); larger offsets were not run.

11. Model
=========

The model carries each half-cell's current with its own mismatch draw, each
word's own edge response (a fast pole, the switches, and a slow one for a
share of each step, the cascode legs), the LO edges of each word, the two
data instants, and the pins' load: the benches' balun driven through the
array's own output admittance, which keeps part of the current inside the
array at the LO and, off the LO, turns it into a gain or a loss with the
tank's phase. Its parameters come from block runs at each corner and range,
at the trim code that a search deck finds by the SAR's rule: the unit
current from an operating point of the current chain with the extracted
core, the output admittance from a small-signal run of the same, each word's
edge response from the isolated LO edges of one cell of each word with its
cell logic and LO path (pins held at VDDIO; the fit has the static levels
before and after each edge for its ends, and only the time constants, the
slow share and the start of each edge are free), the unit's mismatch from 64
unit sources with the kit's mismatch switched on, and the data instants from
the switch gate lines of one cell of each word. None is taken from a record
that the model is judged against. model_agreement compares the model's
fundamental at the orthogonal code with the transistors' own run of that
code at the same corner, range and trim code, 4 to 8 LO periods after the LO
starts, and takes the worse range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Trim code
     - Unit (uA)
     - A: switch tau (ps)
     - A: leg share (%)
     - A: leg tau (ps)
     - B: switch tau (ps)
     - B: leg share (%)
     - B: leg tau (ps)
     - Output G (uS)
     - Output C (fF)
     - Fundamental, model (mA)
     - Fundamental, transistors (mA)
     - Error (dB)
   * - tt
     - low
     - 12
     - 16.02
     - 102.9
     - 3.641
     - 451.8
     - 103.9
     - 3.182
     - 484.2
     - 87.62
     - 286.8
     - 1.688
     - 1.685
     - 0.01844
   * - tt
     - high
     - 12
     - 64.15
     - 46.44
     - 2.689
     - 253.3
     - 46.14
     - 2.978
     - 243.4
     - 166.6
     - 289.3
     - 7.043
     - 7.088
     - 0.05467
   * - ss_cold
     - low
     - 23
     - 16.23
     - 62.84
     - 10.41
     - 252.4
     - 62.84
     - 10.41
     - 254.9
     - 61.42
     - 291.0
     - 1.737
     - 1.736
     - 0.004280
   * - ss_cold
     - high
     - 23
     - 64.87
     - 40.00
     - 3.168
     - 174.4
     - 40.59
     - 2.263
     - 204.0
     - 46.62
     - 291.5
     - 7.163
     - 7.204
     - 0.04994
   * - ff_hot
     - low
     - 4
     - 16.14
     - 118.7
     - 5.895
     - 454.1
     - 119.9
     - 5.359
     - 477.3
     - 90.93
     - 280.0
     - 1.664
     - 1.642
     - 0.1150
   * - ff_hot
     - high
     - 4
     - 64.76
     - 55.19
     - 3.045
     - 299.9
     - 55.19
     - 3.012
     - 302.9
     - 206.0
     - 284.3
     - 7.066
     - 7.079
     - 0.01584

The model's image and wanted sideband at the image bench's tone are set
against the image bench's at tt in both ranges by `make model-compare`. The
image bench runs there at reltol 1e-4, because at the sign-off's 1e-3 the
transient's own error sets its image (section 2.12 of the design failures):
the model's image is to lie within 3 dB of the transistors' and its wanted
sideband within 0.1 dB.

The comparison below comes from the image bench of revision 8eeda8a at tt run
again at reltol 1e-4 (its decks the same as 44548f8's but for how bits.sp
writes the same reset code) and the model bench of the sign-off of 44548f8 at
tt.

.. list-table::
   :header-rows: 1

   * - Range
     - Trim code
     - Image, transistors (dBc)
     - Image, model (dBc)
     - Difference (dB)
     - Wanted, transistors (mA)
     - Wanted, model (mA)
     - Difference (dB)
     - Within 3 dB and 0.1 dB
   * - low
     - 12
     - -63.16
     - -66.50
     - -3.337
     - 1.163
     - 1.158
     - -0.03206
     - missed
   * - high
     - 12
     - -67.48
     - -65.45
     - 2.033
     - 4.759
     - 4.752
     - -0.01282
     - met

What the comparison found is recorded in section 2.12 of the design
failures. The wanted sideband's loss against the static full scale comes
from the slow part of each edge and from the pins' load: the transistors lose
more at the orthogonal code, which sits on the LO, than at the image bench's
tone, 13.6 MHz below it, where the tank's phase turns the array's output
capacitance into a gain; with the load in the model the wanted sidebands
agree within the comparison's 0.1 dB. The image that the sign-off's image
bench prints is mostly the transient's own error at reltol 1e-3; at 1e-4 it
lies 5 to 7 dB lower.

These records are of the low range. The two-tone record runs without mismatch
and carries no nonlinearity of the array's own: the model's edges and load are
linear, and its difference from the rounding floor comes from the load's gain
across the two tones.

Over 200 mismatch draws the model's image of the LO/32 tone lies between -71.50
and -52.01 dBc (mean -64.18 dBc). The two-tone record's worst third-order
product is -57.97 dBc against the weaker tone; the same words on ideal square
LOs give -57.17 dBc, the floor set by rounding the words. Over 10 draws of the
static sweep of word A the end-point INL is at most 0.03903 LSB and the DNL at
most 0.04282 LSB.

In the high range, with its own edges and load, the image over the same 200
draws lies between -66.43 and -52.23 dBc (mean -62.35 dBc).

The long records come from `make model-records`, on the parameters that the
model bench took in the same sign-off at tt.

.. image:: datasheet_tone.png

.. image:: datasheet_two_tone.png

.. image:: datasheet_fund_code.png

12. Temperature
===============

The drift bench trims at 27 C and holds the code at -40 and 125 C.

.. image:: datasheet_fs_temperature.png

13. Layout
==========

The array core is drawn by one Magic script, is DRC-clean and LVS-matched, and
measures 230 by 333 um.

.. image:: ashmap_core_layout.png
