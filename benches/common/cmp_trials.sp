* ==============================================================================
* cmp_trials.sp  Comparator trials after the search's largest code step
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* The shunt lets the operating point converge without the transient fallback.
* At 1 Tohm it adds 1 pA to S.
.option reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param iunit = {16.129u*(1+3*range)}

* ------------------------------------------------------------------------------
* Supplies and forces
* ------------------------------------------------------------------------------
VDD    VDD    0  {vdd}
VDDIO  VDDIO  0  {vddio}
VSS    VSS    0  0
VRANGE RANGE  0  {range*vdd}

* unit current and mismatch switch, read back by the control block
VUNIT  unit      0  {iunit}
VMM    mismatch  0  {MC_MM_SWITCH}

* Trim clock phases as the SAR drives them: 2 MHz, four cycles a trial. A
* trial starts at an even microsecond with the new code and S held for two
* cycles, integrates for one and is strobed for one.
VHOLD  hold_src  0  pulse( {vdd} 0 1.0u 1n 1n 999n 2u)
VCLK   clk_src   0  pulse( 0 {vdd} 1.5u 1n 1n 499n 2u)
XRH    hold_src  hold_in  VSS  sky130_fd_pr__res_high_po W=1 L=3
XRC    clk_src   clk_in   VSS  sky130_fd_pr__res_high_po W=1 L=3
XBH    hold_in   VSS VSS VDD VDD  S_HOLD   sky130_fd_sc_hd__buf_2
XBC    clk_in    VSS VSS VDD VDD  CMP_CLK  sky130_fd_sc_hd__buf_2

* The two upper trim bits step the code between 12 under test and 20 or 4,
* the search's largest step of 8 LSB. The control block rewrites them with
* IREF_EXT, always with six points, because alter keeps the count.
VT4    t4_src  0  pwl(0 0 1u 0 2u 0 3u 0 4u 0 5u 0)
VT3    t3_src  0  pwl(0 {vdd} 1u {vdd} 2u {vdd} 3u {vdd} 4u {vdd} 5u {vdd})
XB4    t4_src  VSS VSS VDD VDD  TRIM4  sky130_fd_sc_hd__buf_2
XB3    t3_src  VSS VSS VDD VDD  TRIM3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* IREF_EXT
* ------------------------------------------------------------------------------
* IREF_EXT comes from a PMOS mirror whose current falls above about 1.4 V, so
* that a trial which carries S out of the pin's compliance shows in the error.
* IEXT programs the mirror's input, and the control block divides each level
* by the mirror's ratio. VIEXT reads the current into S.
.include iref_mirror.sp
IEXT   mx    0  pwl(0 {8*iunit} 1u {8*iunit} 2u {8*iunit} 3u {8*iunit} 4u {8*iunit} 5u {8*iunit}) ac 1
XIREF  mx    mout  iref_mirror  ibias={10u*(1+range)}
VIEXT  mout  S  0

* pad capacitance
XCEXT  S  VSS  sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XREF   VDD VSS IREF REF_AMP REF_AMP ashmap_ref
XTRIM  VDD VSS IREF IT  TRIM4 TRIM3 VDD VSS VSS  VSS  ashmap_trimdac
XCORE  VDD VSS OUTP OUTN VB IT IM RANGE S_CORE
+ VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD
+ VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD VSS VSS VDD VDD
+ vcasa ashmap_core
XROP   VDDIO OUTP  sky130_fd_pr__res_generic_po W=1 L=1
XRON   VDDIO OUTN  sky130_fd_pr__res_generic_po W=1 L=1
XCAS   VDD VDDIO VSS IM VB VCASA RANGE ashmap_casbias

* replica current probe
VSENSE S  S_CORE  0

XCMP   VDD VSS S S_HOLD CMP_CLK CMP_OUT  ashmap_cmp
* SAR flop input as the load
XFF    VSS CMP_OUT VSS VSS VDD VDD ff_q  sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* KLU for the operating points and the transient, because .noise needs SPARSE
* Every operating point here fails a plain Newton solve, so noopiter goes
* straight to gmin stepping.
option klu noopiter
save v(S) v(CMP_OUT) v(xcmp.VT) i(VSENSE) i(VIEXT) v(unit) v(VDD) v(mismatch) v(xcmp.pa) v(xcmp.pb)

* first guess of the replica current, with IREF_EXT at eight units
op
let iunit_op = v(unit)
let vdd_op = v(VDD)
let mismatch_op = v(mismatch)
let ifirst_op = i(VSENSE)
let kmir_op = i(VIEXT)/(8*v(unit))

