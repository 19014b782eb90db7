* range_bias alone in its high range: current of 31 DAC units on its VBP, drains held at VDD - 0.6 V

vdd vdd 0 {vdd}
vrange range 0 {vdd}
iiref iref 0 0.3u
vout out 0 {vdd - 0.6}
xbias vdd 0 iref range vbp range_bias

* DAC unit, as trim_dac draws it: two 0.42/9 halves in series through mid, with their
* junction areas. It is repeated by instance, because copies made with m share one
* mismatch draw.
.subckt unit d g s
xa mid g s s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xb d g mid s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* full scale: all 31 units on
xunit1 out vbp vdd unit
xunit2 out vbp vdd unit
xunit3 out vbp vdd unit
xunit4 out vbp vdd unit
xunit5 out vbp vdd unit
xunit6 out vbp vdd unit
xunit7 out vbp vdd unit
xunit8 out vbp vdd unit
xunit9 out vbp vdd unit
xunit10 out vbp vdd unit
xunit11 out vbp vdd unit
xunit12 out vbp vdd unit
xunit13 out vbp vdd unit
xunit14 out vbp vdd unit
xunit15 out vbp vdd unit
xunit16 out vbp vdd unit
xunit17 out vbp vdd unit
xunit18 out vbp vdd unit
xunit19 out vbp vdd unit
xunit20 out vbp vdd unit
xunit21 out vbp vdd unit
xunit22 out vbp vdd unit
xunit23 out vbp vdd unit
xunit24 out vbp vdd unit
xunit25 out vbp vdd unit
xunit26 out vbp vdd unit
xunit27 out vbp vdd unit
xunit28 out vbp vdd unit
xunit29 out vbp vdd unit
xunit30 out vbp vdd unit
xunit31 out vbp vdd unit

.save i(vout)

.control
op
let full_scale = 1e6 * i(vout)
echo "full_scale_high_ua = $&full_scale"
.endc
.end
