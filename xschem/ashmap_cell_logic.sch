v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ashmap_cell_logic.sch  Retiming flops and switch drivers of one cell} 0 -400 0 0 0.4 0.4 {}
T {Both halves sample the pins, which change on the falling edge of CLK_D, so each flop has nanoseconds of setup and hold.
CLK2 rises a quarter LO period after CLK1, which moves the second half's data by exactly that much.
Each half has four identical drivers, each the AND of its LO phase with a NAND of bit and sign, in the order P1 N1 P2 N2.} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} -400 -250 0 0 {name=p lab=B}
C {ipin.sym} -400 -220 0 0 {name=p lab=S}
C {ipin.sym} -400 -190 0 0 {name=p lab=CLK1}
C {ipin.sym} -400 -160 0 0 {name=p lab=CLK2}
C {ipin.sym} -400 -130 0 0 {name=p lab=L}
C {ipin.sym} -400 -100 0 0 {name=p lab=LB}
C {opin.sym} -400 -70 0 0 {name=p lab=G[7:0]}
C {iopin.sym} -400 -40 0 0 {name=p lab=VDD}
C {iopin.sym} -400 -10 0 0 {name=p lab=VSS}
T {half 1} 0 -60 0 0 0.3 0.3 {}
C {ashmap_dff.sym} 0 0 0 0 {name=xbit1}
C {lab_pin.sym} -140 0 0 0 {name=p lab=B}
C {lab_pin.sym} -140 20 0 0 {name=p lab=CLK1}
C {lab_pin.sym} -140 40 0 0 {name=p lab=b1}
C {lab_pin.sym} -140 60 0 0 {name=p lab=bn1}
C {lab_pin.sym} -140 80 0 0 {name=p lab=VDD}
C {lab_pin.sym} -140 100 0 0 {name=p lab=VSS}
C {ashmap_dff.sym} 0 200 0 0 {name=xsign1}
C {lab_pin.sym} -140 200 0 0 {name=p lab=S}
C {lab_pin.sym} -140 220 0 0 {name=p lab=CLK1}
C {lab_pin.sym} -140 240 0 0 {name=p lab=s1}
C {lab_pin.sym} -140 260 0 0 {name=p lab=sn1}
C {lab_pin.sym} -140 280 0 0 {name=p lab=VDD}
C {lab_pin.sym} -140 300 0 0 {name=p lab=VSS}
C {sky130_stdcells/nand2_1.sym} 400 0 0 0 {name=xnp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -20 0 0 {name=p lab=b1}
C {lab_pin.sym} 340 20 0 0 {name=p lab=s1}
C {lab_pin.sym} 460 0 0 1 {name=p lab=np1}
C {sky130_stdcells/nand2_1.sym} 400 200 0 0 {name=xnn1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 180 0 0 {name=p lab=b1}
C {lab_pin.sym} 340 220 0 0 {name=p lab=sn1}
C {lab_pin.sym} 460 200 0 1 {name=p lab=nn1}
C {ashmap_swdrv.sym} 900 0 0 0 {name=xdrvp11}
C {lab_pin.sym} 760 0 0 0 {name=p lab=L}
C {lab_pin.sym} 760 20 0 0 {name=p lab=np1}
C {lab_pin.sym} 760 40 0 0 {name=p lab=G[0]}
C {lab_pin.sym} 760 60 0 0 {name=p lab=VDD}
C {lab_pin.sym} 760 80 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 900 150 0 0 {name=xdrvn11}
C {lab_pin.sym} 760 150 0 0 {name=p lab=L}
C {lab_pin.sym} 760 170 0 0 {name=p lab=nn1}
C {lab_pin.sym} 760 190 0 0 {name=p lab=G[1]}
C {lab_pin.sym} 760 210 0 0 {name=p lab=VDD}
C {lab_pin.sym} 760 230 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 900 300 0 0 {name=xdrvp21}
C {lab_pin.sym} 760 300 0 0 {name=p lab=LB}
C {lab_pin.sym} 760 320 0 0 {name=p lab=nn1}
C {lab_pin.sym} 760 340 0 0 {name=p lab=G[2]}
C {lab_pin.sym} 760 360 0 0 {name=p lab=VDD}
C {lab_pin.sym} 760 380 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 900 450 0 0 {name=xdrvn21}
C {lab_pin.sym} 760 450 0 0 {name=p lab=LB}
C {lab_pin.sym} 760 470 0 0 {name=p lab=np1}
C {lab_pin.sym} 760 490 0 0 {name=p lab=G[3]}
C {lab_pin.sym} 760 510 0 0 {name=p lab=VDD}
C {lab_pin.sym} 760 530 0 0 {name=p lab=VSS}
T {half 2} 1600 -60 0 0 0.3 0.3 {}
C {ashmap_dff.sym} 1600 0 0 0 {name=xbit2}
C {lab_pin.sym} 1460 0 0 0 {name=p lab=B}
C {lab_pin.sym} 1460 20 0 0 {name=p lab=CLK2}
C {lab_pin.sym} 1460 40 0 0 {name=p lab=b2}
C {lab_pin.sym} 1460 60 0 0 {name=p lab=bn2}
C {lab_pin.sym} 1460 80 0 0 {name=p lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=p lab=VSS}
C {ashmap_dff.sym} 1600 200 0 0 {name=xsign2}
C {lab_pin.sym} 1460 200 0 0 {name=p lab=S}
C {lab_pin.sym} 1460 220 0 0 {name=p lab=CLK2}
C {lab_pin.sym} 1460 240 0 0 {name=p lab=s2}
C {lab_pin.sym} 1460 260 0 0 {name=p lab=sn2}
C {lab_pin.sym} 1460 280 0 0 {name=p lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=p lab=VSS}
C {sky130_stdcells/nand2_1.sym} 2000 0 0 0 {name=xnp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 -20 0 0 {name=p lab=b2}
C {lab_pin.sym} 1940 20 0 0 {name=p lab=s2}
C {lab_pin.sym} 2060 0 0 1 {name=p lab=np2}
C {sky130_stdcells/nand2_1.sym} 2000 200 0 0 {name=xnn2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 180 0 0 {name=p lab=b2}
C {lab_pin.sym} 1940 220 0 0 {name=p lab=sn2}
C {lab_pin.sym} 2060 200 0 1 {name=p lab=nn2}
C {ashmap_swdrv.sym} 2500 0 0 0 {name=xdrvp12}
C {lab_pin.sym} 2360 0 0 0 {name=p lab=L}
C {lab_pin.sym} 2360 20 0 0 {name=p lab=np2}
C {lab_pin.sym} 2360 40 0 0 {name=p lab=G[4]}
C {lab_pin.sym} 2360 60 0 0 {name=p lab=VDD}
C {lab_pin.sym} 2360 80 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 2500 150 0 0 {name=xdrvn12}
C {lab_pin.sym} 2360 150 0 0 {name=p lab=L}
C {lab_pin.sym} 2360 170 0 0 {name=p lab=nn2}
C {lab_pin.sym} 2360 190 0 0 {name=p lab=G[5]}
C {lab_pin.sym} 2360 210 0 0 {name=p lab=VDD}
C {lab_pin.sym} 2360 230 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 2500 300 0 0 {name=xdrvp22}
C {lab_pin.sym} 2360 300 0 0 {name=p lab=LB}
C {lab_pin.sym} 2360 320 0 0 {name=p lab=nn2}
C {lab_pin.sym} 2360 340 0 0 {name=p lab=G[6]}
C {lab_pin.sym} 2360 360 0 0 {name=p lab=VDD}
C {lab_pin.sym} 2360 380 0 0 {name=p lab=VSS}
C {ashmap_swdrv.sym} 2500 450 0 0 {name=xdrvn22}
C {lab_pin.sym} 2360 450 0 0 {name=p lab=LB}
C {lab_pin.sym} 2360 470 0 0 {name=p lab=np2}
C {lab_pin.sym} 2360 490 0 0 {name=p lab=G[7]}
C {lab_pin.sym} 2360 510 0 0 {name=p lab=VDD}
C {lab_pin.sym} 2360 530 0 0 {name=p lab=VSS}
T {bit QN is left open; it is the flop's own output node} 0 700 0 0 0.2 0.2 {}
