* burnish-trim channel: one pixel's threshold trim

.subckt channel VDD VSS IREF IBIAS RANGE D4 D3 D2 D1 D0 TEST SIGN INP INN TLINE OUT
xbias VDD VSS IREF RANGE VBP range_bias
xdac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM trim_dac
xsteer VDD VSS ITRIM X Y TLINE TEST SIGN steer
xdisc VDD VSS INP INN IBIAS X Y VBN disc
xout VDD VSS X VBN OUT out_stage

* estimated wire loads of the blocks still drawn only as schematics; trim_dac's own
* wiring on VBP and ITRIM comes with its extracted netlist
cx X VSS 5f
cy Y VSS 5f
ctline TLINE VSS 20f
.ends channel
