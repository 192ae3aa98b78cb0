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
 ┌─────────┐ IREF ┌─────────┐ IT ┌────────┐ IM ┌─────────┐ VB,VCAS,┌────────────────────────┐ OUTP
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
clone of revision 44548f8 with an empty HOME. ashmap_core ended in `SIGNOFF
PASS` (DRC, LVS, extraction, the core's own row and the layout fault).
ashmapbias ended in `SIGNOFF OPEN`: it met 36 of the 37 rows of its spec
check, its lock and its three planted faults, and missed main_typical at tt
by 0.029 dB, which stands in signoff/pending with its figure. Earlier runs
of revisions df436b8 and 8eeda8a printed every figure of the table
unchanged but the model's three rows, which the model of revision 44548f8
(block decks in both ranges, each word's edges and the pins' load) moved. Every bench that holds ashmap_core simulates its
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
| fs_low (mA) | at least 0.97, at most 1.03 | 0.9930 to 0.9935 / 1.006 to 1.006 / 1.000 to 1.001 | extracted core | met |
| fs_high (mA) | at least 3.88, at most 4.12 | 3.975 to 3.977 / 4.019 to 4.022 / 4.013 to 4.015 | extracted core | met |
| drift (%) | at most 8 | 1.471 / 2.159 / 1.243 | extracted core | met |
| range_ratio | at least 3.92, at most 4.08 | 4.003 / 4.002 / 4.020 | extracted core | met |
| range_ratio_mismatch | at least 3.92, at most 4.08 | 3.949 to 4.053 / 3.928 to 4.073 / 3.978 to 4.056 | extracted core | met |
| cmp_error (% of unit) | at most 0.5 | 0.1695 / 0.1423 / 0.1124 | extracted core | met |
| cmp_error_mismatch (% of unit) | at most 0.5 | 0.05761 to 0.1858 | extracted core | met |
| fund_ratio (dB) | at least 2.51, at most 3.51 | 2.855, 2.942 (code 12) / 2.864, 2.934 (code 23) / 2.830, 2.948 (code 4) | extracted core | met |
| image (dBc) | at most -40 | -58.00, -60.83 (code 12) / -59.29, -59.20 (code 23) / -51.16, -56.86 (code 4) | extracted core | met |
| power (mW) | at most 58 | 45.09 (code 12) | extracted core | met |
| main_typical (dB) | at most 0.5 | 0.5288 | extracted core | missed, in signoff/pending |
| main_corners (dB) | at most 1 | 0.5288 / 0.1968 / 0.6651 | extracted core | met |
| startup (us) | at most 5 | 2.773 / 3.759 / 2.293 | schematic | met |
| ref_stability (deg) | at least 45 | 64.83 / 60.22 / 69.23 | schematic | met |
| model_agreement (dB) | at most 0.3 | 0.05467 / 0.04994 / 0.1150 | model | met |
| im3 (dBc) | at most -50 | -57.97 / -57.92 / -57.99 | model | met (stretch) |
| image_mismatch (dBc) | at most -45 | -55.57 / -55.76 / -57.06 | model | met (stretch) |
| logic_bench | at most 0 | 0 | Icarus | met |
| logic_reset | at most 0 | 0 | Icarus | met |
| flow_violations | at most 0 | 0 | routed logic | met |
| flow_setup_slack (ns) | at least 0 | 0.1032 | routed logic | met |
| flow_hold_slack (ns) | at least 0 | 0.09740 | routed logic | met |
| image_wanted (dB) | at most 1 | 0.3267, 0.09407 (code 12) / 0.1076, 0.08542 (code 23) / 0.5184, 0.1916 (code 4) | extracted core | met |
| whole_done | at least 1 | 1 / 1 / 1 | extracted core | met |
| whole_sat | at most 0 | 0 / 0 / 0 | extracted core | met |
| clock_quarter (ps) | at most 5 | 0.0008043 to 0.003444 / 0.001091 to 0.01313 / 0.0004685 to 0.002406 | schematic | met |
| data_instant_early (ps) | at least 100 | 179.6 to 179.7 / 275.5 to 275.5 / 134.2 to 134.2 | schematic | met |
| data_instant_late (ps) | at most 476 | 192.8 to 193.1 / 295.7 to 295.9 / 153.1 to 153.2 | schematic | met |
| decoder_setup (ps) | at least 0 | 4683 to 4983 / 4706 to 5005 / 4671 to 4971 | schematic | met |
| span_margin (LSB) | at least 0.5 | 9.325 to 15.11 / 2.107 to 12.30 / 1.906 to 6.930 | extracted core | met |
| supply (V) | at most 1.98 | 1.800 / 1.620 / 1.980 | extracted core | met |
| cmp_high (% of unit) | at most 0.5 | 0.1048 / 0.1525 / 0.1019 | extracted core | met |
| s_max (V) | at most 1.4 | 1.121 / 1.037 / 1.176 | extracted core | met |
| s_trip (V) | at most 0.4 | 0.2290 / 0.2275 / 0.2111 | extracted core | met |
| cmp_s_max (V) | at most 1.4 | 1.093 / 1.016 / 1.176 | extracted core | met |
| cmp_s_trip (V) | at most 0.4 | 0.1797 / 0.1903 / 0.1745 | extracted core | met |
| cmp_high_s_max (V) | at most 1.4 | 1.130 / 1.056 / 1.203 | extracted core | met |
| cmp_high_s_trip (V) | at most 0.4 | 0.2351 / 0.2485 / 0.2102 | extracted core | met |
| model_image (dBc) | at most -40 | -67.98 / -71.15 / -66.62 | model | met |
| core_range_ratio | at least 3.92, at most 4.08 | 4.005 / 4.000 / 4.013 | extracted core alone | met |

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

main_typical is a genuine miss, not the solver's: the whole bench read
0.4908 dB at tt on revision 6a8dd4b and 0.5288 dB here, at the same trim
code and bias, and at tighter tolerances both comparators read 0.513 dB
(section 2.8 of the design failures). The RF path loses about 0.43 dB
against the static full scale, which leaves no margin at tt.

The datasheet (doc/datasheet.rst) gives every figure with its
source, the spread before trim, the mismatch statistics, the power split and
the model's long records.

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
peak that any run prints (2,732 MB, the whole bench). On this machine of 8
cores and 23.5 GB that is seven runs at once. The whole `.ci/run` of
revision 44548f8 took 88 minutes; its sign-off of ashmapbias took 84
minutes, 506 CPU minutes of user time and 564 minutes by its runs' elapsed
times, with at most 18.9 GB of memory in use and its slowest run, an image
run at ss_cold, at 24.0 minutes. That is over the plan's 200 CPU minutes and
its 20 minutes a run, so ci_time stands in signoff/pending. The run before
it, of revision 8eeda8a, whose decks differ only in the model bench (and in
how bits.sp writes the same reset code), took 53
minutes and 341 CPU minutes: every bench ran 1.5 to 1.9 times as long in the
later run (cmp 146 against 75 minutes), for reasons of the machine that were
not traced, and the model bench took 48.5 against 32.6 minutes, about what
that factor gives. The table gives each bench's runs in the run of 44548f8
by their elapsed times, with the peak program size that ngspice's `rusage`
printed in each run. It is written by
`python3 -m ashmap.runtime build/signoff/ashmapbias/spec`, which reads each
run's own folder; the model bench's orthogonal runs, in its range folders,
hold about 2.6 GB.

| Bench | Runs | All runs (min) | Slowest run (min) | Peak memory a run (MB) | Plan (min) |
|---|---|---|---|---|---|
| cmp | 33 | 146.1 | 5.1 | 695 | 21 (with cmp_high) |
| image | 6 | 123.6 | 24.0 | 2613 | 57 |
| fund | 6 | 82.3 | 17.5 | 2612 | 24 |
| whole | 3 | 51.3 | 18.3 | 2732 | 30 |
| model | 3 | 48.5 | 18.0 | about 2600 (its orthogonal runs) | 9 (with model_hold) |
| ratio | 93 | 37.6 | 0.7 | 631 | 12 |
| trim | 3 | 15.8 | 5.6 | 890 | 12 (with drift) |
| power | 1 | 15.2 | 15.2 | 2612 | 7 |
| clocks | 9 | 11.1 | 1.3 | 275 | 3 (with startup, refloop and supply) |
| cmp_high | 3 | 10.5 | 3.7 | 694 | |
| supply | 3 | 7.4 | 2.6 | 676 | |
| flow | 1 | 6.5 | 6.5 | not printed | 8 (with logic) |
| drift | 3 | 3.9 | 1.6 | 631 | |
| model_hold | 3 | 3.2 | 1.1 | 274 | |
| startup | 3 | 0.6 | 0.2 | 92 | |
| logic | 1 | 0.4 | 0.4 | not printed | |
| refloop | 3 | 0.1 | 0.0 | 105 | |
| drawn core: DRC, LVS, extraction, core bench, layout fault | 1 configuration | 2.2 (70 s elapsed) | | 497 | 6 |
| planted faults of the transmit DAC | 3 | 2.4 (144 s elapsed) | | | 11 (with builds and tests) |
| total | | 569 | | | 200 |

Each RF run holds 2.6 to 2.7 GB, because the kit's models expand the 3,417
MOS devices of an RF deck to about 571,000 lines, and its time goes mostly
to device evaluation, of which the cell logic holds about 2,700 devices. An
RF run's trim search by operating points takes about a third of it (190 s
of an ff_hot fund run's 571 s of analysis). The run of 8eeda8a took about
60 CPU minutes less than the 405 that revision 6a8dd4b took, though the RF
benches now search their own trim code and the comparator carries its
clamps; the run of 44548f8 took more, at the machine's slower pace. Section 2.11 of the design failures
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
