v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_casbias.sch  Master stack and wide-swing cascode bias} 0 -400 0 0 0.4 0.4 {}
T {The master holds eight array units under an always-on switch and a cascode on VCAS, which sets their drains near 0.45 V.
Its diode loop closes from the cascode drain, so VB follows the range mirror current.
In the low range a switch bypasses the cascode and the master's drains rise to VB less a few tens of millivolts, because the array's
common source sits higher there by the difference of the quad switch's VGS; the range ratio then keeps the drains' step between ranges.
VB reaches the array through a 500 ohm filter, outside the diode loop so that the loop keeps its single dominant pole.} 0 -350 0 0 0.25 0.25 {}
C {iopin.sym} -400 -250 0 0 {name=p lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p lab=VDDIO}
C {iopin.sym} -400 -190 0 0 {name=p lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p lab=IM}
C {ipin.sym} -400 -130 0 0 {name=p lab=RANGE}
C {opin.sym} -300 -250 0 0 {name=p lab=VB}
T {low-range bypass of the cascode} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MBY L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=p lab=IM}
C {lab_pin.sym} 280 -450 0 0 {name=p lab=RANGE_B}
C {lab_pin.sym} 320 -420 0 1 {name=p lab=ms}
C {lab_pin.sym} 320 -450 0 1 {name=p lab=VSS}
T {16/0.15, about 15 mV at 129 uA} 360 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -500 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=p lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=p lab=RANGE}
C {lab_pin.sym} 620 -470 0 1 {name=p lab=RANGE_B}
C {lab_pin.sym} 620 -500 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MRN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p lab=RANGE_B}
C {lab_pin.sym} 580 -400 0 0 {name=p lab=RANGE}
C {lab_pin.sym} 620 -370 0 1 {name=p lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=p lab=VSS}
T {range inverter, the sizes of the kit's inv_1} 660 -420 0 0 0.2 0.2 {}
T {master stack} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU[7:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p lab=md}
C {lab_pin.sym} -20 0 0 0 {name=p lab=IM}
C {lab_pin.sym} 20 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p lab=VSS}
T {eight array units, each its own instance} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p lab=ms}
C {lab_pin.sym} -20 -150 0 0 {name=p lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=p lab=md}
C {lab_pin.sym} 20 -150 0 1 {name=p lab=VSS}
T {always-on switch, gate on VDD} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MC L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p lab=IM}
C {lab_pin.sym} -20 -300 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 20 -270 0 1 {name=p lab=ms}
C {lab_pin.sym} 20 -300 0 1 {name=p lab=VSS}
T {thick-oxide cascode, 5 um per unit as in the array} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RF W=1 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=p lab=IM}
C {lab_pin.sym} 300 -170 0 0 {name=p lab=VB}
C {lab_pin.sym} 280 -200 0 0 {name=p lab=VSS}
T {filter into the VB line, tau about 20 ns with its gate load} 340 -210 0 0 0.2 0.2 {}
T {VCAS branch} 600 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBI L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=p lab=IM}
C {lab_pin.sym} 620 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p lab=VSS}
T {one unit sets the branch current, none without VDD} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=MBC L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=p lab=pb}
C {lab_pin.sym} 580 -150 0 0 {name=p lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=p lab=nb}
C {lab_pin.sym} 620 -150 0 1 {name=p lab=VSS}
T {gate on VDD holds MBI's drain below VDD - VTH, and at VSS
with VDDIO alone. Was 2.29 V at ff_hot and 3.24 V without VDD} 660 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MPD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=p lab=pb}
C {lab_pin.sym} 580 -300 0 0 {name=p lab=pb}
C {lab_pin.sym} 620 -330 0 1 {name=p lab=VDDIO}
C {lab_pin.sym} 620 -300 0 1 {name=p lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MPO L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=p lab=VCAS}
C {lab_pin.sym} 880 -300 0 0 {name=p lab=pb}
C {lab_pin.sym} 920 -330 0 1 {name=p lab=VDDIO}
C {lab_pin.sym} 920 -300 0 1 {name=p lab=VDDIO}
T {thick-oxide mirror from VDDIO} 960 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=MCD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=p lab=VCAS}
C {lab_pin.sym} 880 -150 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 920 -120 0 1 {name=p lab=vx}
C {lab_pin.sym} 920 -150 0 1 {name=p lab=VSS}
T {cascode replica at one unit, same density} 960 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MXD[1:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p lab=vx}
C {lab_pin.sym} 880 0 0 0 {name=p lab=vx}
C {lab_pin.sym} 920 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p lab=VSS}
T {low-VT diode puts vx near 0.5 V, about VDSAT + 0.2 V of a unit} 960 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MCL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1180 -150 0 0 {name=p lab=VDD}
C {lab_pin.sym} 1220 -180 0 1 {name=p lab=VCAS}
C {lab_pin.sym} 1220 -150 0 1 {name=p lab=VCAS}
T {clamp, conducts once VCAS passes VDD + |VTP|} 1260 -130 0 0 0.2 0.2 {}
T {array cascode bias} 1500 -60 0 0 0.3 0.3 {}
T {The array's cascodes sit one low-VT VSG above VDD, so that each on switch stays in saturation
and its leg's source node settles without dragging the half's common source h.} 1500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MPA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=p lab=VCASA}
C {lab_pin.sym} 1480 -300 0 0 {name=p lab=pb}
C {lab_pin.sym} 1520 -330 0 1 {name=p lab=VDDIO}
C {lab_pin.sym} 1520 -300 0 1 {name=p lab=VDDIO}
T {one unit from the VDDIO mirror} 1560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=MDA L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=p lab=VDD}
C {lab_pin.sym} 1520 -180 0 1 {name=p lab=VCASA}
C {lab_pin.sym} 1520 -150 0 1 {name=p lab=VCASA}
T {low-VT diode to VDD, about 0.55 V at one unit; wide for a small VOV} 1560 -130 0 0 0.2 0.2 {}
C {opin.sym} -300 -220 0 0 {name=p lab=VCASA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -150 0 0 {name=CVA model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 0 {name=p lab=VCASA}
C {lab_pin.sym} 1800 -120 0 0 {name=p lab=VSS}
T {3.2 pF decoupling. Each edge kicks the line through the cascodes' gates,
and without it one word's edges move the other's current (image -52 dBc at tt).} 1840 -170 0 0 0.2 0.2 {}
