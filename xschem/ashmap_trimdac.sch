v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_trimdac  5-bit trim current DAC} -300 -520 0 0 0.5 0.5 {}
T {IT = IREF (40 + code)/52, plus IREF/104 with TRIM_HALF. Unit source 8/4 at IREF/13, one LSB is a quarter unit.
Every branch is source, switch, cascode. The switch sits under the cascode, so its gate keeps a full VDD drive at every IT level.
Bits 1 and 0 and the half LSB each take one whole unit and split it between equal cascodes, one to IT and the rest to a dump load,
so the fractions rest on matching alone} -300 -470 0 0 0.25 0.25 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=IREF}
C {opin.sym} -300 -260 0 0 {name=p4 lab=IT}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -300 -100 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=TRIM0}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=TRIM_HALF}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RB[2:0]
W=2
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {self-biased cascode, 0.35 V at 64.5 uA} 30 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1000 lab=IREF,rb[1:0]}
C {lab_pin.sym} 0 -270 0 0 {name=l1001 lab=rb[1:0],vgn}
C {lab_pin.sym} -20 -300 0 0 {name=l1002 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MIC
W=104
L=2
nf=13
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
T {input cascode, 13 cascode units} 30 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vgn}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=xin}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIS
W=26
L=0.15
nf=4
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
T {always-on copy of the branch switch, 2 um a unit} 30 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xin}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=sin}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIN[12:0]
W=8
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
T {input, 13 units} 30 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=sin}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=CF
W=80
L=2
nf=10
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
T {fixed 40/52, ten units} 230 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -180 0 0 {name=l13 lab=IT}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=cf}
C {lab_pin.sym} 220 -150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=SF
W=20
L=0.15
nf=4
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
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=cf}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=sf}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MF[9:0]
W=8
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
C {lab_pin.sym} 220 120 0 0 {name=l21 lab=sf}
C {lab_pin.sym} 180 150 0 0 {name=l22 lab=vgn}
C {lab_pin.sym} 220 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=C4
W=32
L=2
nf=4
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
T {bit 4, 16/52} 430 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 0 {name=l25 lab=IT}
C {lab_pin.sym} 380 -150 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 420 -120 0 0 {name=l27 lab=c4}
C {lab_pin.sym} 420 -150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=S4
W=8
L=0.15
nf=4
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
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=c4}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=TRIM4}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=s4}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4[3:0]
W=8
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
C {lab_pin.sym} 420 120 0 0 {name=l33 lab=s4}
C {lab_pin.sym} 380 150 0 0 {name=l34 lab=vgn}
C {lab_pin.sym} 420 180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=C3
W=16
L=2
nf=2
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
T {bit 3, 8/52} 630 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l37 lab=IT}
C {lab_pin.sym} 580 -150 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 620 -120 0 0 {name=l39 lab=c3}
C {lab_pin.sym} 620 -150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=S3
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=c3}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=TRIM3}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=s3}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M3[1:0]
W=8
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
C {lab_pin.sym} 620 120 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 580 150 0 0 {name=l46 lab=vgn}
C {lab_pin.sym} 620 180 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=C2
W=8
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
T {bit 2, 4/52} 830 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -180 0 0 {name=l49 lab=IT}
C {lab_pin.sym} 780 -150 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 820 -120 0 0 {name=l51 lab=c2}
C {lab_pin.sym} 820 -150 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=S2
W=2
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
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=c2}
C {lab_pin.sym} 780 0 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 820 30 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M2
W=8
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
C {lab_pin.sym} 820 120 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 780 150 0 0 {name=l58 lab=vgn}
C {lab_pin.sym} 820 180 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=PD1
W=1.7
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
T {dump load, lvt, near the current density of the range mirror input on IT,
so that every cascode of a split sees about the same VDS} 1030 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 1020 -270 0 0 {name=l63 lab=d1}
C {lab_pin.sym} 1020 -300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=C1[1:0]
W=4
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
T {bit 1, 2/52: one unit split in two, 8/4 in all. With the dumped cascodes drained to VDD,
0.6 to 0.8 V above IT, the half LSB came out 7 to 10 % short at L = 2 um, 3 to 5 % at L = 4 um} 1030 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -180 0 0 {name=l65 lab=IT,d1}
C {lab_pin.sym} 980 -150 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 1020 -120 0 0 {name=l67 lab=c1}
C {lab_pin.sym} 1020 -150 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=S1
W=2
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
C {lab_pin.sym} 1020 -30 0 0 {name=l69 lab=c1}
C {lab_pin.sym} 980 0 0 0 {name=l70 lab=TRIM1}
C {lab_pin.sym} 1020 30 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 1020 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M1
W=8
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
C {lab_pin.sym} 1020 120 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 980 150 0 0 {name=l74 lab=vgn}
C {lab_pin.sym} 1020 180 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 150 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=PD0
W=2.5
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
C {lab_pin.sym} 1220 -330 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l78 lab=d0}
C {lab_pin.sym} 1220 -270 0 0 {name=l79 lab=d0}
C {lab_pin.sym} 1220 -300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=C0[3:0]
W=2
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
T {bit 0, 1/52: one unit split in four} 1230 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -180 0 0 {name=l81 lab=IT,d0,d0,d0}
C {lab_pin.sym} 1180 -150 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 1220 -120 0 0 {name=l83 lab=c0}
C {lab_pin.sym} 1220 -150 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=S0
W=2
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
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=c0}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=TRIM0}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=s0}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M0
W=8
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
C {lab_pin.sym} 1220 120 0 0 {name=l89 lab=s0}
C {lab_pin.sym} 1180 150 0 0 {name=l90 lab=vgn}
C {lab_pin.sym} 1220 180 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=PDH
W=3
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
C {lab_pin.sym} 1420 -330 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l94 lab=dh}
C {lab_pin.sym} 1420 -270 0 0 {name=l95 lab=dh}
C {lab_pin.sym} 1420 -300 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=CH[7:0]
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
T {half LSB, 1/104: one unit split in eight} 1430 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -180 0 0 {name=l97 lab=IT,dh,dh,dh,dh,dh,dh,dh}
C {lab_pin.sym} 1380 -150 0 0 {name=l98 lab=IREF}
C {lab_pin.sym} 1420 -120 0 0 {name=l99 lab=ch}
C {lab_pin.sym} 1420 -150 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=SH
W=2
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
C {lab_pin.sym} 1420 -30 0 0 {name=l101 lab=ch}
C {lab_pin.sym} 1380 0 0 0 {name=l102 lab=TRIM_HALF}
C {lab_pin.sym} 1420 30 0 0 {name=l103 lab=sh}
C {lab_pin.sym} 1420 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MH
W=8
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
C {lab_pin.sym} 1420 120 0 0 {name=l105 lab=sh}
C {lab_pin.sym} 1380 150 0 0 {name=l106 lab=vgn}
C {lab_pin.sym} 1420 180 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 150 0 0 {name=l108 lab=VSS}
