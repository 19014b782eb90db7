* burnish-trim SIGN sweep: the low range from level -31 to +31, sequencer and pixel register in Icarus
.param strobe=10u

* tester: START of the SIGN sweep at strobe 1 (10 us), so strobe 2 enters phase 0
vstart start 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
vsweep sweep_sign 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
vwrite write 0 0
vw6 w6 0 0
vw5 w5 0 0
vw4 w4 0 0
vw3 w3 0 0
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 0

* tester ramp of the SIGN sweep, 0.80 to 0.98 V at 21.2 mV/us in every fire phase
* The thresholds now rise with the level, so the ramp reaches 5 sigma of the pair's offset
* above level +31's and starts 5 sigma below level -31's. It falls back 0.5 us before the
* next strobe, because an INP edge on a strobe edge makes d_cosim stop on a time reversal.
vramp inp_src 0 pwl(0 0.80 20.5u 0.80 29u 0.98 29.5u 0.80 40.5u 0.80) r=20.5u
rinp inp_src inp 100k

.include $ROOT/benches/pixel.inc

.control
set num_threads=1
tran 20n 1285u 0 50n
let unit_gm_over_id = (i(vgm_drain_low) - i(vgm_drain_high)) / (1e-3 * (i(vgm_drain_low) + i(vgm_drain_high)))
set wr_singlescale
set wr_vecnames
wrdata sign.dat v(inp) v(out) v(hit) i(vtline) v(xdut.vbp) v(xdut.x) unit_gm_over_id v(others)
.endc
.end
