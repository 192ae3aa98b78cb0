v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 120 120 120 {}
L 4 -120 -20 -120 120 {}
L 4 120 -20 120 120 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=D dir=in}
L 4 -140 0 -120 0 {}
T {D} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=CK dir=in}
L 4 -140 20 -120 20 {}
T {CK} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=Q dir=out}
L 4 -140 40 -120 40 {}
T {Q} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=QN dir=out}
L 4 -140 60 -120 60 {}
T {QN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VDD dir=inout}
L 4 -140 80 -120 80 {}
T {VDD} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VSS dir=inout}
L 4 -140 100 -120 100 {}
T {VSS} -115 94 0 0 0.2 0.2 {}
T {@symname} -60 130 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
