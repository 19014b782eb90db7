# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.
Figures name the run that showed them, and whether trim_dac was a schematic or extracted from
its layout. The other blocks are schematics throughout.

## Long bit switches spoiled the ramped thresholds

The first trim_dac scaled the bit switches in length with the bit weight (0.42/1.25 for the
MSB up to 0.42/20 for the LSB), so that every bit ran at the same current density. On the
whole-channel bench at tt the firing levels of odd codes came out 3 to 5 mV high, the low
range lost monotonicity every second code, and only 44 of 64 codes passed (ramped DNL 4.1 LSB
low, 2.1 LSB high; `signoff sim signoff/channel.toml channel --corner tt --samples 0`). The DC
transfer bench saw nothing wrong (DNL 0.014 LSB).

The LSB switch held about 50 fC of channel charge, several microseconds of its own 9.4 nA, and
that charge moves every time the bit toggles at the start of a fire phase. The same switch also
fell into a model bin whose Pclm goes negative at ss, so the transfer bench stopped at
slow_cold with a fatal BSIM4 parameter error.

Every bit switch is now 0.42/0.5 (the range_bias switches too, to keep the diode's drain path
equal). At the trip point X sits near VDD - 0.5 V, so an on switch is in triode and its size
hardly moves the unit drains. After the change all 64 codes passed at tt, slow_cold and
fast_hot.

## One wide device could not stand for 255 off gates

The test-line load of the other pixels was first one pfet of 255 times the gate's width
(1020 um). The kit's models are binned on total width, with `nf` too, so ngspice found no
model and every channel and testline run stopped. `m=` on the kit subcircuit was ruled out
because it is not passed on to the junctions and mismatch. The load is now 255 repeated
instances written by tools/offgates.py.

## A reset held low from time zero is never seen by the sequencer

Under d_cosim every Verilog input starts at 0 before the always blocks wait for an edge, so a
reset that is low from t = 0 gives no falling edge and the flops stay unknown, while the pins
still read 0 V. The benches pull RST_N low at 0.2 us and release it at 1 us.

## Test-side PMOS too narrow at slow_cold

With a 2/0.5 test-side PMOS, V(ITRIM) - V(TLINE) reached 121 mV at slow_cold, high range,
code 31 (testline bench), above the 0.1 V that the design review allows. The line error was
still only 0.07% of full scale, but the margin was gone. The PMOS is now 4/0.5.

## Tail current 3 to 7% low

With 20 tail units against the 5-unit VBN diode the tail carried 1.45 uA at tt and 1.39 uA in
one mismatch sample, because the tail sits at about 0.2 V of VDS against the diode's VGS. Full
scale then reached 0.41 to 0.42 of the tail (transfer bench, `full_scale_over_tail`), above the
0.4 that keeps the pair straight. The tail now has 22 units: 1.59 uA at tt and 0.36 to 0.37 of
full scale at all three corners, for 0.15 uA more supply current.

## Ramped firing levels run late with code

On the channel bench the firing level on the ramp (about 13 mV/us through 100 kOhm) lies 7 mV
above the DC threshold at code 0 and 9.6 to 10.4 mV above it at code 31 (tt low range and
slow_cold high range). Before firing, X rests near VDD, so the on units sit in triode and only
come out of it as X falls toward the trip point. The charge they release and the kick on VBP
grow with the number of units on. This costs about 1 LSB of INL in the high range and up to
0.76 LSB of DNL, which the own ramp rows hold to the specification's limits. Three attempts
are recorded, all on the channel bench at tt, slow_cold and fast_hot without mismatch:

| attempt | change | ramped DNL low / high (LSB), worst corner | ramped INL high (LSB) | kept |
|---|---|---|---|---|
| 1 | every bit switch 0.42/0.5 (see above) | 0.76 / 0.57 | 1.04 | yes |
| 2 | mirror load and output PMOS lvt at L = 0.5 (same W/L), for less capacitance on X | 0.24 / 0.25 at tt and slow_cold, but at fast_hot X rose to within 0.3 V of VDD, the DAC starved and 35 of 64 codes failed | 1.13 | no |
| 3 | mirror load and output PMOS pfet_01v8 at L = 0.5, X near VDD - 1 V | 0.95 / 0.84 | 1.25 | no |

