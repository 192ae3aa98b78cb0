.. Written by python3 -m ashmap.datasheet (make datasheet) from the sign-off run of revision d83830e; edit doc/datasheet.in.rst or that module, not this file.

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
The array's cascodes take VCASA, one low-VT VSG above VDD, so that every
conducting quad switch stays in saturation and each half's common source
stays still when the LO steers its current. The replica's cascode keeps VCAS,
because its drain is the sense node at the comparator's trip level.

The figures below come from the sign-off run of revision d83830e. The array
core (ashmap_core) is simulated from its extracted layout, with capacitance
only, in every bench that holds it. Every other block is simulated from its
schematic. The model figures come from the real-number SystemVerilog model,
whose parameters are taken from block simulations at the same corner.

2. Block diagram
================

The diagram shows the current chain, the array and the logic beside it.

::

    reference --IREF--> trim DAC --IT--> range mirror --IM--> cascode bias --VB,VCAS,VCASA--> cell array --> OUTP, OUTN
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
     - 1.008 to 1.008 / 1.012 to 1.013 / 1.010 to 1.011
     - 
     - met
   * - fs_high (mA)
     - at least 3.88, at most 4.12
     - 
     - 3.989 to 3.992 / 3.951 to 3.955 / 4.009 to 4.011
     - 
     - met
   * - drift (%)
     - at most 8
     - 
     - 1.056 / 1.659 / 0.7840
     - 
     - met
   * - range_ratio
     - at least 3.92, at most 4.08
     - 
     - 3.958 / 3.972 / 3.975
     - 
     - met
   * - range_ratio_mismatch
     - at least 3.92, at most 4.08
     - 
     - 3.938 to 3.982 / 3.946 to 4.005 / 3.959 to 3.994
     - 
     - met
   * - cmp_error (% of unit)
     - at most 0.5
     - 
     - 0.1693 / 0.1773 / 0.1119
     - 
     - met
   * - cmp_error_mismatch (% of unit)
     - at most 0.5
     - 
     - 0.06660 to 0.1929
     - 
     - met
   * - fund_ratio (dB)
     - at least 2.51, at most 3.51
     - 
     - 2.921 to 2.929 / 2.851 to 2.886 / 2.848 to 2.930
     - 
     - met
   * - image (dBc)
     - at most -40
     - 
     - -65.43 to -53.50 / -56.52 to -53.21 / -66.61 to -62.55
     - 
     - met
   * - power (mW)
     - at most 58
     - 
     - 44.15
     - 
     - met
   * - main_typical (dB)
     - at most 0.5
     - 
     - 0.1544
     - 
     - met
   * - main_corners (dB)
     - at most 1
     - 
     - 0.1544 / 0.1867 / 0.08577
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
     - 0.1937 / 0.1799 / 0.03894
     - met
   * - im3 (dBc)
     - at most -50
     - 
     - 
     - -58.04 / -57.97 / -58.07
     - met (stretch)
   * - image_mismatch (dBc)
     - at most -45
     - 
     - 
     - -56.70 / -55.17 / -58.26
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
     - at most 0.25
     - 
     - 0.008083 to 0.1594 / 0.06918 to 0.2280 / 0.005040 to 0.1234
     - 
     - met
   * - range_ratio_3sigma
     - at least 3.92, at most 4.08
     - 
     - 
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
     - 8.624 to 14.95 / 4.139 to 13.52 / 1.604 to 6.748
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
     - 0.1049 / 0.1530 / 0.1015
     - 
     - met
   * - s_max (V)
     - at most 1.4
     - 
     - 1.119 / 1.025 / 1.190
     - 
     - met
   * - s_trip (V)
     - at most 0.4
     - 
     - 0.2243 / 0.2208 / 0.2104
     - 
     - met
   * - cmp_s_max (V)
     - at most 1.4
     - 
     - 1.097 / 1.015 / 1.181
     - 
     - met
   * - cmp_s_trip (V)
     - at most 0.4
     - 
     - 0.1819 / 0.1896 / 0.1782
     - 
     - met
   * - cmp_high_s_max (V)
     - at most 1.4
     - 
     - 1.124 / 1.049 / 1.201
     - 
     - met
   * - cmp_high_s_trip (V)
     - at most 0.4
     - 
     - 0.2271 / 0.2444 / 0.1994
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
     - 3.959 / 3.970 / 3.969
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
     - 22
     - 21
     - 22
     - 21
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
     - 0.9909
     - 0.03341
     - 0.9323
     - 1.069
   * - tt, high range (mA)
     - 30
     - 3.922
     - 0.1251
     - 3.694
     - 4.217
   * - ss_cold, low range (mA)
     - 30
     - 0.8394
     - 0.03269
     - 0.7815
     - 0.9152
   * - ss_cold, high range (mA)
     - 30
     - 3.335
     - 0.1220
     - 3.111
     - 3.619
   * - ff_hot, low range (mA)
     - 30
     - 1.170
     - 0.03314
     - 1.112
     - 1.250
   * - ff_hot, high range (mA)
     - 30
     - 4.650
     - 0.1271
     - 4.421
     - 4.960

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
     - 1.008
     - 3.989
   * - ss_cold
     - 22
     - 21
     - 1.013
     - 3.951
   * - ff_hot
     - 4
     - 4
     - 1.011
     - 4.011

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
     - 3.959
     - 0.01248
     - 3.938
     - 3.982
   * - range_ratio_mismatch, ss_cold
     - 
     - 3.973
     - 0.01580
     - 3.946
     - 4.005
   * - range_ratio_mismatch, ff_hot
     - 
     - 3.975
     - 0.008960
     - 3.959
     - 3.994
   * - cmp_error_mismatch, tt
     - % of unit
     - 0.1437
     - 0.03799
     - 0.06660
     - 0.1929
   * - range_ratio_3sigma, tt
     - 
     - 
     - 
     - 
     - 
   * - range_ratio_3sigma, ss_cold
     - 
     - 
     - 
     - 
     - 
   * - range_ratio_3sigma, ff_hot
     - 
     - 
     - 
     - 
     - 
   * - span_margin, tt
     - LSB
     - 12.48
     - 1.662
     - 8.624
     - 14.95
   * - span_margin, ss_cold
     - LSB
     - 8.545
     - 2.259
     - 4.139
     - 13.52
   * - span_margin, ff_hot
     - LSB
     - 4.486
     - 1.244
     - 1.604
     - 6.748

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
     - 5.980
     - power bench
   * - VDDIO: the 126 array units
     - 26.76
     - trimmed unit current of the trim bench, times 126 units and 3.3 V
   * - VDDIO: keep-alive currents and the cascode bias branch
     - 11.41
     - the rest of VDDIO
   * - total
     - 44.15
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
     - 16.27
     - 65.38
     - 0
     - 84.15
     - 65.38
     - 0
     - 84.15
     - -5.335
     - 281.8
     - 1.787
     - 1.827
     - 0.1937
   * - tt
     - high
     - 12
     - 64.39
     - 43.49
     - 0
     - 56.54
     - 43.92
     - 0
     - 56.54
     - 2.274
     - 285.9
     - 7.137
     - 7.127
     - 0.01171
   * - ss_cold
     - low
     - 22
     - 16.33
     - 64.09
     - 0
     - 84.15
     - 63.45
     - 0
     - 84.15
     - -5.684
     - 288.9
     - 1.795
     - 1.832
     - 0.1799
   * - ss_cold
     - high
     - 21
     - 63.79
     - 46.91
     - 0
     - 56.54
     - 46.44
     - 0
     - 56.54
     - 1.242
     - 292.8
     - 7.057
     - 7.042
     - 0.01849
   * - ff_hot
     - low
     - 4
     - 16.31
     - 74.68
     - 0
     - 102.7
     - 74.68
     - 0
     - 102.7
     - -3.557
     - 274.8
     - 1.783
     - 1.785
     - 0.009065
   * - ff_hot
     - high
     - 4
     - 64.70
     - 44.35
     - 0
     - 56.54
     - 44.35
     - 0
     - 56.54
     - 5.323
     - 279.3
     - 7.169
     - 7.137
     - 0.03894

