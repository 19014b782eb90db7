* out_stage swing: OUT with X at rest less OUT with X near the top of a hit, into the kit inverter

vdd vdd 0 {vdd}
ibias vdd vbn 0.375u

* VBN from five diode units, as disc's bias diode makes it
xdiode1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdiode2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdiode3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdiode4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdiode5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* X at the discriminator's rest, and 0.6 V below VDD, at least 0.3 V past the trip
vrest x_rest 0 0.2
vhit x_hit 0 {vdd - 0.6}
xrest vdd 0 x_rest vbn out_rest out_stage
xhit vdd 0 x_hit vbn out_hit out_stage
xload_rest out_rest 0 0 vdd vdd outb_rest sky130_fd_sc_hd__inv_1
xload_hit out_hit 0 0 vdd vdd outb_hit sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(out_rest) v(out_hit)
op
let swing = 100 * (v(out_rest) - v(out_hit)) / v(vdd)
echo "out_rest_v = $&v(out_rest)"
echo "out_hit_v = $&v(out_hit)"
echo "out_swing_pct = $&swing"
.endc
.end