Decoupling on VBP was not tried: the DAC block bench shows a 20 mV kick on VBP at an MSB edge,
and about 20 pF would be needed to cut it tenfold, which a pixel cannot hold. Keeping the units
saturated while X rests high removes the cause, but it changes the architecture and needed its
own review.

That review (finding R9 in doc/design_review.rst) swapped the pair's inputs instead. INP now
drives M1 on the diode side and INN drives M2, so X rests low near the pair's common source and
every unit stays saturated until the decision. On the same bench without mismatch, with the
ramp moved to 0.82 to 0.93 V and trim_dac as a schematic, ramped DNL fell to 0.14, 0.04 and
0.28 LSB (low) and 0.06, 0.05 and 0.11 LSB (high) at tt, slow_cold and fast_hot, and ramped INL
to 0.26, 0.28 and 0.29 LSB (`signoff sim signoff/channel.toml channel --corner
tt,slow_cold,fast_hot --samples 0 --schematic`).

## Drain wiring of the first drawn array spoiled the ramped thresholds

The first layout of trim_dac drew the units with their 18 um gates lying along the rows, so each
row was 190 um long and all five drain tracks ran side by side along it at 0.3 um spacing. The
extraction gave 20, 32, 45, 84 and 118 fF on DRAIN0 to DRAIN4, 7 to 42 fF of coupling between
neighbouring drain tracks and 37 fF from DRAIN4 to VBP. DRC and LVS were clean and the array's
own DNL row was met (0.32 LSB worst of ten samples), yet the channel bench at tt with this array
gave ramped DNL 1.28 LSB (low) and 0.58 LSB (high), ramped INL 1.11 LSB and a VBP settling
margin of -0.5 us. At fast_hot only 58 codes passed.

While the discriminator decides, X climbs by about a volt and the on bits' drain nets follow it
through their switches. Their capacitance is not in proportion to the bit weight, so the load on
X, and with it the firing level on the ramp, moved by bit rather than by code. Copies of the
extracted netlist with some capacitors taken out, run on the same bench, showed where it came
from: without the drain-to-drain coupling the low-range DNL was 0.57 LSB, without the drain
nets' capacitance to VDD, VSS, VBP and ITRIM 0.88 LSB, and without both 0.14 LSB, the schematic's
figure.

The array is now drawn with the units standing vertically, about 31 by 130 um. Each drain drops
onto a short metal-2 track of its own, with a VDD shield between tracks, only bits 3 and 4 need
vertical buses, and the switches sit level with the middle channel, so the LSB's path is under a
micron. DRAIN0 to DRAIN4 carry 1.7, 3.0, 4.4, 13.6 and 24.7 fF, with DRAIN4 padded so that it is
not lighter than twice DRAIN3, the worst drain-to-drain coupling is 0.9 fF, and DRAIN4 to VBP
1.5 fF. The channel bench at tt gives ramped DNL 0.12 and 0.08 LSB and INL 0.28 LSB again.

## Thin settling margin with the ramp from 0.82 V

With the array drawn, VBP took 1.8 us to settle within 0.1 LSB after the MSB step, while the top
code's decision at fast_hot started 1.8 us after its strobe, so the margin row was met by only
0.05 us (`signoff run signoff/channel.toml`, extracted trim_dac). The tester's ramp now starts
at 0.80 V and rises at 15.9 mV/us, so the first decision comes 2.6 us or more after the strobe
and the margin is at least 0.79 us at every corner and crossing. The firing level of code 0
(0.924 V at fast_hot) stays 11 mV below the ramp's top.

## An INP edge on a strobe edge stopped d_cosim

A first version of that ramp fell back to 0.80 V exactly at the read strobe. At slow_cold the
channel bench then stopped at 620 us with "time reversal in Icarus Shim VPI": ngspice rejected a
time step after Icarus had already taken the strobe event, and d_cosim cannot step back. The ramp
now falls 0.5 us before the strobe, as the first cut's did.

## A follower deck of 100 whole discriminators took minutes

The model bench first measured the pair's offset spread on 100 copies of the whole disc cell
(3100 devices), each wired as a follower. One operating point took 163 s at tt, too long for a
bench that runs at every corner and again under a planted fault. The deck now copies only
disc's pair and mirror load, from the cell's own device lines in the netlist, onto a bench tail
of the measured tail current. It takes 3 s, and the offset sigma came out 3.54 mV against
3.38 mV from the whole cells, both from 100 draws at tt.

