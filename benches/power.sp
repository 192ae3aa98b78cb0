* power.sp  DC power of both supplies while transmitting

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
* The image bench's tone at the high range, averaged over one tone period from
* 8 LO periods after the LO starts at 0.5 us (518.44 to 592.18 ns).
.param range  = 1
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
save vdd#branch vddio#branch vdd vddio
tran 50p 592.3n 0 10n
let supply = -(i(vdd) * v(vdd) + i(vddio) * v(vddio))
let core = -i(vdd) * v(vdd)
meas tran pdc avg supply from=518.436n to=592.18n
meas tran pcore avg core from=518.436n to=592.18n
let pdc_mw = pdc * 1000
let pcore_mw = pcore * 1000
echo "pdc_mw = $&pdc_mw"
echo "pcore_mw = $&pcore_mw"
.endc

.end
