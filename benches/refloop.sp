* ==============================================================================
* refloop.sp  Loop gain of the reference amplifier by Tian's method
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* Models and the cells ashmap_ref and ashmap_trimdac come from signoff.

* ------------------------------------------------------------------------------
* Supplies and forces
* ------------------------------------------------------------------------------
Vsupply  vdd_src  0     {vdd}
Rsupply  vdd_src  vdd   2

* range mirror input diode, lvt
XMLOAD   it it vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* Tian's probe breaks the loop at the cell's AMP_OUT and STAGE_IN pins, which
* the top level joins with a wire. Vprobe is the voltage half, Iprobe the
* current half.
Vprobe   amp_out  stage_in  dc 0 ac 0
Iprobe   0        amp_out   dc 0 ac 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xref     vdd 0 iref amp_out stage_in ashmap_ref
Xdac     vdd 0 iref it 0 vdd vdd 0 0 0 ashmap_trimdac

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

op
let tail_vds = v(vdd) - v(xref.cs)
print tail_vds

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 10g
let vx = v(amp_out)
let vy = v(stage_in)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let iforward = i(vprobe)

* Middlebrook's combination of the two injections
let tv = -ac1.vx / ac1.vy
let ti = (1 - iforward) / iforward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac gain_dc find loop_db at=1e3
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6

* The gain margin is read where the phase reaches -180 degrees. Without such a
* point below 10 GHz, the loss at 10 GHz is printed as a lower bound.
let lowest = vecmin(loop_deg)
if lowest < -180
  meas ac gain_180 find loop_db when loop_deg=-180 cross=1
  let gm_db = -gain_180
else
  let gm_db = -loop_db[length(loop_db) - 1]
end

print pm_deg gm_db ugf_mhz gain_dc
rusage all
.endc

.end