## The noise analysis stopped without an error

The first .noise run found no AC value on the INP source, printed "noise simulation(s)
aborted" and returned without an error, so the model bench failed only later when it found no
spectrum. The bench's INP source now carries `ac 1`, and it finds the spectrum by its plot title
because plots are numbered across the whole ngspice session.

## The CI script stopped on its own search for the flow

.ci/run looks for the OpenROAD flow folder with `find ... | head -n 1` when FLOW_HOME is unset.
Under `set -o pipefail` the deeper search was cut short by head, find exited with SIGPIPE and
the script ended at once with status 1 and no message (first CI run of the finished
sequencer). Both searches now end in `|| true`, and the script still fails with a message when
the folder it found holds no flow.

## The tester's ramp stopped short of the offset

With the ramp from 0.80 V to 0.935 V at 15.9 mV/us, code 0 fired at 0.924 V at fast_hot, 10.8 mV
below the ramp's top, which is 3.1 sigma of the pair's 3.5 mV offset (`signoff sim
signoff/channel.toml channel --corner fast_hot --samples 0`, before the clamp). About one die in
five would have a pixel whose code 0 never fires. Raising the top alone at the same slope would
have reached the top code earlier after its code step. The ramp now runs from 0.78 V to 0.96 V at
21.2 mV/us, so that it crosses the low thresholds later. It cleared code 0 by 30.6 mV there
before the clamp, and by 43.4 mV with it (CI run of commit f4b706d).

## A weak-inversion pair law over-predicted the bow

The first predictive model took the tail current and gm at balance and used the atanh law of a
pair in weak inversion. It met the code error rows but missed the high range's INL bow by 0.16
to 0.21 LSB against the 0.1 LSB row (model bench at the three corners, lvt output stage). The pair
runs at an inversion coefficient of 2.5 to 3.4, where the real pair compresses less. The EKV law
of two devices on one source, with n from gmbs/gm and the inversion coefficient from gm/Id of the
same operating point, brought the bow to 0.080 LSB or less in the CI run of commit f4b706d.

## The model bench ran the kit's model checks at every operating point

The shared ngspice library never reads signoff's .spiceinit, so every operating point in the
command benches ran the kit's model parameter checks and printed about 150 000 lines at
slow_cold. The model bench took 101 s there. measure/ngspice.py now sets ng_nomodcheck, which
brought it to 52 s without moving any figure beyond the fifth digit.

## A clamp on the lvt output stage cost offset spread and noise

The first clamp replicated the lvt output PMOS (two 0.64/2 lvt units at 75 nA) and held X 0.1 V
above a trip that lay only 0.33 V below VDD at fast_hot. In that room a clamp device can only
sink the tail plus full scale if it already carries 0.23 to 0.25 uA at the trip. That current
raised every threshold by 18 to 22 mV, added 3.7 mV rms to the offset (5.3 mV in all, 30 samples
of disc and out_stage at tt), and loaded X with a few microsiemens, which took the whole-channel
noise estimate from 64 to 320 uV rms at tt. The replica had to be narrow, because at 1.25 um it
sat 36 mV above the trip, and the clamp device had to be long, because at L = 1 um its current at
the trip spread from 178 to 286 nA across corners. Three replica copies feeding X cancelled the
offset but made X leave rest 20 mV early on the ramp. The output PMOS is now regular-threshold,
so it trips about 1 V below VDD, and the clamp sits 0.45 V above the trip, where it carries a few
picoamperes at the trip and adds neither offset nor noise.

## X's edges kicked the clamp's gate

At fast_hot X's rising edge coupled through MC onto its gate and lifted X's top by about 21 mV
during the first part of a hit. A MOS capacitor (lvt 8/4) from the gate to VDD holds it.

## The clamp's bias branch ran out of headroom at slow_cold

With the replica diode, MG and the 75 nA load stacked from VDD, MG's body on VDD raised its
threshold so far that CLAMP_GATE sat at 0.04 V at slow_cold and the load units fell into triode.
MG's body is now on its source, which leaves 0.2 V there.

## A smaller output PMOS let the MSB step fire the channel

