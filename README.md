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
the first. The array's cascodes take their own bias, VCASA, one low-VT VSG
above VDD, which holds every conducting quad switch in saturation. Each half's
common source then stays still when the LO steers its current, and the legs
settle in tens of picoseconds in both ranges. Both data clocks are LO phases
gated by a CLK_D window, so their quarter-period offset does not depend on
where CLK_D's edges fall.

## Block diagram

```
 ┌─────────┐ IREF ┌─────────┐ IT ┌────────┐ IM ┌─────────┐ VB,     ┌────────────────────────┐ OUTP
 │reference├─────►│trim DAC ├───►│ range  ├───►│cascode  ├─VCASA──►│ cell array             ├──────► balun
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

The table comes from one whole sign-off, run by `bash .ci/run` on a clean
clone of revision d83830e with an empty HOME. ashmap_core ended in `SIGNOFF
PASS` (DRC, LVS, extraction, the core's own row and the layout fault), and so
did ashmapbias: every row of its spec check at every corner, its lock and its
three planted faults. Every bench that holds ashmap_core simulates its
extracted layout (capacitance only) with every other block from its
schematic; the clocks, start-up and reference-loop benches hold no part of
the core. Each cell gives tt, ss_cold and ff_hot in that order. Where a row
sets both ranges, the cell gives the low range first and the high range
second. The RF rows give the trim code (0 to 31, with the half step set
after the search) at which each bench ran, which the bench found itself by
the SAR's rule on operating points at its corner, the same in both ranges.
Where a row covers mismatch samples or CLK_D offsets, the cell gives the
least and greatest value at each listed corner; cmp_error_mismatch is judged
at tt only.

| Row | Limit | tt / ss_cold / ff_hot | Simulated | Status |
|---|---|---|---|---|
| fs_low (mA) | at least 0.97, at most 1.03 | 1.008 to 1.008 / 1.012 to 1.013 / 1.010 to 1.011 | extracted core | met |
| fs_high (mA) | at least 3.88, at most 4.12 | 3.989 to 3.992 / 3.951 to 3.955 / 4.009 to 4.011 | extracted core | met |
| drift (%) | at most 8 | 1.056 / 1.659 / 0.7840 | extracted core | met |
| range_ratio | at least 3.92, at most 4.08 | 3.958 / 3.972 / 3.975 | extracted core | met |
| range_ratio_mismatch | at least 3.92, at most 4.08 | 3.938 to 3.982 / 3.946 to 4.005 / 3.959 to 3.994 | extracted core | met |
| cmp_error (% of unit) | at most 0.5 | 0.1693 / 0.1773 / 0.1119 | extracted core | met |
| cmp_error_mismatch (% of unit) | at most 0.5 | 0.06660 to 0.1929 | extracted core | met |
| fund_ratio (dB) | at least 2.51, at most 3.51 | 2.921, 2.929 (code 12) / 2.851, 2.886 (code 21/22) / 2.848, 2.930 (code 4) | extracted core | met |
| image (dBc) | at most -40 | -53.50, -65.43 (code 12) / -53.21, -56.52 (code 21/22) / -62.55, -66.61 (code 4) | extracted core | met |
| power (mW) | at most 58 | 44.15 (code 12) | extracted core | met |
| main_typical (dB) | at most 0.5 | 0.1544 | extracted core | met |
| main_corners (dB) | at most 1 | 0.1544 / 0.1867 / 0.08577 | extracted core | met |
| startup (us) | at most 5 | 2.773 / 3.759 / 2.293 | schematic | met |
| ref_stability (deg) | at least 45 | 64.83 / 60.22 / 69.23 | schematic | met |
| model_agreement (dB) | at most 0.3 | 0.1937 / 0.1799 / 0.03894 | model | met |
| im3 (dBc) | at most -50 | -58.04 / -57.97 / -58.07 | model | met (stretch) |
| image_mismatch (dBc) | at most -45 | -56.70 / -55.17 / -58.26 | model | met (stretch) |
| logic_bench | at most 0 | 0 | Icarus | met |
| logic_reset | at most 0 | 0 | Icarus | met |
| flow_violations | at most 0 | 0 | routed logic | met |
| flow_setup_slack (ns) | at least 0 | 0.1032 | routed logic | met |
| flow_hold_slack (ns) | at least 0 | 0.09740 | routed logic | met |
| image_wanted (dB) | at most 0.25 | 0.1594, 0.008083 (code 12) / 0.2280, 0.06918 (code 21/22) / 0.1234, 0.005040 (code 4) | extracted core | met |
| range_ratio_3sigma | at least 3.92, at most 4.08 | 3.921 to 3.996 / 3.926 to 4.021 / 3.948 to 4.002 (mean -3 and +3 sigma) | extracted core | met |
| whole_done | at least 1 | 1 / 1 / 1 | extracted core | met |
| whole_sat | at most 0 | 0 / 0 / 0 | extracted core | met |
| clock_quarter (ps) | at most 5 | 0.0008043 to 0.003444 / 0.001091 to 0.01313 / 0.0004685 to 0.002406 | schematic | met |
| data_instant_early (ps) | at least 100 | 179.6 to 179.7 / 275.5 to 275.5 / 134.2 to 134.2 | schematic | met |
| data_instant_late (ps) | at most 476 | 192.8 to 193.1 / 295.7 to 295.9 / 153.1 to 153.2 | schematic | met |
| decoder_setup (ps) | at least 0 | 4683 to 4983 / 4706 to 5005 / 4671 to 4971 | schematic | met |
| span_margin (LSB) | at least 0.5 | 8.624 to 14.95 / 4.139 to 13.52 / 1.604 to 6.748 | extracted core | met |
| supply (V) | at most 1.98 | 1.800 / 1.620 / 1.980 | extracted core | met |
| cmp_high (% of unit) | at most 0.5 | 0.1049 / 0.1530 / 0.1015 | extracted core | met |
| s_max (V) | at most 1.4 | 1.119 / 1.025 / 1.190 | extracted core | met |
| s_trip (V) | at most 0.4 | 0.2243 / 0.2208 / 0.2104 | extracted core | met |
| cmp_s_max (V) | at most 1.4 | 1.097 / 1.015 / 1.181 | extracted core | met |
| cmp_s_trip (V) | at most 0.4 | 0.1819 / 0.1896 / 0.1782 | extracted core | met |
| cmp_high_s_max (V) | at most 1.4 | 1.124 / 1.049 / 1.201 | extracted core | met |
| cmp_high_s_trip (V) | at most 0.4 | 0.2271 / 0.2444 / 0.1994 | extracted core | met |
| model_image (dBc) | at most -40 | -67.98 / -71.15 / -66.62 | model | met |
| core_range_ratio | at least 3.92, at most 4.08 | 3.959 / 3.970 / 3.969 | extracted core alone | met |

The rows from image_wanted down are the project's own, judged like the locked
rows, and core_range_ratio is the drawn core's own row, judged in its analog
configuration on the core alone with its cascode bias generator. im3 and
image_mismatch are stretch rows, printed and not gating. The supply figure
is given to the millivolt, the solver's tolerance, and at ff_hot it equals
the 1.98 V rating, because every device that sits across VDD sees the whole
supply. The s_max rows bound the sense node S at 1.4 V, the compliance of
IREF_EXT, and the s_trip rows bound how far S strays from the comparator's
trip level, through every step of the trim bench's search and of the
comparator benches' trials, where IREF_EXT comes from a PMOS cascode mirror
whose compliance ends at 1.4 V.

main_typical read 0.154 dB at tt, 0.35 dB inside its bound. The trim's
resolution is half a code, about 1 % of the full scale, so a trim that lands
anywhere in it moves the row by at most 0.04 dB. The image bench measures the
RF path apart from the trim's landing, against the same run's static full
scale: its wanted sideband lay within 0.23 dB of it at every corner in both
ranges (image_wanted), and above it in the low range, where the balun's tank,
pulled by the array's own output capacitance (about 0.28 pF), gains about
0.16 dB at the wanted sideband of the bench's tone. A tone of the other
direction loses that much instead (section 2.13 of the design failures).
range_ratio_3sigma holds with 0.001 to spare at tt, where the nominal ratio
is 3.958: the units' drains sit higher in the low range than in the high one
since the array's switches work in saturation.

The datasheet (doc/datasheet.rst) gives every figure of the same run with its
source, the spread before trim, the mismatch statistics and the power split.
The model's long records and its comparison with the image bench were not
made again on revision d83830e, and the datasheet says so.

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
nine units (88/4 um each) and two dummies are interdigitated in one row below
the array, with its switches and the range inverter. The core measures 230 by 344 um.

![Layout of ashmap_core](doc/ashmap_core_layout.png)

## Model

A real-number SystemVerilog model of the array (model/) runs in Icarus. Each
half-cell carries its own units' mismatch draws, each word's cells follow its
LO edges, each half takes its data at its own instant, each word's steered
current reaches the pins through its own edge response (a fast pole, the
switches, and a slow one, the cascode legs), and the pins drive the benches'
balun through the array's output admittance. The words pass through the
logic's own decoder. The `model` bench takes every parameter from block runs
at each corner and range, at the trim code that a search deck finds by the
SAR's rule: the unit current and the output admittance from the current
chain with the extracted core, each word's edge response from the isolated
LO edges of one cell of each word, the unit's mismatch from 64 unit sources
with the kit's mismatch on, and the data instants from the switch gates of
one cell of each word. It is then judged against a transistor run of the
orthogonal code at the same corner, range and code, which it was not fitted
on, within 0.3 dB in both ranges; a known-answer test in `make test` shows
that a transistor record 10 % (0.92 dB) below the block decks' current fails
the agreement by that much. The `model_hold` bench runs the model with the
gates' data instants alone; its image is the project's row model_image,
which the planted fault of a second half clocked with the first fails.
`make model-compare` sets the model's image and wanted sideband against the
image bench at tt in both ranges (the image bench at reltol 1e-4, about 50
CPU minutes), and `make model-records` writes the long records (image over
200 draws, two-tone and tone spectra, the fundamental against code and the
static linearity of word A) that the datasheet reports.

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

`.ci/run` lets no more sign-off runs share the machine than its free memory
holds with 2 GB to spare, counting each run at 2.9 GB, above the largest
peak that any run prints (2,733 MB, the whole bench). On this machine of 8
cores and 23.5 GB that is seven runs at once. The whole `.ci/run` of
revision d83830e took 77 minutes; its sign-off of ashmapbias took 74
minutes and 472 CPU minutes of user time, with at most 22.2 GB of memory in
use and its slowest run, an image run, at 20.4 minutes. That is over the
plan's 200 CPU minutes and its 20 minutes a run, so ci_time stands in
signoff/pending. The table gives each bench's runs in that run by their
elapsed times, with the peak program size that ngspice's `rusage` printed in
each run. It is written by
`python3 -m ashmap.runtime build/signoff/ashmapbias/spec`, which reads each
run's own folder; the model bench's orthogonal runs, in its range folders,
hold about 2.6 GB.

| Bench | Runs | All runs (min) | Slowest run (min) | Peak memory a run (MB) | Plan (min) |
|---|---|---|---|---|---|
| cmp | 33 | 116.3 | 4.5 | 696 | 21 (with cmp_high) |
| image | 6 | 112.2 | 20.4 | 2629 | 57 |
| fund | 6 | 72.1 | 13.9 | 2629 | 24 |
| whole | 3 | 47.2 | 16.5 | 2733 | 30 |
| model | 3 | 45.5 | 15.8 | about 2600 (its orthogonal runs) | 9 (with model_hold) |
| ratio | 93 | 27.0 | 0.5 | 636 | 12 |
| power | 1 | 15.2 | 15.2 | 2629 | 7 |
| clocks | 9 | 12.2 | 1.8 | 275 | 3 (with startup, refloop and supply) |
| trim | 3 | 11.9 | 4.1 | 891 | 12 (with drift) |
| cmp_high | 3 | 9.6 | 3.5 | 696 |  |
| supply | 3 | 6.0 | 2.1 | 669 |  |
| flow | 1 | 4.9 | 4.9 | not printed | 8 (with logic) |
| model_hold | 3 | 3.8 | 1.4 | 274 |  |
| drift | 3 | 3.5 | 1.4 | 632 |  |
| startup | 3 | 0.4 | 0.2 | 92 |  |
| logic | 1 | 0.3 | 0.3 | not printed |  |
| refloop | 3 | 0.1 | 0.0 | 105 |  |
| drawn core: DRC, LVS, extraction, core bench, layout fault | 1 configuration | 2.1 (66 s elapsed) |  | 497 | 6 |
| planted faults of the transmit DAC | 3 | 2.3 (140 s elapsed) |  |  | 11 (with builds and tests) |
| total | | 488.4 (benches) | | | 200 |

Each RF run holds 2.6 to 2.7 GB, because the kit's models expand the 3,417
MOS devices of an RF deck to about 571,000 lines, and its time goes mostly
to device evaluation, of which the cell logic holds about 2,700 devices. An
RF run's trim search by operating points takes about a third of it (190 s
of an ff_hot fund run's 571 s of analysis). Section 2.11 of the design failures
records what was measured to cut the time and what was kept.

## Commands

The project needs ngspice, xschem, Magic, Icarus Verilog, OpenROAD-flow-scripts
under FLOW_HOME, Python 3 with pytest (and matplotlib for the datasheet's
plots), the SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command of this
workplace, which runs the benches at every corner and judges each figure
against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
signoff/pending. The Python packages are installed with

    python3 -m pip install pytest matplotlib

CI installs pytest alone, because the datasheet is written outside CI, and
`make datasheet` stops with a message where matplotlib is missing.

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
