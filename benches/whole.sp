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
* low-range search starts at 5 us. The LO and CLK_D hold still until 18 us,
* then the tone of radius 43 runs. The Fourier window is one tone period from
* 8 LO periods after the LO starts, as in ashmap.post.
.param range  = 0
.param ramped = 1
.param tstart = 18u

* ==============================================================================
* Forces
* ==============================================================================
vclk_t  clk_t      0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst_n  rst_n      0 pwl(0 0 4u 0 4.01u {vdd})
vstart  trim_start 0 pwl(0 0 5u 0 5.01u {vdd})
iref    0 iref_ext {8*16.129u}
cref    iref_ext 0 2p

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vsense_p#branch vsense_n#branch trim_done trim_sat vdd
tran 50p 18.0925u 0 10n
meas tran vsup find v(vdd) at=17.99u
meas tran vdone find v(trim_done) at=17.99u
meas tran vsat find v(trim_sat) at=17.99u
let done_before_lo = floor(vdone / vsup + 0.5)
let sat = floor(vsat / vsup + 0.5)
echo "done_before_lo = $&done_before_lo"
echo "sat = $&sat"
let idiff = i(vsense_n) - i(vsense_p)
wrdata whole.txt idiff
.endc

.end