A 10/1 output PMOS in place of 20/2 cut the falling-edge lag of the recovery bench from 14 to
11 mV, but it also cut X's capacitance. At slow_cold the charge that the MSB's 16 drains dump
into X at the code step then lifted X from 0.11 V to 0.61 V, past the 0.54 V trip, and OUT fell
for 30 ns right after the strobe. The channel post script stopped on that firing (`signoff sim
signoff/channel.toml channel --corner slow_cold --samples 0`). With the 20/2 device the kick
reaches 0.31 V, and it stays.

## The long X-side gate fault went unseen

The planted fault that drew steer's X-side gate at L = 10 um was caught by the model's range row
while X tripped at VDD - 0.6 V. With the trip about 1 V below VDD the NMOS half carries the
current with 1.1 V of gate drive at slow_cold, and the patched channel's high range was 48.05 mV
with and without the fault (model bench at the three corners). The design no longer cares about
that slip, so the fault was replaced by one it does feel: range_bias's extra switch left on in
both ranges, which halves the high range's shift and moves the model's own high-range figures.

## The SIGN sweep's ramped levels stepped across zero

The first SIGN mode steered ITRIM off X whenever SIGN was high, and nothing took its place. On
the sign bench's ramp (21.2 mV/us) the firing levels of SIGN high then ran early against those of
SIGN low, so the step from level 0 to level +1 came out 0.37, 0.26 and 0.42 LSB short at tt,
slow_cold and fast_hot, the worst step of the sweep at tt and fast_hot (ramped DNL 0.37, 0.25 and
0.41 LSB, `signoff sim signoff/channel.toml sign --corner CORNER --samples 0`, levels read from
OUT). The DC transfer bench saw nothing, with DNL across zero of 0.05 LSB at most and the two
code-0 thresholds equal to the microvolt.

X lags the ramp by about 20 mV, set by how fast it can slew from rest to the trip, and ITRIM's
wiring and junctions (about 9 fF) slow it whenever they hang on X. A short ramp of code 0 in
both signs fired 0.27, 0.22 and 0.40 mV earlier with SIGN high, and 10 fF added on X moved the
level by 0.43 mV at fast_hot. steer now hangs a 1/1 PMOS capacitor on X through an NMOS switch
on ENXB whenever the X-side gate is off. The two code-0 levels then differ by 0.02 mV at most,
and the sign bench gives ramped DNL of 0.07, 0.08 and 0.12 LSB. The capacitor stands for ITRIM's
extracted load, so it must follow the drawings of trim_dac and steer.

## Levels read from HIT were blurred by the simulator's steps

The first post scripts of the whole-circuit benches took each firing level where the pixel's HIT
rose through half supply. HIT is a kit gate's output and switches within one time step, and on
a quiet ramp the steps grow to 50 ns, 1 mV of INP, so the interpolated crossing wandered by a
few tenths of a millivolt from code to code. The channel bench's ramped DNL rose from 0.05 to
0.26 LSB at slow_cold and the SIGN sweep's read 0.30 LSB there, with no change in the circuit
(`make test` on commit dbdf849). The level is now OUT's, whose fall is smooth across the steps,
and HIT only has to rise in the same fire phase. Rerunning the post scripts on the same waveforms
gave 0.05, 0.06 and 0.10 LSB (low range) and 0.07, 0.08 and 0.12 LSB (SIGN sweep) at tt,
slow_cold and fast_hot.

## A switch column at the array's edge gave the LSB five times the drain capacitance of the MSB

