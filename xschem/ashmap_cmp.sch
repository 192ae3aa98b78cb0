v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_cmp.sch  Sense node, hold, clamp and StrongARM comparator} -300 -600 0 0 0.4 0.4 {}
T {S sums the bench reference current and the replica. It is held at the trip level VT (VDD/2) while the code settles,
then integrates the difference on its own and the pad's capacitance until the strobe. The preamplifier compares S with
the same VT node that holds it, so the hold level adds no offset. Each clamp is a differential pair that compares S
with a tap of its own string and, past a dead zone of a third of its tail, mirrors the difference onto an output device
beside S. S drives only gates in the pairs and the idle output devices are off, so the clamps draw no current from S
near VT. They switch on 0.15 V above and below VT.} -300 -540 0 0 0.25 0.25 {}
C {iopin.sym} -300 -350 0 0 {name=p lab=VDD}
C {iopin.sym} -300 -320 0 0 {name=p lab=VSS}
C {iopin.sym} -300 -290 0 0 {name=p lab=S}
C {ipin.sym} -300 -260 0 0 {name=p lab=S_HOLD}
C {ipin.sym} -300 -230 0 0 {name=p lab=CMP_CLK}
C {opin.sym} -300 -200 0 0 {name=p lab=CMP_OUT}
T {bias} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=p lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=p lab=nbg}
C {lab_pin.sym} -20 0 0 0 {name=p lab=VSS}
T {about 8 uA into NB} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=NB[1:0]
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=p lab=nbg}
C {lab_pin.sym} 280 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 320 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p lab=VSS}
T {two 4 uA units} 240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=NP
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=p lab=pbg}
C {lab_pin.sym} 580 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 620 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p lab=VSS}
T {one unit feeds the PMOS bias} 540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=PB
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=p lab=pbg}
C {lab_pin.sym} 880 0 0 0 {name=p lab=pbg}
C {lab_pin.sym} 920 0 0 1 {name=p lab=VDD}
T {PMOS bias diode} 840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=NT[4:0]
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=p lab=ptail}
C {lab_pin.sym} 1180 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 1220 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p lab=VSS}
T {preamplifier tail, 20 uA} 1140 60 0 0 0.15 0.15 {}
T {trip level and clamp taps} -60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1
W=1
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=p lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=p lab=vhi}
C {lab_pin.sym} -20 300 0 0 {name=p lab=VSS}
T {clamp divider of 51 kohm, a string of its own,
so that hold current into VT cannot move the taps} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R2
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 0 {name=p lab=vhi}
C {lab_pin.sym} 300 330 0 0 {name=p lab=vmid}
C {lab_pin.sym} 280 300 0 0 {name=p lab=VSS}
T {upper tap 0.18 V above the trip level} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R3
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=p lab=vmid}
C {lab_pin.sym} 600 330 0 0 {name=p lab=vlo}
C {lab_pin.sym} 580 300 0 0 {name=p lab=VSS}
T {lower tap 0.14 V below the trip level} 540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R4
W=1
L=68
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 270 0 0 {name=p lab=vlo}
C {lab_pin.sym} 900 330 0 0 {name=p lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=p lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=p lab=VT}
C {lab_pin.sym} 1200 330 0 0 {name=p lab=VSS}
T {1.8 pF, near S's own capacitance so that
kickback moves both inputs alike} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2700 300 0 0 {name=RT1
W=1
L=77
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 270 0 0 {name=p lab=VDD}
C {lab_pin.sym} 2700 330 0 0 {name=p lab=VT}
C {lab_pin.sym} 2680 300 0 0 {name=p lab=VSS}
T {trip divider of its own, 13 kohm at VT.
When the two shared a string, an 8-LSB step's hold current
lifted VT and both taps together, and S reached 1.51 V} 2640 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=RT2
W=1
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=p lab=VT}
C {lab_pin.sym} 3000 330 0 0 {name=p lab=VSS}
C {lab_pin.sym} 2980 300 0 0 {name=p lab=VSS}
T {lower half of the trip divider} 2940 360 0 0 0.15 0.15 {}
T {hold} 1740 480 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_1.sym} 1800 600 0 0 {name=XBH VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 600 0 0 {name=p lab=S_HOLD}
C {lab_pin.sym} 1840 600 0 1 {name=p lab=hg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=SW
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=p lab=VT}
C {lab_pin.sym} 2080 600 0 0 {name=p lab=hg}
C {lab_pin.sym} 2120 630 0 1 {name=p lab=S}
C {lab_pin.sym} 2120 600 0 1 {name=p lab=VSS}
T {low VT, because a standard device is 130 kohm at ss_cold
with its source at VDD/2. Wide, since the chain's current
noise through it is sampled onto S. About 3 fC into S} 2040 660 0 0 0.15 0.15 {}
T {preamplifier} -60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=NA
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=p lab=pa}
C {lab_pin.sym} -20 900 0 0 {name=p lab=S}
C {lab_pin.sym} 20 930 0 1 {name=p lab=ptail}
C {lab_pin.sym} 20 900 0 1 {name=p lab=VSS}
T {32 um2 for 0.84 mV pair sigma, wide
for weak inversion and a gain near 12} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=NN
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 1 {name=p lab=pb}
C {lab_pin.sym} 280 900 0 0 {name=p lab=VT}
C {lab_pin.sym} 320 930 0 1 {name=p lab=ptail}
C {lab_pin.sym} 320 900 0 1 {name=p lab=VSS}
T {matches NA} 240 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RA
W=1
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=p lab=VDD}
C {lab_pin.sym} 600 930 0 0 {name=p lab=pa}
C {lab_pin.sym} 580 900 0 0 {name=p lab=VSS}
T {59 kohm load for a gain near 12; poly
matches to 0.2 percent} 540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=RL
W=1
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 870 0 0 {name=p lab=VDD}
C {lab_pin.sym} 900 930 0 0 {name=p lab=pb}
C {lab_pin.sym} 880 900 0 0 {name=p lab=VSS}
T {matches RA} 840 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CPA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=p lab=pa}
C {lab_pin.sym} 1200 930 0 0 {name=p lab=VSS}
T {0.2 pF sets 20 MHz of noise bandwidth
and soaks up the StrongARM's kickback} 1140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=p lab=pb}
C {lab_pin.sym} 1500 930 0 0 {name=p lab=VSS}
T {matches CPA} 1440 960 0 0 0.15 0.15 {}
T {StrongARM latch} -60 1080 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 0 1200 0 0 {name=XBC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1200 0 0 {name=p lab=CMP_CLK}
C {lab_pin.sym} 40 1200 0 1 {name=p lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M0
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 1 {name=p lab=sat}
C {lab_pin.sym} 280 1200 0 0 {name=p lab=ck}
C {lab_pin.sym} 320 1230 0 1 {name=p lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=p lab=VSS}
T {clocked tail} 240 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 1 {name=p lab=x1}
C {lab_pin.sym} 580 1200 0 0 {name=p lab=pb}
C {lab_pin.sym} 620 1230 0 1 {name=p lab=sat}
C {lab_pin.sym} 620 1200 0 1 {name=p lab=VSS}
T {2.4 mV sigma, divided by the preamplifier gain} 540 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 1 {name=p lab=x2}
C {lab_pin.sym} 880 1200 0 0 {name=p lab=pa}
C {lab_pin.sym} 920 1230 0 1 {name=p lab=sat}
C {lab_pin.sym} 920 1200 0 1 {name=p lab=VSS}
T {matches M1} 840 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 1 {name=p lab=o1}
C {lab_pin.sym} 1180 1200 0 0 {name=p lab=o2}
C {lab_pin.sym} 1220 1230 0 1 {name=p lab=x1}
C {lab_pin.sym} 1220 1200 0 1 {name=p lab=VSS}
T {latch, 1 um2 so its offset stays under 4 mV} 1140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1170 0 1 {name=p lab=o2}
C {lab_pin.sym} 1480 1200 0 0 {name=p lab=o1}
C {lab_pin.sym} 1520 1230 0 1 {name=p lab=x2}
C {lab_pin.sym} 1520 1200 0 1 {name=p lab=VSS}
T {matches M3} 1440 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1170 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1820 1230 0 1 {name=p lab=o1}
C {lab_pin.sym} 1780 1200 0 0 {name=p lab=o2}
C {lab_pin.sym} 1820 1200 0 1 {name=p lab=VDD}
T {latch, sized as M3} 1740 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1170 0 1 {name=p lab=VDD}
C {lab_pin.sym} 2120 1230 0 1 {name=p lab=o2}
C {lab_pin.sym} 2080 1200 0 0 {name=p lab=o1}
C {lab_pin.sym} 2120 1200 0 1 {name=p lab=VDD}
T {matches M5} 2040 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=p lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=p lab=o1}
C {lab_pin.sym} -20 1500 0 0 {name=p lab=ck}
C {lab_pin.sym} 20 1500 0 1 {name=p lab=VDD}
T {reset} -60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1470 0 1 {name=p lab=VDD}
C {lab_pin.sym} 320 1530 0 1 {name=p lab=o2}
C {lab_pin.sym} 280 1500 0 0 {name=p lab=ck}
C {lab_pin.sym} 320 1500 0 1 {name=p lab=VDD}
T {reset} 240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M9
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1470 0 1 {name=p lab=VDD}
C {lab_pin.sym} 620 1530 0 1 {name=p lab=x1}
C {lab_pin.sym} 580 1500 0 0 {name=p lab=ck}
C {lab_pin.sym} 620 1500 0 1 {name=p lab=VDD}
T {reset, clears the pair's drains too} 540 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1470 0 1 {name=p lab=VDD}
C {lab_pin.sym} 920 1530 0 1 {name=p lab=x2}
C {lab_pin.sym} 880 1500 0 0 {name=p lab=ck}
C {lab_pin.sym} 920 1500 0 1 {name=p lab=VDD}
T {reset} 840 1560 0 0 0.15 0.15 {}
T {decision latch} 1140 1380 0 0 0.3 0.3 {}
T {Inverters sit between the StrongARM and the NOR latch. Fed directly, the latch loads o1 and o2 unequally
by its stored state, which showed up as 70 nA of hysteresis.} 1140 1620 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 1500 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1500 0 0 {name=p lab=o1}
C {lab_pin.sym} 1240 1500 0 1 {name=p lab=a1}
C {sky130_stdcells/inv_1.sym} 1500 1500 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 1500 0 0 {name=p lab=o2}
C {lab_pin.sym} 1540 1500 0 1 {name=p lab=a2}
C {sky130_stdcells/nor2_1.sym} 1800 1500 0 0 {name=XL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 1480 0 0 {name=p lab=a2}
C {lab_pin.sym} 1740 1520 0 0 {name=p lab=qb}
C {lab_pin.sym} 1860 1500 0 1 {name=p lab=q}
C {sky130_stdcells/nor2_1.sym} 2100 1500 0 0 {name=XL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 1480 0 0 {name=p lab=a1}
C {lab_pin.sym} 2040 1520 0 0 {name=p lab=q}
C {lab_pin.sym} 2160 1500 0 1 {name=p lab=qb}
C {sky130_stdcells/buf_2.sym} 2400 1500 0 0 {name=XBO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 1500 0 0 {name=p lab=q}
C {lab_pin.sym} 2440 1500 0 1 {name=p lab=CMP_OUT}
T {upper clamp} -60 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=NTU[5:0]
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 1 {name=p lab=tu}
C {lab_pin.sym} -20 1860 0 0 {name=p lab=nbg}
C {lab_pin.sym} 20 1890 0 1 {name=p lab=VSS}
C {lab_pin.sym} 20 1860 0 1 {name=p lab=VSS}
T {pair tail, six bias units (24 uA);
sets how fast NK turns on} -60 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1860 0 0 {name=NU1
W=16
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1830 0 1 {name=p lab=du}
C {lab_pin.sym} 280 1860 0 0 {name=p lab=S}
C {lab_pin.sym} 320 1890 0 1 {name=p lab=tu}
C {lab_pin.sym} 320 1860 0 1 {name=p lab=VSS}
T {S at a gate only, so the clamp
draws nothing from S at VT} 240 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1860 0 0 {name=NU2
W=16
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1830 0 1 {name=p lab=VDD}
C {lab_pin.sym} 580 1860 0 0 {name=p lab=vhi}
C {lab_pin.sym} 620 1890 0 1 {name=p lab=tu}
C {lab_pin.sym} 620 1860 0 1 {name=p lab=VSS}
T {wide, so the pair steers
in weak inversion at every corner} 540 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1860 0 0 {name=PU1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1830 0 1 {name=p lab=VDD}
C {lab_pin.sym} 880 1860 0 0 {name=p lab=du}
C {lab_pin.sym} 920 1890 0 1 {name=p lab=du}
C {lab_pin.sym} 920 1860 0 1 {name=p lab=VDD}
T {low VT for headroom at ss_cold} 840 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1860 0 0 {name=PU2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1830 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1180 1860 0 0 {name=p lab=du}
C {lab_pin.sym} 1220 1890 0 1 {name=p lab=xhi}
C {lab_pin.sym} 1220 1860 0 1 {name=p lab=VDD}
T {matches PU1} 1140 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1860 0 0 {name=NOU[1:0]
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1830 0 1 {name=p lab=xhi}
C {lab_pin.sym} 1480 1860 0 0 {name=p lab=nbg}
C {lab_pin.sym} 1520 1890 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1520 1860 0 1 {name=p lab=VSS}
T {dead zone of a third of the tail,
holds xhi at VSS while S is near VT} 1440 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1860 0 0 {name=NM
W=0.6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1830 0 1 {name=p lab=xhi}
C {lab_pin.sym} 1780 1860 0 0 {name=p lab=xhi}
C {lab_pin.sym} 1820 1890 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1820 1860 0 1 {name=p lab=VSS}
T {mirror input, gain of 100 into NK} 1740 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1860 0 0 {name=NK
W=30
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1830 0 1 {name=p lab=S}
C {lab_pin.sym} 2080 1860 0 0 {name=p lab=xhi}
C {lab_pin.sym} 2120 1890 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2120 1860 0 1 {name=p lab=VSS}
T {sinks 0.7 mA within 0.24 V of VT
at ss_cold; its gate rests at VSS} 2040 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1860 0 0 {name=CFF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1830 0 0 {name=p lab=S}
C {lab_pin.sym} 2400 1890 0 0 {name=p lab=xhi}
T {32 fF feeds S forward to NK. Without it
the clamp rang by 0.27 V at ff_hot} 2340 1920 0 0 0.15 0.15 {}
T {lower clamp} -60 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2220 0 0 {name=PTL
W=24
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2190 0 1 {name=p lab=VDD}
C {lab_pin.sym} -20 2220 0 0 {name=p lab=pbg}
C {lab_pin.sym} 20 2250 0 1 {name=p lab=tl}
C {lab_pin.sym} 20 2220 0 1 {name=p lab=VDD}
T {pair tail, twelve bias units (33 uA)} -60 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2220 0 0 {name=PL1
W=16
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 2190 0 1 {name=p lab=tl}
C {lab_pin.sym} 280 2220 0 0 {name=p lab=S}
C {lab_pin.sym} 320 2250 0 1 {name=p lab=dl}
C {lab_pin.sym} 320 2220 0 1 {name=p lab=VDD}
T {S at a gate only; low VT,
since S sits near 0.6 V at ss_cold} 240 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2220 0 0 {name=PL2
W=16
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 2190 0 1 {name=p lab=tl}
C {lab_pin.sym} 580 2220 0 0 {name=p lab=vlo}
C {lab_pin.sym} 620 2250 0 1 {name=p lab=VSS}
C {lab_pin.sym} 620 2220 0 1 {name=p lab=VDD}
T {matches PL1} 540 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2220 0 0 {name=NL1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2190 0 1 {name=p lab=dl}
C {lab_pin.sym} 880 2220 0 0 {name=p lab=dl}
C {lab_pin.sym} 920 2250 0 1 {name=p lab=VSS}
C {lab_pin.sym} 920 2220 0 1 {name=p lab=VSS}
T {folds the pair current onto ylo} 840 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2220 0 0 {name=NL2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2190 0 1 {name=p lab=ylo}
C {lab_pin.sym} 1180 2220 0 0 {name=p lab=dl}
C {lab_pin.sym} 1220 2250 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1220 2220 0 1 {name=p lab=VSS}
T {matches NL1} 1140 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2220 0 0 {name=POU[3:0]
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2190 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 2220 0 0 {name=p lab=pbg}
C {lab_pin.sym} 1520 2250 0 1 {name=p lab=ylo}
C {lab_pin.sym} 1520 2220 0 1 {name=p lab=VDD}
T {dead zone of a third of the tail,
holds ylo at VDD while S is near VT} 1440 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2220 0 0 {name=PM
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2190 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1780 2220 0 0 {name=p lab=ylo}
C {lab_pin.sym} 1820 2250 0 1 {name=p lab=ylo}
C {lab_pin.sym} 1820 2220 0 1 {name=p lab=VDD}
T {mirror input, gain of 100 into PK} 1740 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2220 0 0 {name=PK
W=84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2190 0 1 {name=p lab=VDD}
C {lab_pin.sym} 2080 2220 0 0 {name=p lab=ylo}
C {lab_pin.sym} 2120 2250 0 1 {name=p lab=S}
C {lab_pin.sym} 2120 2220 0 1 {name=p lab=VDD}
T {sources 0.5 mA within 0.28 V of VT at ss_cold;
standard VT, so it leaks under 1 nA hot} 2040 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2220 0 0 {name=CFL model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2190 0 0 {name=p lab=S}
C {lab_pin.sym} 2400 2250 0 0 {name=p lab=ylo}
T {32 fF feeds S forward to PK} 2340 2280 0 0 0.15 0.15 {}
