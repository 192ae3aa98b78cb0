v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_lobuf.sch  Gated buffer for one LO phase or data clock} 0 -300 0 0 0.4 0.4 {}
T {Every LO phase and both data clocks pass through one of these, with equal loads, so that their delays from A match.
B is tied high for the LO phases. For the second data clock A is LO_Q and B is CLK_D, so its edge comes from A as well.} 0 -250 0 0 0.25 0.25 {}
T {taper of about 3 per stage into 100 to 150 fF of gates and wire} 0 -150 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p lab=A}
C {ipin.sym} -400 -170 0 0 {name=p lab=B}
C {opin.sym} -300 -200 0 0 {name=p lab=Y}
C {iopin.sym} -300 -140 0 0 {name=p lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p lab=VSS}
C {sky130_stdcells/nand2_2.sym} 0 0 0 0 {name=xgate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=p lab=A}
C {lab_pin.sym} -60 20 0 0 {name=p lab=B}
C {lab_pin.sym} 60 0 0 1 {name=p lab=n1}
C {sky130_stdcells/inv_2.sym} 200 0 0 0 {name=xinv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=p lab=n1}
C {lab_pin.sym} 240 0 0 1 {name=p lab=n2}
C {sky130_stdcells/inv_4.sym} 400 0 0 0 {name=xinv2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=p lab=n2}
C {lab_pin.sym} 440 0 0 1 {name=p lab=n3}
C {sky130_stdcells/inv_8.sym} 600 0 0 0 {name=xinv3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 0 0 0 {name=p lab=n3}
C {lab_pin.sym} 640 0 0 1 {name=p lab=Y}
