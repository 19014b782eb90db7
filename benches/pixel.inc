* burnish-trim bench pixel: sequencer and register in Icarus, the channel, its hit gate and the line
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
iref iref 0 0.3u
ibias vdd ibias 0.375u
vinn inn 0 0.9

* tester strobe, reset, and the bench pixel's address (165, 1010 0101)
vstb stb 0 pulse(0 {vdd} {strobe} 5n 5n {strobe/2-5n} {strobe})
vrst rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1u 0 1.005u {vdd})
va7 a7 0 {vdd}
va6 a6 0 0
va5 a5 0 {vdd}
va4 a4 0 0
va3 a3 0 0
va2 a2 0 {vdd}
va1 a1 0 0
va0 a0 0 {vdd}

* sequencer and the bench pixel's register, seen through tb/seq_pixel.sv: one input and one
* output vector. RST_N needs a falling edge after time zero: d_cosim sets every Verilog input
* to 0 before the always blocks wait, so a reset held low from the start is missed.
aseq_in [stb rst_n start sweep_sign write a7 a6 a5 a4 a3 a2 a1 a0 w6 w5 w4 w3 w2 w1 w0]
+ [q_stb q_rst_n q_start q_sweep q_write q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 q_w6 q_w5 q_w4 q_w3 q_w2 q_w1 q_w0] seq_in
aseq [q_stb q_rst_n q_start q_sweep q_write q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 q_w6 q_w5 q_w4 q_w3 q_w2 q_w1 q_w0]
+ [q_d4 q_d3 q_d2 q_d1 q_d0 q_sign q_mask q_range q_test q_others q_done] seq_icarus
aseq_out [q_d4 q_d3 q_d2 q_d1 q_d0 q_sign q_mask q_range q_test q_others q_done]
+ [pin_d4 pin_d3 pin_d2 pin_d1 pin_d0 pin_sign pin_mask pin_range pin_test pin_others pin_done] seq_out
.model seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* register and sequencer pins to the channel through driver resistance; the channel holds
* the wires of the D lines, SIGN and TEST inside the pixel
rd4 pin_d4 d4 1k
rd3 pin_d3 d3 1k
rd2 pin_d2 d2 1k
rd1 pin_d1 d1 1k
rd0 pin_d0 d0 1k
rsign pin_sign sign 1k
rmask pin_mask mask 1k
rrange pin_range range 1k
rtest pin_test test 1k
rothers pin_others others 1k
rdone pin_done done 1k
cmask mask 0 20f
crange range 0 20f
cothers others 0 20f
cdone done 0 20f

* the other pixels' steer inverter, lumped: others high would turn their gates on
xothers others 0 0 vdd vdd others_b sky130_fd_sc_hd__inv_1

* the line: forced at VDD - 0.6 V, loaded by 255 off pixels
vtline tline_force 0 {vdd-0.6}
rtline tline_force tline 1k
.include $ROOT/build/offgates.inc

xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test sign inp inn tline out channel

* the pixel's hit output: MASK high holds it low whatever OUT does
xhit out mask 0 0 vdd vdd hit sky130_fd_sc_hd__nor2_1
xhitload hit 0 0 vdd vdd hitb sky130_fd_sc_hd__inv_1

.save inp out hit vtline#branch xdut.vbp xdut.x others
.include $ROOT/benches/unit_gm.inc
