v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D4 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=D1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=D0 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ITRIM dir=inout}
T {@symname} 10 -160 0 0 0.3 0.3 {}
T {@name} 10 115 0 0 0.2 0.2 {}
T {VDD} -12 -105 0 0 0.15 0.15 {}
T {VSS} -12 92 0 0 0.15 0.15 {}
T {VBP} -55 -86 0 0 0.15 0.15 {}
T {D4} -55 -46 0 0 0.15 0.15 {}
T {D3} -55 -16 0 0 0.15 0.15 {}
T {D2} -55 14 0 0 0.15 0.15 {}
T {D1} -55 44 0 0 0.15 0.15 {}
T {D0} -55 74 0 0 0.15 0.15 {}
T {ITRIM} 20 -6 0 0 0.15 0.15 {}
