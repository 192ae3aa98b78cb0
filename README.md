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
otherwise put at -36 dBc for a tone at LO/32.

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

All figures below come from the schematic (no block is drawn yet), from one
`signoff run signoff/ashmapbias.toml` on this revision, except the start-up
row, which comes from `signoff sim ... startup` after its tolerance was
tightened. Mismatch columns are 30 fixed-seed samples at each listed corner.
Rows marked open are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Status |
|---|---|---|---|---|---|---|
| fs_low (mA) | 0.97 to 1.03 | 0.9969 to 0.9973 | 0.9962 to 0.9966 | 1.009 to 1.010 | | met |
| fs_high (mA) | 3.88 to 4.12 | 4.039 to 4.040 | 4.012 to 4.014 | 4.051 to 4.053 | | met |
| drift (%) | at most 8 | 1.53 | 2.11 | 1.26 | | met |
| range_ratio | 3.92 to 4.08 | 4.004 | 3.991 | 4.038 | 3.951 to 4.068 (3 corners) | met |
| cmp_error (% of unit) | at most 0.5 | 0.089 | 0.097 | 0.070 | 0.017 to 0.144 (tt) | met |
| fund_ratio (dB) | 2.51 to 3.51 | 2.830 to 2.937 | 2.894 to 2.934 | 2.825 to 2.922 | | met |
| image (dBc) | at most -40 | -39.32 (low), -46.32 (high) | -54.54, -52.70 | -37.21, -42.99 | | open |
| power (mW) | at most 58 | 30.6 | | | | met |
| main_typical (dB) | at most 0.5 | 0.389 | | | | met |
| main_corners (dB) | at most 1.0 | 0.389 | 0.568 | 0.452 | | met |
| startup (us) | at most 5 | 2.47 | 3.30 | 2.53 | | met |
| ref_stability (deg) | at least 45 | 71.3 | 69.4 | 74.0 | | met |
| model_agreement, im3, image_mismatch | model | | | | | not built |
| logic_bench, logic_reset, flow rows | logic | | | | | not built (the RTL has its own Icarus bench under pytest) |

The untrimmed full scale at reset code 12 is 0.9999 mA and 3.938 mA at tt
(trim bench), and the search ends at codes 12 and 13 at tt, 24 and 25 at
ss_cold and 3 and 3 at ff_hot, with TRIM_SAT low. The highest voltage of the
sense node during the searches is 1.49 V at tt.

The table below gives each bench's elapsed time in that run, eight runs at a
time on eight cores, so that elapsed time is close to CPU time.

| Bench | Runs | Slowest run | All runs |
|---|---|---|---|
| whole | 3 | 28.6 min (ff_hot) | 84.5 min |
| image | 6 | 25.9 min (ff_hot, high range) | 143.8 min |
| power | 1 | 24.9 min (tt) | 24.9 min |
| fund | 6 | 14.0 min (ss_cold, high range) | 78.5 min |
| trim | 3 | 2.5 min (ff_hot) | 6.9 min |
| cmp | 33 | 2.2 min (ss_cold) | 51.3 min |
| ratio | 93 | 0.2 min (ss_cold) | 11.9 min |
| drift | 3 | 0.5 min (ss_cold) | 1.5 min |
| startup, refloop | 6 | 0.1 min | 0.4 min |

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

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | top level and the co-simulated logic with its output buffers |
| benches/ | ngspice testbenches, one a measured bench |
| rtl/ | SystemVerilog logic |
| ashmap/ | Python measurement of records and the word stimulus generator |
| tests/ | pytest tests, the Icarus bench of the logic, planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failures |
