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
C {iopin.sym} -400 -80 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=TLINE}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=TEST}
C {ipin.sym} -400 10 0 0 {name=p8 lab=SIGN}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=TESTB}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {TEST inverter, long L for low leakage} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l5 lab=TESTB}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 20 350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M8 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=TEST}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=NORX}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VDD}
T {ENX = TEST NOR SIGN, so the X-side gate conducts only with TEST and SIGN low. The decode is static between codes, so it has minimum drive} 70 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M9 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=NORX}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=SIGN}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=ENX}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l17 lab=ENX}
C {lab_pin.sym} -20 680 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 20 710 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=ENX}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=SIGN}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M12 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 920 0 0 {name=l26 lab=ENX}
C {lab_pin.sym} 20 950 0 1 {name=l27 lab=ENXB}
C {lab_pin.sym} 20 920 0 1 {name=l28 lab=VDD}
T {ENXB} 70 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l29 lab=ENXB}
C {lab_pin.sym} -20 1040 0 0 {name=l30 lab=ENX}
C {lab_pin.sym} 20 1070 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M14 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1160 0 0 {name=l34 lab=TESTB}
C {lab_pin.sym} 20 1190 0 1 {name=l35 lab=ENYB}
C {lab_pin.sym} 20 1160 0 1 {name=l36 lab=VDD}
T {ENYB = TESTB NAND SIGN, low only with TEST low and SIGN high} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l38 lab=SIGN}
C {lab_pin.sym} 20 1310 0 1 {name=l39 lab=ENYB}
C {lab_pin.sym} 20 1280 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=ENYB}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=TESTB}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=NANDY}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l45 lab=NANDY}
C {lab_pin.sym} -20 1520 0 0 {name=l46 lab=SIGN}
C {lab_pin.sym} 20 1550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1520 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=ENX}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=ITRIM}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=VSS}
T {X-side NMOS carries the trim current, VGS 0.94 to 1.09 V at the trip} 470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l53 lab=ITRIM}
C {lab_pin.sym} 380 320 0 0 {name=l54 lab=ENXB}
C {lab_pin.sym} 420 350 0 1 {name=l55 lab=X}
C {lab_pin.sym} 420 320 0 1 {name=l56 lab=VDD}
T {X-side PMOS, on only at fast_hot (12% of full scale)} 470 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l57 lab=ITRIM}
C {lab_pin.sym} 380 440 0 0 {name=l58 lab=ENYB}
C {lab_pin.sym} 420 470 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 420 440 0 1 {name=l60 lab=VDD}
T {Y-side gate, a PMOS alone: Y sits 0.30 to 0.62 V below VDD at the trip, where an NMOS beside it carried 0.2 nA at most. 0.84/0.5 drops 134 mV at full scale at slow_cold and 8 mV at fast_hot, which leaves the MSB unit 0.14 V above VDSAT at fast_hot} 470 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l61 lab=X}
C {lab_pin.sym} 380 560 0 0 {name=l62 lab=ENXB}
C {lab_pin.sym} 420 590 0 1 {name=l63 lab=XLOAD}
C {lab_pin.sym} 420 560 0 1 {name=l64 lab=VSS}
T {Whenever ITRIM is off X, this switch hangs MLOAD on X in its place, so X slews at the same rate in both signs} 470 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 680 0 0 {name=M19 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 680 0 0 {name=l66 lab=XLOAD}
C {lab_pin.sym} 420 710 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l68 lab=VDD}
T {MOS capacitor of about 9 fF, ITRIM's own load on X. Without it code 0 fired 0.22 to 0.40 mV earlier on the tester's ramp with SIGN high than with SIGN low (0.50 LSB of ramped DNL across zero at fast_hot), and with it 0.02 mV at most. It stands for ITRIM's wiring and junctions, so it follows their extraction} 470 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l69 lab=TLINE}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=TEST}
C {lab_pin.sym} 820 230 0 1 {name=l71 lab=ITRIM}
C {lab_pin.sym} 820 200 0 1 {name=l72 lab=VSS}
T {test-side NMOS, off at every corner with the line at VDD - 0.6 V} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l73 lab=ITRIM}
C {lab_pin.sym} 780 320 0 0 {name=l74 lab=TESTB}
C {lab_pin.sym} 820 350 0 1 {name=l75 lab=TLINE}
C {lab_pin.sym} 820 320 0 1 {name=l76 lab=VDD}
T {test-side PMOS short and wide: full scale at slow_cold with 106 mV across it} 870 300 0 0 0.2 0.2 {}
