* power.sp  DC power of both supplies while transmitting

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include common/rig.sp
.include common/lo.sp
.include common/bits.sp
.include common/trim_search.sp
.include common/tone_bits.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The image bench's tone at the high range, averaged over one tone period
* from 4 LO periods after the first tone word reaches the array (110.37 to
* 184.12 ns). The bias still creeps by about 0.001 mW an LO period there,
* so the window reads 0.01 mW above one that opens 12 LO periods later.
.param range  = 1
.param tstart = 0.1u

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vdd#branch vddio#branch vdd vddio
tran 50p 184.5n 0 10n
let supply = -(i(vdd) * v(vdd) + i(vddio) * v(vddio))
let core = -i(vdd) * v(vdd)
meas tran pdc avg supply from=110.371n to=184.117n
meas tran pcore avg core from=110.371n to=184.117n
let pdc_mw = pdc * 1000
let pcore_mw = pcore * 1000
echo "pdc_mw = $&pdc_mw"
echo "pcore_mw = $&pcore_mw"
rusage all
.endc

.end
