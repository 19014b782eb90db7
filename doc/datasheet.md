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
| settling after a code step, before the threshold is valid | 1.83 | | | us |
| tester ramp in a fire phase | | 0.78 to 0.96 V at 21.2 mV/us | | |
| INP source resistance in the benches | | 100 | | kOhm |

A code step kicks VBP, and the threshold is valid only once VBP has settled within 0.1 LSB of
code 16's current. The settling time above is the worst of the three corners in the CI run
(`vbp_settle_us` of the whole-circuit bench, after the MSB step). A tester or a front end must
not rely on a threshold crossed earlier than that after the code changes. The tester's ramp
starts 0.5 us after the strobe and reaches the top code's threshold about 3 us after it, which
leaves the settling margin given in the results.

Units that always conduct, steered between ITRIM and a dump node at X's rest level, would remove
most of the kick, because an off unit's drain would no longer sit at VDD. That change needs the
array redrawn, so it waits for the drawing of every block to a pixel.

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

Every row of the specification and of the project, with its limit, its worst figure, the corner
and sample where it falls and the run that made it, is in the results table of the
[README](../README.md#results). The curves below show the same benches without mismatch.

![Threshold against code](datasheet_threshold.png)

![DNL and INL per code](datasheet_linearity.png)

![Test-line error per code](datasheet_testline.png)

The three plots are the transfer and testline benches without mismatch (`make datasheet` on the
circuits of commit ce89e39, the same as the CI run's, tools/datasheet_plots.py). DNL stays within
0.08 LSB and INL within 0.45 LSB there, so the mismatch figures in the results are almost all the
units' own spread. The high range's INL bows by 0.45 LSB because the pair compresses at 0.37 of
its tail, the same at every corner.

## Hits

During a hit the mirror pushes nearly the whole tail into X. A clamp in out_stage, whose level
follows a replica of the output PMOS, holds X at least 0.46 V below VDD, so the DAC's units stay
saturated and VBP stays where it was. The recovery bench (benches/recovery.sp) fires the channel
at codes 16 and 31 of the high range with INP at INN + 0.1 V for 1 us, reads VBP 1 us after INP
returns, and then finds the threshold on a 2 mV/us ramp up and back down.

| figure (recovery bench, CI run of commit f4b706d, no mismatch) | tt | slow_cold | fast_hot |
|---|---|---|---|
| VBP 1 us after the hit, as trim current, codes 16 and 31 (row: within 0.5 LSB) | 0.001, 0.026 LSB | 0.003, 0.014 LSB | 0.010, 0.069 LSB |
| current into X at the top of a hit against its value at the trip, worse code | 98.0% | 97.2% | 100.3% |
| falling-edge threshold less rising, 2 mV/us ramp, codes 16 and 31 | -6.0, -6.6 mV | -4.9, -5.4 mV | -7.2, -8.0 mV |
| X's top below VDD, hit at INN + 0.1 V and at INN + 0.4 V | 0.57, 0.55 V | 0.63, 0.62 V | 0.48, 0.46 V |
| OUT during a hit | 0.06 mV | 0.04 mV | 0.11 mV |

Before the clamp, the same bench gave 2.0 to 2.1 LSB of VBP deviation, 1 to 10% of the trim
current during a hit and a falling edge 12 to 18 mV below the rising one (design runs on the
earlier out_stage at the three corners).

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

| figure (model bench, CI run of commit f4b706d) | tt | slow_cold | fast_hot |
|---|---|---|---|
| tail current, the model's It | 1.586 uA | 1.569 uA | 1.605 uA |
| pair gm, gm/Id, n, inversion coefficient | 11.96 uS, 15.1, 1.22, 3.0 | 12.42 uS, 15.8, 1.22, 3.4 | 11.19 uS, 13.9, 1.22, 2.5 |
| untrimmed threshold, X at the trip | 0.8937 V, 0.759 V | 0.8943 V, 0.521 V | 0.8929 V, 1.025 V |
| unit current, low and high range | 9.39, 18.77 nA | 9.39, 18.77 nA | 9.39, 18.76 nA |
| unit current sigma, low and high range | 2.6, 2.0% | 2.6, 1.9% | 2.5, 2.0% |
| unit output conductance, low and high range | 3.5, 5.1 pS | 2.8, 4.3 pS | 165, 219 pS |
| pair offset sigma | 3.54 mV | 3.62 mV | 3.51 mV |
| range, transistors and model, low range | 24.21, 24.50 mV | 23.35, 23.61 mV | 25.84, 26.19 mV |
| range, transistors and model, high range | 49.78, 50.13 mV | 48.03, 48.30 mV | 53.11, 53.56 mV |
| largest code error, low and high (share of the span) | 1.18, 0.72% | 1.08, 0.63% | 1.37, 0.86% |
| INL, high range, transistors and model | 0.446, 0.372 LSB | 0.451, 0.374 LSB | 0.443, 0.369 LSB |
| INL difference, EKV law and weak-inversion atanh law | 0.075, 0.138 LSB | 0.080, 0.148 LSB | 0.077, 0.120 LSB |
| noise, codes 0 and 31, low range | 44.2, 70.9 uV rms | 44.5, 66.8 uV rms | 45.3, 69.1 uV rms |
| noise, codes 0 and 31, high range | 44.2, 55.5 uV rms | 44.5, 59.9 uV rms | 45.3, 58.7 uV rms |
| tuned over untuned dispersion (low range) | 0.067 | 0.062 | 0.076 |

The largest code error sits at code 31, because code 0 comes from the same operating point in
the model and in the channel. The model's shift is about 1% long, and its INL falls 0.07 LSB
short of the transistors'. The source of that
difference was not isolated; it stays within the 0.1 LSB row at every corner.

The noise is the output noise at X of the whole channel from 1 kHz to 1 GHz over the
low-frequency gain to X, which makes it an estimate: ngspice has no periodic noise analysis,
and below 1 kHz the noise is drift over the millisecond that a pixel's scan takes. The
dispersion figure tunes a 16 x 16 matrix with a fixed seed, every pixel to the code whose
threshold lies nearest the matrix's untuned mean, and divides the tuned threshold sigma by the
untuned one (all pixels at code 16). The matrix is tuned in the range that leaves the smaller
spread, which is the low range at every corner.

## Mismatch record

`make mismatch` ran the transfer bench at tt over 100 fixed-seed samples, outside CI, with the
extracted array and the circuits of the CI run (commit ce89e39). The limits are 0.5 LSB for DNL
and 1.0 LSB for INL.

| figure | worst | worst sample | mean | sigma | samples above 0.25 LSB | samples above 0.5 LSB |
|---|---|---|---|---|---|---|
| DNL, low range | 0.417 LSB | 63 | 0.146 LSB | 0.068 LSB | 7 | 0 |
| DNL, high range | 0.337 LSB | 63 | 0.137 LSB | 0.048 LSB | 3 | 0 |
| INL, high range | 0.640 LSB | 55 | 0.486 LSB | 0.048 LSB | 100 | 37 |

Every sample meets the specification's limits. The INL is mostly systematic (0.45 LSB without
mismatch, from the pair's compression at 0.37 of the tail), so every sample lies above 0.25 LSB.
The stretch limit of 0.25 LSB on DNL is missed by 7 samples in the low range and 3 in the high
range.

## Crossings

The block benches, the test-line bench and the whole channel were also run once at four
crossings of the specification's ranges (`make crossings` on commit 6c6165d, whose circuits are
those of the CI run; extracted array, no mismatch), each with the passives at the other extreme.
No row of the specification names them, so CI does not run them. Every figure met its limit.

| crossing | process, supply, temperature, passives |
|---|---|
| ff_low_hot | ff, 1.62 V, 70 C, high |
| ss_high_cold | ss, 1.98 V, 0 C, low |
| sf_low_hot | sf, 1.62 V, 70 C, high |
| fs_low_cold | fs, 1.62 V, 0 C, low |

| bench: figure | limit | ff_low_hot | ss_high_cold | sf_low_hot | fs_low_cold |
|---|---|---|---|---|---|
| disc_block: shift at 0.29 uA (low-range full scale) | at least 20 mV | 25.8 mV | 23.3 mV | 26.0 mV | 23.0 mV |
| disc_block: shift at 0.58 uA (high-range full scale) | at least 30 mV | 53.0 mV | 47.8 mV | 53.5 mV | 47.5 mV |
| disc_block: M2 and tail VDS - VDSAT at 0.58 uA | above 0 | 0.31, 0.14 V | 0.60, 0.09 V | 0.24, 0.14 V | 0.30, 0.08 V |
| dac_block: X's trip level, where ITRIM is held | | 0.67 V | 0.88 V | 0.62 V | 0.57 V |
| dac_block: DNL, low and high range | within 0.5 LSB | 0.024, 0.019 | 0.033, 0.027 | 0.031, 0.026 | 0.028, 0.023 |
| dac_block: test mode minus circuit, low and high range | | -0.30, -0.19% | -1.07, -0.73% | -0.18, -0.10% | -0.25, -0.15% |
| testline: error, low and high range | within 2% FS | 0.35, 0.23% | 1.15, 0.78% | 0.25, 0.18% | 0.39, 0.28% |
| testline: MSB unit VSD in circuit and in test mode, high range | | 0.64, 0.54 V | 0.81, 0.58 V | 0.55, 0.50 V | 0.59, 0.51 V |
| testline: ITRIM - TLINE, high range, code 31 | | 23 mV | 5 mV | 44 mV | 57 mV |
| channel: codes_ok | 64 | 64 | 64 | 64 | 64 |
| channel: ramped DNL, low and high range | within 0.5 LSB | 0.05, 0.06 | 0.04, 0.05 | 0.05, 0.06 | 0.05, 0.05 |
| channel: ramped INL, high range | within 1.0 LSB | 0.33 | 0.28 | 0.33 | 0.34 |
| channel: ramped shift, low and high range | at least 20 and 30 mV | 25.5, 52.0 mV | 22.8, 46.3 mV | 25.9, 52.7 mV | 22.8, 46.5 mV |
| channel: ramp headroom | at least 17.5 mV | 50.7 mV | 43.8 mV | 50.4 mV | 51.2 mV |
| channel: VBP settling margin | above 0 | 1.00 us | 1.20 us | 1.05 us | 1.40 us |

The tightest case is ss_high_cold, where the high supply puts X's trip 1.1 V below VDD and the
MSB unit has 0.81 V of VSD in circuit against 0.58 V in test mode. The units' output conductance
turns that difference into the 1.15% test-line error of the low range. At sf_low_hot and
fs_low_cold the test-side PMOS runs just below threshold at full scale with 44 to 57 mV across
it, which costs nothing yet but is the first thing to watch if the line is ever forced closer to
VDD.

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
