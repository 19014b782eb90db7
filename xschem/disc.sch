v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=X}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=Y}
C {opin.sym} -600 -220 0 0 {name=p7 lab=VBN}
T {pair, mirror load. INP on the diode side, so X rests low and every DAC unit stays saturated until a hit} -300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -480 0 0 {name=M3 L=2 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -220 -480 0 0 {name=l2 lab=Y}
C {lab_pin.sym} -180 -510 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -480 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -480 0 0 {name=M4 L=2 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -450 0 1 {name=l5 lab=X}
C {lab_pin.sym} 80 -480 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 120 -510 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -480 0 1 {name=l8 lab=VDD}
T {lvt at IC near 1: the mirror node Y sits 0.33 to 0.63 V below VDD} 200 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -220 -300 0 0 {name=l10 lab=INP}
C {lab_pin.sym} -180 -270 0 1 {name=l11 lab=COMMON}
C {lab_pin.sym} -180 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l13 lab=X}
C {lab_pin.sym} 80 -300 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 120 -270 0 1 {name=l15 lab=COMMON}
C {lab_pin.sym} 120 -300 0 1 {name=l16 lab=VSS}
T {gm/Id 15 at 0.8 uA, long L for matching} 200 -340 0 0 0.2 0.2 {}
T {tail, 22 diode units: the tail sits at 0.15 to 0.23 V against the diode at VGS, and 20 units ran 7% low} -300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=MT1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l17 lab=COMMON}
C {lab_pin.sym} -220 -60 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} -180 -30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 -60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 -60 0 0 {name=MT2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -90 0 1 {name=l21 lab=COMMON}
C {lab_pin.sym} -80 -60 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} -40 -30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -40 -60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=MT3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=l25 lab=COMMON}
C {lab_pin.sym} 60 -60 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 100 -30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 100 -60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=MT4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=l29 lab=COMMON}
C {lab_pin.sym} 200 -60 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 240 -30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 240 -60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=MT5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=l33 lab=COMMON}
C {lab_pin.sym} 340 -60 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 380 -30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 380 -60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MT6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l37 lab=COMMON}
C {lab_pin.sym} 480 -60 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 520 -30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 0 {name=MT7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l41 lab=COMMON}
C {lab_pin.sym} 620 -60 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 660 -30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 -60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 0 {name=MT8 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l45 lab=COMMON}
C {lab_pin.sym} 760 -60 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 800 -30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -60 0 0 {name=MT9 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -90 0 1 {name=l49 lab=COMMON}
C {lab_pin.sym} 900 -60 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 940 -30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 940 -60 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -60 0 0 {name=MT10 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -90 0 1 {name=l53 lab=COMMON}
C {lab_pin.sym} 1040 -60 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1080 -30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1080 -60 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MT11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l57 lab=COMMON}
C {lab_pin.sym} -220 60 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} -180 90 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -180 60 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 60 0 0 {name=MT12 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 30 0 1 {name=l61 lab=COMMON}
C {lab_pin.sym} -80 60 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} -40 90 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -40 60 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=MT13 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 30 0 1 {name=l65 lab=COMMON}
C {lab_pin.sym} 60 60 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 100 90 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 100 60 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=MT14 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l69 lab=COMMON}
C {lab_pin.sym} 200 60 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 240 90 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 240 60 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=MT15 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l73 lab=COMMON}
C {lab_pin.sym} 340 60 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 380 90 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MT16 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l77 lab=COMMON}
C {lab_pin.sym} 480 60 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 520 90 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=MT17 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l81 lab=COMMON}
C {lab_pin.sym} 620 60 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 660 90 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 660 60 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=MT18 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l85 lab=COMMON}
C {lab_pin.sym} 760 60 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 800 90 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=MT19 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l89 lab=COMMON}
C {lab_pin.sym} 900 60 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 940 90 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 940 60 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 60 0 0 {name=MT20 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 30 0 1 {name=l93 lab=COMMON}
C {lab_pin.sym} 1040 60 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 1080 90 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1080 60 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MT21 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l119 lab=COMMON}
C {lab_pin.sym} 1180 60 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 1220 90 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MT22 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=l123 lab=COMMON}
C {lab_pin.sym} 1320 60 0 0 {name=l124 lab=VBN}
C {lab_pin.sym} 1360 90 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1360 60 0 1 {name=l126 lab=VSS}
T {unit at IC near 0.4 stays saturated near 0.18 V} 1480 -60 0 0 0.2 0.2 {}
T {bias diode, 5 units} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 280 0 0 {name=MB1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 250 0 1 {name=l97 lab=IBIAS}
C {lab_pin.sym} -220 280 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} -180 310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -180 280 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 280 0 0 {name=MB2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 250 0 1 {name=l101 lab=IBIAS}
C {lab_pin.sym} -80 280 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} -40 310 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -40 280 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 280 0 0 {name=MB3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 250 0 1 {name=l105 lab=IBIAS}
C {lab_pin.sym} 60 280 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 100 310 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 100 280 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 280 0 0 {name=MB4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 250 0 1 {name=l109 lab=IBIAS}
C {lab_pin.sym} 200 280 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 240 310 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 240 280 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 280 0 0 {name=MB5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l113 lab=IBIAS}
C {lab_pin.sym} 340 280 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 380 310 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 380 280 0 1 {name=l116 lab=VSS}
T {same unit as tail and output load} 500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 700 380 0 0 {name=R1 W=0.5 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 700 350 0 1 {name=l117 lab=IBIAS}
C {lab_pin.sym} 700 410 0 1 {name=l118 lab=VBN}
T {metal tie closes the diode and keeps IBIAS and VBN as separate ports} 760 370 0 0 0.2 0.2 {}
T {dummies of the drawn block, here so that LVS sees them} -300 500 0 0 0.3 0.3 {}
T {The layout draws M1 and M2 as two 1 um fingers each (ABBA) and M3 and M4 as four 3.125 um fingers each (ABBA in two rows); LVS merges them} 700 500 0 0 0.2 0.2 {}
T {pair end dummies: one 1 by 4 um finger of the pair each, on their own poly, every terminal on VSS} -300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MDP1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 590 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} -220 620 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} -180 650 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} -180 620 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 620 0 0 {name=MDP2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 590 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} -80 620 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -40 650 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} -40 620 0 1 {name=l208 lab=VSS}
T {load end dummies, two in each of its rows: the load's lvt device at L = 2 but 1 um wide, not 3.125, to fit the area budget; every terminal on VDD} 200 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 620 0 0 {name=MDM1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 280 620 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 320 590 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 320 620 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 620 0 0 {name=MDM2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 650 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 420 620 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 460 590 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 460 620 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 620 0 0 {name=MDM3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 650 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 560 620 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 600 590 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 600 620 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 620 0 0 {name=MDM4 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 700 620 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 740 590 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 740 620 0 1 {name=l224 lab=VDD}
T {tail and diode end dummies: the unit, on the VBN strip with every diffusion on VSS} -300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 800 0 0 {name=MDT1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} -220 800 0 0 {name=l226 lab=VBN}
C {lab_pin.sym} -180 830 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} -180 800 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 800 0 0 {name=MDT2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 770 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} -80 800 0 0 {name=l230 lab=VBN}
C {lab_pin.sym} -40 830 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} -40 800 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 800 0 0 {name=MDT3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 60 800 0 0 {name=l234 lab=VBN}
C {lab_pin.sym} 100 830 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 100 800 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=MDT4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 200 800 0 0 {name=l238 lab=VBN}
C {lab_pin.sym} 240 830 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MDB1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 340 800 0 0 {name=l242 lab=VBN}
C {lab_pin.sym} 380 830 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MDB2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l246 lab=VBN}
C {lab_pin.sym} 520 830 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l248 lab=VSS}
