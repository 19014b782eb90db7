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
T {Diode units, drawn as placed. The extra group joins when RANGE is low.} -300 -200 0 0 0.3 0.3 {}
T {unit W=0.42 L=18, the same device as a trim_dac unit} -300 -160 0 0 0.2 0.2 {}
T {row 0: main} -300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MUNIT_MAIN1 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=DRAIN_MAIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MUNIT_MAIN2 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=DRAIN_MAIN}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MUNIT_MAIN3 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=DRAIN_MAIN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MUNIT_MAIN4 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=DRAIN_MAIN}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 740 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MUNIT_MAIN5 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=DRAIN_MAIN}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 980 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MUNIT_MAIN6 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=DRAIN_MAIN}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MUNIT_MAIN7 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=DRAIN_MAIN}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1460 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MUNIT_MAIN8 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=DRAIN_MAIN}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1700 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VDD}
T {row 1: extra} -300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MUNIT_EXTRA1 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=DRAIN_EXTRA}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=MUNIT_EXTRA2 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=l37 lab=DRAIN_EXTRA}
C {lab_pin.sym} 220 160 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 260 130 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 260 160 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 160 0 0 {name=MUNIT_EXTRA3 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l41 lab=DRAIN_EXTRA}
C {lab_pin.sym} 460 160 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 500 130 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 500 160 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=MUNIT_EXTRA4 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l45 lab=DRAIN_EXTRA}
C {lab_pin.sym} 700 160 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 740 130 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 740 160 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=MUNIT_EXTRA5 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l49 lab=DRAIN_EXTRA}
C {lab_pin.sym} 940 160 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 980 130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 980 160 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MUNIT_EXTRA6 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l53 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1180 160 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1220 130 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 160 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=MUNIT_EXTRA7 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l57 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1420 160 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1460 130 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1460 160 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MUNIT_EXTRA8 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l61 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1660 160 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1700 130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1700 160 0 1 {name=l64 lab=VDD}
T {row 2: extra} -300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MUNIT_EXTRA9 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l65 lab=DRAIN_EXTRA}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 20 290 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 320 0 0 {name=MUNIT_EXTRA10 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=l69 lab=DRAIN_EXTRA}
C {lab_pin.sym} 220 320 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 260 290 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 260 320 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=MUNIT_EXTRA11 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l73 lab=DRAIN_EXTRA}
C {lab_pin.sym} 460 320 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 500 290 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 500 320 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MUNIT_EXTRA12 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l77 lab=DRAIN_EXTRA}
C {lab_pin.sym} 700 320 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 740 290 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 740 320 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MUNIT_EXTRA13 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=l81 lab=DRAIN_EXTRA}
C {lab_pin.sym} 940 320 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 980 290 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MUNIT_EXTRA14 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l85 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1180 320 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 1220 290 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1220 320 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 320 0 0 {name=MUNIT_EXTRA15 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 350 0 1 {name=l89 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1420 320 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 1460 290 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1460 320 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=MUNIT_EXTRA16 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l93 lab=DRAIN_EXTRA}
C {lab_pin.sym} 1660 320 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1700 290 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1700 320 0 1 {name=l96 lab=VDD}
T {row 3: main} -300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MUNIT_MAIN9 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l97 lab=DRAIN_MAIN}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 20 450 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=MUNIT_MAIN10 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l101 lab=DRAIN_MAIN}
C {lab_pin.sym} 220 480 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 260 450 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 260 480 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=MUNIT_MAIN11 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l105 lab=DRAIN_MAIN}
C {lab_pin.sym} 460 480 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 500 450 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 500 480 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MUNIT_MAIN12 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l109 lab=DRAIN_MAIN}
C {lab_pin.sym} 700 480 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 740 450 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 740 480 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MUNIT_MAIN13 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l113 lab=DRAIN_MAIN}
C {lab_pin.sym} 940 480 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 980 450 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 980 480 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MUNIT_MAIN14 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l117 lab=DRAIN_MAIN}
C {lab_pin.sym} 1180 480 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 1220 450 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1220 480 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=MUNIT_MAIN15 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l121 lab=DRAIN_MAIN}
C {lab_pin.sym} 1420 480 0 0 {name=l122 lab=VBP}
C {lab_pin.sym} 1460 450 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1460 480 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MUNIT_MAIN16 L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 510 0 1 {name=l125 lab=DRAIN_MAIN}
C {lab_pin.sym} 1660 480 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} 1700 450 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1700 480 0 1 {name=l128 lab=VDD}
T {Drain switches and gate strap} 2100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MSWITCH_MAIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l129 lab=IREF}
C {lab_pin.sym} 2180 0 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2220 -30 0 1 {name=l131 lab=DRAIN_MAIN}
C {lab_pin.sym} 2220 0 0 1 {name=l132 lab=VDD}
T {0.42/0.5, equal to the DAC bit switches so the diode sees the same drain path} 2310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MSWITCH_EXTRA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l133 lab=IREF}
C {lab_pin.sym} 2180 200 0 0 {name=l134 lab=RANGE}
C {lab_pin.sym} 2220 170 0 1 {name=l135 lab=DRAIN_EXTRA}
C {lab_pin.sym} 2220 200 0 1 {name=l136 lab=VDD}
T {0.42/0.5, same as the main switch, on when RANGE is low} 2310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 2200 400 0 0 {name=R1 W=0.14 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 2200 370 0 1 {name=l137 lab=IREF}
C {lab_pin.sym} 2200 430 0 1 {name=l138 lab=VBP}
T {metal-1 strap closing the diode from IREF to the gate line} 2310 390 0 0 0.2 0.2 {}
T {VBP has no decoupling capacitor. The unit gates already give about 2.3 pF, and the code is static. A capacitor big enough to matter would not fit in the pixel.} 2100 520 0 0 0.2 0.2 {}
T {An MSB edge dips VBP by about 21 mV and ITRIM settles to 1% in 1.6 us (dac_block.sp).} 2100 550 0 0 0.2 0.2 {}
