v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_swdrv.sch  Gate driver of one quad switch} 0 -400 0 0 0.4 0.4 {}
T {Y is L and N, a NAND followed by an inverter. Every switch of a half has one, so that the L and LB lines carry equal loads.
L sits on the NMOS next to the output, since its edge decides the switch timing.
The inverter rises faster than it falls, so that the two switches that hand a half's current over cross above mid-rail.} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} -400 -250 0 0 {name=p lab=L}
C {ipin.sym} -400 -220 0 0 {name=p lab=N}
C {opin.sym} -400 -190 0 0 {name=p lab=Y}
C {iopin.sym} -400 -160 0 0 {name=p lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p lab=VSS}
T {NAND} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p lab=L}
C {lab_pin.sym} 20 30 0 1 {name=p lab=y1}
C {lab_pin.sym} 20 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=p lab=N}
C {lab_pin.sym} 320 30 0 1 {name=p lab=y1}
C {lab_pin.sym} 320 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p lab=y1}
C {lab_pin.sym} -20 100 0 0 {name=p lab=L}
C {lab_pin.sym} 20 130 0 1 {name=p lab=x1}
C {lab_pin.sym} 20 100 0 1 {name=p lab=VSS}
T {series pair at twice the inverter's NMOS} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=p lab=N}
C {lab_pin.sym} 20 230 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p lab=VSS}
T {output inverter} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPO L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=p lab=y1}
C {lab_pin.sym} 720 30 0 1 {name=p lab=Y}
C {lab_pin.sym} 720 0 0 1 {name=p lab=VDD}
T {wide, for a fast rise into the switch gate} 760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNO L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=p lab=Y}
C {lab_pin.sym} 680 100 0 0 {name=p lab=y1}
C {lab_pin.sym} 720 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=p lab=VSS}
T {narrow, for a slower fall} 760 110 0 0 0.2 0.2 {}
