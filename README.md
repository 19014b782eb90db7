# burnish-trim

burnish-trim is the per-pixel threshold trim of a hybrid pixel readout chip in SKY130 (sky130A,
1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the output node
of an NMOS-pair discriminator and so lowers the discriminator's threshold by about 24 mV (low
range) or 49 mV (high range) from code 0 to code 31. In test mode the same current is steered onto
a line shared by the whole matrix, where a production tester forces VDD - 0.6 V and reads it. The
channel runs from 1.62 to 1.98 V over 0 to 70 C.

With SIGN high the same current goes into the pair's diode node instead and raises the threshold
by the same law, so the five bits give 63 levels from -31 to +31 LSB. Each pixel keeps its code,
SIGN and a MASK bit in a small register (rtl/pixel_cfg.sv), which the tester-side sequencer
writes, and MASK holds the pixel's hit output at rest until the pixel has been tuned.

What sets the design apart is the unit array of the DAC. Its 31 unit sources and one spare sit in
two rows of 16 between dummy rows, each row ended by dummy units, so the LSB unit at the centre
sees the same surroundings as the MSB units at the row ends. Each unit is two 0.42/9 um devices
in series, folded side by side under the row's shared gate strip, and is sized for about 3%
current sigma at the low-range LSB of 9.4 nA. The bit switches sit in a row under the LSB, with
every bit centred on them, so each bit's drain wiring grows with its weight. All five analog
blocks are drawn in Magic (layout/), and they and the pixel register fit one 55 um pixel
(doc/floorplan.png). Every bench of the channel simulates the five extracted netlists.

