* power.sp  DC power of both supplies while transmitting

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include common/rig.sp
.include common/lo.sp
.include common/bits.sp
.include common/tone_bits.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The image bench's tone at the high range, averaged over one tone period
* from 16 LO periods after the first tone word reaches the array (238.03 to
* 311.77 ns).
.param range  = 1
.param tstart = 0.2u

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vdd#branch vddio#branch vdd vddio
tran 50p 312.5n 0 10n
let supply = -(i(vdd) * v(vdd) + i(vddio) * v(vddio))
let core = -i(vdd) * v(vdd)
meas tran pdc avg supply from=238.025n to=311.772n
meas tran pcore avg core from=238.025n to=311.772n
let pdc_mw = pdc * 1000
let pcore_mw = pcore * 1000
echo "pdc_mw = $&pdc_mw"
echo "pcore_mw = $&pcore_mw"
.endc

.end
