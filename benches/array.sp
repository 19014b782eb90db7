* trim_dac alone: output current at every code in both ranges, ITRIM held at VDD - 0.6 V

.csparam supply={vdd}

vdd vdd 0 {vdd}
iref vbp 0 0.3u
vitrim itrim 0 {vdd - 0.6}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdut vdd 0 vbp d4 d3 d2 d1 d0 itrim trim_dac

* DAC unit, two 0.42/9 halves in series through mid, with their junction areas. It is
* repeated by instance, because copies made with m share one mismatch draw.
.subckt unit d g s
xa mid g s s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xb d g mid s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* bench diode: 16 units, and 16 more joined through rjoin in the low range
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
xdiode17 extra vbp vdd unit
xdiode18 extra vbp vdd unit
xdiode19 extra vbp vdd unit
xdiode20 extra vbp vdd unit
xdiode21 extra vbp vdd unit
xdiode22 extra vbp vdd unit
xdiode23 extra vbp vdd unit
xdiode24 extra vbp vdd unit
xdiode25 extra vbp vdd unit
xdiode26 extra vbp vdd unit
xdiode27 extra vbp vdd unit
xdiode28 extra vbp vdd unit
xdiode29 extra vbp vdd unit
xdiode30 extra vbp vdd unit
xdiode31 extra vbp vdd unit
xdiode32 extra vbp vdd unit
rjoin extra vbp 1

.save i(vitrim)

.control
* results live in the constant plot, so they survive each new op
let codes = 32
let current = vector(codes)
let code = 0
let bit = 0
let lsb = 0
let dnl = 0
let dnl_low = 0
let dnl_high = 0
let full_scale = 0

* 32 diode units make the low range, 16 the high range
foreach units 32 16
  if $units = 32
    alter rjoin 1
  else
    alter rjoin 1e12
  end

  let code = 0
  while code < codes
    foreach index 0 1 2 3 4
      let bit = floor(code / 2^$index) - 2 * floor(code / 2^($index + 1))
      alter vd$index dc = $&bit * $&supply
    end
    op
    let current[code] = i(vitrim)
    let code = code + 1
  end

  * endpoint LSB, DNL of every step
  let lsb = (current[31] - current[0]) / 31
  let dnl = maximum(abs((current[1,31] - current[0,30]) / lsb - 1))
  if $units = 32
    let dnl_low = dnl
  else
    let dnl_high = dnl
    let full_scale = 1e6 * current[31]
  end
end

echo "dnl_low_lsb = $&dnl_low"
echo "dnl_high_lsb = $&dnl_high"
echo "full_scale_ua = $&full_scale"
if dnl_low > dnl_high
  echo "dnl_lsb = $&dnl_low"
else
  echo "dnl_lsb = $&dnl_high"
end
.endc
.end
