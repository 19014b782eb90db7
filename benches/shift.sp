* disc alone, loaded as in the channel: threshold shift with the low range's full-scale current in X

vdd vdd 0 {vdd}
vinn inn 0 0.9
vinp inp 0 0.9
ibias vdd ibias 0.375u
itrim vdd x 0

xdisc vdd 0 inp inn ibias x y vbn disc
xout vdd 0 x vbn out out_stage
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vdd)

* threshold on INP without trim current and with 31 x 0.3 uA / 32 into X
set found = 0
foreach trim 0 0.290625u
  alter itrim dc = $trim
  set low = 0.8
  set high = 0.95

  * OUT rests high and falls on a hit, so the bracket must hold one crossing
  set bracket = 1
  alter vinp dc = $low
  op
  if v(out) < v(vdd)/2
    echo "error: OUT low at the bottom of the bracket, trim $trim"
    set bracket = 0
  end
  destroy all
  alter vinp dc = $high
  op
  if v(out) > v(vdd)/2
    echo "error: OUT high at the top of the bracket, trim $trim"
    set bracket = 0
  end
  let found = $found + $bracket
  set found = "$&found"
  destroy all

  * 0.15 V / 2^13 is under 20 uV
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
  let threshold = ($low + $high) / 2
  set threshold_$found = "$&threshold"
end

* printed only when both searches had a true bracket, so a missing figure fails the row
if $found = 2
  let shift = ($threshold_1 - $threshold_2) * 1000
  echo "threshold_untrimmed_v = $threshold_1"
  echo "threshold_trimmed_v = $threshold_2"
  echo "low_mv = $&shift"
end
.endc
.end
