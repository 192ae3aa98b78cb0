v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_ref  PTAT plus CTAT current reference with start-up} -300 -720 0 0 0.5 0.5 {}
T {Mirror units of 32.25 uA. L = 1 keeps VSG near 1.27 V at ss_cold, so the gate line stays above 0.3 V} -300 -660 0 0 0.25 0.25 {}
T {AMP_OUT and STAGE_IN are the loop-break pins: joined by a wire at the top level, through the probe in the loop-gain bench} -300 -630 0 0 0.25 0.25 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -480 0 0 {name=p3 lab=IREF}
C {iopin.sym} -300 -440 0 0 {name=p4 lab=AMP_OUT}
C {iopin.sym} -300 -400 0 0 {name=p5 lab=STAGE_IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MA
W=30
L=1
nf=6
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
T {branch A unit} 30 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MB
W=30
L=1
nf=6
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
T {branch B unit} 230 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MO[1:0]
W=30
L=1
nf=6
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
T {two units give 64.5 uA} 430 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT
W=7.5
L=1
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
T {tail, 8 uA} 630 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=cs}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPD
W=30
L=1
nf=6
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
T {second-stage load, one unit: low impedance on pg for phase margin} 830 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MS
W=7.5
L=1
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
T {start-up sense copy, 8 uA} 1030 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1020 -370 0 0 {name=l23 lab=su3}
C {lab_pin.sym} 1020 -400 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MST
W=0.5
L=20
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
T {always-on comparator tail} 1230 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 -370 0 0 {name=l27 lab=scs}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
W=160
L=4
nf=16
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
T {input pair, 640 um2 each: 0.49 mV of offset at 1 sigma with the loads.
A larger pair loads the taps and costs phase margin} 30 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=cs}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=ta}
C {lab_pin.sym} 20 -170 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 20 -200 0 0 {name=l32 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
W=160
L=4
nf=16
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
C {lab_pin.sym} 220 -230 0 0 {name=l33 lab=cs}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=tb}
C {lab_pin.sym} 220 -170 0 0 {name=l35 lab=AMP_OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l36 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MSA
W=4
L=1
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
T {start-up comparator: release once the
copy across RS rises above the tap ta} 1030 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=scs}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=ta}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=sda}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=scs}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MSB
W=4
L=1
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
C {lab_pin.sym} 1220 -230 0 0 {name=l41 lab=scs}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=su3}
C {lab_pin.sym} 1220 -170 0 0 {name=l43 lab=su}
C {lab_pin.sym} 1220 -200 0 0 {name=l44 lab=scs}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=N1
W=4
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
T {long load, d1 near the gate of NCS} 30 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l45 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=N2
W=4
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
C {lab_pin.sym} 220 -30 0 0 {name=l49 lab=AMP_OUT}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 220 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {dominant pole, 0.8 pF} 430 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l53 lab=AMP_OUT}
C {lab_pin.sym} 400 30 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=NCS
W=32
L=8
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
T {eight N1 widths at eight times its current, so o sits at d1} 630 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=STAGE_IN}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=NINV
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
T {inverter, low threshold for the weak high level of su} 830 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l61 lab=sub}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=su}
C {lab_pin.sym} 820 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=PINV
W=0.5
L=1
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
C {lab_pin.sym} 820 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l98 lab=su}
C {lab_pin.sym} 820 -170 0 0 {name=l99 lab=sub}
C {lab_pin.sym} 820 -200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=PKICK
W=0.42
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
T {Start-up charge into o. Kept weak: a strong kick overshoots,
and kick and release then relax against each other} 630 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l102 lab=sub}
C {lab_pin.sym} 620 -170 0 0 {name=l103 lab=AMP_OUT}
C {lab_pin.sym} 620 -200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=NSA[1:0]
W=1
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
T {NSB is one of three equal devices, so su is high at zero input} 1030 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l65 lab=sda}
C {lab_pin.sym} 980 0 0 0 {name=l66 lab=sda}
C {lab_pin.sym} 1020 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=NSB
W=1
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
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=su}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=sda}
C {lab_pin.sym} 1220 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {1 of 9, centre of the array} 30 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l73 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 300 0 0 {name=Q2[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {ratio 8} 230 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l76 lab=e2}
C {lab_pin.sym} 180 300 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 220 330 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R1[1:0]
W=2
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {PTAT, 2 units: K = 12} 230 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 120 0 0 {name=l79 lab=b,r1m}
C {lab_pin.sym} 200 180 0 0 {name=l80 lab=r1m,e2}
C {lab_pin.sym} 180 150 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RAU[16:0]
W=4
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
T {CTAT, 24 units of 1.82 kohm, tap 7/24. W = 4 um halves the tap mismatch, L = 21.2 um keeps the unit value of a 2 by 10 um unit} 30 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l82 lab=a,ra[15:0]}
C {lab_pin.sym} 0 530 0 0 {name=l83 lab=ra[15:0],ta}
C {lab_pin.sym} -20 500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RAL[6:0]
W=4
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 620 0 0 {name=l85 lab=ta,ral[5:0]}
C {lab_pin.sym} 0 680 0 0 {name=l86 lab=ral[5:0],VSS}
C {lab_pin.sym} -20 650 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RBU[16:0]
W=4
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l88 lab=b,rb[15:0]}
C {lab_pin.sym} 200 530 0 0 {name=l89 lab=rb[15:0],tb}
C {lab_pin.sym} 180 500 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 650 0 0 {name=RBL[6:0]
W=4
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 620 0 0 {name=l91 lab=tb,rbl[5:0]}
C {lab_pin.sym} 200 680 0 0 {name=l92 lab=rbl[5:0],VSS}
C {lab_pin.sym} 180 650 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RS[25:0]
W=2
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {26 units at a quarter current: su3 sits 8% under ta while only the resistors conduct, well above ta once the junctions do} 1030 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 470 0 0 {name=l94 lab=su3,rs[24:0]}
C {lab_pin.sym} 1000 530 0 0 {name=l95 lab=rs[24:0],VSS}
C {lab_pin.sym} 980 500 0 0 {name=l96 lab=VSS}
