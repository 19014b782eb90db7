v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=X}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 -280 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M1 L=2.3 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=X}
C {lab_pin.sym} -180 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
T {regular Vt: trips 0.95 to 1.10 V below VDD, which leaves the clamp room under the DAC's limit} -100 -340 0 0 0.2 0.2 {}
T {drawn as four 5 um fingers, which trip 12 mV higher at L = 2, so L = 2.3} -100 -310 0 0 0.2 0.2 {}
T {load, 16 diode units} -300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=ML1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -220 -60 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -180 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 -60 0 0 {name=ML2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -90 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -80 -60 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -40 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -40 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=ML3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 60 -60 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 100 -30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 100 -60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=ML4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 200 -60 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 240 -30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 240 -60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=ML5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 340 -60 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 380 -30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 -60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=ML6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 480 -60 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 0 {name=ML7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 620 -60 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 660 -30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 -60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 0 {name=ML8 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 760 -60 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 800 -30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=ML9 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} -220 60 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} -180 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -180 60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 60 0 0 {name=ML10 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 30 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} -80 60 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} -40 90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -40 60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=ML11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 30 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 60 60 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 100 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 100 60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=ML12 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 200 60 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 240 90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 240 60 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=ML13 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 340 60 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 380 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=ML14 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 480 60 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 520 90 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=ML15 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 620 60 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 660 90 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 660 60 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=ML16 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 760 60 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 800 90 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l68 lab=VSS}
T {3.2 x the diode, 1.2 uA} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=MD1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l300 lab=VSS}
C {lab_pin.sym} 900 60 0 0 {name=l301 lab=VBN}
C {lab_pin.sym} 940 90 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 940 60 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 60 0 0 {name=MD2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 30 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 1040 60 0 0 {name=l305 lab=VBN}
C {lab_pin.sym} 1080 90 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1080 60 0 1 {name=l307 lab=VSS}
T {end dummies of the unit row, on the VBN strip with every diffusion on VSS} 920 120 0 0 0.2 0.2 {}
T {Clamp. TRIP follows the trip level, and MC holds X below VDD - 0.46 V during a hit, so the DAC units stay saturated} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MR1 L=0.8 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} -220 300 0 0 {name=l201 lab=TRIP}
C {lab_pin.sym} -180 330 0 1 {name=l202 lab=TRIP}
C {lab_pin.sym} -180 300 0 1 {name=l203 lab=VDD}
T {regular Vt, four 5/0.8 fingers at 150 nA: TRIP 0.19 to 0.21 V above the trip} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 460 0 0 {name=MG L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 430 0 1 {name=l208 lab=TRIP}
C {lab_pin.sym} -220 460 0 0 {name=l209 lab=CLAMP_GATE}
C {lab_pin.sym} -180 490 0 1 {name=l210 lab=CLAMP_GATE}
C {lab_pin.sym} -180 460 0 1 {name=l211 lab=TRIP}
T {body on its source, so CLAMP_GATE keeps 0.15 V at slow_cold, twice MB's saturation voltage} 420 420 0 0 0.2 0.2 {}
T {4/2: with MC at 10/2, X's top during a hit stays 0.46 V or more below VDD at fast_hot} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MB1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 590 0 1 {name=l212 lab=CLAMP_GATE}
C {lab_pin.sym} -220 620 0 0 {name=l213 lab=VBN}
C {lab_pin.sym} -180 650 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} -180 620 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 620 0 0 {name=MB2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 590 0 1 {name=l216 lab=CLAMP_GATE}
C {lab_pin.sym} -80 620 0 0 {name=l217 lab=VBN}
C {lab_pin.sym} -40 650 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} -40 620 0 1 {name=l219 lab=VSS}
T {replica load, 75 nA units} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 780 0 0 {name=MC L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l220 lab=X}
C {lab_pin.sym} -220 780 0 0 {name=l221 lab=CLAMP_GATE}
C {lab_pin.sym} -180 810 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} -180 780 0 1 {name=l223 lab=VDD}
T {two 5/2 fingers, body on VDD: 2 to 24 pA at the trip, 2.2 uA with X 0.46 V above it} 420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 940 0 0 {name=MCAP L=3.2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 910 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} -220 940 0 0 {name=l225 lab=CLAMP_GATE}
C {lab_pin.sym} -180 970 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} -180 940 0 1 {name=l227 lab=VDD}
T {holds CLAMP_GATE against X's edges} 420 900 0 0 0.2 0.2 {}
T {regular Vt, inverted with VSG of 1 V or more at every corner, so it shares M1's diffusion} 420 930 0 0 0.2 0.2 {}
