v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=ITRIM}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=TLINE}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=TEST}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TESTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {TEST inverter, long L for low leakage} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=TESTB}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {TEST inverter, long L for low leakage} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TESTB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=ITRIM}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {X-side NMOS carries the trim current, VGS 0.94 to 1.09 V at the trip} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l13 lab=X}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=TEST}
C {lab_pin.sym} 420 90 0 1 {name=l15 lab=ITRIM}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=VDD}
T {X-side PMOS, on only at fast_hot (12% of full scale)} 470 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=TLINE}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=ITRIM}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {test-side NMOS, off at every corner with the line at VDD - 0.6 V} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l21 lab=TLINE}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=TESTB}
C {lab_pin.sym} 820 90 0 1 {name=l23 lab=ITRIM}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=VDD}
T {test-side PMOS short and wide: full scale at slow_cold with 106 mV across it} 870 100 0 0 0.2 0.2 {}
