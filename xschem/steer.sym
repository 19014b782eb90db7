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
L 4 60 -70 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -10 80 -10 {}
L 4 60 20 80 20 {}
L 4 60 50 80 50 {}
L 4 60 80 80 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ITRIM dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=X dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=Y dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=TLINE dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=TEST dir=in}
B 5 77.5 77.5 82.5 82.5 {name=SIGN dir=in}
T {@symname} -30 -65 0 0 0.3 0.3 {}
T {@name} -30 105 0 0 0.2 0.2 {}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 -16 0 0 0.15 0.15 {}
T {ITRIM} -55 14 0 0 0.15 0.15 {}
T {X} 40 -46 0 0 0.15 0.15 {}
T {Y} 40 -16 0 0 0.15 0.15 {}
T {TLINE} 25 14 0 0 0.15 0.15 {}
T {TEST} 30 44 0 0 0.15 0.15 {}
T {SIGN} 30 74 0 0 0.15 0.15 {}
