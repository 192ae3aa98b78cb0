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
L 4 -120 240 120 240 {}
L 4 -120 -20 -120 240 {}
L 4 120 -20 120 240 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=OUTP dir=inout}
L 4 -140 40 -120 40 {}
T {OUTP} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=OUTN dir=inout}
L 4 -140 60 -120 60 {}
T {OUTN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VB dir=in}
L 4 -140 80 -120 80 {}
T {VB} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=IT dir=inout}
L 4 -140 100 -120 100 {}
T {IT} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=IM dir=out}
L 4 -140 120 -120 120 {}
T {IM} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=RANGE dir=in}
L 4 -140 140 -120 140 {}
T {RANGE} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=S dir=inout}
L 4 -140 160 -120 160 {}
T {S} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=GA[55:0] dir=0]:in}
L 4 -140 180 -120 180 {}
T {GA[55:0]} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=GB[55:0] dir=0]:in}
L 4 -140 200 -120 200 {}
T {GB[55:0]} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=VCASA dir=in}
L 4 -140 220 -120 220 {}
T {VCASA} -115 214 0 0 0.2 0.2 {}
T {@symname} -60 250 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
