* steer alone in the high range: line current against the current into X, and into Y

.csparam supply={vdd}

vdd vdd 0 {vdd}
iref vbp 0 0.3u
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vtest test 0 0
vsign sign 0 0
vtline tline 0 {vdd - 0.6}
vy y y_level 0

* X is moved to its trip level once out_stage below has shown it
vx x 0 {vdd / 2}

xdac vdd 0 vbp d4 d3 d2 d1 d0 itrim trim_dac
xdut vdd 0 itrim x y tline test sign steer

* DAC unit, as trim_dac draws it: two 0.42/9 halves in series through mid, with their
* junction areas. It is repeated by instance, because copies made with m share one
* mismatch draw.
.subckt unit d g s
xa mid g s s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xb d g mid s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* bench diode of the high range, 16 units
xdiode1 vbp vbp vdd unit
xdiode2 vbp vbp vdd unit
xdiode3 vbp vbp vdd unit
xdiode4 vbp vbp vdd unit
xdiode5 vbp vbp vdd unit
xdiode6 vbp vbp vdd unit
xdiode7 vbp vbp vdd unit
xdiode8 vbp vbp vdd unit
xdiode9 vbp vbp vdd unit
xdiode10 vbp vbp vdd unit
xdiode11 vbp vbp vdd unit
xdiode12 vbp vbp vdd unit
xdiode13 vbp vbp vdd unit
xdiode14 vbp vbp vdd unit
xdiode15 vbp vbp vdd unit
xdiode16 vbp vbp vdd unit

* X's trip level and Y's: out_stage as drawn, fed from the VBN of disc as drawn, with the
* pair balanced at INN. X's trip is the input at which OUT crosses VDD/2, and Y is held at
* the mirror node's level at balance.
vinn inn 0 0.9
ibias vdd ibias 0.375u
xdisc vdd 0 inn inn ibias x_balance y_balance vbn disc
vtrip trip_x 0 {vdd / 2}
xout vdd 0 trip_x vbn trip_out out_stage
ey y_level 0 y_balance 0 1

.save i(vx) i(vy) i(vtline) v(trip_out) v(y_balance)

.control
* results live in the constant plot, so they survive each new analysis
let codes = 32
let into_x = vector(codes)
let into_y = vector(codes)
let on_line = vector(codes)
let code = 0
let bit = 0
let half = supply / 2
let trip = 0
let y_held = 0
let full_scale = 31 * 0.3e-6 / 16
let err_high = 0
let err_sign_high = 0
let x_full_scale = 0

* X's trip level
dc vtrip 0.2 1.6 2m
meas dc trip_v when v(trip_out)=$&half
let trip = trip_v
alter vx dc = $&trip
destroy all

let code = 1
while code < codes
  foreach index 0 1 2 3 4
    let bit = floor(code / 2^$index) - 2 * floor(code / 2^($index + 1))
    alter vd$index dc = $&bit * $&supply
  end

  * into X, then into Y with SIGN high
  alter vtest dc = 0
  alter vsign dc = 0
  op
  let into_x[code] = i(vx)
  alter vsign dc = $&supply
  op
  let into_y[code] = i(vy)
  let y_held = v(y_balance)

  * onto the line with TEST high
  alter vsign dc = 0
  alter vtest dc = $&supply
  op
  let on_line[code] = i(vtline)
  destroy all
  let code = code + 1
end

let err_high = 100 * maximum(abs(on_line[1,31] - into_x[1,31])) / full_scale
let err_sign_high = 100 * maximum(abs(on_line[1,31] - into_y[1,31])) / full_scale
let y_held = supply - y_held
let x_full_scale = 1e6 * into_x[31]
echo "x_full_scale_ua = $&x_full_scale"
echo "y_below_vdd_v = $&y_held"
echo "err_high_pct = $&err_high"
echo "err_sign_high_pct = $&err_sign_high"
.endc
.end
