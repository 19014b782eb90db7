Test sequencer and the bench pixel's register in Icarus through XSPICE d_cosim, strobe by strobe

.param vdd=1.8 period=10u

vdd vdd 0 {vdd}

* tester
* Strobe 1 (10 us) samples WRITE to pixel 165 with MASK low, SIGN high and code 22, and
* strobe 2 lands it. Strobe 3 (30 us) starts the default sweep, strobe 140 (1400 us) the
* SIGN sweep.
vstb stb 0 pulse(0 {vdd} {period} 5n 5n {period/2-5n} {period})
vrst rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1u 0 1.005u {vdd})
vstart start 0 pwl(0 0 25u 0 25.005u {vdd} 35u {vdd} 35.005u 0 1395u 0 1395.005u {vdd} 1405u {vdd} 1405.005u 0)
vsweep sweep_sign 0 pwl(0 0 1395u 0 1395.005u {vdd} 1405u {vdd} 1405.005u 0)
vwrite write 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
* address 165, the pixel that tb/seq_pixel.sv brings out
va7 a7 0 {vdd}
va6 a6 0 0
va5 a5 0 {vdd}
va4 a4 0 0
va3 a3 0 0
va2 a2 0 {vdd}
va1 a1 0 0
va0 a0 0 {vdd}
* data 011 0110
vw6 w6 0 0
vw5 w5 0 {vdd}
vw4 w4 0 {vdd}
vw3 w3 0 0
vw2 w2 0 {vdd}
vw1 w1 0 {vdd}
vw0 w0 0 0

* sequencer and register
* RST_N must fall after time zero. d_cosim sets every Verilog input to 0 before
* the always blocks wait on it, so a reset held low from the start is never
* seen. The flops then stay unknown while the outputs still read 0 here.
* signoff fills in $ROOT. By hand, put in the project path, which must be in
* lowercase because ngspice lowers the case of sim_args.
aseq_in [stb rst_n start sweep_sign write a7 a6 a5 a4 a3 a2 a1 a0 w6 w5 w4 w3 w2 w1 w0]
+ [q_stb q_rst_n q_start q_sweep q_write q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 q_w6 q_w5 q_w4 q_w3 q_w2 q_w1 q_w0] seq_in
aseq [q_stb q_rst_n q_start q_sweep q_write q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 q_w6 q_w5 q_w4 q_w3 q_w2 q_w1 q_w0]
+ [q_d4 q_d3 q_d2 q_d1 q_d0 q_sign q_mask q_range q_test q_others q_done] seq_icarus
aseq_out [q_d4 q_d3 q_d2 q_d1 q_d0 q_sign q_mask q_range q_test q_others q_done]
+ [d4 d3 d2 d1 d0 sign mask range test others done] seq_out
.model seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* pin loads
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
csign sign 0 20f
cmask mask 0 20f
crange range 0 20f
ctest test 0 20f
cothers others 0 20f
cdone done 0 20f

.control
set num_threads=1
save vdd stb start done test others range sign mask d4 d3 d2 d1 d0
tran 10n 2700u 0 200n

let half = v(vdd)[0] / 2
let code = (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let phase = (v(range) gt half) * 64 + code * 2 + (v(test) gt half)
let level = code * (2 * (v(sign) gt half) - 1)
let masked = v(mask) gt half

* the register after the run-mode write, and before it
meas tran write_code find code at=25u
meas tran write_sign find v(sign) at=25u
meas tran write_mask find v(mask) at=25u
meas tran reset_mask find v(mask) at=5u
echo "after_write: code = $&write_code, sign_v = $&write_sign, mask_v = $&write_mask (before: mask_v = $&reset_mask)"

* strobes from the one that samples START to the one that raises DONE, each sweep
let points = length(time)
let rising = (v(stb)[1,points-1] gt half) * (v(stb)[0,points-2] le half)
foreach sweep 1 2
  meas tran t_start when v(start)=$&half rise=$sweep
  meas tran t_done when v(done)=$&half rise=$sweep
  let window = (time[1,points-1] gt t_start) * (time[1,points-1] le t_done)
  let strobes = mean(rising * window) * (points - 1)
  echo "strobes_to_done_$sweep = $&strobes"
end

* default sweep: phase number from RANGE, D and TEST in the middle of a few phases
foreach p 0 1 2 63 64 127
  let at = 45u + $p * 10u
  meas tran phase_p$p find phase at=$&at
  meas tran mask_p$p find masked at=$&at
end

* SIGN sweep: the signed level of a few phases, from -31 through 0 to +31
foreach p 0 1 61 62 64 125
  let at = 1415u + $p * 10u
  meas tran level_p$p find level at=$&at
  meas tran range_p$p find v(range) at=$&at
end

* after each sweep: the pixel back in the reset state
meas tran code_after_default find code at=1335u
meas tran mask_after_default find masked at=1335u
meas tran code_after_sign find code at=2695u
meas tran mask_after_sign find masked at=2695u
meas tran others_max max v(others)
echo "others_max_v = $&others_max"
.endc

.end
