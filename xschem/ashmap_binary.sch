v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_binary.sch  Binary cells of one word} 0 -500 0 0 0.4 0.4 {}
T {The 4 and 2 unit cells are split in halves like the thermometer cells. The 1 unit cell stays whole, because its hold image is below -63 dBc.
G[0..7] drive the 4 unit cell, G[8..15] the 2 unit cell and G[16..19] the 1 unit cell, in the order P1 N1 P2 N2 for each half.
G[20..23] come from the unused second half of the 1 unit cell's logic and see a dummy quad, so that every LO line carries equal gates.
Switch and cascode widths scale with the current, 1 um and 5 um per unit, so each stack runs at the thermometer cell's density.} 0 -450 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p lab=VSS}
C {iopin.sym} -600 -270 0 0 {name=p lab=OUTP}
C {iopin.sym} -600 -240 0 0 {name=p lab=OUTN}
C {ipin.sym} -600 -210 0 0 {name=p lab=VB}
C {ipin.sym} -600 -180 0 0 {name=p lab=VCAS}
C {ipin.sym} -600 -150 0 0 {name=p lab=G[23:0]}
T {4 unit cell} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MB4H1P L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=p lab=cp4h1}
C {lab_pin.sym} -20 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 20 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=p lab=VSS}
T {keep-alive, 5/24 of the half} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 550 0 0 {name=MB4H2P L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 520 0 1 {name=p lab=cp4h2}
C {lab_pin.sym} 130 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 170 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 170 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MB4H1N L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=p lab=cn4h1}
C {lab_pin.sym} 280 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 320 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 550 0 0 {name=MB4H2N L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=p lab=cn4h2}
C {lab_pin.sym} 430 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 470 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 470 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MC4H1P L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 20 130 0 1 {name=p lab=cp4h1}
C {lab_pin.sym} 20 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 100 0 0 {name=MC4H2P L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 130 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 170 130 0 1 {name=p lab=cp4h2}
C {lab_pin.sym} 170 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MC4H1N L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 320 130 0 1 {name=p lab=cn4h1}
C {lab_pin.sym} 320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 100 0 0 {name=MC4H2N L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 430 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 470 130 0 1 {name=p lab=cn4h2}
C {lab_pin.sym} 470 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MQ4H1[3:0] L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=p lab=cn4h1,cp4h1,cn4h1,cp4h1}
C {lab_pin.sym} -20 250 0 0 {name=p lab=G[3:0]}
C {lab_pin.sym} 20 280 0 1 {name=p lab=h14}
C {lab_pin.sym} 20 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=MQ4H2[3:0] L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=p lab=cn4h2,cp4h2,cn4h2,cp4h2}
C {lab_pin.sym} 280 250 0 0 {name=p lab=G[7:4]}
C {lab_pin.sym} 320 280 0 1 {name=p lab=h24}
C {lab_pin.sym} 320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MU4H1[1:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p lab=h14}
C {lab_pin.sym} -20 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 20 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MU4H2[1:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p lab=h24}
C {lab_pin.sym} 280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=p lab=VSS}
T {2 unit cell} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MB2H1P L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=p lab=cp2h1}
C {lab_pin.sym} 980 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 1020 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=p lab=VSS}
T {keep-alive, 5/24 of the half} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 550 0 0 {name=MB2H2P L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 520 0 1 {name=p lab=cp2h2}
C {lab_pin.sym} 1130 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 1170 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1170 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MB2H1N L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=p lab=cn2h1}
C {lab_pin.sym} 1280 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 1320 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1320 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 550 0 0 {name=MB2H2N L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 520 0 1 {name=p lab=cn2h2}
C {lab_pin.sym} 1430 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 1470 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1470 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MC2H1P L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1020 130 0 1 {name=p lab=cp2h1}
C {lab_pin.sym} 1020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 100 0 0 {name=MC2H2P L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 1130 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1170 130 0 1 {name=p lab=cp2h2}
C {lab_pin.sym} 1170 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MC2H1N L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 1280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1320 130 0 1 {name=p lab=cn2h1}
C {lab_pin.sym} 1320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 100 0 0 {name=MC2H2N L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 1430 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1470 130 0 1 {name=p lab=cn2h2}
C {lab_pin.sym} 1470 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=MQ2H1[3:0] L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=p lab=cn2h1,cp2h1,cn2h1,cp2h1}
C {lab_pin.sym} 980 250 0 0 {name=p lab=G[11:8]}
C {lab_pin.sym} 1020 280 0 1 {name=p lab=h12}
C {lab_pin.sym} 1020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 250 0 0 {name=MQ2H2[3:0] L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=p lab=cn2h2,cp2h2,cn2h2,cp2h2}
C {lab_pin.sym} 1280 250 0 0 {name=p lab=G[15:12]}
C {lab_pin.sym} 1320 280 0 1 {name=p lab=h22}
C {lab_pin.sym} 1320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MU2H1 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p lab=h12}
C {lab_pin.sym} 980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 1020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MU2H2 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=p lab=h22}
C {lab_pin.sym} 1280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 1320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=p lab=VSS}
T {1 unit cell, whole} 2000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MB1P L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=p lab=cp1}
C {lab_pin.sym} 1980 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 2020 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2020 550 0 1 {name=p lab=VSS}
T {keep-alive, 5/24 of the half} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 550 0 0 {name=MB1N L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 520 0 1 {name=p lab=cn1}
C {lab_pin.sym} 2130 550 0 0 {name=p lab=VB}
C {lab_pin.sym} 2170 580 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2170 550 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MC1P L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 1980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 2020 130 0 1 {name=p lab=cp1}
C {lab_pin.sym} 2020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 100 0 0 {name=MC1N L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 2280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 2320 130 0 1 {name=p lab=cn1}
C {lab_pin.sym} 2320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 250 0 0 {name=MQ1[3:0] L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=p lab=cn1,cp1,cn1,cp1}
C {lab_pin.sym} 1980 250 0 0 {name=p lab=G[19:16]}
C {lab_pin.sym} 2020 280 0 1 {name=p lab=h1}
C {lab_pin.sym} 2020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MU1 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=p lab=h1}
C {lab_pin.sym} 1980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 2020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 250 0 0 {name=MQD[3:0] L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2280 250 0 0 {name=p lab=G[23:20]}
C {lab_pin.sym} 2320 280 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2320 250 0 1 {name=p lab=VSS}
T {dummy quad} 2360 270 0 0 0.2 0.2 {}
