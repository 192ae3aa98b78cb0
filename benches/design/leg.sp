* leg.sp  One half of a thermometer cell steered at the LO

* ==============================================================================
* Parameters
* ==============================================================================
* A design aid, not a sign-off bench. One half (four units, its quad and its
* two legs) is steered from leg N to leg P and back at the LO, sign positive,
* with the layout's wiring on h and on the cascode sources lumped in. VB
* comes from a diode unit, VCASA from the array's low-VT diode above VDD.
* The loss is the fundamental of the differential current against the
* ideal square wave of the static half current.
.param iu     = 16.13u
.param wcas   = 20
.param wkeep  = 10
.param wquad  = 4
.param lquad  = 0.35
.param wdiode = 8
.param c_h    = 85f
.param c_cs   = 11.5f
.param c_hcs  = 1.8f
.param flo    = 433.92e6
.param tlo    = {1/flo}
.param tedge  = 50p

* ==============================================================================
* Forces
* ==============================================================================
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}
vp     vddio  dp 0
vn     vddio  dn 0

* VB from one unit
ib     vdd    vbd {iu}
xd     vbd vbd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
rvb    vbd    vb  1k
cvb    vb     0   10p

* VCASA from one unit into the low-VT diode
ivc    vddio  vcasa {iu}
xdp    vcasa vdd vdd vcasa sky130_fd_pr__pfet_01v8_lvt L=0.5 W={wdiode} ad={wdiode*0.29} as={wdiode*0.29}
+ pd={2*(wdiode+0.29)} ps={2*(wdiode+0.29)}
cvc    vcasa  0   3.2p

* LO and its complement through the cell's switch drivers
vlo    lo     0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlob   lob    0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vbit   bit    0 {vdd}
xdrv0  lo  bit g0 vdd 0 ashmap_swdrv
xdrv1  lob bit g1 vdd 0 ashmap_swdrv
xdrv2  lo  0   g2 vdd 0 ashmap_swdrv
xdrv3  lob 0   g3 vdd 0 ashmap_swdrv

* ==============================================================================
* Half under test
* ==============================================================================
xu0    h vb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu1    h vb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu2    h vb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu3    h vb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58

xq0    cp g0 h 0 sky130_fd_pr__nfet_01v8_lvt L={lquad} W={wquad} ad={wquad*0.29} as={wquad*0.29} pd={2*(wquad+0.29)} ps={2*(wquad+0.29)}
xq1    cn g1 h 0 sky130_fd_pr__nfet_01v8_lvt L={lquad} W={wquad} ad={wquad*0.29} as={wquad*0.29} pd={2*(wquad+0.29)} ps={2*(wquad+0.29)}
xq2    cp g2 h 0 sky130_fd_pr__nfet_01v8_lvt L={lquad} W={wquad} ad={wquad*0.29} as={wquad*0.29} pd={2*(wquad+0.29)} ps={2*(wquad+0.29)}
xq3    cn g3 h 0 sky130_fd_pr__nfet_01v8_lvt L={lquad} W={wquad} ad={wquad*0.29} as={wquad*0.29} pd={2*(wquad+0.29)} ps={2*(wquad+0.29)}

xkp    cp vb 0 0 sky130_fd_pr__nfet_01v8 L=2 W={wkeep} ad={wkeep*0.29} as={wkeep*0.29} pd={2*(wkeep+0.29)} ps={2*(wkeep+0.29)}
xkn    cn vb 0 0 sky130_fd_pr__nfet_01v8 L=2 W={wkeep} ad={wkeep*0.29} as={wkeep*0.29} pd={2*(wkeep+0.29)} ps={2*(wkeep+0.29)}

xcp    dp vcasa cp 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wcas} ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}
xcn    dn vcasa cn 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wcas} ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}

* Extracted wiring, lumped
chw    h  0  {c_h}
ccp    cp 0  {c_cs}
ccn    cn 0  {c_cs}
chp    h  cp {c_hcs}
chn    h  cn {c_hcs}

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
op
let ihalf = abs(i(vp) - i(vn))
let ihalf_ua = ihalf * 1e6
print v(vcasa) v(cp) v(cn) v(h)
tran 2p 27.655n 0 2p
linearize
let window = (time ge 9.2184e-9) * (time lt 27.655e-9)
let idiff = i(vp) - i(vn)
let in_phase = 2 * mean(idiff * sin(2 * pi * 433.92e6 * time) * window) / mean(window)
let quadrature = 2 * mean(idiff * cos(2 * pi * 433.92e6 * time) * window) / mean(window)
let fund = sqrt(in_phase^2 + quadrature^2)
let loss_db = -20 * log10(fund / (4 / pi * op1.ihalf))
echo "loss_db = $&loss_db"
echo "ihalf_ua = $&op1.ihalf_ua"
.endc

.end
