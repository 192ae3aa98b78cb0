* ==============================================================================
* startup.sp  Reference start-up after a 1 us supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* Models and the cells ashmap_ref and ashmap_trimdac come from signoff.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* The settling band is 1 %, so the solver's own tolerance is held ten times
* tighter than the default, as in the comparator's bench.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tramp = 1u

* ------------------------------------------------------------------------------
* Supplies and forces
* ------------------------------------------------------------------------------
Vsupply  vdd_src  0     pwl(0 0 {tramp} {vdd})
Rsupply  vdd_src  vdd   2

* reset code 12 from tie levels, TRIM_HALF low
* TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_HALF = 0 1 1 0 0 0

* range mirror input diode, lvt, with its own ammeter
Vmeas    vdd      vload  0
XMLOAD   it it vload vload sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xref     vdd 0 iref ref_amp ref_amp ashmap_ref
Xdac     vdd 0 iref it 0 vdd vdd 0 0 0 ashmap_trimdac

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vmeas) v(xref.ta) v(xref.tb)

* Runs 1 and 2 skew the input pair by +2 mV and -2 mV. The delvto of M1 already
* carries the corner's shift, so the skew is added to the value read here.
let dvt0 = @m.xref.xm1.msky130_fd_pr__pfet_01v8[delvto]
let skews = vector(3)
let skews[1] = 2e-3
let skews[2] = -2e-3
let t99s = vector(3)
let finals = vector(3)
let taps = vector(3)

let k = 0
while k < 3
  let dvt = dvt0 + skews[k]
  alter @m.xref.xm1.msky130_fd_pr__pfet_01v8[delvto] = dvt
  tran 5n 12u
  let iload = i(vmeas)
  let n = length(iload)
  let final = iload[n - 1]
  let tap = v(xref.ta)[n - 1] - v(xref.tb)[n - 1]
  let finals[k] = final
  let taps[k] = tap
  if final < 20u
    * no settled reference: report a time that fails the row
    let t99s[k] = 1000e-6
  else
    let err = abs(iload - final) / final
    meas tran tlast when err=0.01 cross=last
    let t99s[k] = tlast
  end
  let k = k + 1
end

let t99_us = 1e6 * vecmax(t99s)
let iref_ua = 1e6 * finals[0]
let iref_err_pct = 100 * vecmax(abs(finals - finals[0])) / finals[0]
let tap_plus_mv = 1e3 * (taps[1] - taps[0])
let tap_minus_mv = 1e3 * (taps[2] - taps[0])
print t99_us iref_ua iref_err_pct tap_plus_mv tap_minus_mv
rusage all
.endc

.end
