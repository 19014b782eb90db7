* burnish-trim supply current, high range, code 31, idle then fired
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
iref iref 0 0.3u
* IBIAS is drawn from VDD so that I(vdd) counts both references
ibias vdd ibias 0.375u
vinn inn 0 0.9
vtline tline 0 {vdd-0.6}

* logic levels through a driver's output resistance
vhigh hi 0 {vdd}
rrange hi range 10k
rd4 hi d4 10k
rd3 hi d3 10k
rd2 hi d2 10k
rd1 hi d1 10k
rd0 hi d0 10k
vtest test_src 0 0
rtest test_src test 10k
vsign sign_src 0 0
rsign sign_src sign 10k

* input below code 31's threshold until 40 us, then 50 mV above code 0's
vinp inp_src 0 pwl(0 0.8 40u 0.8 40.1u 0.95)
rinp inp_src inp 100k

xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test sign inp inn tline out channel
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.save i(vdd) v(out)
.tran 50n 80u
.control
run
meas tran idle avg i(vdd) from=30u to=40u
meas tran fired avg i(vdd) from=70u to=80u
meas tran out_idle avg v(out) from=30u to=40u
meas tran out_fired avg v(out) from=70u to=80u
let idle_ua = -idle * 1e6
let fired_ua = -fired * 1e6
let idd = fired_ua
if idle_ua > fired_ua
  let idd = idle_ua
end
echo "idd_idle_ua = $&idle_ua"
echo "idd_fired_ua = $&fired_ua"
echo "idd_ua = $&idd"
echo "out_idle_v = $&out_idle"
echo "out_fired_v = $&out_fired"
.endc
.end
