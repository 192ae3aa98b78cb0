v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 7 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IREF dir=out}
L 7 80 0 100 0 {}
T {IREF} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=AMP_OUT dir=inout}
L 7 80 20 100 20 {}
T {AMP_OUT} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=STAGE_IN dir=inout}
L 7 80 40 100 40 {}
T {STAGE_IN} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 70 0 0 0.25 0.25 {}
