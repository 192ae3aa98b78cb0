# ashmapbias

ashmapbias is an IQ-mapping current-steering transmit DAC for the 433.92 MHz
transmitter of an industrial telemetry transceiver, on SKY130. Two signed words,
A = I+Q and B = Q-I, each steer 63 unit currents onto a differential output
that feeds a balun. Word A mixes with the in-phase LO and word B with the
quadrature LO inside every cell, so the output carries (1+j)(I - jQ) at the
LO frequency. The full scale of a word (62 units) is trimmed to 1 mA for a
50 ohm load or 4 mA for a 12 ohm pre-driver against a reference current from
the test bench. The core runs from 1.62 to 1.98 V and the output from 3.0 to
3.6 V, over -40 to 125 C.

Each cell's source is split in two halves whose data change a quarter LO
period apart, which nulls the hold image that four-period words would
otherwise put at -36 dBc for a tone at LO/32. Each half has its own cascode
pair and four identical switch drivers, and each leg keeps a small
keep-alive current, so that the second half responds as a delayed copy of
the first. Both data clocks are LO phases gated by a CLK_D window, so their
quarter-period offset does not depend on where CLK_D's edges fall.

## Block diagram

```
 ┌─────────┐ IREF ┌─────────┐ IT ┌────────┐ IM ┌─────────┐ VB,VCAS ┌────────────────────────┐ OUTP
 │reference├─────►│trim DAC ├───►│ range  ├───►│cascode  ├────────►│ cell array             ├──────► balun
 │PTAT+CTAT│      │ 5 bit   │    │ mirror │    │bias gen │         │ word A: 7 thermo+3 bin ├──────► (bench)
 └─────────┘      └────▲────┘    └───▲────┘    └─────────┘         │ word B: 7 thermo+3 bin │ OUTN
                       │TRIM        │RANGE                        │ replica, 8 units ──► S │
                  ┌────┴────────────┴───┐  CMP_OUT ┌────────────┐  └──▲──────▲─────────────┘
                  │ logic (SystemVerilog)│◄────────┤ StrongARM  │◄─S─┘      │ bits, signs
 WORD_A, WORD_B ─►│ SAR trim, decoders   ├────────►│ comparator │    IREF_EXT (bench) into S
 CLK_D, CLK_T ───►└──────────────────────┘ CMP_CLK └────────────┘
 LO_I, LO_IB, LO_Q, LO_QB, CLK_D ─► LO buffers ─► cells (retiming flops, static gates, quads)
```

## Results

Two whole sign-offs fill the table, each run by `bash .ci/run` on a clean
clone. The schematic column comes from revision 56750a9, before the core was
drawn and while each leg's keep-alive was an eighth of its half. The
extracted column comes from revision b72fe49, in which ashmap_core is
simulated from its extracted layout (capacitance only) and every other block
from its schematic. In that run the analog configuration ended
`SIGNOFF PASS ashmap_core` (DRC, LVS, extraction, the core's own row and the
layout fault), and the transmit DAC's spec check passed 25 of 31 items; the
six open items are the model's, the logic benches' and the flow's rows, which
are not built yet and stand in signoff/pending, so its verdict was
`SIGNOFF OPEN ashmapbias (not signed off)`. Later commits change documents
only. Each cell gives tt, ss_cold
and ff_hot in that order. Mismatch cells give 30 fixed-seed samples at each
listed corner, and where a row sets both ranges or every CLK_D offset, the
cell gives the worst, or the low range first and the high range second.

