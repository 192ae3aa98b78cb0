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
stays still when the LO steers its current. That common source sits one
switch VGS below VDD, so the replica's eight units stand in two halves under
switches of the quad's size, gates on VDD, with their drains on S, and carry
what a thermometer half's units carry. The bias generator's master stack
holds its units' drains near 0.45 V through a cascode in the high range and
bypasses that cascode in the low range, where the array's common source sits
higher.

The figures below come from the sign-off run of revision {revision}. The array
core (ashmap_core) is simulated from its extracted layout, with capacitance
only, in every bench that holds it. Every other block is simulated from its
schematic. The model figures come from the real-number SystemVerilog model,
whose parameters are taken from block simulations at the same corner.

2. Block diagram
================

The diagram shows the current chain, the array and the logic beside it.

::

    reference --IREF--> trim DAC --IT--> range mirror --IM--> cascode bias --VB,VCASA--> cell array --> OUTP, OUTN
    (PTAT+CTAT)         (5 bit)          (RANGE)              generator            word A, word B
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

{results}
The fund, image and power benches each search their trim code at their
corner and range by operating points with the SAR's rule, and run their
transient at that code with the half LSB. The codes they ran at are below.

{rf_codes_table}
6. Spread before trim
=====================

The spread of the untrimmed full scale at the reset code is reported, not
bound. It comes from the ratio bench's 30 mismatch samples at each corner.

{spread_table}
The trim bench's searches end at the codes below, with the full scale of each
word after the search (the worse word).

{codes_table}
.. image:: datasheet_trim_code.png

7. Mismatch
===========

The rows that are judged over fixed-seed mismatch samples have the statistics
below.

{mismatch_table}
8. Power
========

Total DC power is measured in the high range at the typical corner while the
image tone is transmitted, averaged over whole tone periods. The power bench
splits it by supply. Inside VDDIO the array's share follows from the trimmed
unit current, and the rest is taken by difference.

{power_table}
9. Start-up and stability
=========================

Both supplies ramp from 0 in 1 us in the start-up bench. The table gives the
time at which the reference current stays within 1 % of its final value, the
reference amplifier loop's phase margin, and the supply bench's largest
voltage across a thin-oxide device with VDD alone, VDDIO alone and both.

{startup_table}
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

{model_table}
The model's image and wanted sideband at the image bench's tone are set
against the image bench's at tt in both ranges by `make model-compare`. The
image bench runs there at reltol 1e-4, because at the sign-off's 1e-3 the
transient's own error sets its image (section 2.12 of the design failures):
the model's image is to lie within 3 dB of the transistors' and its wanted
sideband within 0.1 dB.

{compare_table}
What the comparison found is recorded in section 2.12 of the design
failures. The wanted sideband's loss against the static full scale comes
from the slow part of each edge and from the pins' load: the transistors lose
more at the orthogonal code, which sits on the LO, than at the image bench's
tone, 13.6 MHz below it, where the tank's phase turns the array's output
capacitance into a gain; with the load in the model the wanted sidebands
agree within the comparison's 0.1 dB. The image that the sign-off's image
bench prints is mostly the transient's own error at reltol 1e-3; at 1e-4 it
lies 5 to 7 dB lower.

{long_text}
12. Temperature
===============

The drift bench trims at 27 C and holds the code at -40 and 125 C.

.. image:: datasheet_fs_temperature.png

13. Layout
==========

The array core is drawn by one Magic script, is DRC-clean and LVS-matched, and
measures 230 by 344 um.

.. image:: ashmap_core_layout.png
