* disc and out_stage threshold against trim current


* supplies and references
vdd vdd 0 {vdd}
vinn inn 0 0.9
vinp inp 0 0.9
ibias vdd ibias 0.375u
itrim vdd x 0

* block under test
xdisc vdd 0 inp inn ibias x y vbn disc
xout vdd 0 x vbn out out_stage
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(x) v(vdd)

* threshold search for each trim current; figures end in 0, 1, 2 for 0, 0.29 and 0.58 uA
set step = 0
foreach trim 0 0.29u 0.58u
  alter itrim dc = $trim
  set low = 0.8
  set high = 0.95

  * OUT rests high and falls on a hit
  alter vinp dc = $low
  op
  if v(out) < v(vdd)/2
    echo "error: OUT low at the bottom of the bracket, trim $trim"
  end
  alter vinp dc = $high
  op
  if v(out) > v(vdd)/2
    echo "error: OUT high at the top of the bracket, trim $trim"
  end
  destroy all

  * 0.15 V / 2^13 is below 20 uV
  repeat 13
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vinp dc = $middle
    op
    if v(out) < v(vdd)/2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end

  * operating point at the trip
  let threshold = ($low + $high) / 2
  set threshold = "$&threshold"
  alter vinp dc = $threshold
  op
  let gm_id = @m.xdisc.xm2.msky130_fd_pr__nfet_01v8[gm] / @m.xdisc.xm2.msky130_fd_pr__nfet_01v8[id]
  let tail = (@m.xdisc.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdisc.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e6
  let stage = abs(@m.xout.xm1.msky130_fd_pr__pfet_01v8[id]) * 1e6
  let pair_margin = @m.xdisc.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdisc.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin = @m.xdisc.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdisc.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
  let common = @m.xdisc.xmt1.msky130_fd_pr__nfet_01v8[vds]
  echo "threshold_v$step = $threshold"
  echo "m2_gm_id$step = $&gm_id"
  echo "tail_ua$step = $&tail"
  echo "stage_ua$step = $&stage"
  echo "x_v$step = $&v(x)"
  echo "common_v$step = $&common"
  echo "m2_vds_minus_vdsat_v$step = $&pair_margin"
  echo "tail_vds_minus_vdsat_v$step = $&tail_margin"
  set threshold_$step = $threshold
  let step = $step + 1
  set step = "$&step"
  destroy all
end

* size of the shift from the untrimmed threshold (the threshold falls with trim current)
let shift_low = ($threshold_0 - $threshold_1) * 1000
let shift_high = ($threshold_0 - $threshold_2) * 1000
echo "shift_0p29_mv = $&shift_low"
echo "shift_0p58_mv = $&shift_high"
.endc
.end