The model's image and wanted sideband at the image bench's tone are set
against the image bench's at tt in both ranges by `make model-compare`. The
image bench runs there at reltol 1e-4, because at the sign-off's 1e-3 the
transient's own error sets its image (section 2.12 of the design failures):
the model's image is to lie within 3 dB of the transistors' and its wanted
sideband within 0.1 dB.

The comparison with the image bench was not made for this datasheet.

What the comparison found is recorded in section 2.12 of the design
failures. The wanted sideband's loss against the static full scale comes
from the slow part of each edge and from the pins' load: the transistors lose
more at the orthogonal code, which sits on the LO, than at the image bench's
tone, 13.6 MHz below it, where the tank's phase turns the array's output
capacitance into a gain; with the load in the model the wanted sidebands
agree within the comparison's 0.1 dB. The image that the sign-off's image
bench prints is mostly the transient's own error at reltol 1e-3; at 1e-4 it
lies 5 to 7 dB lower.

The long model records were not made for this datasheet.

12. Temperature
===============

The drift bench trims at 27 C and holds the code at -40 and 125 C.

.. image:: datasheet_fs_temperature.png

13. Layout
==========

The array core is drawn by one Magic script, is DRC-clean and LVS-matched, and
measures 230 by 344 um.

.. image:: ashmap_core_layout.png
