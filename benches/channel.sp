* burnish-trim whole channel: sequencer and pixel register in Icarus, tester ramps INP and reads the line
.param strobe=10u

* tester: a masked write, then START of the default sweep
* Strobe 1 (10 us) samples WRITE with pixel 165's pattern (MASK high, SIGN low, code 21),
* strobe 2 writes it, strobe 3 (30 us) samples START, and strobe 4 enters phase 0.
vstart start 0 pwl(0 0 25u 0 25.005u {vdd} 35u {vdd} 35.005u 0)
vsweep sweep_sign 0 0
vwrite write 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
vw6 w6 0 {vdd}
vw5 w5 0 0
vw4 w4 0 {vdd}
vw3 w3 0 0
vw2 w2 0 {vdd}
vw1 w1 0 0
vw0 w0 0 {vdd}

* tester ramp, 0.78 to 0.96 V at 21.2 mV/us in every fire phase, back low for the read phase
* It clears 5 sigma of the pair's offset on both sides of every sweep, and its steep rise
* from a low start reaches the top code only after VBP has settled from the code step. It
* falls back 0.5 us before the next strobe, because an INP edge on a strobe edge makes
* d_cosim stop on a time reversal. The first ramp, from 20.5 us, meets the masked pattern.
vramp inp_src 0 pwl(0 0.78 20.5u 0.78 29u 0.96 29.5u 0.78 40.5u 0.78) r=20.5u
rinp inp_src inp 100k

.include $ROOT/benches/pixel.inc

.control
set num_threads=1
tran 20n 1325u 0 50n
let unit_gm_over_id = (i(vgm_drain_low) - i(vgm_drain_high)) / (1e-3 * (i(vgm_drain_low) + i(vgm_drain_high)))
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(inp) v(out) v(hit) i(vtline) v(xdut.vbp) v(xdut.x) unit_gm_over_id v(others)
.endc
.end
