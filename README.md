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

RESULTS_INTRO

RESULTS_TABLE

RESULTS_NOTES

## Simulation time

TIMING_INTRO

TIMING_TABLE

## Commands

The project needs ngspice, xschem, Icarus Verilog, Python 3 with pytest, the
SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command of this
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
and `make stimulus` remakes the committed word and bit sources of the tone
benches.

## Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | top level and the co-simulated logic with its output buffers |
| benches/ | ngspice testbenches, with shared parts in benches/common and the design slice in benches/design |
| rtl/ | SystemVerilog logic |
| ashmap/ | Python measurement of records, ideal sidebands and the stimulus generator |
| tests/ | pytest tests, the Icarus bench of the logic with its mutants, planted faults |
| signoff/ | sign-off configuration, locked limits, the pending list, and the crossed-corner and design configurations run by hand |
| doc/ | design review and design failures, with the crossed-corner runs |
