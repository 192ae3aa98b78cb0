v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_clkbuf.sch  Buffer of one data clock} 0 -400 0 0 0.4 0.4 {}
T {A is an LO phase and B the CLK_D window, so the data clock takes its edges from the LO. Both data clocks use one of these,
with equal loads, so that they stay a quarter LO period apart.
The last stage's PMOS is wider than a balanced one, so that Y rises faster than it falls
and the L and LB lines of a phase pair cross above mid-rail at every corner.} 0 -350 0 0 0.25 0.25 {}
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
T {taper} 500 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=p lab=n1}
C {lab_pin.sym} 520 30 0 1 {name=p lab=n2}
C {lab_pin.sym} 520 0 0 1 {name=p lab=VDD}
T {balanced, 2.5 to 1} 560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p lab=n2}
C {lab_pin.sym} 480 100 0 0 {name=p lab=n1}
C {lab_pin.sym} 520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p lab=n2}
C {lab_pin.sym} 1020 30 0 1 {name=p lab=n3}
C {lab_pin.sym} 1020 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN3 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p lab=n3}
C {lab_pin.sym} 980 100 0 0 {name=p lab=n2}
C {lab_pin.sym} 1020 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=p lab=n3}
C {lab_pin.sym} 1520 30 0 1 {name=p lab=Y}
C {lab_pin.sym} 1520 0 0 1 {name=p lab=VDD}
T {drives 40 flop clock inputs and wire, about 350 fF} 1560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p lab=Y}
C {lab_pin.sym} 1480 100 0 0 {name=p lab=n3}
C {lab_pin.sym} 1520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=p lab=VSS}
