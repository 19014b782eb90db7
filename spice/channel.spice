* burnish-trim channel: one pixel's threshold trim

.subckt channel VDD VSS IREF IBIAS RANGE D4 D3 D2 D1 D0 TEST SIGN INP INN TLINE OUT
xbias VDD VSS IREF RANGE VBP range_bias
xdac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM trim_dac
xsteer VDD VSS ITRIM X_STEER Y_STEER TLINE TEST SIGN steer
xdisc VDD VSS INP INN IBIAS X Y VBN disc
xout VDD VSS X VBN OUT out_stage

* steer's outputs reach X and Y through zero-volt sources, which the benches read as the
* trim current into each
vinto_x X_STEER X 0
vinto_y Y_STEER Y 0

* Wires between the blocks, estimated from the floor plan of `make floorplan`: the half
* perimeter around the blocks' centres, or for TLINE from steer's centre to the pixel's
* edge, on minimum-width metal2 at 78 aF/um to substrate. Each block brings its own wiring.
* VBP 31 um, ITRIM 33 um, X 40 um, Y 18 um, VBN 30 um, TLINE 18 um
cvbp VBP VSS 2.4f
citrim ITRIM VSS 2.6f
cx X VSS 3.1f
cy Y VSS 1.4f
cvbn VBN VSS 2.3f
ctline TLINE VSS 1.4f
* from pixel_cfg: the D lines 33 um each, SIGN and TEST 41 um each
cd4 D4 VSS 2.6f
cd3 D3 VSS 2.6f
cd2 D2 VSS 2.6f
cd1 D1 VSS 2.6f
cd0 D0 VSS 2.6f
csign SIGN VSS 3.2f
ctest TEST VSS 3.2f
.ends channel
