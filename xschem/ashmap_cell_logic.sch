v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_cell_logic.sch  Retiming flops and quad drivers of one cell} 0 -300 0 0 0.4 0.4 {}
T {Both halves sample the pins, which change on the falling edge of CLK_D, so each flop has nanoseconds of setup and hold.
CLK2 rises a quarter LO period after CLK1, which moves the second half's data by exactly that much.} 0 -250 0 0 0.25 0.25 {}
T {dfxbp_1: the smallest kit flop with both outputs, so that s and its complement leave at one instant} 700 -120 0 0 0.25 0.25 {}
T {_1 gates: each drives one quad switch gate of about 10 fF} 700 -80 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p lab=B}
C {ipin.sym} -400 -170 0 0 {name=p lab=S}
C {ipin.sym} -400 -140 0 0 {name=p lab=CLK1}
C {ipin.sym} -400 -110 0 0 {name=p lab=CLK2}
C {ipin.sym} -400 -80 0 0 {name=p lab=L}
C {ipin.sym} -400 -50 0 0 {name=p lab=LB}
C {opin.sym} -300 -200 0 0 {name=p lab=G[7:0]}
C {iopin.sym} -300 -140 0 0 {name=p lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p lab=VSS}
T {half 1} -200 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=xbit1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -10 0 0 {name=p lab=CLK1}
C {lab_pin.sym} -90 10 0 0 {name=p lab=B}
C {lab_pin.sym} 90 -10 0 1 {name=p lab=b1}
C {lab_pin.sym} 90 10 0 1 {name=p lab=bn1}
C {sky130_stdcells/dfxbp_1.sym} 0 150 0 0 {name=xsign1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 140 0 0 {name=p lab=CLK1}
C {lab_pin.sym} -90 160 0 0 {name=p lab=S}
C {lab_pin.sym} 90 140 0 1 {name=p lab=s1}
C {lab_pin.sym} 90 160 0 1 {name=p lab=sn1}
C {sky130_stdcells/nand2_1.sym} 400 0 0 0 {name=xp1a1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -20 0 0 {name=p lab=sn1}
C {lab_pin.sym} 340 20 0 0 {name=p lab=L}
C {lab_pin.sym} 460 0 0 1 {name=p lab=p1n1}
C {sky130_stdcells/nand2_1.sym} 600 0 0 0 {name=xp1b1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -20 0 0 {name=p lab=b1}
C {lab_pin.sym} 540 20 0 0 {name=p lab=p1n1}
C {lab_pin.sym} 660 0 0 1 {name=p lab=G[0]}
C {sky130_stdcells/nand2_1.sym} 400 100 0 0 {name=xn1a1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 80 0 0 {name=p lab=s1}
C {lab_pin.sym} 340 120 0 0 {name=p lab=L}
C {lab_pin.sym} 460 100 0 1 {name=p lab=n1n1}
C {sky130_stdcells/nand2_1.sym} 600 100 0 0 {name=xn1b1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 80 0 0 {name=p lab=b1}
C {lab_pin.sym} 540 120 0 0 {name=p lab=n1n1}
C {lab_pin.sym} 660 100 0 1 {name=p lab=G[1]}
C {sky130_stdcells/and3_1.sym} 400 250 0 0 {name=xp21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 210 0 0 {name=p lab=b1}
C {lab_pin.sym} 340 250 0 0 {name=p lab=s1}
C {lab_pin.sym} 340 290 0 0 {name=p lab=LB}
C {lab_pin.sym} 460 250 0 1 {name=p lab=G[2]}
C {sky130_stdcells/and3_1.sym} 600 250 0 0 {name=xn21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 210 0 0 {name=p lab=b1}
C {lab_pin.sym} 540 250 0 0 {name=p lab=sn1}
C {lab_pin.sym} 540 290 0 0 {name=p lab=LB}
C {lab_pin.sym} 660 250 0 1 {name=p lab=G[3]}
T {half 2} -200 440 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxbp_1.sym} 0 500 0 0 {name=xbit2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 490 0 0 {name=p lab=CLK2}
C {lab_pin.sym} -90 510 0 0 {name=p lab=B}
C {lab_pin.sym} 90 490 0 1 {name=p lab=b2}
C {lab_pin.sym} 90 510 0 1 {name=p lab=bn2}
C {sky130_stdcells/dfxbp_1.sym} 0 650 0 0 {name=xsign2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 640 0 0 {name=p lab=CLK2}
C {lab_pin.sym} -90 660 0 0 {name=p lab=S}
C {lab_pin.sym} 90 640 0 1 {name=p lab=s2}
C {lab_pin.sym} 90 660 0 1 {name=p lab=sn2}
C {sky130_stdcells/nand2_1.sym} 400 500 0 0 {name=xp1a2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 480 0 0 {name=p lab=sn2}
C {lab_pin.sym} 340 520 0 0 {name=p lab=L}
C {lab_pin.sym} 460 500 0 1 {name=p lab=p1n2}
C {sky130_stdcells/nand2_1.sym} 600 500 0 0 {name=xp1b2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 480 0 0 {name=p lab=b2}
C {lab_pin.sym} 540 520 0 0 {name=p lab=p1n2}
C {lab_pin.sym} 660 500 0 1 {name=p lab=G[4]}
C {sky130_stdcells/nand2_1.sym} 400 600 0 0 {name=xn1a2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 580 0 0 {name=p lab=s2}
C {lab_pin.sym} 340 620 0 0 {name=p lab=L}
C {lab_pin.sym} 460 600 0 1 {name=p lab=n1n2}
C {sky130_stdcells/nand2_1.sym} 600 600 0 0 {name=xn1b2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 580 0 0 {name=p lab=b2}
C {lab_pin.sym} 540 620 0 0 {name=p lab=n1n2}
C {lab_pin.sym} 660 600 0 1 {name=p lab=G[5]}
C {sky130_stdcells/and3_1.sym} 400 750 0 0 {name=xp22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 710 0 0 {name=p lab=b2}
C {lab_pin.sym} 340 750 0 0 {name=p lab=s2}
C {lab_pin.sym} 340 790 0 0 {name=p lab=LB}
C {lab_pin.sym} 460 750 0 1 {name=p lab=G[6]}
C {sky130_stdcells/and3_1.sym} 600 750 0 0 {name=xn22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 710 0 0 {name=p lab=b2}
C {lab_pin.sym} 540 750 0 0 {name=p lab=sn2}
C {lab_pin.sym} 540 790 0 0 {name=p lab=LB}
C {lab_pin.sym} 660 750 0 1 {name=p lab=G[7]}