The datasheet, with pins, conditions of use, the curves and the detailed records (mismatch,
crossings, the model's parameters, the layout), is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
        IREF 0.30 uA                              IBIAS 0.375 uA
              |                                        |
       +------v------+  VBP   +-------------+          |
RANGE->| range_bias  |------->|  trim_dac   |          |
       +-------------+        | 31 folded   |          |
                    D4..D0 -->| units       |          |
                              +------+------+          |
                                     | ITRIM           |
                              +------v------+          |
               TEST, SIGN --->|    steer    |---------------------> TLINE (shared line,
                              +--+-------+--+          |             forced to VDD - 0.6 V)
                                 | X     | Y           |
 INP (signal) ---------->+-------v-------v---+  VBN   +-----------+       +-----+
 INN (threshold) ------->|       disc        |------->| out_stage |--OUT->| NOR |--> HIT
                         +-------------------+   X    | and clamp |   MASK->|     |
                                                      +-----------+       +-----+
 pixel_cfg (per pixel, strobe-clocked): SEL WR DATA[6:0] -> D4..D0 SIGN MASK, HIT = OUT NOR MASK
 seq (tester side): STB RST_N START SWEEP_SIGN WRITE ADDR WDATA -> RANGE TEST[pixel] DATA WR SEL DONE
```

| block | source | ports | current |
|---|---|---|---|
| range_bias | xschem/range_bias.sch, layout/range_bias.tcl | VDD VSS IREF RANGE VBP | 0.30 uA reference |
| trim_dac | xschem/trim_dac.sch (written by tools/gen_trim_dac.py), layout/trim_dac.tcl | VDD VSS VBP D4 D3 D2 D1 D0 ITRIM | 0.58 uA full scale, high range |
| disc | xschem/disc.sch, layout/disc.tcl | VDD VSS INP INN IBIAS X Y VBN | 1.6 uA tail, 0.375 uA diode |
| out_stage | xschem/out_stage.sch, layout/out_stage.tcl | VDD VSS X VBN OUT | 1.2 uA, and 0.15 uA in the clamp's replica |
| steer | xschem/steer.sch, layout/steer.tcl | VDD VSS ITRIM X Y TLINE TEST SIGN | none |
| channel | spice/channel.spice | VDD VSS IREF IBIAS RANGE D4..D0 TEST SIGN INP INN TLINE OUT | 3.7 uA |
| pixel_cfg | rtl/pixel_cfg.sv | STB RST_N SEL WR DATA[6:0] OUT D[4:0] SIGN MASK HIT | logic, one a pixel |
| seq | rtl/seq.sv | STB RST_N START ADDR[7:0] SWEEP_SIGN WRITE WDATA[6:0] RANGE TEST[255:0] DONE DATA[6:0] WR SEL[255:0] | logic, tester side |

## Results

The figures below come from the CI run of commit 3089ffb (`bash .ci/run` on a fresh clone, 8
cores). disc.toml, out_stage.toml, range_bias.toml and steer.toml end SIGNOFF PASS. channel.toml
ends SIGNOFF OPEN on its own ripple row and trim_dac.toml on array_dnl, both missed at one corner
or sample and listed in signoff/pending. Every channel bench simulates the five blocks extracted
from their layouts (capacitance only), with estimated loads for the wires between them; signoff's
table says "on the schematic" for these rows because channel.toml is of kind "models". Rows with
mismatch take 10 fixed-seed samples at each corner (5 at tt for the whole-circuit row). The
first block of rows is the specification's, the second the blocks' own locked rows, the third
the project's own rows held to the specification's limits, and the last the stretch rows, which
gate nothing.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| DNL, low range | within 0.5 LSB | 0.29 LSB | slow_cold, sample 10 | transfer |
| DNL, high range | within 0.5 LSB | 0.24 LSB | tt, sample 10 | transfer |
| INL, high range, endpoint fit | within 1.0 LSB | 0.57 LSB | fast_hot, sample 10 | transfer |
| smallest step, low and high range | at least 0 | 0.71 and 0.76 LSB | slow_cold and tt, sample 10 | transfer |
| threshold shift, low range | at least 20 mV | 23.6 mV | slow_cold, sample 4 | transfer |
| threshold shift, high range | at least 30 mV | 48.2 mV | slow_cold, sample 4 | transfer |
| test-line error, low and high range | within 2% FS | 0.36 and 0.26% FS | fast_hot | testline |
| supply current, high range, code 31 | at most 8 uA | 3.71 uA | tt | supply |
| whole circuit, codes that work | 64 of 64 | 64 | every corner, and 5 mismatch samples at tt | channel |
| model's range against the transistors', low and high | within 5% | 1.54 and 0.98% | fast_hot | model |
| sequencer bench, failed checks | 0 | 0 | RTL in Icarus | seq |
| sequencer and pixel register outputs unknown after reset | 0 | 0 | RTL in Icarus | seq_reset |
| sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | 3.33 and 0.22 ns | routed layout | seq_flow |
| sequencer router violations | 0 | 0 | routed layout | seq_flow |
| array alone, DNL of its output current | within 0.5 LSB | 0.56 LSB, missed (signoff/pending) | slow_cold, sample 2 | array (trim_dac.toml) |
| range bias alone, 31 units' current in the high range | 0.34 to 0.60 uA | 0.582 uA | slow_cold | bias (range_bias.toml) |
| discriminator alone, shift at the low range's full scale | at least 20 mV | 24.1 mV | slow_cold, sample 2 | shift (disc.toml) |
| output stage alone, OUT's swing into the kit inverter | at least 90% of VDD | 99.7% | slow_cold | swing (out_stage.toml) |
| steering switch alone, line against the current into X | within 2% FS | 0.24% FS | fast_hot | line (steer.toml) |
| each block alone: DRC, LVS, extraction, LEF and area goal | clean, match, goal | clean, match; trim_dac 1114, range_bias 571, disc 387, out_stage 317, steer 56 um2 (goals 1200, 600, 400, 350, 80 um2) | layout | CELL.toml |
| ramped DNL, low and high range | within 0.5 LSB | 0.11 and 0.09 LSB | fast_hot and slow_cold | channel |
| ramped INL, high range | within 1.0 LSB | 0.34 LSB | slow_cold | channel |
| ramped shift, low and high range | at least 20 and 30 mV | 24.2 and 49.2 mV | slow_cold | channel |
| VBP settled before the first decision | margin above 0 | 0.90 us | fast_hot | channel |
| tester ramp's headroom on both sides of each sweep | at least 17.5 mV | 41.0 mV | fast_hot | channel |
| masked pixel stays silent while the discriminator fires | 1 | 1 | every corner | channel |
| model against the transistors at every code, low and high | within 5% of the span | 1.54 and 0.98% | fast_hot | model |
| model's INL against the transistors', high range | within 0.1 LSB | 0.083 LSB | fast_hot | model |
| VBP 1 us after a hit, as trim current | within 0.5 LSB | 0.031 LSB | fast_hot | recovery |
| firing level's spread over a 20 mV, 110 kHz supply ripple, low range, code 16 | within 0.5 LSB | 0.77 LSB, missed (signoff/pending); 0.37 at tt, 0.27 at fast_hot | slow_cold | ripple |
| SIGN mode: DNL over 63 levels, low and high range | within 0.5 LSB | 0.30 and 0.25 LSB | slow_cold and tt, sample 10 | transfer |
| SIGN mode: INL over 63 levels, high range | within 1.0 LSB | 0.82 LSB | slow_cold, sample 1 | transfer |
| SIGN mode: smallest step, low and high range | at least 0 | 0.70 and 0.75 LSB | slow_cold and tt, sample 10 | transfer |
| SIGN mode: shift from level 0 to +31, low and high range | at least 20 and 30 mV | 23.8 and 48.8 mV | slow_cold, sample 6 | transfer |
| SIGN screen: levels that work | 63 of 63 | 63 | every corner | sign |
| SIGN screen: ramped DNL over 63 levels | within 0.5 LSB | 0.20 LSB | fast_hot | sign |
| SIGN screen: ramp headroom | at least 17.5 mV | 33.8 mV | fast_hot | sign |
| SIGN screen: VBP settled before the first decision | margin above 0 | 1.15 us | fast_hot | sign |
| model's SIGN rise against the transistors', low range | within 5% | 0.54% | fast_hot | model |
| pixel register setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.68 and 0.13 ns | routed layout | pixel_cfg_flow |
| pixel register router violations | 0 | 0 | routed layout | pixel_cfg_flow |
| pixel register area, cells with taps and clock tree | printed | 308 um2 | routed layout | pixel_cfg_flow (stretch) |
| supply current at every corner | at most 8 uA | 3.76 uA | fast_hot | supply (stretch) |
| input-referred noise, an estimate from .noise of the whole channel | printed | 68.8 uV rms | slow_cold | model (stretch) |
| tuned over untuned dispersion, 16 x 16 matrix, 32 codes and 63 levels | below 0.2 | 0.079 and 0.080 | fast_hot | model (stretch) |
| DNL stretch, low and high range | within 0.25 LSB | 0.29 and 0.24 LSB | slow_cold and tt, sample 10 | transfer (stretch, low range missed, gates nothing) |

Six planted faults are caught, each a patch that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| x_gate_held_off | steer's X-side gate held off in its layout and schematic alike, so no trim current reaches X | steer_line_error of steer.toml at every corner: about 100% of full scale against at most 2% |
| x_mirror_swap | X and the mirror node Y swapped at disc's pair drains in its layout | LVS of disc.toml |
| extra_drains_on_main | range_bias's extra group drawn onto the main group's drain net, in layout and schematic alike | bias_full_scale of range_bias.toml at every corner: 0.29 uA against at least 0.34 uA, the extra units conducting in the high range too |
| done_one_strobe_early | the default sweep ends one phase early, so DONE rises on strobe 129 | seq_bench: 27 failed checks |
| mask_cleared_on_reset | pixel_cfg clears MASK on reset instead of setting it | seq_bench: 241002 failed checks |
| msb_drain_on_bit3 | one MSB unit's drain riser drawn onto the bit-3 track | LVS of trim_dac.toml |

![Threshold against code at tt](doc/transfer_tt.png)

The plot is the transfer bench at tt without mismatch (`make plots`). The thresholds are found
at DC to 20 uV, by a coarse sweep of INP and a fine one across OUT's fall. The channel bench instead reads them from OUT while INP is ramped at
21.2 mV/us through 100 kOhm, so its firing levels sit a little above the DC thresholds, nearly
the same for every code, which is what the ramped rows check.

## How it works

range_bias is a diode built from the DAC's own unit cells: 16 units in the high range and 32 in
the low range, so one unit carries IREF/16 = 18.75 nA or IREF/32 = 9.375 nA. Each DAC bit has its
units in plain mirrors from VBP, a small PMOS bit switch in the drain path and a local inverter,
so D is active high.

The discriminator's pair runs near gm/Id of 15 with a low-threshold PMOS mirror load. INP drives
M1 on the diode side and INN drives M2, whose drain X takes the trim current. While INP is below
threshold, M2 takes more than the mirror gives, so X rests low, near the pair's common source,
and every DAC unit stays saturated. On a hit X rises through the trip point of the output stage,
a regular-threshold PMOS common source that trips about 1 V below VDD. The threshold therefore
falls with code, as INN - I(k)/gm to first order. OUT rests high and falls on a hit.

At the trip the bit switches sit in saturation with their gates at ground, so they act as
cascodes: the unit drains stay near 1.1 V while ITRIM follows X lower down. The drain nets then
no longer swing with X during a decision, which is why the ramped DNL stays near a tenth of an
LSB.

steer connects ITRIM to X while TEST and SIGN are low, to disc's diode node Y while TEST is low
and SIGN high, and to TLINE while TEST is high. A local NOR and NAND decode the two inputs, so
exactly one of the three gates conducts. At the trip the X-side NMOS carries the current with
0.94 to 1.09 V of gate drive and 10 to 16 mV across it. The test-side PMOS is short and wide
(4/0.5) so that full scale passes at slow_cold, where the line at 1.02 V turns the NMOS half off.

### Bipolar trim

Current pushed into Y, the mirror's diode node, is taken from M1's share before the mirror copies
it to X, so M1 must carry that much more at the trip and the threshold rises as INN + I(k)/gm.
The law is the pair's own in both signs. The Y side comes out 0.5 to 2% steeper than the X side
(the model's small-signal `gain_y` is 1.017 to 1.021), so the SIGN figures are measured on their
own at every corner. Levels -31 to -1 are codes 31 to 1 with SIGN low, level 0 is code 0, and
levels +1 to +31 are codes 1 to 31 with SIGN high. In the low range the 63 levels then span
about 48 mV at 0.78 mV a level, which covers the pair's offset spread at half the high range's
step.

Y sits 0.30 to 0.62 V below VDD at the trip, much higher than X, so the Y-side gate is a PMOS
alone and the units keep less headroom than in the X mode: the MSB unit stays 0.14 V above
VDSAT at fast_hot. With INP far below threshold the pair's common source falls, M1 carries the
tail plus the trim current, and Y does not starve. At slow_cold, high range, code 31 and INP at
0.78 V, where the tester's ramp starts, the MSB unit still keeps 0.28 V above VDSAT.

X lags a ramp by about 20 mV, and ITRIM's own load (about 9 fF) slows X whenever it hangs on it.
With SIGN high ITRIM is off X, so steer hangs a small MOS capacitor on X in its place. Without it
the ramped levels stepped by up to half an LSB across zero (doc/failures.md).

### The clamp on X

On a hit the mirror pushes nearly the whole tail into X on top of the trim current. Left alone, X
would climb to within 0.08 V of VDD, the on DAC units would leave saturation, and their drains
would kick VBP and spoil the threshold for a couple of microseconds. The units need X below about
VDD - 0.19 V, so out_stage clamps X's high level with a device whose level follows the trip.

A replica of the output PMOS (MR, regular threshold, at 1/32 of its current density, 150 nA from
VBN) sets node TRIP 0.21 to 0.23 V above the trip level. A diode (MG) below it sets the gate of
the clamp device MC, an lvt PMOS whose source is X and whose drain is VSS. MC carries a few
picoamperes with X at the trip and 2.2 uA, the tail plus full-scale trim, with X 0.5 V higher.
X then stays at least 0.46 V below VDD at every corner, and a hit leaves VBP where it was.

Because the clamp carries almost nothing at the trip, it adds no offset, no mismatch and no
conductance at X there, so the threshold, its spread and the noise are the discriminator's own.
The price is that X has about 0.45 V to travel back from the clamp at the end of a hit. The
discriminator's X node has a time constant near 1 us, so on a slow falling ramp the falling edge
arrives a few millivolts late, just as the rising edge does. A DC sweep up and down through the
threshold shows no hysteresis.

The regular-threshold output stage leaves M2 0.24 V above saturation at slow_cold, against 0.71 V
with the lvt stage it replaced.

### Voltages at the trip point

High range, code 31, INP at the threshold (DC operating points of the channel, schematic blocks
with the extracted array).

| node | tt | slow_cold (1.62 V, 0 C) | fast_hot (1.98 V, 70 C) |
|---|---|---|---|
| INN | 0.9 V | 0.9 V | 0.9 V |
| pair source | 0.18 V | 0.15 V | 0.21 V |
| X at rest (INP at 0.78 V) | 0.19 V | 0.15 V | 0.24 V |
| X at the trip | 0.76 V (VDD - 1.04 V) | 0.52 V (VDD - 1.10 V) | 1.03 V (VDD - 0.95 V) |
| mirror node (M1's drain) | 1.33 V | 1.02 V | 1.68 V |
| TRIP, the clamp's replica | 0.98 V | 0.73 V | 1.26 V |
| X at the top of a hit at INN + 0.4 V | VDD - 0.55 V | VDD - 0.62 V | VDD - 0.46 V |
| MSB unit drain in circuit | 1.09 V | 1.12 V | 1.09 V |
| ITRIM in test mode | 1.21 V | 1.13 V | 1.38 V |
| TLINE | 1.2 V | 1.02 V | 1.38 V |

### Pixel register and mask

Every pixel holds its own setting in pixel_cfg, seven flops clocked by the tester strobe. The
pixel takes the shared DATA bus at a strobe when the sequencer has raised both its one-hot select
and WR. Reset gives code 0, SIGN low and MASK high, so a pixel stays silent until it is written.

| DATA bit | field | reset |
|---|---|---|
| 4 to 0 | TRIM, the channel's D4..D0 | 0 |
| 5 | SIGN | 0 |
| 6 | MASK | 1 |

The pixel's hit output is HIT = OUT NOR MASK, one kit gate after the discriminator, so MASK high
holds HIT low whatever OUT does. It rests low and rises on a hit. The whole-circuit benches use
the kit's transistor-level NOR there.

### Test sequencer

The sequencer sits on the tester side and is clocked by the tester strobe (rising edge). In
screen mode it walks one pixel through a sweep, and in run mode it passes the tester's writes to
any pixel. The strobe that samples START high latches the 8-bit pixel address (ADDR), which picks
one pixel of the 16 x 16 matrix, and SWEEP_SIGN, which picks the sweep. The default sweep walks
the low range and then the high range, codes 0 to 31 in each. The SIGN sweep walks the low range
from level -31 to +31. Each setting has a fire phase (TEST low, the tester ramps INP) and a read
phase (TEST high at the addressed pixel, the tester reads TLINE). RANGE goes to every pixel, but
TEST is a registered one-hot word, so only the addressed pixel ever drives the line and a decoder
glitch cannot reach it.

A pixel takes at each strobe what the sequencer presented during the period before it, so every
phase presents the next phase's setting (MASK low) and a load phase comes first. The last phase
presents the reset state, so the screened pixel falls silent when the sweep ends.

| strobe | phase entered | RANGE | TEST | presented to the pixels | addressed pixel holds | DONE |
|---|---|---|---|---|---|---|
| reset | idle | 0 | all 0 | WR 0 | every pixel: MASK 1, SIGN 0, code 0 | 0 |
| 1 (samples START high) | load | 0 | all 0 | WR 1, SEL[pixel], phase 0's setting | what it held before | 0 |
| p + 2 | p (0 to 127, or 0 to 125 in the SIGN sweep) | p[6] in the default sweep, else 0 | TEST[pixel] = p[0] | WR 1, SEL[pixel], phase p + 1's setting (the reset state in the last phase) | phase p's setting | 0 |
| 130 (default) or 128 (SIGN) | done | 0 | all 0 | WR 0 | MASK 1, SIGN 0, code 0 | 1 |
| later | done until reset or the next START | 0 | all 0 | run-mode writes | | 1 |

| sweep | phase p | MASK | SIGN | code |
|---|---|---|---|---|
| default (SWEEP_SIGN low) | 0 to 127 | 0 | 0 | p[5:1] |
| SIGN (SWEEP_SIGN high) | 0 to 125, level L = (p >> 1) - 31 | 0 | 1 when L > 0 | \|L\| |

Outside a sweep, a strobe that samples WRITE high (and START low) presents WR 1, SEL[ADDR] and
DATA = WDATA, and the addressed pixel takes it at the next strobe. START wins over WRITE. START
and WRITE are ignored from the load phase to the end of the sweep, and a START in done clears
DONE and begins a new sweep. Reset clears every output at once, between strobes, except SEL,
which then selects pixel 0 while WR is low.

The strobe period in use is 10 us or more, and the line is read in the last quarter of a read
phase because VBP takes microseconds to settle after TEST moves. In a fire phase the tester starts
its ramp 0.5 us after the strobe and brings INP back low 0.5 us before the next strobe. The
default sweep's ramp rises from 0.78 V to 0.96 V and the SIGN sweep's from 0.80 V to 0.98 V, both
at 21.2 mV/us, so each clears 5 sigma of the pair's offset beyond its own lowest and highest
thresholds and crosses its first threshold after VBP has settled from the code step.

tb/seq_tb.sv wraps the sequencer in a 16 x 16 matrix of pixel registers, each driving a
behavioural channel (tb/channel_model.sv). It checks every output after every strobe against the
tables above, one-hot TEST, each pixel's register against the tester's own record, firing on the
tester's ramp in both sweeps, the line current in every read phase, run-mode writes, a masked
pixel that never raises HIT, and the reset state. tb/seq_reset_tb.sv drives every input unknown
before reset and counts unknown output bits of the sequencer and a pixel register after it. The
whole-circuit benches run the same RTL in ngspice through d_cosim, with tb/seq_pixel.sv bringing
out pixel 165's register outputs, its TEST and the OR of the other 255 bits, on one input and one
output vector. The sequencer and pixel_cfg each go through the kit's stock OpenROAD flow on
sky130hd (flow/block_flow.sh), closed on a 10 ns strobe with 5% derates at the slow and fast
Liberty corners.

### The model

model/channel.py predicts every code's threshold from block runs at the same corner, with no
parameter fitted to thresholds. A code's trim current is the sum of its bits' currents, measured
on the extracted array with ITRIM held where X trips. The pair turns that current into a shift of
the threshold through the EKV law of two devices on one source, whose tail current, gm and slope
factor come from one operating point of disc at balance. The weak-inversion atanh law with the
same tail and gm over-predicts the high range's bow, so it is printed for comparison only. The
model is held to the transistors' thresholds at every code and to their INL bow, and it tunes a
16 x 16 matrix from the unit and offset spreads that the block runs measure. Its parameters and
the noise estimate are in the datasheet.

Every size and its reason is written beside the device in the schematics. The failures met on the
way are in doc/failures.md, and the design review with the run that covers each finding is in
doc/design_review.rst.

## Running it

The project needs the sky130A PDK under `$PDK_ROOT`, xschem, Magic, KLayout, ngspice 45 with its
shared library and XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off
tool that judges the benches against the specification's limits. Only SIGNOFF PASS, the last
line of `signoff run`, is signed off. A binding row that misses while it stands in
signoff/pending ends the run SIGNOFF OPEN instead.

| command | what it does |
|---|---|
| `make thresholds` | the main job: threshold against code in both ranges at typical, as a table |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on each configuration in signoff/, prints signoff/pending and the run times |
| `bash .ci/run` | what CI runs: installs what is missing, then `make test` |
| `make layout` | draws the five analog blocks in Magic into build/layout/CELL.gds with their LEF abstracts |
| `make floorplan` | places the blocks' outlines and pixel_cfg's cell area in one 55 um pixel, prints the wire lengths and loads, and draws doc/floorplan.png |
| `make drain-caps` | the wiring capacitance of each bit's drain net, a unit, from the extracted array |
| `make plots`, `make layout-png` | redraw doc/transfer_tt.png and doc/CELL_layout.png for every drawn block |
| `make mismatch` | transfer at tt over 100 mismatch samples, summarised per range |
| `make crossings` | the block benches, testline and channel at the four crossings |
| `make datasheet` | transfer and testline at tt, slow_cold and fast_hot without mismatch, drawn as doc/datasheet_*.png |
| `make unit-mismatch` | the unit's current mismatch over 200 instances, two mismatch draws at tt |
| `make model` | the model bench at tt: block runs, the model's figures and the transistors' own thresholds |
| `make seq-bench`, `make seq-reset` | the sequencer's self-checking bench and its reset test in Icarus |
| `make seq-cosim` | the sequencer alone in Icarus through d_cosim, printing the strobe count to DONE |
| `make flow` | the sequencer and pixel_cfg through the stock OpenROAD flow into build/flow/seq and build/flow/pixel_cfg |
| `make run-times` | each bench's runs and summed run time from the last `signoff run` |

The placement and sizes of the unit array live in layout/trim_dac.plan, which the layout script
and the schematic generator both read. After a change to the plan or the generator, the schematic
is written again with `python3 -m tools.gen_trim_dac` and committed with it; a pytest case fails
while the two differ.

Netlists, the layout, the sequencer's Icarus image, the off-gate load and every simulation go to
build/, which is never committed. doc/transfer_tt.png is generated by `make plots`
(tools/plot.py), the five doc/CELL_layout.png by `make layout-png` (tools/render_layout.py),
doc/floorplan.png by `make floorplan` (tools/floorplan.py), and doc/datasheet_threshold.png,
doc/datasheet_linearity.png and doc/datasheet_testline.png by `make datasheet`
(tools/datasheet_plots.py).

## Run times

`bash .ci/run` took 1067 s on 8 cores in a fresh clone of commit 3089ffb with an empty HOME,
within the 20-minute goal. channel.toml runs on all 8 cores, its long transient benches and the
flows first, while the five blocks' own configurations run one after another beside it on two
cores (`make signoff`). The DC benches find each threshold from a coarse and a fine DC sweep of
INP, each point starting from the last, because an operating point from scratch costs about 90
Newton iterations with the folded units (doc/failures.md). `make run-times` (tools/run_times.py)
sums each bench's runs from the run folders that signoff leaves. Every simulation is one ngspice
thread, so a run's time is its CPU time on a core of its own; the two flows run OpenROAD on 2
cores each.

| bench | runs | CPU time, all runs | longest run |
|---|---|---|---|
| channel (whole circuit, 1.3 ms of transient) | 8 | 2915 s | 392 s |
| transfer (both signs, both ranges) | 30 | 2111 s | 107 s |
| sign (SIGN screen, 1.3 ms of transient) | 3 | 1076 s | 368 s |
| model | 3 | 245 s | 104 s |
| seq_flow | 1 | 184 s | 184 s |
| testline | 3 | 126 s | 52 s |
| pixel_cfg_flow | 1 | 64 s | 64 s |
| ripple | 3 | 41 s | 16 s |
| recovery | 3 | 32 s | 11 s |
| supply | 3 | 11 s | 4 s |
| seq, seq_reset | 2 | 4 s | 4 s |
| faults done_one_strobe_early and mask_cleared_on_reset (seq) | 2 | 8 s | 5 s |
| trim_dac.toml: array, and its LVS fault | 31 | 117 s | 11 s |
| steer.toml: line, and its fault x_gate_held_off | 6 | 127 s | 26 s |
| disc.toml: shift, and its LVS fault | 31 | 24 s | 2 s |
| range_bias.toml: bias, and its fault extra_drains_on_main | 6 | 7 s | 2 s |
| out_stage.toml: swing | 3 | 2 s | 1 s |

Earlier tables of this kind counted the link that d_cosim leaves in a run folder, whose time is
that of the sequencer's image, so they overstated the whole-circuit bench (432 s for its longest
run in the CI run of commit f4b706d). tools/run_times.py now skips links.
