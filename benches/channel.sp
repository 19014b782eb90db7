* burnish-trim whole channel: sequencer in Icarus, tester ramps INP and reads the line
.include $ROOT/spice/channel.spice
.param strobe=10u

vdd vdd 0 {vdd}
iref iref 0 0.3u
ibias vdd ibias 0.375u
vinn inn 0 0.9

* tester strobe, reset, start and the bench pixel's address (165, 1010 0101)
vstb stb 0 pulse(0 {vdd} {strobe} 5n 5n {strobe/2-5n} {strobe})
vrst rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1u 0 1.005u {vdd})
vstart start 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
va7 a7 0 {vdd}
va6 a6 0 0
va5 a5 0 {vdd}
va4 a4 0 0
va3 a3 0 0
va2 a2 0 {vdd}
va1 a1 0 0
va0 a0 0 {vdd}

* sequencer, seen through tb/seq_pixel.sv: this pixel's TEST and the other 255 folded
* RST_N needs a falling edge after time zero: d_cosim sets every Verilog input
* to 0 before the always blocks wait, so a reset held low from the start is missed.
aseq_in [stb rst_n start a7 a6 a5 a4 a3 a2 a1 a0]
+ [seq_stb seq_rst_n seq_start seq_a7 seq_a6 seq_a5 seq_a4 seq_a3 seq_a2 seq_a1 seq_a0] seq_in
aseq [seq_stb seq_rst_n seq_start seq_a7 seq_a6 seq_a5 seq_a4 seq_a3 seq_a2 seq_a1 seq_a0]
+ [seq_d4 seq_d3 seq_d2 seq_d1 seq_d0 seq_range seq_test seq_others seq_done] seq_icarus
aseq_out [seq_d4 seq_d3 seq_d2 seq_d1 seq_d0 seq_range seq_test seq_others seq_done]
+ [pin_d4 pin_d3 pin_d2 pin_d1 pin_d0 pin_range pin_test pin_others pin_done] seq_out
.model seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* sequencer pins to the channel, through driver resistance and wire
rd4 pin_d4 d4 1k
rd3 pin_d3 d3 1k
rd2 pin_d2 d2 1k
rd1 pin_d1 d1 1k
rd0 pin_d0 d0 1k
rrange pin_range range 1k
rtest pin_test test 1k
rothers pin_others others 1k
rdone pin_done done 1k
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
crange range 0 20f
ctest test 0 20f
cothers others 0 20f
cdone done 0 20f

* the other pixels' steer inverter, lumped: others high would turn their gates on
xothers others 0 0 vdd vdd others_b sky130_fd_sc_hd__inv_1

* tester ramp, 0.78 to 0.96 V at 21.2 mV/us, back low for the read phase
* It clears 5 sigma of the pair's offset on both sides of every sweep, and its steep rise
* from a low start reaches the top code only after VBP has settled from the code step. It
* falls back 0.5 us before the next strobe, because an INP edge on a strobe edge makes
* d_cosim stop on a time reversal.
vramp inp_src 0 pwl(0 0.78 10.5u 0.78 19u 0.96 19.5u 0.78 30.5u 0.78) r=10.5u
rinp inp_src inp 100k

* the line: forced at VDD - 0.6 V, loaded by 255 off pixels
vtline tline_force 0 {vdd-0.6}
rtline tline_force tline 1k
.include $ROOT/build/offgates.inc

xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test inp inn tline out channel
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save inp out vtline#branch xdut.vbp xdut.x others
* a range_bias diode unit: the DAC unit's device at the DAC unit's current
save @m.xdut.xbias.xmunit_main1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xbias.xmunit_main1.msky130_fd_pr__pfet_01v8[id]
tran 20n 1300u 0 50n
let unit_gm_over_id = abs(@m.xdut.xbias.xmunit_main1.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xbias.xmunit_main1.msky130_fd_pr__pfet_01v8[id])
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(inp) v(out) i(vtline) v(xdut.vbp) v(xdut.x) unit_gm_over_id v(others)
.endc
.end