The first drawing of the folded array kept the bit switches in a column on the left, with the
bits interleaved along the rows and the LSB unit at the centre. Each bit's drain track then ran
from the switch column to its farthest unit, so bit 0's single unit carried a 13 um track and
bit 4's sixteen units shared one about twice as long. From the extracted netlist (`make
drain-caps`) the drain nets carried 3.02, 1.98, 1.34, 0.95 and 0.60 fF a unit for bits 0 to 4,
against 1.1 to 1.7 fF in the standing-unit drawing. Charge on an off bit's drain is dumped into X
when the bit turns on, so a spread out of proportion to the weights spaces the ramped thresholds
unevenly (R18).

The switches now sit in one row across the middle of the drain channel, under the LSB. Every bit
is centred on that row, the low bits innermost and bit 4 at the row ends, so each bit's track
grows with its weight. Bits 0 and 1 drop straight onto their switches, and bit 4's tracks run
under VDD plates on metal3 because its units still have the shortest share of track. The drain
nets now carry 0.74, 0.86, 1.00, 0.89 and 0.67 fF a unit, within 20% of their mean of 0.83 fF.

## The unit's gm/Id had no device left to probe once range_bias was drawn

The whole-circuit and recovery decks turned VBP's movement into LSB with the gm/Id of
range_bias's first diode unit, read by its instance name. The extracted netlist of the drawn
block names its devices X0, X1 and so on, so those vectors vanished. The decks now include
benches/unit_gm.inc: two folded units outside the circuit, their gates 1 mV either side of VBP
through a voltage-controlled source and their drains at VDD - 0.6 V, whose currents give gm/Id
without loading VBP. At tt the channel bench's VBP settle time is 1.775 us, as before
(`signoff sim signoff/channel.toml channel --corner tt --samples 0`).

## The redrawn array's own DNL row misses at one mismatch sample

With the folded array drawn as it now stands, trim_dac.toml's array_dnl reads 0.55, 0.56 and
0.52 LSB at tt, slow_cold and fast_hot in sample 2, against at most 0.5 LSB, while the other 27
runs stay below 0.24 LSB (`signoff run signoff/trim_dac.toml`). Without mismatch the array's DNL
is 0.008 LSB. The bit currents of the ten samples at tt give a unit sigma of 2.5 to 3.3% across
the bits, the same as `make unit-mismatch` (2.55 and 2.76%), and sample 2 draws bit 4 1.7% low
and bit 3 2.5% high, so the MSB carry falls 0.55 LSB short. The first folded drawing, which only
differed in placement, read at most 0.25 LSB, and the standing-unit drawing 0.35 LSB: each drawing
numbers its devices differently, so the same seeds land on other devices. The row is open in
signoff/pending. A unit large enough to make such a draw rare (about 1.6 times the gate area for
a quarter less sigma) does not fit the area goals of trim_dac and range_bias.

## Folded units slowed every DC bench by gmin stepping

The folded unit's inner node carries no current when its bit is off, and neither does an end
dummy's. An operating point started from 0 V then failed Newton's iteration in more than half the
ops of the transfer bench and fell back to dynamic gmin stepping (838 of 1532 ops, against 129
before), so transfer at tt took 173 s against 30 s for the standing-unit array. A `.nodeset` of
every inner node at VDD removed most of the gmin stepping but doubled the time, and neither
`itl1` nor `rshunt` helped, so the benches stay as they are and CI takes longer (README, run
times).

The threshold search was later moved to DC sweeps of INP (see "The DC benches' threshold search
ran an operating point from scratch at every step" below), which recovered most of that time.

## The DC benches' threshold search ran an operating point from scratch at every step

Every step of the bisection on INP was an `op`, which ngspice starts from scratch. With the folded
units each one took about 90 Newton iterations, and at the threshold, where X sits at its highest
gain, many fell back to gmin stepping, so one sweep of 32 codes took 28 s at tt. A DC sweep starts
each point from the last one in a few iterations. measure/fixture.py now sweeps the bracket at
0.25 mV, then 20 uV across the crossing, and interpolates OUT's fall through VDD/2. The 32
thresholds of a sweep land within 5 uV of the bisection's and take 13 s, and the transfer bench
at tt went from 173 s to 85 s (`signoff sim signoff/channel.toml transfer --corner tt --samples
0`). The figures read at a threshold (the current into X, the MSB unit's VSD, the pair's margins)
are now taken from the fine sweep's vectors rather than from one more operating point.

The testline bench also carried the 255 idle pixels' off gates in the channel's deck, 510 devices
that made each search five times slower although they hang between two forced nodes (the line and
the idle pixels' ITRIM) and so change nothing in the channel. They are now simulated alone and
their current is added to every line reading. testline at tt went from 255 s to 75 s with the
same figures to 0.0002% of full scale.

## A supply ripple moves the firing level on the ramp by more than half an LSB

The ripple bench (20 mV peak to peak at 110 kHz on VDD, the tester's ramp crossing code 16's
threshold at eight phases of it) reads a spread of the firing level of 0.37, 0.77 and 0.27 LSB
at tt, slow_cold and fast_hot with every block extracted, against 0.5 LSB (`signoff sim
signoff/channel.toml ripple --corner tt,slow_cold,fast_hot --samples 0`). The DC slope is only
1.9 mV/V at slow_cold. The decision on the ramp is slew-limited: X must climb from its rest near
the pair's source to a trip set about 1 V below VDD, and out_stage's output PMOS M1 (20/2.3 in
four fingers) puts about 0.3 pF of gate on X, so the firing level lies 17 mV past the DC
threshold at slow_cold, and the ripple moves the trip, and with it that lag, with its phase.

Four attempts on copies of the tree, each with every block extracted:

| attempt | ripple spread, tt / slow_cold / fast_hot | whole-circuit bench |
|---|---|---|
| M1 2.5/0.69, the same trip, on its own island | 0.20 / 0.41 / 0.07 LSB | at slow_cold OUT fires at the MSB code step; ramped DNL 0.39 LSB low range at tt |
| the same with 200 fF on OUT | not rerun | 64 codes at every corner; ramped DNL 0.25 LSB low range and 0.49 LSB on the SIGN screen at fast_hot |
| M1 5/0.92, the same trip | 0.10 / 0.16 / 0.11 LSB | at slow_cold OUT fires at the MSB code step; ramped DNL 0.12 to 0.16 LSB elsewhere |
| the same with 150 fF on OUT | not rerun | 64 codes; ramped DNL 0.20 LSB low range and 0.42 LSB on the SIGN screen at fast_hot |

A smaller M1 leaves X about 45 to 70 fF, and the bit that turns on dumps the charge of its drain
net, which sat at VDD while the bit was off (about 28 fC for bit 4), into X. X then rose 0.6 V,
past the trip, for about 50 ns (0.73 V against a trip of 0.54 V at slow_cold, high range, code
16), and OUT fired at the code step. A capacitor on OUT hid that firing but not the disturbance,
and the ramped DNL grew with a pattern that follows the bits that toggle. The design therefore
keeps the 20/2.3 output PMOS, and the row stays open in signoff/pending. The kick must be removed
where it starts: units that always conduct, steered between ITRIM and a dump node by a second
switch a bit, keep every drain net at the cascode's level, after which M1 can shrink to 5/0.92.
The disc's interdigitated mirror also couples X and Y by 1.4 fF, which alone added about 0.1 LSB
at slow_cold in the first attempt (0.31 LSB with that one capacitor removed from the extracted
netlist).

## Blocks drawn as fingers trip elsewhere

The kit bins its models on finger width. out_stage's output PMOS drawn as four 5 um fingers at
L = 2 tripped 12 mV higher than one 20/2 device, and the clamp's replica in 5 um fingers sat 9 mV
high, so both lengths were retuned with the fingers simulated as drawn. disc's pair, drawn ABBA
as two 1 um fingers a side, moves the shift at the low range's full scale by 0.1 to 0.6 mV
against one 2 um device (`signoff sim signoff/disc.toml shift --samples 0` against a copy of the
schematic with the pair split); splitting the mirror moves nothing.

## Magic's own rule check passed what signoff's full rules failed

The layout scripts run Magic's DRC while they draw, and it reported no error on disc while
signoff's full Magic rules and KLayout both found li.3 (the via procedure's 0.33 um li pad within
0.14 um of the next drain row's li) and licon.14 (n-taps 0.105 um from the mirror dummies' gate
contacts). The rows' contacts now use a cut that widens only metal1 along the row, and the taps
moved out by 0.085 um. In steer the same check let through poly.7 (a step in a diffusion strip's
width within 0.25 um of a gate), licon.9 with psdm.5a (a poly contact 0.19 um from p diffusion)
and mcon.2 on M6's 0.34 um contact pitch, and a label on bare diffusion came back from GDS on
the wrong layer type, so its net lost its name. `drc listall why` lists nothing unless the top
cell is selected first, while `drc list count total` counts the errors.

## A planted fault on one half of a transmission gate was not caught

With steer drawn, the fault that holds the X-side gate off had to move from the schematic into
the layout as well. Holding only the NMOS half off changed nothing in steer's line bench: with X
held at its trip level, ITRIM rose until the PMOS half carried the whole current, and the units
stayed saturated, so the line error stayed at 0.2% of full scale. The fault now holds both halves
off, in the schematic and in the layout alike, and steer_line_error fails at every corner
(`signoff run signoff/steer.toml`).