* loop state lives in the const plot, which every later plot can see
setplot const
let iunit = op1.iunit_op
let vlevel = op1.vdd_op
let mismatch = op1.mismatch_op
let ifirst = op1.ifirst_op
let kmir = op1.kmir_op
let tstep = 1u
let window = 0.005*iunit
let steps = 4
let side = -1
let fresh = 1
let lo = -window
let hi = window
let mid = 0
let step = 0
let icenter = 0
let ipass1 = 0
let ipass2 = 0
let ipass3 = 0
let ratio = 0
let level = ifirst
let next = 0
let in_level = 0
let in_next = 0
let in_pass1 = 0
let in_pass2 = 0
let in_hold = 0
let bit4 = 0
let bit3 = vlevel
let next4 = 0
let next3 = 0
let testing = 0
let decision = 0
let steps_taken = 0
let outside = 0
let trip_low = 0
let trip_high = 0
let trials = 1
let tmax = 2u*(2 + 4*steps)
let tread = 1.95u
let thold = 0
let tstart = 0
let t2 = 0
let t3 = 0
let t4 = 0
let var_sense = 0
let var_pre = 0
let err_noise = 0
let err_noise_pct = 0
let noise_current_pct = 0
let out_pre = 0
let gain_pre = 0
let ihold = 0
let gain_s = 0
let smax = 0
let smin = 0
let strip = 0
let points = 0
let err_low = 0
let err_high = 0
let err_max = 0

* replica current at code 12 with S held at VT
* The transient starts from IREF_EXT at the first guess, and the first hold
* takes three more passes 250 ns apart, each setting IREF_EXT to the last
* replica current. The held S moves the replica through its output
* conductance (30 uA/V of S at ff_hot in the high range), so the error shrinks
* by a nearly fixed ratio each pass, and a secant step from the last three
* lands within 1 nA of where further passes converge. Operating points
* instead would each cost a gmin stepping under ngbehavior=hsa. The secant
* needs the first pass's large step left out, because the replica is not
* linear over it.
* Every level below is the current into S. It is divided by the mirror's
* ratio to program IEXT, first from the operating point and then from the end
* of the third pass, at the replica current.
let in_level = level/kmir
alter @iext[pwl] = [ 0 $&in_level 1u $&in_level 2u $&in_level 3u $&in_level 4u $&in_level 5u $&in_level ]
stop when time = 0.25u
tran 10n $&tmax 0 100n
let ipass1 = i(VSENSE)[length(time) - 1]
let in_pass1 = ipass1/kmir
alter @iext[pwl] = [ 0 $&in_level 0.26u $&in_level 0.27u $&in_pass1 0.5u $&in_pass1 0.75u $&in_pass1 1u $&in_pass1 ]
stop when time = 0.5u
resume
let ipass2 = i(VSENSE)[length(time) - 1]
let in_pass2 = ipass2/kmir
alter @iext[pwl] = [ 0 $&in_pass1 0.51u $&in_pass1 0.52u $&in_pass2 0.75u $&in_pass2 0.9u $&in_pass2 1u $&in_pass2 ]
stop when time = 0.75u
resume
let ipass3 = i(VSENSE)[length(time) - 1]
let kmir = i(VIEXT)[length(time) - 1]/in_pass2
if abs(ipass2 - ipass1) gt 1p
  let ratio = (ipass3 - ipass2)/(ipass2 - ipass1)
end
let icenter = ipass2 + (ipass3 - ipass2)/(1 - ratio)

* Bisection from each side in the same transient, trial by trial with the
* SAR's timing. The first trial, at code 12 and 1 uA below the replica from
* 230 ns before the end of its hold, gives the sense gain without reaching a
* clamp. A trial under test from below follows a trial that decided 0, and one
* from above a trial that decided 1. The first trial of each side, and any
* trial whose predecessor decided the other way, follows a precondition trial
* at code 20 (from below) or 4 (from above) with IREF_EXT already at the level
* under test, so that the code steps by 8 LSB into it as in the search. The
* run stops after each strobe, reads CMP_OUT and rewrites IREF_EXT and the
* code for the next trial. The loop is capped at the most trials that two
* sweeps can take.
let level = icenter - tstep
let in_level = level/kmir
alter @iext[pwl] = [ 0 $&in_pass2 0.76u $&in_pass2 0.77u $&in_level 0.9u $&in_level 1u $&in_level 2u $&in_level ]
stop when time = $&tread
resume
repeat 24
  if step lt 2*steps
    let decision = v(CMP_OUT)[length(time) - 1] gt vlevel/2
    if testing
      if decision
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
      if step = steps
        let trip_low = (lo + hi)/2
        let outside = (lo le -window) + (hi ge window)
        let side = 1
        let fresh = 1
        let lo = -window
        let hi = window
      end
    else
      if trials gt 1
        if decision ne (side gt 0)
          echo "precondition trial decided the wrong way"
        end
      end
    end
    if step lt 2*steps
      let testing = (decision eq (side gt 0))*(1 - fresh)
      let fresh = 0
      let mid = (lo + hi)/2
      let next = icenter + mid
      let next4 = (1 - testing)*(side lt 0)*vlevel
      let next3 = testing*vlevel
      let tstart = 2u*trials
      let t2 = tstart + 0.01u
      let t3 = tstart + 1u
      let t4 = tstart + 2u
      let in_level = level/kmir
      let in_next = next/kmir
      alter @iext[pwl] = [ 0 $&in_level $&tread $&in_level $&tstart $&in_level $&t2 $&in_next $&t3 $&in_next $&t4 $&in_next ]
      alter @vt4[pwl] = [ 0 $&bit4 $&tread $&bit4 $&tstart $&bit4 $&t2 $&next4 $&t3 $&next4 $&t4 $&next4 ]
      alter @vt3[pwl] = [ 0 $&bit3 $&tread $&bit3 $&tstart $&bit3 $&t2 $&next3 $&t3 $&next3 $&t4 $&next3 ]
      let level = next
      let bit4 = next4
      let bit3 = next3
      let tread = tstart + 1.95u
      stop when time = $&tread
      resume
      let trials = trials + 1
    end
  end
