v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VDD dir=inout}
L 7 -120 -120 -100 -120 {}
T {VDD} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
L 7 -120 120 -100 120 {}
T {VSS} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IREF dir=in}
L 7 -120 -80 -100 -80 {}
T {IREF} -95 -86 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=IT dir=out}
L 7 100 -80 120 -80 {}
T {IT} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM4 dir=in}
L 7 -120 -40 -100 -40 {}
T {TRIM4} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM3 dir=in}
L 7 -120 -20 -100 -20 {}
T {TRIM3} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM2 dir=in}
L 7 -120 0 -100 0 {}
T {TRIM2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM1 dir=in}
L 7 -120 20 -100 20 {}
T {TRIM1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM0 dir=in}
L 7 -120 40 -100 40 {}
T {TRIM0} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TRIM_HALF dir=in}
L 7 -120 70 -100 70 {}
T {TRIM_HALF} -95 64 0 0 0.2 0.2 {}
T {@symname} -80 -170 0 0 0.25 0.25 {}
T {@name} -80 150 0 0 0.25 0.25 {}
