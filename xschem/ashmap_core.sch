v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_core.sch  Thermometer cells, replica and range mirror} 0 -600 0 0 0.4 0.4 {}
T {Each thermometer cell is eight unit sources in two halves of four, a quad of switches on each half and one cascode pair.
Gate bus of a cell k: GA[8k+0..3] are P1 N1 P2 N2 of the first half, GA[8k+4..7] the same of the second half.
Every unit source is its own instance, so that each draws its own mismatch.} 0 -550 0 0 0.25 0.25 {}
T {unit source: L = 4 um for output resistance, W = 24 um for about 0.25 V of VDSAT at 64.5 uA} 0 -450 0 0 0.25 0.25 {}
T {quad switch: 1 um of width per unit, under 50 mV on at the high range} 0 -420 0 0 0.25 0.25 {}
T {cascode: thick oxide, 5 um per unit, keeps the quads below VCAS - VTH} 0 -390 0 0 0.25 0.25 {}
C {iopin.sym} -600 -500 0 0 {name=p lab=VDD}
C {iopin.sym} -600 -470 0 0 {name=p lab=VSS}
C {iopin.sym} -600 -440 0 0 {name=p lab=OUTP}
C {iopin.sym} -600 -410 0 0 {name=p lab=OUTN}
C {ipin.sym} -600 -380 0 0 {name=p lab=VB}
C {ipin.sym} -600 -350 0 0 {name=p lab=VCAS}
C {iopin.sym} -600 -320 0 0 {name=p lab=IT}
C {opin.sym} -600 -290 0 0 {name=p lab=IM}
C {ipin.sym} -600 -260 0 0 {name=p lab=RANGE}
C {iopin.sym} -600 -230 0 0 {name=p lab=S}
C {ipin.sym} -600 -200 0 0 {name=p lab=GA[55:0]}
C {ipin.sym} -600 -170 0 0 {name=p lab=GB[55:0]}
T {cell A0} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MCA0P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 20 130 0 1 {name=p lab=cpA0}
C {lab_pin.sym} 20 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MCA0N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 320 130 0 1 {name=p lab=cnA0}
C {lab_pin.sym} 320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MQA0H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=p lab=cnA0,cpA0,cnA0,cpA0}
C {lab_pin.sym} -20 250 0 0 {name=p lab=GA[3:0]}
C {lab_pin.sym} 20 280 0 1 {name=p lab=h1A0}
C {lab_pin.sym} 20 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MQA0H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=p lab=cnA0,cpA0,cnA0,cpA0}
C {lab_pin.sym} 280 250 0 0 {name=p lab=GA[7:4]}
C {lab_pin.sym} 320 280 0 1 {name=p lab=h2A0}
C {lab_pin.sym} 320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MUA0H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p lab=h1A0}
C {lab_pin.sym} -20 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 20 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MUA0H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p lab=h2A0}
C {lab_pin.sym} 280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=p lab=VSS}
T {cell A1} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MCA1P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1020 130 0 1 {name=p lab=cpA1}
C {lab_pin.sym} 1020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MCA1N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 1280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 1320 130 0 1 {name=p lab=cnA1}
C {lab_pin.sym} 1320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MQA1H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=p lab=cnA1,cpA1,cnA1,cpA1}
C {lab_pin.sym} 980 250 0 0 {name=p lab=GA[11:8]}
C {lab_pin.sym} 1020 280 0 1 {name=p lab=h1A1}
C {lab_pin.sym} 1020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MQA1H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=p lab=cnA1,cpA1,cnA1,cpA1}
C {lab_pin.sym} 1280 250 0 0 {name=p lab=GA[15:12]}
C {lab_pin.sym} 1320 280 0 1 {name=p lab=h2A1}
C {lab_pin.sym} 1320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MUA1H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p lab=h1A1}
C {lab_pin.sym} 980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 1020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MUA1H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=p lab=h2A1}
C {lab_pin.sym} 1280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 1320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=p lab=VSS}
T {cell A2} 2000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MCA2P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 1980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 2020 130 0 1 {name=p lab=cpA2}
C {lab_pin.sym} 2020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 100 0 0 {name=MCA2N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 2280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 2320 130 0 1 {name=p lab=cnA2}
C {lab_pin.sym} 2320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MQA2H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=p lab=cnA2,cpA2,cnA2,cpA2}
C {lab_pin.sym} 1980 250 0 0 {name=p lab=GA[19:16]}
C {lab_pin.sym} 2020 280 0 1 {name=p lab=h1A2}
C {lab_pin.sym} 2020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=MQA2H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=p lab=cnA2,cpA2,cnA2,cpA2}
C {lab_pin.sym} 2280 250 0 0 {name=p lab=GA[23:20]}
C {lab_pin.sym} 2320 280 0 1 {name=p lab=h2A2}
C {lab_pin.sym} 2320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MUA2H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=p lab=h1A2}
C {lab_pin.sym} 1980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 2020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MUA2H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=p lab=h2A2}
C {lab_pin.sym} 2280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 2320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2320 400 0 1 {name=p lab=VSS}
T {cell A3} 3000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 100 0 0 {name=MCA3P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 2980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 3020 130 0 1 {name=p lab=cpA3}
C {lab_pin.sym} 3020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 100 0 0 {name=MCA3N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 3280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 3320 130 0 1 {name=p lab=cnA3}
C {lab_pin.sym} 3320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MQA3H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=p lab=cnA3,cpA3,cnA3,cpA3}
C {lab_pin.sym} 2980 250 0 0 {name=p lab=GA[27:24]}
C {lab_pin.sym} 3020 280 0 1 {name=p lab=h1A3}
C {lab_pin.sym} 3020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 250 0 0 {name=MQA3H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 220 0 1 {name=p lab=cnA3,cpA3,cnA3,cpA3}
C {lab_pin.sym} 3280 250 0 0 {name=p lab=GA[31:28]}
C {lab_pin.sym} 3320 280 0 1 {name=p lab=h2A3}
C {lab_pin.sym} 3320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MUA3H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=p lab=h1A3}
C {lab_pin.sym} 2980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 3020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=MUA3H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=p lab=h2A3}
C {lab_pin.sym} 3280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 3320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 3320 400 0 1 {name=p lab=VSS}
T {cell A4} 4000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 100 0 0 {name=MCA4P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 3980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 4020 130 0 1 {name=p lab=cpA4}
C {lab_pin.sym} 4020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 100 0 0 {name=MCA4N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 4280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 4320 130 0 1 {name=p lab=cnA4}
C {lab_pin.sym} 4320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 250 0 0 {name=MQA4H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=p lab=cnA4,cpA4,cnA4,cpA4}
C {lab_pin.sym} 3980 250 0 0 {name=p lab=GA[35:32]}
C {lab_pin.sym} 4020 280 0 1 {name=p lab=h1A4}
C {lab_pin.sym} 4020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 250 0 0 {name=MQA4H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 220 0 1 {name=p lab=cnA4,cpA4,cnA4,cpA4}
C {lab_pin.sym} 4280 250 0 0 {name=p lab=GA[39:36]}
C {lab_pin.sym} 4320 280 0 1 {name=p lab=h2A4}
C {lab_pin.sym} 4320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MUA4H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=p lab=h1A4}
C {lab_pin.sym} 3980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 4020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 4020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=MUA4H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 370 0 1 {name=p lab=h2A4}
C {lab_pin.sym} 4280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 4320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 4320 400 0 1 {name=p lab=VSS}
T {cell A5} 5000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5000 100 0 0 {name=MCA5P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 4980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 5020 130 0 1 {name=p lab=cpA5}
C {lab_pin.sym} 5020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 100 0 0 {name=MCA5N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 5280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 5320 130 0 1 {name=p lab=cnA5}
C {lab_pin.sym} 5320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 250 0 0 {name=MQA5H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 220 0 1 {name=p lab=cnA5,cpA5,cnA5,cpA5}
C {lab_pin.sym} 4980 250 0 0 {name=p lab=GA[43:40]}
C {lab_pin.sym} 5020 280 0 1 {name=p lab=h1A5}
C {lab_pin.sym} 5020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 250 0 0 {name=MQA5H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 220 0 1 {name=p lab=cnA5,cpA5,cnA5,cpA5}
C {lab_pin.sym} 5280 250 0 0 {name=p lab=GA[47:44]}
C {lab_pin.sym} 5320 280 0 1 {name=p lab=h2A5}
C {lab_pin.sym} 5320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=MUA5H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 370 0 1 {name=p lab=h1A5}
C {lab_pin.sym} 4980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 5020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 5020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 400 0 0 {name=MUA5H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 370 0 1 {name=p lab=h2A5}
C {lab_pin.sym} 5280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 5320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 5320 400 0 1 {name=p lab=VSS}
T {cell A6} 6000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 100 0 0 {name=MCA6P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 5980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 6020 130 0 1 {name=p lab=cpA6}
C {lab_pin.sym} 6020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 100 0 0 {name=MCA6N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 6280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 6320 130 0 1 {name=p lab=cnA6}
C {lab_pin.sym} 6320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 250 0 0 {name=MQA6H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 220 0 1 {name=p lab=cnA6,cpA6,cnA6,cpA6}
C {lab_pin.sym} 5980 250 0 0 {name=p lab=GA[51:48]}
C {lab_pin.sym} 6020 280 0 1 {name=p lab=h1A6}
C {lab_pin.sym} 6020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6300 250 0 0 {name=MQA6H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 220 0 1 {name=p lab=cnA6,cpA6,cnA6,cpA6}
C {lab_pin.sym} 6280 250 0 0 {name=p lab=GA[55:52]}
C {lab_pin.sym} 6320 280 0 1 {name=p lab=h2A6}
C {lab_pin.sym} 6320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=MUA6H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 370 0 1 {name=p lab=h1A6}
C {lab_pin.sym} 5980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 6020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 6020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6300 400 0 0 {name=MUA6H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 370 0 1 {name=p lab=h2A6}
C {lab_pin.sym} 6280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 6320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 6320 400 0 1 {name=p lab=VSS}
T {cell B0} 7000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7000 100 0 0 {name=MCB0P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 6980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 7020 130 0 1 {name=p lab=cpB0}
C {lab_pin.sym} 7020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7300 100 0 0 {name=MCB0N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 7280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 7320 130 0 1 {name=p lab=cnB0}
C {lab_pin.sym} 7320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 250 0 0 {name=MQB0H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 220 0 1 {name=p lab=cnB0,cpB0,cnB0,cpB0}
C {lab_pin.sym} 6980 250 0 0 {name=p lab=GB[3:0]}
C {lab_pin.sym} 7020 280 0 1 {name=p lab=h1B0}
C {lab_pin.sym} 7020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7300 250 0 0 {name=MQB0H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7320 220 0 1 {name=p lab=cnB0,cpB0,cnB0,cpB0}
C {lab_pin.sym} 7280 250 0 0 {name=p lab=GB[7:4]}
C {lab_pin.sym} 7320 280 0 1 {name=p lab=h2B0}
C {lab_pin.sym} 7320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 400 0 0 {name=MUB0H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 370 0 1 {name=p lab=h1B0}
C {lab_pin.sym} 6980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 7020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 7020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7300 400 0 0 {name=MUB0H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=p lab=h2B0}
C {lab_pin.sym} 7280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 7320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 7320 400 0 1 {name=p lab=VSS}
T {cell B1} 8000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 100 0 0 {name=MCB1P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 7980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 8020 130 0 1 {name=p lab=cpB1}
C {lab_pin.sym} 8020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8300 100 0 0 {name=MCB1N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 8280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 8320 130 0 1 {name=p lab=cnB1}
C {lab_pin.sym} 8320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8000 250 0 0 {name=MQB1H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 220 0 1 {name=p lab=cnB1,cpB1,cnB1,cpB1}
C {lab_pin.sym} 7980 250 0 0 {name=p lab=GB[11:8]}
C {lab_pin.sym} 8020 280 0 1 {name=p lab=h1B1}
C {lab_pin.sym} 8020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8300 250 0 0 {name=MQB1H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 220 0 1 {name=p lab=cnB1,cpB1,cnB1,cpB1}
C {lab_pin.sym} 8280 250 0 0 {name=p lab=GB[15:12]}
C {lab_pin.sym} 8320 280 0 1 {name=p lab=h2B1}
C {lab_pin.sym} 8320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8000 400 0 0 {name=MUB1H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 370 0 1 {name=p lab=h1B1}
C {lab_pin.sym} 7980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 8020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 8020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8300 400 0 0 {name=MUB1H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 370 0 1 {name=p lab=h2B1}
C {lab_pin.sym} 8280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 8320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 8320 400 0 1 {name=p lab=VSS}
T {cell B2} 9000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9000 100 0 0 {name=MCB2P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 8980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 9020 130 0 1 {name=p lab=cpB2}
C {lab_pin.sym} 9020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9300 100 0 0 {name=MCB2N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 9280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 9320 130 0 1 {name=p lab=cnB2}
C {lab_pin.sym} 9320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9000 250 0 0 {name=MQB2H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 220 0 1 {name=p lab=cnB2,cpB2,cnB2,cpB2}
C {lab_pin.sym} 8980 250 0 0 {name=p lab=GB[19:16]}
C {lab_pin.sym} 9020 280 0 1 {name=p lab=h1B2}
C {lab_pin.sym} 9020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9300 250 0 0 {name=MQB2H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9320 220 0 1 {name=p lab=cnB2,cpB2,cnB2,cpB2}
C {lab_pin.sym} 9280 250 0 0 {name=p lab=GB[23:20]}
C {lab_pin.sym} 9320 280 0 1 {name=p lab=h2B2}
C {lab_pin.sym} 9320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9000 400 0 0 {name=MUB2H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 370 0 1 {name=p lab=h1B2}
C {lab_pin.sym} 8980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 9020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 9020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9300 400 0 0 {name=MUB2H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9320 370 0 1 {name=p lab=h2B2}
C {lab_pin.sym} 9280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 9320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 9320 400 0 1 {name=p lab=VSS}
T {cell B3} 10000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10000 100 0 0 {name=MCB3P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 9980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 10020 130 0 1 {name=p lab=cpB3}
C {lab_pin.sym} 10020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10300 100 0 0 {name=MCB3N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 10320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 10280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 10320 130 0 1 {name=p lab=cnB3}
C {lab_pin.sym} 10320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10000 250 0 0 {name=MQB3H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 220 0 1 {name=p lab=cnB3,cpB3,cnB3,cpB3}
C {lab_pin.sym} 9980 250 0 0 {name=p lab=GB[27:24]}
C {lab_pin.sym} 10020 280 0 1 {name=p lab=h1B3}
C {lab_pin.sym} 10020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10300 250 0 0 {name=MQB3H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10320 220 0 1 {name=p lab=cnB3,cpB3,cnB3,cpB3}
C {lab_pin.sym} 10280 250 0 0 {name=p lab=GB[31:28]}
C {lab_pin.sym} 10320 280 0 1 {name=p lab=h2B3}
C {lab_pin.sym} 10320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10000 400 0 0 {name=MUB3H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 370 0 1 {name=p lab=h1B3}
C {lab_pin.sym} 9980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 10020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 10020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10300 400 0 0 {name=MUB3H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10320 370 0 1 {name=p lab=h2B3}
C {lab_pin.sym} 10280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 10320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 10320 400 0 1 {name=p lab=VSS}
T {cell B4} 11000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11000 100 0 0 {name=MCB4P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 11020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 10980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 11020 130 0 1 {name=p lab=cpB4}
C {lab_pin.sym} 11020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11300 100 0 0 {name=MCB4N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 11320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 11280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 11320 130 0 1 {name=p lab=cnB4}
C {lab_pin.sym} 11320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11000 250 0 0 {name=MQB4H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11020 220 0 1 {name=p lab=cnB4,cpB4,cnB4,cpB4}
C {lab_pin.sym} 10980 250 0 0 {name=p lab=GB[35:32]}
C {lab_pin.sym} 11020 280 0 1 {name=p lab=h1B4}
C {lab_pin.sym} 11020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11300 250 0 0 {name=MQB4H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11320 220 0 1 {name=p lab=cnB4,cpB4,cnB4,cpB4}
C {lab_pin.sym} 11280 250 0 0 {name=p lab=GB[39:36]}
C {lab_pin.sym} 11320 280 0 1 {name=p lab=h2B4}
C {lab_pin.sym} 11320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11000 400 0 0 {name=MUB4H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11020 370 0 1 {name=p lab=h1B4}
C {lab_pin.sym} 10980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 11020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 11020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11300 400 0 0 {name=MUB4H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11320 370 0 1 {name=p lab=h2B4}
C {lab_pin.sym} 11280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 11320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 11320 400 0 1 {name=p lab=VSS}
T {cell B5} 12000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 12000 100 0 0 {name=MCB5P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 12020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 11980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 12020 130 0 1 {name=p lab=cpB5}
C {lab_pin.sym} 12020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 12300 100 0 0 {name=MCB5N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 12320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 12280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 12320 130 0 1 {name=p lab=cnB5}
C {lab_pin.sym} 12320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12000 250 0 0 {name=MQB5H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12020 220 0 1 {name=p lab=cnB5,cpB5,cnB5,cpB5}
C {lab_pin.sym} 11980 250 0 0 {name=p lab=GB[43:40]}
C {lab_pin.sym} 12020 280 0 1 {name=p lab=h1B5}
C {lab_pin.sym} 12020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12300 250 0 0 {name=MQB5H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12320 220 0 1 {name=p lab=cnB5,cpB5,cnB5,cpB5}
C {lab_pin.sym} 12280 250 0 0 {name=p lab=GB[47:44]}
C {lab_pin.sym} 12320 280 0 1 {name=p lab=h2B5}
C {lab_pin.sym} 12320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12000 400 0 0 {name=MUB5H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12020 370 0 1 {name=p lab=h1B5}
C {lab_pin.sym} 11980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 12020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 12020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12300 400 0 0 {name=MUB5H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12320 370 0 1 {name=p lab=h2B5}
C {lab_pin.sym} 12280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 12320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 12320 400 0 1 {name=p lab=VSS}
T {cell B6} 13000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13000 100 0 0 {name=MCB6P L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 13020 70 0 1 {name=p lab=OUTP}
C {lab_pin.sym} 12980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 13020 130 0 1 {name=p lab=cpB6}
C {lab_pin.sym} 13020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13300 100 0 0 {name=MCB6N L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 13320 70 0 1 {name=p lab=OUTN}
C {lab_pin.sym} 13280 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 13320 130 0 1 {name=p lab=cnB6}
C {lab_pin.sym} 13320 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13000 250 0 0 {name=MQB6H1[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13020 220 0 1 {name=p lab=cnB6,cpB6,cnB6,cpB6}
C {lab_pin.sym} 12980 250 0 0 {name=p lab=GB[51:48]}
C {lab_pin.sym} 13020 280 0 1 {name=p lab=h1B6}
C {lab_pin.sym} 13020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13300 250 0 0 {name=MQB6H2[3:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13320 220 0 1 {name=p lab=cnB6,cpB6,cnB6,cpB6}
C {lab_pin.sym} 13280 250 0 0 {name=p lab=GB[55:52]}
C {lab_pin.sym} 13320 280 0 1 {name=p lab=h2B6}
C {lab_pin.sym} 13320 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13000 400 0 0 {name=MUB6H1[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13020 370 0 1 {name=p lab=h1B6}
C {lab_pin.sym} 12980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 13020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 13020 400 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13300 400 0 0 {name=MUB6H2[3:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13320 370 0 1 {name=p lab=h2B6}
C {lab_pin.sym} 13280 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 13320 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 13320 400 0 1 {name=p lab=VSS}
T {replica, eight units with the stack of a thermometer cell} 14000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 14000 100 0 0 {name=MCR L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 14020 70 0 1 {name=p lab=S}
C {lab_pin.sym} 13980 100 0 0 {name=p lab=VCAS}
C {lab_pin.sym} 14020 130 0 1 {name=p lab=rs}
C {lab_pin.sym} 14020 100 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 14000 250 0 0 {name=MQR L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14020 220 0 1 {name=p lab=rs}
C {lab_pin.sym} 13980 250 0 0 {name=p lab=VDD}
C {lab_pin.sym} 14020 280 0 1 {name=p lab=rd}
C {lab_pin.sym} 14020 250 0 1 {name=p lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 14000 400 0 0 {name=MUR[7:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14020 370 0 1 {name=p lab=rd}
C {lab_pin.sym} 13980 400 0 0 {name=p lab=VB}
C {lab_pin.sym} 14020 430 0 1 {name=p lab=VSS}
C {lab_pin.sym} 14020 400 0 1 {name=p lab=VSS}
T {range mirror: one input unit, two fixed output units, six switched to IM in the high range and dumped otherwise} 15000 -100 0 0 0.3 0.3 {}
T {low-VT PMOS keeps IT near VDD - 0.8 V, so the trim DAC has headroom at 1.62 V cold} 15000 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 15000 100 0 0 {name=MRI L=2 W=44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 15020 130 0 1 {name=p lab=IT}
C {lab_pin.sym} 14980 100 0 0 {name=p lab=IT}
C {lab_pin.sym} 15020 70 0 1 {name=p lab=VDD}
C {lab_pin.sym} 15020 100 0 1 {name=p lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 15300 100 0 0 {name=MRO[7:0] L=2 W=44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 15320 130 0 1 {name=p lab=ro[7:0]}
C {lab_pin.sym} 15280 100 0 0 {name=p lab=IT}
C {lab_pin.sym} 15320 70 0 1 {name=p lab=VDD}
C {lab_pin.sym} 15320 100 0 1 {name=p lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 15300 250 0 0 {name=MRF[1:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15320 280 0 1 {name=p lab=IM}
C {lab_pin.sym} 15280 250 0 0 {name=p lab=VSS}
C {lab_pin.sym} 15320 220 0 1 {name=p lab=ro[1:0]}
C {lab_pin.sym} 15320 250 0 1 {name=p lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 15600 250 0 0 {name=MRS[5:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15620 280 0 1 {name=p lab=IM}
C {lab_pin.sym} 15580 250 0 0 {name=p lab=RANGE_B}
C {lab_pin.sym} 15620 220 0 1 {name=p lab=ro[7:2]}
C {lab_pin.sym} 15620 250 0 1 {name=p lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 15900 250 0 0 {name=MRD[5:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15920 280 0 1 {name=p lab=VSS}
C {lab_pin.sym} 15880 250 0 0 {name=p lab=RANGE}
C {lab_pin.sym} 15920 220 0 1 {name=p lab=ro[7:2]}
C {lab_pin.sym} 15920 250 0 1 {name=p lab=VDD}
T {series switches at 4 um keep 30 mV or less at 64.5 uA} 15300 320 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 15600 450 0 0 {name=xrange VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 15560 450 0 0 {name=p lab=RANGE}
C {lab_pin.sym} 15640 450 0 1 {name=p lab=RANGE_B}
