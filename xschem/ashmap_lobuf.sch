v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_lobuf.sch  Buffer of one LO phase} 0 -400 0 0 0.4 0.4 {}
T {Every LO phase passes through one of these, with equal loads, so that the four phases keep their quadrature. B is tied high.
The last stage's PMOS is wider than a balanced one, so that Y rises faster than it falls
and the L and LB lines of a phase pair cross above mid-rail at every corner.
Two stages more than the data clock buffer delay the LO at the switch drivers by about a flop's clock-to-output time,
so that data reach the switches about 150 ps after the LO edge, and the two track over the corners.} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} -400 -250 0 0 {name=p lab=A}
C {ipin.sym} -400 -220 0 0 {name=p lab=B}
C {opin.sym} -400 -190 0 0 {name=p lab=Y}
C {iopin.sym} -400 -160 0 0 {name=p lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p lab=VSS}
T {gate} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=p lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=p lab=n1}
C {lab_pin.sym} 20 -100 0 1 {name=p lab=VDD}
T {balanced against the series NMOS pair} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MPB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=p lab=VDD}
C {lab_pin.sym} 230 -100 0 0 {name=p lab=B}
C {lab_pin.sym} 270 -70 0 1 {name=p lab=n1}
C {lab_pin.sym} 270 -100 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=p lab=A}
C {lab_pin.sym} 20 30 0 1 {name=p lab=xa}
C {lab_pin.sym} 20 0 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNB L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p lab=xa}
C {lab_pin.sym} -20 100 0 0 {name=p lab=B}
C {lab_pin.sym} 20 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=p lab=VSS}
T {delay and taper} 500 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=p lab=n1}
C {lab_pin.sym} 520 30 0 1 {name=p lab=n2}
C {lab_pin.sym} 520 0 0 1 {name=p lab=VDD}
T {balanced, 2.5 to 1} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p lab=n2}
C {lab_pin.sym} 480 100 0 0 {name=p lab=n1}
C {lab_pin.sym} 520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p lab=n2}
C {lab_pin.sym} 1020 30 0 1 {name=p lab=n3}
C {lab_pin.sym} 1020 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p lab=n3}
C {lab_pin.sym} 980 100 0 0 {name=p lab=n2}
C {lab_pin.sym} 1020 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=p lab=n3}
C {lab_pin.sym} 1520 30 0 1 {name=p lab=n4}
C {lab_pin.sym} 1520 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p lab=n4}
C {lab_pin.sym} 1480 100 0 0 {name=p lab=n3}
C {lab_pin.sym} 1520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=p lab=n4}
C {lab_pin.sym} 2020 30 0 1 {name=p lab=n5}
C {lab_pin.sym} 2020 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN5 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p lab=n5}
C {lab_pin.sym} 1980 100 0 0 {name=p lab=n4}
C {lab_pin.sym} 2020 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP6 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=p lab=n5}
C {lab_pin.sym} 2520 30 0 1 {name=p lab=Y}
C {lab_pin.sym} 2520 0 0 1 {name=p lab=VDD}
T {PMOS wide for the early rise, drives about 200 fF} 2560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MN6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=p lab=Y}
C {lab_pin.sym} 2480 100 0 0 {name=p lab=n5}
C {lab_pin.sym} 2520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=p lab=VSS}
