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
vitrim itrim 0 dc 0.8 pulse(0.8 0.8 0 1n 1n 1 2)

xbias vdd 0 iref range vbp range_bias
xdac vdd 0 vbp d4 d3 d2 d1 d0 itrim trim_dac

.save i(vitrim) v(vdd) v(vbp) v(xdac.drain4) v(xdac.drain0) v(xbias.drain_main)

.control
set num_threads=1

* results live in the constant plot, so they survive each new op
let supply = 1.8
let codes = 32
let current = vector(codes)
let code = 0
let value = 0
let lsb_nominal = 0
let full_scale = 0
let lsb = 0
let deviation = 0
let deviation_nominal = 0
let gain_error = 0
let vsd_msb = 0
let vsd_lsb = 0
let vsd_diode = 0
let vbp_level = 0
let test_current = 0
let test_vsd_msb = 0
let change = 0
let test_level = supply - 0.6
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0

foreach units 16 32
  if $units = 16
    set name = high
    alter vrange dc = 1.8
  else
    set name = low
    alter vrange dc = 0
  end
  let lsb_nominal = 0.3e-6 / $units
  alter vitrim dc = 0.8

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

  * full scale, linearity, unit headroom at code 31
  let full_scale = current[31]
  let lsb = (current[31] - current[0]) / 31
  let deviation = maximum(abs(current - current[0] - lsb * vector(codes))) / lsb
  let deviation_nominal = maximum(abs(current - lsb_nominal * vector(codes))) / lsb_nominal
  let gain_error = 100 * (full_scale / (31 * lsb_nominal) - 1)
  let vsd_msb = v(vdd) - v(xdac.drain4)
  let vsd_lsb = v(vdd) - v(xdac.drain0)
  let vsd_diode = v(vdd) - v(xbias.drain_main)
  let vbp_level = v(vbp)
  let value = current[0]
  echo "$name range full scale $&full_scale A, gain error against 31 x IREF/$units $&gain_error %"
  echo "$name range code 0 current $&value A"
  echo "$name range largest deviation from k x endpoint LSB $&deviation LSB"
  echo "$name range largest deviation from k x IREF/$units $&deviation_nominal LSB"
  echo "$name range VBP $&vbp_level V"
  echo "$name range unit VSD at code 31: MSB $&vsd_msb V, LSB $&vsd_lsb V, diode $&vsd_diode V"

  * test-mode voltage at full scale
  alter vitrim dc = $&test_level
  op
  let test_current = i(vitrim)
  let test_vsd_msb = v(vdd) - v(xdac.drain4)
  let change = 100 * (test_current - full_scale) / full_scale
  echo "$name range full scale at ITRIM = VDD - 0.6 V $&test_current A, MSB unit VSD $&test_vsd_msb V"
  echo "$name range test mode minus circuit $&change % of full scale"
end

* VBP kick, low range: MSB edge at 2 us, ITRIM step to the test voltage at 12 us
alter vrange dc = 0
alter vd4 dc = 0
alter vd3 dc = 1.8
alter vd2 dc = 1.8
alter vd1 dc = 1.8
alter vd0 dc = 1.8
alter vitrim dc = 0.8
alter @vd4[pulse] = [ 0 1.8 2u 1n 1n 30u 60u ]
alter @vitrim[pulse] = [ 0.8 1.2 12u 1n 1n 30u 60u ]

* Gear, because trapezoidal integration rings on the ITRIM source current after the switch edge.
option method=gear noinit
tran 10n 22u
meas tran vbp_before find v(vbp) at=1.9u
meas tran vbp_low min v(vbp) from=2u to=12u
meas tran vbp_settled find v(vbp) at=11.9u
meas tran itrim_settled find i(vitrim) at=11.9u
let band = 1.01 * itrim_settled
meas tran itrim_in_band when i(vitrim)=$&band cross=last from=2.1u to=12u
meas tran vbp_test_low min v(vbp) from=12u to=22u
meas tran vbp_test_high max v(vbp) from=12u to=22u
let kick = 1000 * (vbp_low - vbp_before)
let settle = 1e6 * (itrim_in_band - 2e-6)
let test_kick_down = 1000 * (vbp_test_low - vbp_settled)
let test_kick_up = 1000 * (vbp_test_high - vbp_settled)
echo "MSB edge: VBP dips $&kick mV, ITRIM within 1% of final after $&settle us"
echo "ITRIM step to VDD - 0.6 V: VBP moves $&test_kick_down mV / +$&test_kick_up mV"
.endc
.end
