# burnish-trim threshold-trim channel

burnish-trim is the per-pixel threshold trim of a hybrid pixel readout chip in SKY130 (sky130A,
1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the output node
of an NMOS-pair discriminator and lowers the discriminator's threshold by 0.78 mV a code in the
low range or 1.61 mV a code in the high range (tt). In test mode the same current is steered onto
a line shared by the 16 x 16 matrix, where a production tester forces VDD - 0.6 V and reads it.
A tester-side sequencer steps the code and the mode on each tester strobe.

The DAC's 31 units and one spare sit in a 4 x 8 array inside a complete ring of dummy units, so
the LSB unit at the centre sees the same well edges as the MSB units. The array is drawn in
Magic, and every figure below with "extracted" in its source was simulated with the array's
extracted layout (capacitance only). The other four blocks are schematics with estimated wire
loads.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | reference | 0.30 uA drawn from the pin by the bench reference, sets the LSB |
| IBIAS | reference | 0.375 uA into the pin, biases the tail, the output stage and the clamp |
| RANGE | input | low sets the low range (LSB 9.4 nA), high the high range (LSB 18.7 nA) |
| D4..D0 | input | trim code, active high |
| TEST | input | high steers the DAC current onto TLINE, low into the discriminator |
| INP | input | signal input; the channel fires when INP rises above the threshold |
| INN | input | threshold reference, 0.9 V |
| TLINE | inout | shared test line, forced by the tester at VDD - 0.6 V |
| OUT | output | rests high and falls on a hit |

The sequencer (rtl/seq.sv) has the ports STB (tester strobe), RST_N (asynchronous reset, active
low), START, ADDR[7:0] (pixel address), D[4:0], RANGE, TEST[255:0] (one bit for each pixel) and
DONE.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IREF | | 0.30 | | uA |
| IBIAS | | 0.375 | | uA |
| INN | | 0.9 | | V |
| TLINE in test mode | | VDD - 0.6 | | V |
| tester strobe period | 10 | | | us |
| settling after a code step, before the threshold is valid | SETTLE_US | | | us |
| tester ramp in a fire phase | | 0.78 to 0.96 V at 21.2 mV/us | | |
| INP source resistance in the benches | | 100 | | kOhm |

A code step kicks VBP, and the threshold is valid only once VBP has settled within 0.1 LSB of
code 16's current. The settling time above is the worst of the three corners in the CI run
(`vbp_settle_us` of the whole-circuit bench, after the MSB step). A tester or a front end must
not rely on a threshold crossed earlier than that after the code changes. The tester's ramp
starts 0.5 us after the strobe and reaches the top code's threshold about 3 us after it, which
leaves the margin given under Characteristics.

## Tuning a pixel

The threshold starts near INN plus the pair's offset at code 0 and falls with code. With RANGE
low the code spans about 24 mV, enough to pull in an offset of up to about 3.4 sigma (the pair's
offset sigma is 3.5 mV), so a matrix is normally tuned in the low range. To tune, we ramp INP
at each code, note where OUT falls, and keep the code whose firing level lies nearest the
matrix's common target. The high range doubles the span for pixels that the low range cannot
reach, at twice the step. For example, a pixel with a 6 mV offset needs about 8 low-range codes
(6 mV / 0.78 mV) to come back to the untuned mean of code 16, so it lands on code 24.

## Screening a die

The tester resets the sequencer, sets ADDR to the pixel, and pulses START for one strobe. Each
later strobe enters the next phase: for each range and code a fire phase (TEST low, the tester
ramps INP and sees OUT fall) and a read phase (TEST high at that pixel alone, the tester reads the
line in the last quarter of the phase). After 128 phases DONE rises. The line must carry k x LSB
within 10% for the code to pass (the whole-circuit bench's rule), and it tracks the in-circuit
current within 2% of full scale. The strobe-by-strobe table is in the README.

## Characteristics

CHARACTERISTICS

![Threshold against code](datasheet_threshold.png)

![DNL and INL per code](datasheet_linearity.png)

![Test-line error per code](datasheet_testline.png)

The three plots are the transfer and testline benches without mismatch (`make datasheet` on
commit ce89e39, tools/datasheet_plots.py). DNL stays within 0.08 LSB and INL within 0.45 LSB
there, so the mismatch figures above are almost all the units' own spread. The high range's INL
bows by 0.45 LSB because the pair compresses at 0.37 of its tail, the same at every corner.

## Hits

During a hit the mirror pushes nearly the whole tail into X. A clamp in out_stage, whose level
follows a replica of the output PMOS, holds X at least 0.46 V below VDD, so the DAC's units stay
saturated and VBP stays where it was. The recovery bench (benches/recovery.sp) fires the channel
at codes 16 and 31 of the high range with INP at INN + 0.1 V for 1 us, reads VBP 1 us after INP
returns, and then finds the threshold on a 2 mV/us ramp up and back down.

RECOVERY_TABLE

The falling-edge figure is the lag of both edges on that ramp, not a hysteresis: a DC sweep up
and down through code 16's threshold at tt gives the same X at every INP in both directions. The
discriminator's X node has a time constant of about 1 us at the trip, so on any ramp both edges
arrive late by roughly the ramp's slope times that time.

## Model

The Python model (model/channel.py) gives each code's threshold as the untrimmed threshold less
the pair's shift for the code's trim current. The trim current sums the bits' currents, measured
on the extracted array with ITRIM held at X's trip level and corrected for the units' output
conductance. The shift is the input difference at which M2 carries the trim current more than
M1, from the EKV law of two devices on one source:

    dV = n UT (v((It + I)/2) - v((It - I)/2)),   v(Id) = 2 ln(exp(sqrt(Id/Is)) - 1)

It is the tail's own current, n is 1 + gmbs/gm of the pair devices, and the specific current Is
follows from their gm/Id, which is (1 - exp(-sqrt(IC)))/(sqrt(IC) n UT) at an inversion
coefficient IC. All three come from one operating point of disc at balance, so no parameter is
fitted to thresholds. The model bench takes these parameters from block runs at each corner:

| block run | gives |
|---|---|
| disc and out_stage with no trim current, threshold by bisection and its operating point | the untrimmed threshold, X at the trip, It, gm and n of the pair |
| range_bias and trim_dac with ITRIM held at X's trip level | each bit's current alone, both ranges, and the units' output conductance from a 0.1 V step |
| 200 units from a 32- or 16-unit diode, with the kit's mismatch on | the unit's current sigma in each range |
| 100 copies of disc's own pair and load as followers on a bench tail, mismatch on | the pair's offset sigma |
| the whole channel at DC, all 32 codes in both ranges, by bisection to 20 uV | the transistors' own thresholds |
| .noise of the whole channel at codes 0 and 31 in both ranges, INP at the threshold to 1 uV | the input-referred noise estimate |

MODEL_TABLE

The noise is the output noise at X of the whole channel from 1 kHz to 1 GHz over the
low-frequency gain to X, which makes it an estimate: ngspice has no periodic noise analysis,
and below 1 kHz the noise is drift over the millisecond that a pixel's scan takes. The
dispersion figure tunes a 16 x 16 matrix with a fixed seed, every pixel to the code whose
threshold lies nearest the matrix's untuned mean, and divides the tuned threshold sigma by the
untuned one (all pixels at code 16). The matrix is tuned in the range that leaves the smaller
spread, which is the low range at every corner.

## Mismatch record

MISMATCH

## Crossings

The block benches, the test-line bench and the whole channel were also run once at four
crossings of the specification's ranges (`make crossings` on commit 6c6165d, whose circuits are
those of the CI run; extracted array, no mismatch), each with the passives at the other extreme.
No row of the specification names them, so CI does not run them. Every figure met its limit.

CROSSINGS

## Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow scripts on sky130hd, from
rtl/seq.sv to a routed layout (`make flow`, or the seq_flow bench of signoff/channel.toml).
Placement, repair, routing and the final timing load the slow (ss, 100 C, 1.60 V) and the fast
(ff, -40 C, 1.95 V) Liberty together. We close on a 10 ns strobe with 5% early and late derates,
which leaves a wide margin at the 10 us in use. The input and output budgets (2 ns, against STB)
count from the mean clock arrival at the registers once the tree is built, so the flow's own
repair after CTS is skipped and flow/post_cts.tcl reads the SDC again before it repairs. RST_N is
released while START is low, and the reset state is then also the idle state, so removal is not
timed. Its release must reach every register within 10 ns.

## Layout of the unit array

![trim_dac layout](trim_dac_layout.png)

The array is 31 x 130 um (4068 um2). The units stand vertically in six rows of ten, the outer
rows and columns being dummies, with the LSB at the centre and the MSB's 16 units spread over
both halves. One n-well with a tap ring holds the whole array, and each unit's gate has a short
contact to a VBP strap across its row. Each drain drops onto a short track of its own between VDD
shields, and the bit switches and inverters sit beside the array. The drain nets of bits 0 to 4
carry 1.7, 3.0, 4.4, 13.6 and 24.7 fF, and no two drain nets couple by more than 0.9 fF.
signoff/trim_dac.toml judges the array alone: DRC, LVS against the schematic (the dummies stay in
the schematic with every terminal tied), extraction and its own DNL row. The picture is drawn
from the GDS by `make layout-png` (tools/render_layout.py).
