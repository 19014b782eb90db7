* gm/Id of a DAC unit. The drawn range_bias keeps no device names to probe, so two
* replicas outside the circuit, gates 1 mV either side of VBP, give the slope.
.subckt gm_unit d g s
xa mid g s s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xb d g mid s sky130_fd_pr__pfet_01v8 L=9 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

egm_gate gm_gate 0 xdut.vbp 0 1
vgm_low gm_gate gm_low 1m
vgm_high gm_high gm_gate 1m
xgm_low gm_drain_low gm_low vdd gm_unit
xgm_high gm_drain_high gm_high vdd gm_unit
vgm_drain_low gm_drain_low 0 {vdd - 0.6}
vgm_drain_high gm_drain_high 0 {vdd - 0.6}
.save vgm_drain_low#branch vgm_drain_high#branch
