* fund.sp  Fundamental at the orthogonal and diagonal codes

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include ../spice/ashmap_logic_io.spice
.include common/rig.sp
.include common/lo.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The LO holds still for the first 0.5 us, while the bias chain settles from
* the operating point, where the logic's outputs are still low, to the reset
* code. Then (62,0) until the word change at 7 LO periods, then (31,31). The
* Fourier windows, 6 to 10 and 16 to 20 LO periods after the LO starts, are
* those of ashmap.post, and the run stops just after 20 LO periods.
.param range  = 0
.param tstart = 0.5u
.param tword  = {tstart+7*tlo}

* ==============================================================================
* Forces
* ==============================================================================
vclk_t  clk_t      0 0
vrst_n  rst_n      0 pwl(0 0 1n 0 1.05n {vdd})
vstart  trim_start 0 0
iref    0 iref_ext {8*iu}
cref    iref_ext 0 2p

* word A: +62 throughout
vwa6 wa6 0 0
vwa5 wa5 0 {vdd}
vwa4 wa4 0 {vdd}
vwa3 wa3 0 {vdd}
vwa2 wa2 0 {vdd}
vwa1 wa1 0 {vdd}
vwa0 wa0 0 0

* word B: -62, then 0
vwb6 wb6 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb5 wb5 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb4 wb4 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb3 wb3 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb2 wb2 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb1 wb1 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vwb0 wb0 0 0

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vsense_p#branch vsense_n#branch
tran 50p 546.2n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata fund.txt idiff
.endc

.end
