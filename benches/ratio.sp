* ratio.sp  High-range over low-range full scale at one trim code

* ==============================================================================
* Include
* ==============================================================================

.include common/static.sp

* ==============================================================================
* Parameters
* ==============================================================================
* Reset code 12 with the half LSB, as the logic leaves it before any search.
* The low range is solved first, then the range pin is raised.
* The full scale of a word is 62 of the 126 array units, so the ratio of the
* summed pin currents is the ratio of the full scales.
.param range = 0
.param code  = 12
.param half  = 1

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
op
let low = -(i(vsense_p) + i(vsense_n))
let vsup = v(vdd)
alter vrange = $&vsup
op
let high = -(i(vsense_p) + i(vsense_n))
let range_ratio = high / op1.low
let ifs_low_ma = op1.low * 62 / 126 * 1000
let ifs_high_ma = high * 62 / 126 * 1000
echo "range_ratio = $&range_ratio"
echo "ifs_low_untrimmed_ma = $&ifs_low_ma"
echo "ifs_high_untrimmed_ma = $&ifs_high_ma"
.endc

.end
