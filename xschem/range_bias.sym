v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RANGE dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=out}
T {@symname} 10 -120 0 0 0.3 0.3 {}
T {@name} 10 75 0 0 0.2 0.2 {}
T {VDD} -12 -65 0 0 0.15 0.15 {}
T {VSS} -12 52 0 0 0.15 0.15 {}
T {IREF} -55 -26 0 0 0.15 0.15 {}
T {RANGE} -55 14 0 0 0.15 0.15 {}
T {VBP} 25 -6 0 0 0.15 0.15 {}
