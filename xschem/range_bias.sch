v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -310 0 0 {name=p3 lab=IREF}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=RANGE}
C {opin.sym} -700 -250 0 0 {name=p5 lab=VBP}
T {Diode units, drawn as placed: main row over extra row. The extra group joins when RANGE is low.} -300 -200 0 0 0.3 0.3 {}
T {unit: two 0.42/9 in series, gates joined, the same device as a trim_dac unit} -300 -160 0 0 0.2 0.2 {}
T {an end dummy closes each row on its VBP strip, outer diffusions on VDD, its middle node alone} -300 -130 0 0 0.2 0.2 {}
T {row 1: main, .UUUUUUUUUUUUUUUU.} -300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEND1_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=END1_MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MEND1_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=END1_MID}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=VDD}
T {0.42/9: an end unit's neighbour} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MUNIT_MAIN1_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 lab=UNIT_MAIN1_MID}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MUNIT_MAIN1_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=DRAIN_MAIN}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=UNIT_MAIN1_MID}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
T {0.42/9: a trim_dac unit's half} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MUNIT_MAIN2_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 lab=UNIT_MAIN2_MID}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 660 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MUNIT_MAIN2_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=DRAIN_MAIN}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=UNIT_MAIN2_MID}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VDD}
T {0.42/9: a trim_dac unit's half} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MUNIT_MAIN3_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l25 lab=UNIT_MAIN3_MID}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 980 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MUNIT_MAIN3_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l29 lab=DRAIN_MAIN}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=UNIT_MAIN3_MID}
C {lab_pin.sym} 1140 0 0 1 {name=l32 lab=VDD}
T {0.42/9: a trim_dac unit's half} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MUNIT_MAIN4_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l33 lab=UNIT_MAIN4_MID}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1300 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MUNIT_MAIN4_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l37 lab=DRAIN_MAIN}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1460 -30 0 1 {name=l39 lab=UNIT_MAIN4_MID}
C {lab_pin.sym} 1460 0 0 1 {name=l40 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MUNIT_MAIN5_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=UNIT_MAIN5_MID}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MUNIT_MAIN5_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l45 lab=DRAIN_MAIN}
C {lab_pin.sym} 1740 0 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1780 -30 0 1 {name=l47 lab=UNIT_MAIN5_MID}
C {lab_pin.sym} 1780 0 0 1 {name=l48 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MUNIT_MAIN6_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l49 lab=UNIT_MAIN6_MID}
C {lab_pin.sym} 1900 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1940 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MUNIT_MAIN6_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l53 lab=DRAIN_MAIN}
C {lab_pin.sym} 2060 0 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 2100 -30 0 1 {name=l55 lab=UNIT_MAIN6_MID}
C {lab_pin.sym} 2100 0 0 1 {name=l56 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MUNIT_MAIN7_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l57 lab=UNIT_MAIN7_MID}
C {lab_pin.sym} 2220 0 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2260 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MUNIT_MAIN7_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l61 lab=DRAIN_MAIN}
C {lab_pin.sym} 2380 0 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 2420 -30 0 1 {name=l63 lab=UNIT_MAIN7_MID}
C {lab_pin.sym} 2420 0 0 1 {name=l64 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MUNIT_MAIN8_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 30 0 1 {name=l65 lab=UNIT_MAIN8_MID}
C {lab_pin.sym} 2540 0 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 2580 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2580 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=MUNIT_MAIN8_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 30 0 1 {name=l69 lab=DRAIN_MAIN}
C {lab_pin.sym} 2700 0 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2740 -30 0 1 {name=l71 lab=UNIT_MAIN8_MID}
C {lab_pin.sym} 2740 0 0 1 {name=l72 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MUNIT_MAIN9_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=l73 lab=UNIT_MAIN9_MID}
C {lab_pin.sym} 2860 0 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2900 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2900 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=MUNIT_MAIN9_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 30 0 1 {name=l77 lab=DRAIN_MAIN}
C {lab_pin.sym} 3020 0 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 3060 -30 0 1 {name=l79 lab=UNIT_MAIN9_MID}
C {lab_pin.sym} 3060 0 0 1 {name=l80 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MUNIT_MAIN10_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l81 lab=UNIT_MAIN10_MID}
C {lab_pin.sym} 3180 0 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 3220 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3220 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=MUNIT_MAIN10_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l85 lab=DRAIN_MAIN}
C {lab_pin.sym} 3340 0 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 3380 -30 0 1 {name=l87 lab=UNIT_MAIN10_MID}
C {lab_pin.sym} 3380 0 0 1 {name=l88 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=MUNIT_MAIN11_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 30 0 1 {name=l89 lab=UNIT_MAIN11_MID}
C {lab_pin.sym} 3500 0 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 3540 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3540 0 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 0 {name=MUNIT_MAIN11_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 30 0 1 {name=l93 lab=DRAIN_MAIN}
C {lab_pin.sym} 3660 0 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 3700 -30 0 1 {name=l95 lab=UNIT_MAIN11_MID}
C {lab_pin.sym} 3700 0 0 1 {name=l96 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 0 0 0 {name=MUNIT_MAIN12_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 30 0 1 {name=l97 lab=UNIT_MAIN12_MID}
C {lab_pin.sym} 3820 0 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 3860 -30 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3860 0 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MUNIT_MAIN12_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l101 lab=DRAIN_MAIN}
C {lab_pin.sym} 3980 0 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 4020 -30 0 1 {name=l103 lab=UNIT_MAIN12_MID}
C {lab_pin.sym} 4020 0 0 1 {name=l104 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 0 0 0 {name=MUNIT_MAIN13_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 30 0 1 {name=l105 lab=UNIT_MAIN13_MID}
C {lab_pin.sym} 4140 0 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 4180 -30 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 4180 0 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4320 0 0 0 {name=MUNIT_MAIN13_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 30 0 1 {name=l109 lab=DRAIN_MAIN}
C {lab_pin.sym} 4300 0 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 4340 -30 0 1 {name=l111 lab=UNIT_MAIN13_MID}
C {lab_pin.sym} 4340 0 0 1 {name=l112 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 0 0 0 {name=MUNIT_MAIN14_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 30 0 1 {name=l113 lab=UNIT_MAIN14_MID}
C {lab_pin.sym} 4460 0 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 4500 -30 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 4500 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4640 0 0 0 {name=MUNIT_MAIN14_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 30 0 1 {name=l117 lab=DRAIN_MAIN}
C {lab_pin.sym} 4620 0 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 4660 -30 0 1 {name=l119 lab=UNIT_MAIN14_MID}
C {lab_pin.sym} 4660 0 0 1 {name=l120 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MUNIT_MAIN15_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l121 lab=UNIT_MAIN15_MID}
C {lab_pin.sym} 4780 0 0 0 {name=l122 lab=VBP}
C {lab_pin.sym} 4820 -30 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 4820 0 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4960 0 0 0 {name=MUNIT_MAIN15_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 30 0 1 {name=l125 lab=DRAIN_MAIN}
C {lab_pin.sym} 4940 0 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} 4980 -30 0 1 {name=l127 lab=UNIT_MAIN15_MID}
C {lab_pin.sym} 4980 0 0 1 {name=l128 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 0 0 0 {name=MUNIT_MAIN16_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 30 0 1 {name=l129 lab=UNIT_MAIN16_MID}
C {lab_pin.sym} 5100 0 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 5140 -30 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 5140 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5280 0 0 0 {name=MUNIT_MAIN16_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 30 0 1 {name=l133 lab=DRAIN_MAIN}
C {lab_pin.sym} 5260 0 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 5300 -30 0 1 {name=l135 lab=UNIT_MAIN16_MID}
C {lab_pin.sym} 5300 0 0 1 {name=l136 lab=VDD}
T {0.42/9: a trim_dac unit's half} 5100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 0 0 0 {name=MEND2_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 30 0 1 {name=l137 lab=END2_MID}
C {lab_pin.sym} 5420 0 0 0 {name=l138 lab=VBP}
C {lab_pin.sym} 5460 -30 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 5460 0 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MEND2_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=l142 lab=VBP}
C {lab_pin.sym} 5620 -30 0 1 {name=l143 lab=END2_MID}
C {lab_pin.sym} 5620 0 0 1 {name=l144 lab=VDD}
T {0.42/9: an end unit's neighbour} 5420 50 0 0 0.2 0.2 {}
T {row 2: extra, .UUUUUUUUUUUUUUUU.} -300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MEND3_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l145 lab=END3_MID}
C {lab_pin.sym} -20 240 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 20 210 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 240 0 0 {name=MEND3_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 140 240 0 0 {name=l150 lab=VBP}
C {lab_pin.sym} 180 210 0 1 {name=l151 lab=END3_MID}
C {lab_pin.sym} 180 240 0 1 {name=l152 lab=VDD}
T {0.42/9: an end unit's neighbour} -20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=MUNIT_EXTRA1_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l153 lab=UNIT_EXTRA1_MID}
C {lab_pin.sym} 300 240 0 0 {name=l154 lab=VBP}
C {lab_pin.sym} 340 210 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 340 240 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 240 0 0 {name=MUNIT_EXTRA1_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l157 lab=DRAIN_EXTRA}
C {lab_pin.sym} 460 240 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 500 210 0 1 {name=l159 lab=UNIT_EXTRA1_MID}
C {lab_pin.sym} 500 240 0 1 {name=l160 lab=VDD}
T {0.42/9: a trim_dac unit's half} 300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 0 0 {name=MUNIT_EXTRA2_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l161 lab=UNIT_EXTRA2_MID}
C {lab_pin.sym} 620 240 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 660 210 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 660 240 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MUNIT_EXTRA2_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l165 lab=DRAIN_EXTRA}
C {lab_pin.sym} 780 240 0 0 {name=l166 lab=VBP}
C {lab_pin.sym} 820 210 0 1 {name=l167 lab=UNIT_EXTRA2_MID}
C {lab_pin.sym} 820 240 0 1 {name=l168 lab=VDD}
T {0.42/9: a trim_dac unit's half} 620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MUNIT_EXTRA3_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l169 lab=UNIT_EXTRA3_MID}
C {lab_pin.sym} 940 240 0 0 {name=l170 lab=VBP}
C {lab_pin.sym} 980 210 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 980 240 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 240 0 0 {name=MUNIT_EXTRA3_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l173 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1100 240 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 1140 210 0 1 {name=l175 lab=UNIT_EXTRA3_MID}
C {lab_pin.sym} 1140 240 0 1 {name=l176 lab=VDD}
T {0.42/9: a trim_dac unit's half} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 240 0 0 {name=MUNIT_EXTRA4_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l177 lab=UNIT_EXTRA4_MID}
C {lab_pin.sym} 1260 240 0 0 {name=l178 lab=VBP}
C {lab_pin.sym} 1300 210 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1300 240 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=MUNIT_EXTRA4_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l181 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1420 240 0 0 {name=l182 lab=VBP}
C {lab_pin.sym} 1460 210 0 1 {name=l183 lab=UNIT_EXTRA4_MID}
C {lab_pin.sym} 1460 240 0 1 {name=l184 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MUNIT_EXTRA5_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l185 lab=UNIT_EXTRA5_MID}
C {lab_pin.sym} 1580 240 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} 1620 210 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1620 240 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 240 0 0 {name=MUNIT_EXTRA5_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l189 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1740 240 0 0 {name=l190 lab=VBP}
C {lab_pin.sym} 1780 210 0 1 {name=l191 lab=UNIT_EXTRA5_MID}
C {lab_pin.sym} 1780 240 0 1 {name=l192 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 240 0 0 {name=MUNIT_EXTRA6_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l193 lab=UNIT_EXTRA6_MID}
C {lab_pin.sym} 1900 240 0 0 {name=l194 lab=VBP}
C {lab_pin.sym} 1940 210 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1940 240 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 240 0 0 {name=MUNIT_EXTRA6_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l197 lab=DRAIN_EXTRA}
C {lab_pin.sym} 2060 240 0 0 {name=l198 lab=VBP}
C {lab_pin.sym} 2100 210 0 1 {name=l199 lab=UNIT_EXTRA6_MID}
C {lab_pin.sym} 2100 240 0 1 {name=l200 lab=VDD}
T {0.42/9: a trim_dac unit's half} 1900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 240 0 0 {name=MUNIT_EXTRA7_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l201 lab=UNIT_EXTRA7_MID}
C {lab_pin.sym} 2220 240 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 2260 210 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2260 240 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=MUNIT_EXTRA7_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l205 lab=DRAIN_EXTRA}
C {lab_pin.sym} 2380 240 0 0 {name=l206 lab=VBP}
C {lab_pin.sym} 2420 210 0 1 {name=l207 lab=UNIT_EXTRA7_MID}
C {lab_pin.sym} 2420 240 0 1 {name=l208 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 240 0 0 {name=MUNIT_EXTRA8_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l209 lab=UNIT_EXTRA8_MID}
C {lab_pin.sym} 2540 240 0 0 {name=l210 lab=VBP}
C {lab_pin.sym} 2580 210 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2580 240 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 240 0 0 {name=MUNIT_EXTRA8_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 270 0 1 {name=l213 lab=DRAIN_EXTRA}
C {lab_pin.sym} 2700 240 0 0 {name=l214 lab=VBP}
C {lab_pin.sym} 2740 210 0 1 {name=l215 lab=UNIT_EXTRA8_MID}
C {lab_pin.sym} 2740 240 0 1 {name=l216 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 240 0 0 {name=MUNIT_EXTRA9_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l217 lab=UNIT_EXTRA9_MID}
C {lab_pin.sym} 2860 240 0 0 {name=l218 lab=VBP}
C {lab_pin.sym} 2900 210 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 2900 240 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3040 240 0 0 {name=MUNIT_EXTRA9_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 270 0 1 {name=l221 lab=DRAIN_EXTRA}
C {lab_pin.sym} 3020 240 0 0 {name=l222 lab=VBP}
C {lab_pin.sym} 3060 210 0 1 {name=l223 lab=UNIT_EXTRA9_MID}
C {lab_pin.sym} 3060 240 0 1 {name=l224 lab=VDD}
T {0.42/9: a trim_dac unit's half} 2860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 240 0 0 {name=MUNIT_EXTRA10_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l225 lab=UNIT_EXTRA10_MID}
C {lab_pin.sym} 3180 240 0 0 {name=l226 lab=VBP}
C {lab_pin.sym} 3220 210 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 3220 240 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3360 240 0 0 {name=MUNIT_EXTRA10_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 270 0 1 {name=l229 lab=DRAIN_EXTRA}
C {lab_pin.sym} 3340 240 0 0 {name=l230 lab=VBP}
C {lab_pin.sym} 3380 210 0 1 {name=l231 lab=UNIT_EXTRA10_MID}
C {lab_pin.sym} 3380 240 0 1 {name=l232 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 240 0 0 {name=MUNIT_EXTRA11_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 270 0 1 {name=l233 lab=UNIT_EXTRA11_MID}
C {lab_pin.sym} 3500 240 0 0 {name=l234 lab=VBP}
C {lab_pin.sym} 3540 210 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 3540 240 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3680 240 0 0 {name=MUNIT_EXTRA11_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 270 0 1 {name=l237 lab=DRAIN_EXTRA}
C {lab_pin.sym} 3660 240 0 0 {name=l238 lab=VBP}
C {lab_pin.sym} 3700 210 0 1 {name=l239 lab=UNIT_EXTRA11_MID}
C {lab_pin.sym} 3700 240 0 1 {name=l240 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3500 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 240 0 0 {name=MUNIT_EXTRA12_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 270 0 1 {name=l241 lab=UNIT_EXTRA12_MID}
C {lab_pin.sym} 3820 240 0 0 {name=l242 lab=VBP}
C {lab_pin.sym} 3860 210 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 3860 240 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 240 0 0 {name=MUNIT_EXTRA12_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l245 lab=DRAIN_EXTRA}
C {lab_pin.sym} 3980 240 0 0 {name=l246 lab=VBP}
C {lab_pin.sym} 4020 210 0 1 {name=l247 lab=UNIT_EXTRA12_MID}
C {lab_pin.sym} 4020 240 0 1 {name=l248 lab=VDD}
T {0.42/9: a trim_dac unit's half} 3820 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 240 0 0 {name=MUNIT_EXTRA13_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 270 0 1 {name=l249 lab=UNIT_EXTRA13_MID}
C {lab_pin.sym} 4140 240 0 0 {name=l250 lab=VBP}
C {lab_pin.sym} 4180 210 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 4180 240 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4320 240 0 0 {name=MUNIT_EXTRA13_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 270 0 1 {name=l253 lab=DRAIN_EXTRA}
C {lab_pin.sym} 4300 240 0 0 {name=l254 lab=VBP}
C {lab_pin.sym} 4340 210 0 1 {name=l255 lab=UNIT_EXTRA13_MID}
C {lab_pin.sym} 4340 240 0 1 {name=l256 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 240 0 0 {name=MUNIT_EXTRA14_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 270 0 1 {name=l257 lab=UNIT_EXTRA14_MID}
C {lab_pin.sym} 4460 240 0 0 {name=l258 lab=VBP}
C {lab_pin.sym} 4500 210 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 4500 240 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4640 240 0 0 {name=MUNIT_EXTRA14_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 270 0 1 {name=l261 lab=DRAIN_EXTRA}
C {lab_pin.sym} 4620 240 0 0 {name=l262 lab=VBP}
C {lab_pin.sym} 4660 210 0 1 {name=l263 lab=UNIT_EXTRA14_MID}
C {lab_pin.sym} 4660 240 0 1 {name=l264 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 240 0 0 {name=MUNIT_EXTRA15_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l265 lab=UNIT_EXTRA15_MID}
C {lab_pin.sym} 4780 240 0 0 {name=l266 lab=VBP}
C {lab_pin.sym} 4820 210 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 4820 240 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4960 240 0 0 {name=MUNIT_EXTRA15_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 270 0 1 {name=l269 lab=DRAIN_EXTRA}
C {lab_pin.sym} 4940 240 0 0 {name=l270 lab=VBP}
C {lab_pin.sym} 4980 210 0 1 {name=l271 lab=UNIT_EXTRA15_MID}
C {lab_pin.sym} 4980 240 0 1 {name=l272 lab=VDD}
T {0.42/9: a trim_dac unit's half} 4780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 240 0 0 {name=MUNIT_EXTRA16_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 270 0 1 {name=l273 lab=UNIT_EXTRA16_MID}
C {lab_pin.sym} 5100 240 0 0 {name=l274 lab=VBP}
C {lab_pin.sym} 5140 210 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 5140 240 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5280 240 0 0 {name=MUNIT_EXTRA16_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 270 0 1 {name=l277 lab=DRAIN_EXTRA}
C {lab_pin.sym} 5260 240 0 0 {name=l278 lab=VBP}
C {lab_pin.sym} 5300 210 0 1 {name=l279 lab=UNIT_EXTRA16_MID}
C {lab_pin.sym} 5300 240 0 1 {name=l280 lab=VDD}
T {0.42/9: a trim_dac unit's half} 5100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 240 0 0 {name=MEND4_A L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 270 0 1 {name=l281 lab=END4_MID}
C {lab_pin.sym} 5420 240 0 0 {name=l282 lab=VBP}
C {lab_pin.sym} 5460 210 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 5460 240 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 240 0 0 {name=MEND4_B L=9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 5580 240 0 0 {name=l286 lab=VBP}
C {lab_pin.sym} 5620 210 0 1 {name=l287 lab=END4_MID}
C {lab_pin.sym} 5620 240 0 1 {name=l288 lab=VDD}
T {0.42/9: an end unit's neighbour} 5420 290 0 0 0.2 0.2 {}
T {Drain switches and gate strap} 6100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MSWITCH_MAIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 30 0 1 {name=l289 lab=IREF}
C {lab_pin.sym} 6180 0 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 6220 -30 0 1 {name=l291 lab=DRAIN_MAIN}
C {lab_pin.sym} 6220 0 0 1 {name=l292 lab=VDD}
T {0.42/0.5, equal to the DAC bit switches so the diode sees the same drain path} 6310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 200 0 0 {name=MSWITCH_EXTRA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l293 lab=IREF}
C {lab_pin.sym} 6180 200 0 0 {name=l294 lab=RANGE}
C {lab_pin.sym} 6220 170 0 1 {name=l295 lab=DRAIN_EXTRA}
C {lab_pin.sym} 6220 200 0 1 {name=l296 lab=VDD}
T {0.42/0.5, same as the main switch, on when RANGE is low} 6310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 6200 400 0 0 {name=R1 W=0.14 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 6200 370 0 1 {name=l297 lab=IREF}
C {lab_pin.sym} 6200 430 0 1 {name=l298 lab=VBP}
T {metal-1 strap closing the diode from IREF to the gate line} 6310 390 0 0 0.2 0.2 {}
T {VBP has no decoupling capacitor. The unit gates and their wiring already give about 1.6 pF, and the code is static. A capacitor big enough to matter would not fit in the pixel.} 6100 520 0 0 0.2 0.2 {}
T {An MSB edge dips VBP by about 14 mV and ITRIM settles to 1% in 2.0 us (dac_block.sp).} 6100 550 0 0 0.2 0.2 {}
