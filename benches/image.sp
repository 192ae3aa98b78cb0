* image.sp  Image of a single-sideband tone at LO/32

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include ../spice/ashmap_logic_io.spice
.include common/rig.sp
.include common/lo.sp
.include common/tone_words.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The LO holds still for the first 0.5 us, while the bias chain settles from
* the operating point, where the logic's outputs are still low, to the reset
* code. Then a tone of radius 43, I = cos and Q = sin, with words changing on
* the falling edges of CLK_D. The Fourier window is one tone period from 8 LO
* periods after the LO starts, as in ashmap.post.
.param range  = 0
.param tstart = 0.5u

* ==============================================================================
* Forces
* ==============================================================================
vclk_t  clk_t      0 0
vrst_n  rst_n      0 pwl(0 0 1n 0 1.05n {vdd})
vstart  trim_start 0 0
iref    0 iref_ext {8*iu}
cref    iref_ext 0 2p

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vsense_p#branch vsense_n#branch
tran 50p 592.3n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata image.txt idiff
.endc

.end
