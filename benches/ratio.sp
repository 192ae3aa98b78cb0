* ratio.sp  Range ratio and trim span at the reset code

* ==============================================================================
* Include
* ==============================================================================

.include common/static.sp

* ==============================================================================
* Parameters
* ==============================================================================
* Reset code 12 without the half LSB, as the logic leaves it before a search.
* The low range is solved first, then the range pin is raised.
.param range = 0
.param code  = 12
.param half  = 0

* ==============================================================================
* Control
* ==============================================================================
* The trim DAC gives IT = IREF (40 + code)/52, so the code that would hit the
* target exactly is 52 target / FS(12) - 40. The span margin is the distance in
* LSB from that code to either end of 0 to 31, the worse of both ranges.
.control
set num_threads=1
option klu
op
let low = i(vsense_n) - i(vsense_p)
let offset = v(xref.ta) - v(xref.tb)
let vsup = v(vdd)
alter vrange = $&vsup
op
let high = i(vsense_n) - i(vsense_p)

let range_ratio = high / op1.low
let ifs_low_ma = op1.low * 1000
let ifs_high_ma = high * 1000
let ideal_low = 52 * 1e-3 / op1.low - 40
let ideal_high = 52 * 4e-3 / high - 40
let span_margin = ideal_low
if 31 - ideal_low lt span_margin
  let span_margin = 31 - ideal_low
end
if ideal_high lt span_margin
  let span_margin = ideal_high
end
if 31 - ideal_high lt span_margin
  let span_margin = 31 - ideal_high
end
let offset_mv = op1.offset * 1000

echo "range_ratio = $&range_ratio"
echo "ifs_low_untrimmed_ma = $&ifs_low_ma"
echo "ifs_high_untrimmed_ma = $&ifs_high_ma"
echo "ideal_code_low = $&ideal_low"
echo "ideal_code_high = $&ideal_high"
echo "span_margin_lsb = $&span_margin"
echo "ref_offset_mv = $&offset_mv"
rusage all
.endc

.end
