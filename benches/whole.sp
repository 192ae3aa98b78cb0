* whole.sp  Supply ramp, start-up, trim search, then a tone into the balun

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include ../spice/ashmap_logic_io.spice
.include common/rig.sp
.include common/lo.sp
.include common/tone_words_whole.sp

* ==============================================================================
* Parameters
* ==============================================================================
* Both supplies ramp over the first microsecond. Reset ends at 4 us and the
* low-range search starts at 5 us. The LO is held until 18 us and CLK_D runs
* from 17.95 us, so that the decoder takes the tone's words before the LO
* starts. The tone of radius 43 runs at LO/16, four words a period, and the
* Fourier window is one tone period from 16 LO periods after the first word
* reaches the array, as in ashmap.post.
.param range  = 0
.param ramped = 1
.param tstart = 18u
.param clkrun = 17.95u

* ==============================================================================
* Forces
* ==============================================================================
vclk_t  clk_t      0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst_n  rst_n      0 pwl(0 0 4u 0 4.01u {vdd})
vstart  trim_start 0 pwl(0 0 5u 0 5.01u {vdd})
iref    0 iref_ext {8*16.129u}
cref    iref_ext 0 2p

* ==============================================================================
* Logic
* ==============================================================================
xlogic vdd 0 clk_d clk_t rst_n range trim_start cmp_out
+ wa6 wa5 wa4 wa3 wa2 wa1 wa0 wb6 wb5 wb4 wb3 wb2 wb1 wb0
+ trim4 trim3 trim2 trim1 trim0 trim_half s_hold cmp_clk trim_done trim_sat
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 as b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bs
+ ashmap_logic_io

* ==============================================================================
* Control
* ==============================================================================
* The XSPICE bridges drop trtol to 1 unless xtrtol restores it.
.control
set num_threads=1
* Records carry 13 digits, because steps under 10 ps near the LO's start
* print equal times at the default 7.
set numdgt=12
set xtrtol=7
option klu
save vsense_p#branch vsense_n#branch trim_done trim_sat vdd
tran 50p 18.0755u 0 10n
meas tran vsup find v(vdd) at=17.99u
meas tran vdone find v(trim_done) at=17.99u
meas tran vsat find v(trim_sat) at=17.99u
let done_before_lo = floor(vdone / vsup + 0.5)
let sat = floor(vsat / vsup + 0.5)
echo "done_before_lo = $&done_before_lo"
echo "sat = $&sat"
let idiff = i(vsense_n) - i(vsense_p)
wrdata whole.txt idiff
rusage all
.endc

.end