| Row | Limit | Schematic, 56750a9 | Extracted core, b72fe49 | Status |
|---|---|---|---|---|
| fs_low (mA) | 0.97 to 1.03 | 0.998 / 0.999 / 1.002 | 0.993 / 1.006 / 1.001 | met |
| fs_high (mA) | 3.88 to 4.12 | 3.988 / 3.979 / 4.020 | 3.976 / 4.022 / 4.015 | met |
| drift (%) | at most 8 | 1.44 / 2.12 / 1.25 | 1.47 / 2.16 / 1.24 | met |
| range_ratio | 3.92 to 4.08 | 3.995 / 3.986 / 4.018 | 4.003 / 4.002 / 4.020 | met |
| range_ratio_mismatch | 3.92 to 4.08 | 3.939 to 4.056 (3 corners) | 3.928 to 4.073 (3 corners) | met |
| cmp_error (% of unit) | at most 0.5 | 0.170 / 0.203 / 0.172 | 0.170 / 0.204 / 0.172 | met |
| cmp_error_mismatch (% of unit) | at most 0.5 | 0.084 to 0.323 (tt) | 0.123 to 0.308 (tt) | met |
| fund_ratio (dB) | 2.51 to 3.51 | 2.907 to 2.974 / 2.902 to 2.958 / 2.888 to 2.981 | 2.872 to 2.961 / 2.860 to 2.917 / 2.857 to 2.953 | met |
| image (dBc) | at most -40 | -56.6, -80.5 / -57.2, -56.1 / -54.4, -58.2 | -53.7, -62.7 / -58.3, -57.8 / -56.0, -57.3 | met |
| power (mW) | at most 58 | 38.96 | 44.70 | met |
| main_typical (dB) | at most 0.5 | 0.394 | 0.491 | met |
| main_corners (dB) | at most 1.0 | 0.394 / 0.242 / 0.527 | 0.491 / 0.197 / 0.674 | met |
| startup (us) | at most 5 | 2.77 / 3.76 / 2.29 | 2.77 / 3.76 / 2.29 | met |
| ref_stability (deg) | at least 45 | 64.8 / 60.2 / 69.2 | 64.8 / 60.2 / 69.2 | met |
| model_agreement, im3, image_mismatch | model | | | not built |
| logic_bench, logic_reset, flow rows | logic | | | not built (the RTL has its own Icarus bench under pytest) |
| image_wanted (dB) | at most 1.0 | 0.31, 0.09 / 0.20, 0.06 / 0.34, 0.14 | 0.36, 0.13 / 0.22, 0.05 / 0.41, 0.18 | met |
| whole_done, whole_sat | 1 and 0 | 1, 0 at every corner | 1, 0 at every corner | met |
| clock_quarter (ps) | at most 5 | 0.003 / 0.013 / 0.003 | 0.003 / 0.013 / 0.003 | met |
| data_instant_early (ps) | at least 100 | 179.7 / 275.5 / 134.3 | 179.7 / 275.5 / 134.3 | met |
| data_instant_late (ps) | at most 476 | 193.1 / 296.0 / 153.2 | 193.1 / 296.0 / 153.2 | met |
| decoder_setup (ps) | at least 0 | 5683 / 5705 / 5671 | 5683 / 5705 / 5671 | met |
| span_margin (LSB) | at least 0.5 | 9.46 / 3.61 / 2.01 | 9.33 / 2.11 / 1.91 | met |
| supply (V) | at most 1.98 | 1.80 / 1.62 / 1.98 | 1.80 / 1.62 / 1.98 | met |
| cmp_high (% of unit) | at most 0.5 | 0.104 / 0.150 / 0.105 | 0.104 / 0.150 / 0.099 | met |
| s_max (V) | at most 1.4 | 1.354 / 1.200 / 1.342 | 1.365 / 1.211 / 1.326 | met |
| core_range_ratio | 3.92 to 4.08 | | 4.005 / 4.000 / 4.014 | met |

The rows from image_wanted down to s_max are the project's own, judged like
the locked rows, and core_range_ratio is the drawn core's own row, judged in
its analog configuration on the core alone with its cascode bias generator.
The clocks, startup, refloop and supply figures do not depend on the core's
wiring, so their two columns agree. The supply figure is
given to the millivolt, the solver's tolerance, and at ff_hot it equals the
1.98 V rating, because every device that sits across VDD sees the whole
supply. The extracted core needed each leg's keep-alive raised to a quarter
of its half to hold main_typical (doc/failures.rst, section 2.8), which
raised the power by 5.7 mW. The image of the whole bench's LO/16 tone, which
no row bounds, reads -45.0 dBc at tt with the extracted core.

## Layout

The array core, ashmap_core, is drawn by one Magic script and is DRC-clean
and LVS-matched. Its 120 unit sources stand in an array of 16 by 8 with a
ring of dummies. Each cell's two halves take point-symmetric pairs of rows in
two mirrored columns, so every half's four units and every cell's eight share
the array's centre, and the second half of a cell is the mirror image of the
first, wiring included. The replica takes the two centre columns. Above the
array, each half's quad, keep-alive pair and cascode pair stand over one of
its columns, word A in the first tier and word B in the second, and the two
columns of each half are joined on a shielded metal4 line. The range mirror's
nine units and two dummies are interdigitated in one row below the array,
with its switches and the range inverter. The core measures 230 by 333 um.

![Layout of ashmap_core](doc/ashmap_core_layout.png)

## Model

