Test sequencer in Icarus through XSPICE d_cosim, driven strobe by strobe

.param vdd=1.8 period=10u

vdd vdd 0 {vdd}

* tester
vstb stb 0 pulse(0 {vdd} {period} 5n 5n {period/2-5n} {period})
vrst rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1u 0 1.005u {vdd})
vstart start 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
* address 165, the pixel that tb/seq_pixel.sv brings out
va7 a7 0 {vdd}
va6 a6 0 0
va5 a5 0 {vdd}
va4 a4 0 0
va3 a3 0 0
va2 a2 0 {vdd}
va1 a1 0 0
va0 a0 0 {vdd}

* sequencer
* RST_N must fall after time zero. d_cosim sets every Verilog input to 0 before
* the always blocks wait on it, so a reset held low from the start is never
* seen. The flops then stay unknown while the outputs still read 0 here.
* signoff fills in $ROOT. By hand, put in the project path, which must be in
* lowercase because ngspice lowers the case of sim_args.
aseq_in [stb rst_n start a7 a6 a5 a4 a3 a2 a1 a0]
+ [seq_stb seq_rst_n seq_start seq_a7 seq_a6 seq_a5 seq_a4 seq_a3 seq_a2 seq_a1 seq_a0] seq_in
aseq [seq_stb seq_rst_n seq_start seq_a7 seq_a6 seq_a5 seq_a4 seq_a3 seq_a2 seq_a1 seq_a0]
+ [seq_d4 seq_d3 seq_d2 seq_d1 seq_d0 seq_range seq_test seq_others seq_done] seq_icarus
aseq_out [seq_d4 seq_d3 seq_d2 seq_d1 seq_d0 seq_range seq_test seq_others seq_done]
+ [seq_pin_d4 seq_pin_d3 seq_pin_d2 seq_pin_d1 seq_pin_d0 seq_pin_range seq_pin_test seq_pin_others seq_pin_done] seq_out
.model seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* output pins
rd4 seq_pin_d4 d4 1k
rd3 seq_pin_d3 d3 1k
rd2 seq_pin_d2 d2 1k
rd1 seq_pin_d1 d1 1k
rd0 seq_pin_d0 d0 1k
rrange seq_pin_range range 1k
rtest seq_pin_test test 1k
rothers seq_pin_others others 1k
rdone seq_pin_done done 1k
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
crange range 0 20f
ctest test 0 20f
cothers others 0 20f
cdone done 0 20f

.control
set num_threads=1
save vdd stb start done test others range d4 d3 d2 d1 d0
tran 10n 1355u 0 200n

let half = v(vdd)[0] / 2
let code = (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let phase = (v(range) gt half) * 64 + code * 2 + (v(test) gt half)

* strobes from the one that sampled START to the one that raised DONE
meas tran t_start when v(start)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let points = length(time)
let rising = (v(stb)[1,points-1] gt half) * (v(stb)[0,points-2] le half)
let window = (time[1,points-1] gt t_start) * (time[1,points-1] le t_done)
let strobes_to_done = mean(rising * window) * (points - 1)
echo "strobes_to_done = $&strobes_to_done"

* outputs in the middle of a few phases
meas tran t_first when v(stb)=$&half rise=1 td=$&t_start
meas tran t_second when v(stb)=$&half rise=2 td=$&t_start
let period = t_second - t_first
foreach p 0 1 2 63 64 127
  let at = t_first + ($p + 0.5) * period
  meas tran code_p$p find code at=$&at
  meas tran phase_p$p find phase at=$&at
end

* state after DONE
let settle = t_done + 100n
meas tran test_max_after_done max v(test) from=$&settle
meas tran code_max_after_done max code from=$&settle
meas tran done_min_after_done min v(done) from=$&settle
meas tran others_max max v(others)
echo "others_max_v = $&others_max"
let test_low_after_done = test_max_after_done lt half
let done_held = done_min_after_done gt half
echo "test_low_after_done = $&test_low_after_done"
echo "done_held = $&done_held"
.endc

.end
