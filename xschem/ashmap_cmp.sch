v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_cmp.sch  Sense node, hold, clamp and StrongARM comparator} -300 -600 0 0 0.4 0.4 {}
T {S sums the bench reference current and the replica. It is held at the trip level VT (VDD/2) while the code settles,
then integrates the difference on its own and the pad's capacitance until the strobe. The preamplifier compares S with
the same VT node that holds it, so the hold level adds no offset. The clamps switch on near VT +0.2 V and VT -0.23 V,
from taps of their own string, so that they also bound S while a large hold current drags VT.
Their output devices sit beside S with their gates driven beyond S when idle, so that nothing leaks into S.} -300 -540 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=NH
W=0.5
L=8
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
C {lab_pin.sym} 1520 -30 0 1 {name=p lab=ghi}
C {lab_pin.sym} 1480 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 1520 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=p lab=VSS}
T {0.25 uA: a low reference density keeps the
upper detector's leak at VT near 1 nA} 1440 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=NO
W=0.5
L=16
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
C {lab_pin.sym} 1820 -30 0 1 {name=p lab=xhi}
C {lab_pin.sym} 1780 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 1820 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=p lab=VSS}
T {0.12 uA dead zone, holds xhi at VSS
so that NK does not mirror the detector's leak} 1740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=NZ
W=0.5
L=4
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
C {lab_pin.sym} 2120 -30 0 1 {name=p lab=zlo}
C {lab_pin.sym} 2080 0 0 0 {name=p lab=nbg}
C {lab_pin.sym} 2120 30 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p lab=VSS}
T {0.5 uA, takes PN's hot leak so zlo stays at VSS} 2040 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=PL
W=0.5
L=8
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
C {lab_pin.sym} 2420 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=p lab=glo}
C {lab_pin.sym} 2380 0 0 0 {name=p lab=pbg}
C {lab_pin.sym} 2420 0 0 1 {name=p lab=VDD}
T {0.25 uA into NR} 2340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=PO
W=0.5
L=16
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
C {lab_pin.sym} 2720 -30 0 1 {name=p lab=VDD}
C {lab_pin.sym} 2720 30 0 1 {name=p lab=ylo}
C {lab_pin.sym} 2680 0 0 0 {name=p lab=pbg}
C {lab_pin.sym} 2720 0 0 1 {name=p lab=VDD}
T {0.12 uA dead zone of the lower clamp} 2640 60 0 0 0.15 0.15 {}
T {trip level and clamp taps} -60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1
W=1
L=60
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
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 0 {name=p lab=vhi}
C {lab_pin.sym} 300 330 0 0 {name=p lab=vmid}
C {lab_pin.sym} 280 300 0 0 {name=p lab=VSS}
T {upper tap 0.2 V above the trip level} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R3
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=p lab=vmid}
C {lab_pin.sym} 600 330 0 0 {name=p lab=vlo}
C {lab_pin.sym} 580 300 0 0 {name=p lab=VSS}
T {lower tap 0.23 V below the trip level} 540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R4
W=1
L=60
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
T {trip divider, R1 + R2 of the clamp string, 13 kohm at VT.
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
T {R3 + R4 of the clamp string} 2940 360 0 0 0.15 0.15 {}
T {upper clamp} 1440 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=PR
W=4
L=2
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
C {lab_pin.sym} 1520 270 0 1 {name=p lab=vhi}
C {lab_pin.sym} 1520 330 0 1 {name=p lab=ghi}
C {lab_pin.sym} 1480 300 0 0 {name=p lab=ghi}
C {lab_pin.sym} 1520 300 0 1 {name=p lab=VDD}
T {replica of PD, low VT type because a
standard PMOS needs 1.2 V at ss_cold} 1440 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=PD
W=4
L=2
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
C {lab_pin.sym} 1820 270 0 1 {name=p lab=S}
C {lab_pin.sym} 1820 330 0 1 {name=p lab=xhi}
C {lab_pin.sym} 1780 300 0 0 {name=p lab=ghi}
C {lab_pin.sym} 1820 300 0 1 {name=p lab=VDD}
T {common-gate detector, L=2 against DIBL leak} 1740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=NM
W=1
L=4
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
C {lab_pin.sym} 2120 270 0 1 {name=p lab=xhi}
C {lab_pin.sym} 2080 300 0 0 {name=p lab=xhi}
C {lab_pin.sym} 2120 330 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=p lab=VSS}
T {mirror input, gain of about 500 into NK} 2040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=NK
W=60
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
C {lab_pin.sym} 2420 270 0 1 {name=p lab=S}
C {lab_pin.sym} 2380 300 0 0 {name=p lab=xhi}
C {lab_pin.sym} 2420 330 0 1 {name=p lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=p lab=VSS}
T {sinks 0.7 mA within 0.4 V of VT at
ss_cold, standard VT so it leaks under 1 nA hot} 2340 360 0 0 0.15 0.15 {}
T {lower clamp} -60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=NR
W=4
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
C {lab_pin.sym} 20 570 0 1 {name=p lab=glo}
C {lab_pin.sym} -20 600 0 0 {name=p lab=glo}
C {lab_pin.sym} 20 630 0 1 {name=p lab=vlo}
C {lab_pin.sym} 20 600 0 1 {name=p lab=VSS}
T {replica of ND} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=ND
W=4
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
C {lab_pin.sym} 320 570 0 1 {name=p lab=ylo}
C {lab_pin.sym} 280 600 0 0 {name=p lab=glo}
C {lab_pin.sym} 320 630 0 1 {name=p lab=S}
C {lab_pin.sym} 320 600 0 1 {name=p lab=VSS}
T {common-gate detector} 240 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=PM
W=1
L=1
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
C {lab_pin.sym} 620 570 0 1 {name=p lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=p lab=ylo}
C {lab_pin.sym} 580 600 0 0 {name=p lab=ylo}
C {lab_pin.sym} 620 600 0 1 {name=p lab=VDD}
T {mirror input, low VT for headroom at ss_cold} 540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=PN
W=8
L=1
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
C {lab_pin.sym} 920 570 0 1 {name=p lab=VDD}
C {lab_pin.sym} 920 630 0 1 {name=p lab=zlo}
C {lab_pin.sym} 880 600 0 0 {name=p lab=ylo}
C {lab_pin.sym} 920 600 0 1 {name=p lab=VDD}
T {gain of 8, drives zlo, never S} 840 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=NZD
W=1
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
C {lab_pin.sym} 1220 570 0 1 {name=p lab=zlo}
C {lab_pin.sym} 1180 600 0 0 {name=p lab=zlo}
C {lab_pin.sym} 1220 630 0 1 {name=p lab=S}
C {lab_pin.sym} 1220 600 0 1 {name=p lab=VSS}
T {diode referred to S} 1140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=NF
W=40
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
C {lab_pin.sym} 1520 570 0 1 {name=p lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=p lab=zlo}
C {lab_pin.sym} 1520 630 0 1 {name=p lab=S}
C {lab_pin.sym} 1520 600 0 1 {name=p lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 620 0 0 {name=CZ model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 590 0 0 {name=p lab=zlo}
C {lab_pin.sym} 1500 650 0 0 {name=p lab=VSS}
T {0.45 pF damps the lower clamp. Without it the clamp
relaxed in a 170 ns sawtooth that carried S above VT
when the replica ran 6 to 8 % above IREF_EXT} 1560 600 0 0 0.15 0.15 {}
T {follower from VDD, 40 times NZD; its gate
rests at VSS, below S, so it cannot leak} 1440 660 0 0 0.15 0.15 {}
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
