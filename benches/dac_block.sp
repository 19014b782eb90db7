* range_bias driving trim_dac, every code in both ranges

.param iref=0.3u
vdd vdd 0 {vdd}
iref iref 0 {iref}
vrange range 0 {vdd}
vd4 d4 0 dc 0 pulse(0 0 0 1n 1n 1 2)
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vitrim itrim 0 dc {vdd-0.5} pulse({vdd-0.5} {vdd-0.5} 0 1n 1n 1 2)

xbias vdd 0 iref range vbp range_bias
ivbp 0 vbp dc 0 ac 1

* trip-level replica: disc for VBN, out_stage with X tied to OUT
ibias vdd ibias 0.375u
vinn inn 0 0.9
xdisc vdd 0 inn inn ibias x_balance y_balance vbn disc
xtrip vdd 0 trip vbn trip out_stage
xdac vdd 0 vbp d4 d3 d2 d1 d0 itrim trim_dac

.save i(vitrim) v(vdd) v(vbp) v(trip) v(xdac.drain4) v(xdac.drain0) v(xbias.drain_main)

.control
set num_threads=1

* Every result is declared here, before the first op, so it lives in the constant plot
* and survives the later ops. A later let then updates it in place.
let supply = 0
let codes = 32
let current = vector(codes)
let steps = vector(codes - 1)
let code = 0
let value = 0
let lsb_nominal = 0
let full_scale = 0
let lsb = 0
let dnl = 0
let inl = 0
let inl_nominal = 0
let gain_error = 0
let vsd_msb = 0
let vsd_lsb = 0
let vsd_diode = 0
let vbp_level = 0
let zero_code = 0
let test_current = 0
let test_vsd_msb = 0
let change = 0
let test_level = 0
let circuit_level = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let vbp_load = 0

* the corner's supply and X's trip level
op
let supply = v(vdd)
let test_level = supply - 0.6
let circuit_level = v(trip)
echo "trip_v = $&circuit_level"

* VBP's load at 10 MHz, where the diode's conductance is small beside the gates
ac lin 1 10meg 10meg
let vbp_load = 1e12 * imag(1 / v(vbp)) / (2 * pi * 10e6)
echo "vbp_load_pf = $&vbp_load"
echo "supply $&supply V, test line at $&test_level V"

foreach units 16 32
  if $units = 16
    set name = high
    alter vrange dc = $&supply
  else
    set name = low
    alter vrange dc = 0
  end
  let lsb_nominal = 0.3e-6 / $units
  alter vitrim dc = $&circuit_level

  * code sweep
  let code = 0
  while code < codes
    let bit4 = floor(code / 16) - 2 * floor(code / 32)
    let bit3 = floor(code / 8) - 2 * floor(code / 16)
    let bit2 = floor(code / 4) - 2 * floor(code / 8)
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit0 = code - 2 * floor(code / 2)
    alter vd4 dc = $&bit4 * $&supply
    alter vd3 dc = $&bit3 * $&supply
    alter vd2 dc = $&bit2 * $&supply
    alter vd1 dc = $&bit1 * $&supply
    alter vd0 dc = $&bit0 * $&supply
    op
    let current[code] = i(vitrim)
    let value = current[code]
    echo "$name range code $&code itrim $&value A"
    let code = code + 1
  end

  * full scale and linearity against the endpoint LSB
  let full_scale = current[31]
  let zero_code = current[0]
  let lsb = (current[31] - current[0]) / 31
  let steps = current[1,31] - current[0,30]
  let dnl = maximum(abs(steps / lsb - 1))
  let inl = maximum(abs(current - current[0] - lsb * vector(codes))) / lsb
  let inl_nominal = maximum(abs(current - lsb_nominal * vector(codes))) / lsb_nominal
  let gain_error = 100 * (full_scale / (31 * lsb_nominal) - 1)

  * unit headroom at code 31
  let vsd_msb = v(vdd) - v(xdac.drain4)
  let vsd_lsb = v(vdd) - v(xdac.drain0)
  let vsd_diode = v(vdd) - v(xbias.drain_main)
  let vbp_level = v(vbp)

  let value = full_scale * 1e6
  echo "full_scale_{$name}_ua = $&value"
  let value = zero_code * 1e12
  echo "zero_code_{$name}_pa = $&value"
  echo "gain_error_{$name}_pct = $&gain_error"
  echo "dnl_{$name}_lsb = $&dnl"
  echo "inl_{$name}_lsb = $&inl"
  echo "inl_nominal_{$name}_lsb = $&inl_nominal"
  echo "vbp_{$name}_v = $&vbp_level"
  echo "vsd_msb_circuit_{$name}_v = $&vsd_msb"
  echo "vsd_lsb_circuit_{$name}_v = $&vsd_lsb"
  echo "vsd_diode_{$name}_v = $&vsd_diode"

  * full scale with ITRIM held at the test-line voltage
  alter vitrim dc = $&test_level
  op
  let test_current = i(vitrim)
  let test_vsd_msb = v(vdd) - v(xdac.drain4)
  let change = 100 * (test_current - full_scale) / full_scale
  let value = test_current * 1e6
  echo "full_scale_test_{$name}_ua = $&value"
  echo "vsd_msb_test_{$name}_v = $&test_vsd_msb"
  echo "test_minus_circuit_{$name}_pct = $&change"
end

* VBP kick, low range: MSB edge at 2 us, ITRIM step to the test voltage at 12 us
alter vrange dc = 0
alter vd4 dc = 0
alter vd3 dc = $&supply
alter vd2 dc = $&supply
alter vd1 dc = $&supply
alter vd0 dc = $&supply
alter vitrim dc = $&circuit_level
alter @vd4[pulse] = [ 0 $&supply 2u 1n 1n 30u 60u ]
alter @vitrim[pulse] = [ $&circuit_level $&test_level 12u 1n 1n 30u 60u ]

* Gear, because trapezoidal integration rings on the ITRIM source current after the switch edge.
option method=gear noinit
tran 10n 22u
meas tran vbp_before_edge find v(vbp) at=1.9u
meas tran vbp_edge_min min v(vbp) from=2u to=12u
meas tran vbp_before_step find v(vbp) at=11.9u
meas tran itrim_final find i(vitrim) at=11.9u
let band = 1.01 * itrim_final
meas tran itrim_band_entry when i(vitrim)=$&band cross=last from=2.1u to=12u
meas tran vbp_step_min min v(vbp) from=12u to=22u
meas tran vbp_step_max max v(vbp) from=12u to=22u

* kick and dips as sizes, in mV
let kick = 1000 * (vbp_before_edge - vbp_edge_min)
let settle = 1e6 * (itrim_band_entry - 2e-6)
let test_dip = 1000 * (vbp_before_step - vbp_step_min)
let test_rise = 1000 * (vbp_step_max - vbp_before_step)
echo "vbp_kick_mv = $&kick"
echo "itrim_settle_us = $&settle"
echo "vbp_test_dip_mv = $&test_dip"
echo "vbp_test_rise_mv = $&test_rise"
.endc
.end
