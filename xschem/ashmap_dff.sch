v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_dff.sch  Retiming flop of one cell half} 0 -400 0 0 0.4 0.4 {}
T {True single-phase flop, rising edge. Stage one follows D while CK is low, stage two precharges while CK is low and
evaluates on its rise, stage three drives QN only while CK is high. A weak inverter holds QN while CK is low, so the
output is static between data clocks and through a held LO. CK must idle low, because stage two is dynamic while CK is high.} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} -400 -250 0 0 {name=p lab=D}
C {ipin.sym} -400 -220 0 0 {name=p lab=CK}
C {opin.sym} -400 -190 0 0 {name=p lab=Q}
C {opin.sym} -400 -160 0 0 {name=p lab=QN}
C {iopin.sym} -400 -130 0 0 {name=p lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p lab=VSS}
T {input latch} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p lab=D}
C {lab_pin.sym} 20 30 0 1 {name=p lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=p lab=VDD}
T {series pair, 1.5 times the NMOS for equal pull at ss} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=p lab=CK}
C {lab_pin.sym} 20 130 0 1 {name=p lab=a}
C {lab_pin.sym} 20 100 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p lab=a}
C {lab_pin.sym} -20 200 0 0 {name=p lab=D}
C {lab_pin.sym} 20 230 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p lab=VSS}
T {minimum, a pulls down only before the edge} 60 210 0 0 0.2 0.2 {}
T {precharged stage} 500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=p lab=CK}
C {lab_pin.sym} 520 30 0 1 {name=p lab=b}
C {lab_pin.sym} 520 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p lab=b}
C {lab_pin.sym} 480 100 0 0 {name=p lab=a}
C {lab_pin.sym} 520 130 0 1 {name=p lab=x2}
C {lab_pin.sym} 520 100 0 1 {name=p lab=VSS}
T {series pair wide, it sets the clock-to-output delay} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=p lab=x2}
C {lab_pin.sym} 480 200 0 0 {name=p lab=CK}
C {lab_pin.sym} 520 230 0 1 {name=p lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=p lab=VSS}
T {output stage} 1000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p lab=b}
C {lab_pin.sym} 1020 30 0 1 {name=p lab=QN}
C {lab_pin.sym} 1020 0 0 1 {name=p lab=VDD}
T {rise and fall of QN matched against the keeper} 1060 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p lab=QN}
C {lab_pin.sym} 980 100 0 0 {name=p lab=CK}
C {lab_pin.sym} 1020 130 0 1 {name=p lab=x3}
C {lab_pin.sym} 1020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p lab=x3}
C {lab_pin.sym} 980 200 0 0 {name=p lab=b}
C {lab_pin.sym} 1020 230 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p lab=VSS}
T {output inverter and keeper} 1500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=p lab=QN}
C {lab_pin.sym} 1520 30 0 1 {name=p lab=Q}
C {lab_pin.sym} 1520 0 0 1 {name=p lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p lab=Q}
C {lab_pin.sym} 1480 100 0 0 {name=p lab=QN}
C {lab_pin.sym} 1520 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=p lab=Q}
C {lab_pin.sym} 2020 30 0 1 {name=p lab=QN}
C {lab_pin.sym} 2020 0 0 1 {name=p lab=VDD}
T {keeper, long and narrow so that stage three wins at ss cold} 2060 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p lab=QN}
C {lab_pin.sym} 1980 100 0 0 {name=p lab=Q}
C {lab_pin.sym} 2020 130 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=p lab=VSS}