end
let trip_high = (lo + hi)/2
let outside = outside + (lo le -window) + (hi ge window)
let steps_taken = step

* replica current, sense gain and range of S
* The replica is read at the end of the last trial's hold, where IREF_EXT sits
* at the trip and so S at VT. Its output conductance would otherwise shift it.
let thold = tread - 0.96u
meas tran iheld  find i(VSENSE) at=$&thold
meas tran ds_pre find v(S) at=1.49u
meas tran dvt    find v(xcmp.VT) at=1.49u
let ihold = iheld
let gain_s = abs(ds_pre - dvt)/tstep
let smax = vecmax(v(S))
let smin = vecmin(v(S))
let strip = smax - dvt
if dvt - smin gt strip
  let strip = dvt - smin
end
let points = length(time)
let err_low = icenter + trip_low - ihold
let err_high = icenter + trip_high - ihold
let err_max = (abs(err_low) + abs(err_high) + abs(abs(err_low) - abs(err_high)))/2
print icenter trials steps_taken err_low err_high

* The window of half a percent ends at the row's limit, so a trip in either
* end cell may lie beyond it. Such a run reports twice the window and fails.
if outside gt 0
  echo "trip at the edge of the bisection window"
  let err_max = 2*window
end

* noise estimate
* Devices are silent in a transient, so the comparator's noise is estimated
* with .noise and added at 3 sigma. With S held, the preamplifier's output
* noise covers the input pair and the noise sampled on S. It is referred to S by
* the preamplifier's gain and to current by the sense gain.
let in_hold = ihold/kmir
alter @iext[pwl] = [ 0 $&in_hold 1u $&in_hold 2u $&in_hold 3u $&in_hold 4u $&in_hold 5u $&in_hold ]
alter @vt4[pwl] = [ 0 0 1u 0 2u 0 3u 0 4u 0 5u 0 ]
alter @vt3[pwl] = [ 0 $&vlevel 1u $&vlevel 2u $&vlevel 3u $&vlevel 4u $&vlevel 5u $&vlevel ]
delete all
* preamplifier gain, still on KLU
ac lin 1 100k 100k
let gain_pre = abs(v(xcmp.pa) - v(xcmp.pb))/abs(v(S) - v(xcmp.VT))
option sparse
noise v(xcmp.pa, xcmp.pb) IEXT dec 20 100k 10g
let out_pre = onoise_total
let var_pre = (out_pre/gain_pre/gain_s)^2

* The compared currents' own noise over the 500 ns window, with the hold open,
* is printed apart. It comes from the chain ahead of VB, which the array shares,
* so it moves the full scale and not the comparator's trip. Mismatch samples
* skip it, because it belongs to the full-scale budget at each corner.
if mismatch eq 0
  alter @vhold[pulse] = [ 0 0 0.5u 1n 1n 999n 2u ]
  noise v(S) IEXT dec 20 100k 1g
  setplot previous
  let f = frequency
  let sinc2 = (sin(pi*f*500n)/(pi*f*500n))^2
  let density = sinc2*inoise_spectrum^2
  let total = integ(density)
  let var_sense = total[length(total) - 1]
end

setplot const
let err_noise = 3*sqrt(var_pre)
let err_max = err_max + err_noise
let err_noise_pct = 100*err_noise/iunit
let noise_current_pct = 300*sqrt(var_sense)/iunit

* figures
let err_pct = 100*err_max/iunit
let irep_ua = 1e6*ihold
let s_max_v = smax
let s_min_v = smin
let s_trip_v = strip
let gain_s_kohm = gain_s/1e3
print gain_s_kohm
print points
print err_noise_pct
if mismatch eq 0
  print noise_current_pct
end
print irep_ua
print kmir
print s_max_v
print s_min_v
print s_trip_v
print err_pct
rusage all
.endc