A real-number SystemVerilog model of the array (model/) runs in Icarus. Each
half-cell carries its own units' mismatch draws, each word's cells follow its
LO edges, each half takes its data at its own instant, and the array's pin
current follows the steered current through a fast pole (the switches) and a
slow one (the cascode legs). The words pass through the logic's own decoder.
The `model` bench takes the parameters at each corner from block runs: the
unit current from an operating point of the current chain with the extracted
core, the unit's mismatch from 64 unit sources with the kit's mismatch on, the
data instants and the LO path's skew from the switch gates of one cell of
each word, and the edge response from the fund bench's record, fitted where
word A steers alone. The same record gives the transistors' fundamental at
the orthogonal code, which the model must match within 0.3 dB. The
`model_hold` bench runs the model with the gates' data instants alone, which
is the project's row that the planted fault of a second half clocked with the
first must fail. `make model-records` writes the long records (image over 200
draws, two-tone and tone spectra, the fundamental against code and the static
linearity of word A) that the datasheet reports.

## Logic and flow

The logic (rtl/) holds the trim search and the two word decoders. Its
self-checking bench runs the search against real-number models of the
replica chain and the comparator in both ranges across the whole span and
beyond both ends, changes range after a search, and passes every word value
through the decoders into the array model; a second Icarus test counts
unknown outputs after reset. `make flow` runs the logic through the kit's
stock OpenROAD flow on sky130hd with slow and fast corners and a 5 % derate,
and the `flow` bench reports its violations and worst slacks.

## Simulation time

The table gives each bench's runs in the extracted-core sign-off, eight at a
time on eight cores, with each run's elapsed time taken as its CPU time,
beside the plan's budget. Elapsed time on a loaded machine overstates the CPU
time somewhat; the whole `.ci/run` took 57 minutes and 420 CPU minutes
of user time. The sum is over the plan's 200 CPU minutes, so ci_time stands in
signoff/pending.

| Bench | Runs | Slowest run (min) | All runs (min) | Plan (min) |
|---|---|---|---|---|
| cmp, cmp_high | 33 and 3 | 5.5 | 148.5 | 21 |
| image | 6 | 16.1 | 91.1 | 57 |
| fund | 6 | 10.0 | 57.3 | 24 |
| whole | 3 | 16.0 | 44.9 | 30 |
| ratio | 93 | 0.5 | 28.7 | 12 |
| power | 1 | 15.2 | 15.2 | 7 |
| clocks | 9 | 1.5 | 12.4 | 3 (with startup, refloop and supply) |
| trim, drift | 3 each | 4.0 | 15.2 | 12 |
| supply | 3 | 2.4 | 7.0 | |
| startup, refloop | 6 | 0.2 | 0.7 | |
| drawn core: DRC, LVS, extraction, core bench, layout fault | 1 configuration | | about 2 (57 s elapsed) | 6 |
| planted fault, builds, tests | | | about 2 | 11 |
| total | | | 425 | 200 (with 17 for the model and logic) |

## Commands

The project needs ngspice, xschem, Magic, Icarus Verilog, OpenROAD-flow-scripts
under FLOW_HOME, Python 3 with pytest (and matplotlib for the datasheet's
plots), the SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command of this
workplace, which runs the benches at every corner and judges each figure
against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
signoff/pending.

The whole-circuit bench at the typical corner:

    make bench-whole CORNER=tt

The tests:

    make test

The whole sign-off, as CI runs it:

    bash .ci/run

Runs outside CI have their own targets: `make crossed-BENCH` runs a bench at
the crossed corners, `make design-slice` runs the two-cell slice of the array,
`make stimulus` remakes the committed word and bit sources of the tone
benches, `make doc/ashmap_core_layout.png` redraws the picture of the
core's layout, `make flow` runs the logic through the OpenROAD flow, and
`make model-records` and `make datasheet REVISION=...` write the long model
records and the datasheet from the last whole sign-off in build/signoff.

## Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | Magic script of the drawn core and the script of its picture |
| spice/ | top level and the co-simulated logic with its output buffers |
| benches/ | ngspice testbenches, with shared parts in benches/common and the design slice in benches/design |
| rtl/ | SystemVerilog logic |
| ashmap/ | Python measurement of records, ideal sidebands, the stimulus generator, the model's runs and the datasheet |
| model/ | real-number SystemVerilog model of the array, the replica chain and the comparator |
| flow/ | OpenROAD flow script, its configuration and constraints |
| tests/ | pytest tests, the Icarus bench of the logic with its mutants, planted faults |
| signoff/ | sign-off configuration, locked limits, the pending list, and the crossed-corner and design configurations run by hand |
| doc/ | datasheet, design review and design failures, with the crossed-corner runs |
