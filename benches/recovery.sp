* burnish-trim recovery after a hit, high range, codes 16 and 31
.include $ROOT/spice/channel.spice
.param inn=0.9 rest=0.8 hit={inn+0.1} large={inn+0.4} edge=20n

vdd vdd 0 {vdd}
iref iref 0 0.3u
ibias vdd ibias 0.375u
vinn inn 0 {inn}

* code 0, then 16 at 1 us and 31 at 41 us, with 5 ns edges
vd4 pin_d4 0 pwl(0 0 1u 0 1.005u {vdd})
vd3 pin_d3 0 pwl(0 0 41u 0 41.005u {vdd})
vd2 pin_d2 0 pwl(0 0 41u 0 41.005u {vdd})
vd1 pin_d1 0 pwl(0 0 41u 0 41.005u {vdd})
vd0 pin_d0 0 pwl(0 0 41u 0 41.005u {vdd})
vrange pin_range 0 {vdd}
vtest pin_test 0 0
vsign pin_sign 0 0

* driver resistance, and RANGE's wire; the channel holds the D lines', TEST's and SIGN's
rd4 pin_d4 d4 1k
rd3 pin_d3 d3 1k
rd2 pin_d2 d2 1k
rd1 pin_d1 d1 1k
rd0 pin_d0 d0 1k
rrange pin_range range 1k
rtest pin_test test 1k
rsign pin_sign sign 1k
crange range 0 20f

* Each code gets 6 us for VBP to settle from the code step, a 1 us hit, and then a ramp of
* 2 mV/us up through the threshold and back down. The X node's time constant is about 1 us,
* so a faster ramp would show that lag on both edges rather than the threshold itself. A hit
* from the front end lands far above a threshold that sits within 0.1 V of INN, and
* INN + 0.1 V already puts X onto the clamp at every corner. The last pulse, INN + 0.4 V,
* switches the whole tail onto the clamp. benches/recovery_post.py keeps its own table of
* these times, so change both together.
vinp inp_src 0 pwl(
+ 0 {rest} 7u {rest} {7u+edge} {hit} 8u {hit} {8u+edge} {rest}
+ 10u {rest} {10u+edge} 0.855 25u 0.885 40u 0.855 {40u+edge} {rest}
+ 47u {rest} {47u+edge} {hit} 48u {hit} {48u+edge} {rest}
+ 50u {rest} {50u+edge} 0.825 67.5u 0.86 85u 0.825 {85u+edge} {rest}
+ 87u {rest} {87u+edge} {large} 88u {large} {88u+edge} {rest})
rinp inp_src inp 100k

* the line, forced by the tester
vtline tline_force 0 {vdd-0.6}
rtline tline_force tline 1k

xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test sign inp inn tline out channel
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
.include $ROOT/benches/unit_gm.inc

.control
set num_threads=1
save inp out xdut.x xdut.vbp xdut.xout.trip vgm_drain_low#branch vgm_drain_high#branch
save v.xdut.vinto_x#branch
tran 10n 89.5u 0 20n
* positive for current from ITRIM into X, which the post script checks against k LSB
let into_x = i(v.xdut.vinto_x)
let unit_gm_over_id = (i(vgm_drain_low) - i(vgm_drain_high)) / (1e-3 * (i(vgm_drain_low) + i(vgm_drain_high)))
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(inp) v(out) v(xdut.x) v(xdut.vbp) v(xdut.xout.trip) into_x unit_gm_over_id
.endc
.end
