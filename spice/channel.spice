* burnish-trim channel: one pixel's threshold trim

.subckt channel VDD VSS IREF IBIAS RANGE D4 D3 D2 D1 D0 TEST SIGN INP INN TLINE OUT
xbias VDD VSS IREF RANGE VBP range_bias
xdac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM trim_dac
xsteer VDD VSS ITRIM X Y TLINE TEST SIGN steer
xdisc VDD VSS INP INN IBIAS X Y VBN disc
xout VDD VSS X VBN OUT out_stage

* Estimated wire loads of the blocks still drawn only as schematics. The drawn blocks
* bring their own wiring, so VBP carries only the link from range_bias's port to
* trim_dac's riser, the two blocks side by side (about 10 um of metal2).
cvbp VBP VSS 1f
cx X VSS 5f
cy Y VSS 5f
ctline TLINE VSS 20f
.ends channel
