# burnish-trim threshold-trim channel

burnish-trim is the per-pixel threshold trim of a hybrid pixel readout chip in SKY130 (sky130A,
1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the output node
of an NMOS-pair discriminator and lowers the discriminator's threshold by 0.78 mV a code in the
low range or 1.61 mV a code in the high range (tt). In test mode the same current is steered onto
a line shared by the 16 x 16 matrix, where a production tester forces VDD - 0.6 V and reads it.
With SIGN high the same current goes into the pair's diode node and raises the threshold by the
same law, so the five bits give 63 levels from -31 to +31 LSB. Each pixel keeps its code, SIGN
and a MASK bit in a register of its own (pixel_cfg), and a tester-side sequencer writes those
registers and steps the range and the test mode on each tester strobe.

The DAC's 31 units and one spare sit in two rows of 16 folded units between dummy rows, each row
ended by dummy units, so the LSB unit at the centre sees the same surroundings as the MSB units.
Every analog block is drawn in Magic and fits one 55 um pixel with the pixel register (see
Layout). Tables name the run that made them. Those of the CI run of commit 3089ffb (the model,
the hits, the supply ripple and the layout) simulate all five blocks extracted (capacitance
only). The curves, the SIGN-mode table and the mismatch and crossing records of earlier commits
simulated disc, out_stage and steer as schematics with estimated wire loads, as each says.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | reference | 0.30 uA drawn from the pin by the bench reference, sets the LSB |
| IBIAS | reference | 0.375 uA into the pin, biases the tail, the output stage and the clamp |
| RANGE | input | low sets the low range (LSB 9.4 nA), high the high range (LSB 18.7 nA) |
| D4..D0 | input | trim code, active high, from the pixel register |
| TEST | input | high steers the DAC current onto TLINE, low into the discriminator |
| SIGN | input | from the pixel register: low, the threshold falls with code; high, it rises |
| INP | input | signal input; the channel fires when INP rises above the threshold |
| INN | input | threshold reference, 0.9 V |
| TLINE | inout | shared test line, forced by the tester at VDD - 0.6 V |
| OUT | output | rests high and falls on a hit, into the pixel register's mask gate |

The pixel register (rtl/pixel_cfg.sv) sits beside each channel:

| pin | direction | function |
|---|---|---|
| STB | input | tester strobe, rising edge |
| RST_N | input | asynchronous reset, active low |
| SEL | input | this pixel's one-hot select from the sequencer |
| WR | input | write enable from the sequencer |
| DATA[6:0] | input | shared bus: TRIM in bits 4 to 0, SIGN in bit 5, MASK in bit 6 |
| OUT | input | the channel's OUT |
| D[4:0], SIGN | output | to the channel |
| MASK | output | the mask bit |
| HIT | output | the pixel's hit output, OUT NOR MASK: rests low, rises on a hit, held low while MASK is high |

| register field | DATA bits | after reset |
|---|---|---|
| TRIM (D4..D0) | 4 to 0 | 0 |
| SIGN | 5 | 0 |
| MASK | 6 | 1 |

A pixel takes DATA at a strobe when SEL and WR are both high. The sequencer (rtl/seq.sv) has the
inputs STB, RST_N, START, ADDR[7:0] (pixel address), SWEEP_SIGN (sampled with START), WRITE and
WDATA[6:0] (a run-mode write), and the outputs RANGE, TEST[255:0] (one bit for each pixel), DONE,
DATA[6:0], WR and SEL[255:0] (one-hot, from the addressed pixel).

## Modes

| mode | set by | what the channel does |
|---|---|---|
| normal | SIGN low, TEST low | the DAC current goes into X and the threshold falls by the code |
| SIGN | SIGN high, TEST low | the DAC current goes into Y and the threshold rises by the code |
| test | TEST high | the DAC current goes onto TLINE, whatever SIGN is |
| mask | MASK high | the channel still decides, but HIT stays low |
| screen | START, with SWEEP_SIGN low or high | the sequencer walks one pixel through a sweep, writing its register at every phase with MASK low |
| run | WRITE outside a sweep | the sequencer passes one write to the addressed pixel, for example its tuned code |

After reset every pixel is masked at code 0 with SIGN low, so the matrix stays silent until each
pixel has been written.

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
| settling after a one-code step (the MSB step 15 to 16), before the threshold is valid | 1.83 | | | us |
| tester ramp in a fire phase, default sweep | | 0.78 to 0.96 V at 21.2 mV/us | | |
| tester ramp in a fire phase, SIGN sweep | | 0.80 to 0.98 V at 21.2 mV/us | | |
| INP source resistance in the benches | | 100 | | kOhm |

A code step kicks VBP, and the threshold is valid only once VBP has settled within 0.1 LSB of the
new code's current. The settling time above is the worst of the three corners in the CI run
(`vbp_settle_us` of the whole-circuit bench), which times only the MSB step, code 15 to 16; there
the four bits that turn off cancel most of the kick of the bit that turns on. A tester or a front
end must not rely on a threshold crossed earlier than that after a one-code step. A step that turns
several bits on at once, such as 0 to 31 or 15 to 31 after a run-mode write, settles more slowly
and is not within 0.1 LSB 1.83 us after the step; no bench of the project times such a step. The
sweeps step one code at a time within a range. The tester's ramp starts 0.5 us after the strobe and
reaches the top code's threshold about 3 us after it, which leaves the settling margin given in the
results.

Units that always conduct, steered between ITRIM and a dump node at X's rest level, would remove
most of the kick, because an off unit's drain would no longer sit at VDD. The same kick keeps
out_stage's output PMOS large (see Supply ripple), so that change is the next one for the array.

IREF sets both ranges in proportion. The smallest low-range shift of the CI run, 23.56 mV at
slow_cold in sample 4, meets the specification's 20 mV with IREF up to 15% below 0.30 uA, and the high
range's 48.16 mV leaves more. IREF must therefore stay within -15% of its nominal value
over the matrix (the ranges have no upper limit).

## Supply ripple

The ripple bench (benches/ripple.py) puts 20 mV peak to peak at 110 kHz on VDD and repeats the
tester's ramp (0.78 to 0.96 V at 21.2 mV/us through 100 kOhm) so that it crosses code 16's
threshold in the low range at eight phases of the ripple, 45 degrees apart. It prints the spread
of the eight firing levels in the low range's DC LSB, and the DC threshold's slope against VDD
from two DC searches 50 mV either side of the nominal supply.

| figure (ripple bench, every block extracted, no mismatch) | tt | slow_cold | fast_hot |
|---|---|---|---|
| spread of the firing level over the ripple's phase (row: at most 0.5 LSB) | 0.37 LSB | 0.77 LSB | 0.27 LSB |
| DC threshold's slope against VDD | 0.68 mV/V | 1.87 mV/V | 0.35 mV/V |
| firing level on the ramp less the DC threshold | 22.0 mV | 16.7 mV | 27.0 mV |

The figures come from the CI run of commit 3089ffb. The DC slope is small, and the spread comes from
the ramp. X has to climb from its rest near the pair's common source to a trip set by the output
PMOS about 1 V below VDD, with about 0.3 pF on it, so the firing level lags the DC threshold by
17 to 27 mV, and a ripple moves the trip and that lag with its phase. At slow_cold the spread
exceeds half an LSB, and the row is open in signoff/pending (doc/failures.md records four
attempts). A smaller output PMOS cuts the spread to 0.16 LSB, but it lets the charge that a bit's
drain net dumps into X at a code step lift X past the trip, so it waits for units that steer
their current. Until then a tester should keep the supply's ripple below about 10 mV peak to peak
at slow conditions, or repeat each ramp and average the firing levels.

The test line carries the same ripple as a displacement current, mostly from the idle pixels'
gates on the line, so a line read must average over a whole number of the ripple's periods
rather than take one late sample.

## Tuning a pixel

The threshold starts near INN plus the pair's offset at code 0 and falls with code. With RANGE
low the code spans about 24 mV, enough to pull in an offset of up to about 3.4 sigma (the pair's
offset sigma is 3.5 mV) from one side. With SIGN as well, the low range reaches the same 24 mV
on both sides of the untrimmed threshold at 0.78 mV a level, so a matrix is normally tuned in the
low range across zero. To tune, we ramp INP at each level, note where HIT rises, and keep the
level whose firing level lies nearest the matrix's common target. For example, a pixel with a
+6 mV offset needs about 8 levels down (6 mV / 0.78 mV), code 8 with SIGN low, and one with a
-6 mV offset code 8 with SIGN high. The high range doubles the span at twice the step.

The two signs inject at different nodes, so their steps differ a little. Without mismatch the
SIGN-high step is 0.5 to 2% larger than the SIGN-low one. With mismatch the ratio spreads by a
few percent from pixel to pixel (0.95 to 1.06 over the transfer bench's 30 samples), because the
Y side passes through the mirror's own mismatch. The step across zero stays within 0.09 LSB of
the mean step in every sample.

## Screening a die

The tester resets the sequencer, sets ADDR to the pixel, and pulses START for one strobe, with
SWEEP_SIGN low for the default sweep or high for the SIGN sweep. The first strobe enters a load
phase, in which the sequencer presents the first setting to the pixel, and each later strobe
enters the next phase: for each setting a fire phase (TEST low, the tester ramps INP and sees HIT
rise) and a read phase (TEST high at that pixel alone, the tester reads the line in the last
quarter of the phase). The default sweep walks both ranges, codes 0 to 31, and DONE rises after
128 phases. The SIGN sweep walks the low range from level -31 to +31, and DONE rises after 126
phases. The screened pixel is masked again at the end. The line must carry |level| x LSB within
10% for the level to pass (the whole-circuit benches' rule), and it tracks the in-circuit current
within 2% of full scale. The strobe-by-strobe tables are in the README.

In run mode the tester writes any pixel's register: it raises WRITE with ADDR and WDATA for one
strobe, and the pixel takes WDATA at the next strobe.

## Characteristics

Every row of the specification and of the project, with its limit, its worst figure, the corner
and sample where it falls and the run that made it, is in the results table of the
[README](../README.md#results). The curves below show the same benches without mismatch.

![Threshold against code](datasheet_threshold.png)

![DNL and INL per code](datasheet_linearity.png)

![Test-line error per code](datasheet_testline.png)

The three plots are the transfer and testline benches without mismatch (`make datasheet` on the
circuits of commit ce89e39, with the standing-unit array extracted and the other blocks as
schematics, tools/datasheet_plots.py). DNL stays within
0.08 LSB and INL within 0.45 LSB there, so the mismatch figures in the results are almost all the
units' own spread. The high range's INL bows by 0.45 LSB because the pair compresses at 0.37 of
its tail, the same at every corner.

### SIGN mode

| figure (no mismatch) | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| shift from level 0 to +31, low and high range | 24.60, 50.25 mV | 23.83, 48.58 mV | 26.19, 53.39 mV | transfer |
| SIGN shift over the X-side shift at code 31, low and high range | 1.016, 1.009 | 1.020, 1.011 | 1.014, 1.005 | transfer |
| DNL over the 63 levels, low and high range | 0.042, 0.067 LSB | 0.051, 0.070 LSB | 0.024, 0.071 LSB | transfer |
| DNL of the steps -1 to 0 and 0 to +1, low range | -0.014, 0.014 LSB | -0.022, 0.018 LSB | -0.025, 0.015 LSB | transfer |
| DNL of the steps -1 to 0 and 0 to +1, high range | -0.040, -0.013 LSB | -0.047, -0.006 LSB | -0.042, -0.010 LSB | transfer |
| INL over the 63 levels, high range | 0.382 LSB | 0.379 LSB | 0.408 LSB | transfer |
| MSB unit's VSD - VDSAT at rest, SIGN high, code 31, high range, INP at 0.78 V | 0.28 V | 0.28 V | 0.13 V | transfer |
| line current less the current into Y at code 31, low and high range | 0.33, 0.32% FS | 0.02, 0.05% FS | 0.74, 0.81% FS | testline |
| levels that work end to end on the SIGN screen, low range | 63 of 63 | 63 of 63 | 63 of 63 | sign |
| ramped DNL over the 63 levels, low range | 0.07 LSB | 0.08 LSB | 0.12 LSB | sign |
| ramp headroom, VBP settling margin | 41.7 mV, 1.2 us | 47.1 mV, 1.3 us | 36.4 mV, 1.0 us | sign |

The transfer and testline figures are `signoff sim signoff/channel.toml BENCH --corner
tt,slow_cold,fast_hot --samples 0` on commit befbc61, and the sign figures come from the waveforms of `signoff run
signoff/channel.toml` on commit dbdf849, whose circuits are the same, read by the post script of
commit befbc61 and later, which takes each level from OUT. The two code-0 thresholds
agree to the microvolt, so the zero crossing is an ordinary step. At fast_hot the units keep the
least headroom in SIGN mode, because Y sits only 0.3 V below VDD there. A tester that calibrates
the SIGN mode from the line sees the units at the line's VDD - 0.6 V rather than at Y's level,
which costs up to 0.8% of full scale at fast_hot.

## Hits

During a hit the mirror pushes nearly the whole tail into X. A clamp in out_stage, whose level
follows a replica of the output PMOS, holds X at least 0.46 V below VDD, so the DAC's units stay
saturated and VBP stays where it was. The recovery bench (benches/recovery.sp) fires the channel
at codes 16 and 31 of the high range with INP at INN + 0.1 V for 1 us, reads VBP 1 us after INP
returns, and then finds the threshold on a 2 mV/us ramp up and back down.

| figure (recovery bench, CI run of commit 3089ffb, every block extracted, no mismatch) | tt | slow_cold | fast_hot |
|---|---|---|---|
| VBP 1 us after the hit, as trim current, codes 16 and 31 (row: within 0.5 LSB) | 0.005, 0.007 LSB | 0.008, 0.001 LSB | 0.001, 0.031 LSB |
| current into X at the top of a hit against its value at the trip, worse code | 97.5% | 97.3% | 98.6% |
| falling-edge threshold less rising, 2 mV/us ramp, codes 16 and 31 | -7.3, -7.6 mV | -6.1, -6.4 mV | -8.4, -8.9 mV |
| X at the trip, code 16, and the clamp's replica level TRIP there | 0.779, 0.975 V | 0.538, 0.725 V | 1.048, 1.255 V |
| X's top below VDD, hit at INN + 0.1 V and at INN + 0.4 V | 0.58, 0.56 V | 0.64, 0.63 V | 0.49, 0.47 V |
| OUT during a hit | 0.09 mV | 0.06 mV | 0.14 mV |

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
fitted to thresholds. With SIGN high the threshold rises by gain_y times the same law, for the
code's current measured with ITRIM held at Y's level. gain_y is the threshold's rise per ampere
into Y times gm, both small-signal figures at balance, so it carries only what the Y path adds
(the mirror's gain and the pair's loading) and the law keeps the large-signal part in both
signs. The model bench takes these parameters from block runs at each corner:

| block run | gives |
|---|---|
| disc and out_stage with no trim current, threshold from DC sweeps and its operating point | the untrimmed threshold, X at the trip, It, gm and n of the pair |
| range_bias and trim_dac with ITRIM held at X's trip level | each bit's current alone, both ranges, and the units' output conductance from a 0.1 V step |
| the same with ITRIM held at Y's level at balance | each bit's current in SIGN mode |
| disc and out_stage at balance, two transfer-function runs into Y and into INP | gain_y |
| 200 units from a 32- or 16-unit diode, with the kit's mismatch on | the unit's current sigma in each range |
| 100 copies of disc's own pair and load as followers on a bench tail, mismatch on | the pair's offset sigma |
| the whole channel at DC, all 32 codes in both ranges, and codes 1 to 31 of the low range with SIGN high, from DC sweeps of INP to 20 uV | the transistors' own thresholds |
| .noise of the whole channel at codes 0 and 31 in both ranges, INP at the threshold to 1 uV | the input-referred noise estimate |

| figure (model bench in the CI run of commit 3089ffb, every block extracted, no mismatch) | tt | slow_cold | fast_hot |
|---|---|---|---|
| tail current, the model's It | 1.584 uA | 1.565 uA | 1.604 uA |
| pair gm, gm/Id, n, inversion coefficient | 11.62 uS, 14.7, 1.21, 3.3 | 11.85 uS, 15.1, 1.22, 3.9 | 11.07 uS, 13.8, 1.21, 2.6 |
| untrimmed threshold, X at the trip, Y at balance | 0.8936 V, 0.761 V, 1.336 V | 0.8942 V, 0.524 V, 1.023 V | 0.8923 V, 1.026 V, 1.676 V |
| unit current, low and high range, drains at X and at Y | 9.38, 18.76 nA and 9.35, 18.70 nA | 9.38, 18.76 nA and 9.38, 18.75 nA | 9.38, 18.75 nA and 9.31, 18.63 nA |
| unit current sigma, low and high range | 2.5, 2.1% | 2.5, 2.1% | 2.4, 2.0% |
| unit output conductance, low and high range | 1.24, 1.85 pS | 0.893, 1.48 pS | 65, 89.2 pS |
| pair offset sigma | 3.49 mV | 3.61 mV | 3.40 mV |
| gain_y | 1.018 | 1.015 | 1.022 |
| range, transistors and model, low range | 24.90, 25.20 mV | 24.45, 24.71 mV | 26.05, 26.45 mV |
| range, transistors and model, high range | 51.19, 51.55 mV | 50.27, 50.53 mV | 53.58, 54.10 mV |
| rise from level 0 to +31, transistors and model, low range | 25.44, 25.56 mV | 24.95, 25.07 mV | 26.70, 26.84 mV |
| largest code error, low, high and SIGN (share of the span) | 1.21, 0.73, 0.45% | 1.05, 0.59, 0.49% | 1.54, 0.98, 0.54% |
| INL, high range, transistors and model | 0.435, 0.360 LSB | 0.437, 0.358 LSB | 0.446, 0.365 LSB |
| INL difference, EKV law and weak-inversion atanh law | 0.075, 0.141 LSB | 0.080, 0.154 LSB | 0.083, 0.114 LSB |
| noise, codes 0 and 31, low range | 37.6, 50.0 uV rms | 38.7, 50.0 uV rms | 37.9, 51.5 uV rms |
| noise, codes 0 and 31, high range | 37.6, 59.3 uV rms | 38.7, 68.8 uV rms | 37.9, 57.3 uV rms |
| tuned over untuned dispersion, low range, 32 codes and 63 levels | 0.071, 0.071 | 0.067, 0.068 | 0.079, 0.080 |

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
spread, which is the low range at every corner. The SIGN figure does the same with the 63
levels of the low range, the untuned pixels at level 0. Both land near one LSB over the square
root of 12 of the untuned spread, so the SIGN mode buys range rather than a finer tuned spread:
the low range's 63 levels reach about 24 mV either side of level 0, where its 32 codes of one
sign reach about 12 mV either side of code 16.

## Mismatch record

`make mismatch` ran the transfer bench at tt over 100 fixed-seed samples, outside CI, with every
block extracted (the circuits of commit 3089ffb, `signoff sim signoff/channel.toml transfer
--corner tt --samples 100`, summarized by `python3 -m measure.mismatch build/mismatch --samples
100`). The limits are 0.5 LSB for DNL and 1.0 LSB for INL. The run of commit d17817b, with only
trim_dac and range_bias extracted, is given beside it.

| figure | worst | worst sample | mean | sigma | samples above 0.25 LSB | samples above 0.5 LSB | commit d17817b: worst, mean, sigma |
|---|---|---|---|---|---|---|---|
| DNL, low range | 0.540 LSB | 37 | 0.151 LSB | 0.078 LSB | 12 | 1 | 0.546, 0.153, 0.078 LSB |
| DNL, high range | 0.454 LSB | 37 | 0.144 LSB | 0.059 LSB | 5 | 0 | 0.455, 0.145, 0.059 LSB |
| INL, high range | 0.661 LSB | 37 | 0.484 LSB | 0.051 LSB | 100 | 32 | 0.692, 0.499, 0.050 LSB |

One sample of 100 misses the specification's DNL limit in the low range (0.540 LSB), and its SIGN
sweep misses too (0.551 LSB), as before the three blocks were drawn: the spread is the units' own.
About one pixel in a hundred is to be expected above 0.5 LSB. The same run puts the SIGN mode's
INL over 63 levels above 1.0 LSB in 2 samples (worst 1.13 LSB, sample 71), a row that the CI's
10 samples a corner meet at 0.82 LSB. The INL is mostly systematic (0.44 LSB without mismatch,
from the pair's compression at 0.37 of the tail), so every sample lies above 0.25 LSB.

## Crossings

The block benches, the test-line bench and the whole channel were also run once at four
crossings of the specification's ranges (`make crossings` on the circuits of commit 3089ffb,
every block extracted except in disc_block, which reads its devices by name and so runs with
`--schematic`; no mismatch), each with the passives at the other extreme. No row of the
specification names them, so CI does not run them. Every figure met its limit.

| crossing | process, supply, temperature, passives |
|---|---|
| ff_low_hot | ff, 1.62 V, 70 C, high |
| ss_high_cold | ss, 1.98 V, 0 C, low |
| sf_low_hot | sf, 1.62 V, 70 C, high |
| fs_low_cold | fs, 1.62 V, 0 C, low |

| bench: figure | limit | ff_low_hot | ss_high_cold | sf_low_hot | fs_low_cold |
|---|---|---|---|---|---|
| disc_block: shift at 0.29 uA (low-range full scale) | at least 20 mV | 25.8 mV | 23.2 mV | 26.0 mV | 23.0 mV |
| disc_block: shift at 0.58 uA (high-range full scale) | at least 30 mV | 53.0 mV | 47.8 mV | 53.5 mV | 47.4 mV |
| disc_block: M2 and tail VDS - VDSAT at 0.58 uA | above 0 | 0.31, 0.14 V | 0.60, 0.09 V | 0.24, 0.14 V | 0.31, 0.08 V |
| dac_block: X's trip level, where ITRIM is held | | 0.67 V | 0.88 V | 0.62 V | 0.58 V |
| dac_block: DNL, low and high range | within 0.5 LSB | 0.010, 0.008 | 0.009, 0.007 | 0.011, 0.010 | 0.009, 0.008 |
| dac_block: test mode minus circuit, low and high range | | -0.13, -0.08% | -0.28, -0.21% | -0.06, -0.04% | -0.08, -0.05% |
| testline: error, low and high range | within 2% FS | 0.16, 0.11% | 0.35, 0.25% | 0.10, 0.08% | 0.15, 0.12% |
| testline: MSB unit VSD in circuit and in test mode, high range | | 0.64, 0.54 V | 0.81, 0.58 V | 0.55, 0.50 V | 0.59, 0.51 V |
| testline: ITRIM - TLINE, high range, code 31 | | 23 mV | 5 mV | 44 mV | 57 mV |
| channel: codes_ok | 64 | 64 | 64 | 64 | 64 |
| channel: ramped DNL, low and high range | within 0.5 LSB | 0.07, 0.07 | 0.09, 0.10 | 0.08, 0.07 | 0.09, 0.10 |
| channel: ramped INL, high range | within 1.0 LSB | 0.33 | 0.27 | 0.34 | 0.36 |
| channel: ramped shift, low and high range | at least 20 and 30 mV | 25.8, 52.5 mV | 24.0, 48.6 mV | 26.3, 53.6 mV | 23.6, 48.1 mV |
| channel: ramp headroom | at least 17.5 mV | 49.3 mV | 40.6 mV | 48.7 mV | 49.1 mV |
| channel: VBP settling margin | above 0 | 1.10 us | 1.15 us | 1.05 us | 1.35 us |

The tightest case is ss_high_cold, where the high supply puts X's trip 1.1 V below VDD and the
MSB unit has 0.81 V of VSD in circuit against 0.58 V in test mode. The units' output conductance
turns that difference into the 0.35% test-line error of the low range. At sf_low_hot and
fs_low_cold the test-side PMOS runs just below threshold at full scale with 44 to 57 mV across
it, which costs nothing yet but is the first thing to watch if the line is ever forced closer to
VDD.

## Logic layout

The sequencer and the pixel register are each placed and routed by the kit's stock OpenROAD flow
scripts on sky130hd, from RTL to a routed layout (`make flow`, or the seq_flow and
pixel_cfg_flow benches of signoff/channel.toml, both through flow/block_flow.sh). Placement,
repair, routing and the final timing load the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C,
1.95 V) Liberty together. We close on a 10 ns strobe with 5% early and late derates, which
leaves a wide margin at the 10 us in use. The input and output budgets (2 ns, against STB) count
from the mean clock arrival at the registers once the tree is built, so the flow's own repair
after CTS is skipped and flow/post_cts.tcl reads the SDC again before it repairs. RST_N is
released while START is low, and the reset state is then also the idle state, so removal is not
timed. Its release must reach every register within 10 ns.

In pixel_cfg the path from OUT to HIT has no relation to the strobe, so it is held to 1 ns, and
HIT's path from the MASK flop gets the period less the outputs' 2 ns. The pixel register gets no
port buffers, so one NOR stands between OUT and HIT in the routed netlist. Its die is 40 x 40 um
because the kit's power grid needs about 29 um of core each way for one VDD and one VSS strap.
That floorplan is the flow's alone: the pixel's budget counts the cells.

| figure (`signoff run signoff/channel.toml` on commit dbdf849) | seq | pixel_cfg |
|---|---|---|
| setup slack, slow and fast Liberty, 5% derate | 3.33 ns | 0.68 ns (the OUT to HIT bound) |
| hold slack | 0.22 ns | 0.13 ns |
| router violations | 0 | 0 |
| cell area, tap cells and clock tree included | 19596 um2 | 308 um2 |

pixel_cfg's 308 um2 is six reset flops and one set flop (176 um2), seven write multiplexers, a
NAND and the mask NOR (91 um2), the clock tree (26 um2), tap cells (16 um2) and one repair
buffer. Synthesis alone gives 265 um2, close to the 260 um2 that the floor plan allows for the
flops and multiplexers, and the clock tree and taps come on top.

## Layout

Every analog block is drawn in Magic by its own script in layout/ (trim_dac and range_bias share
the folded rows of layout/folded_units.tcl), and every channel bench simulates the five extracted
netlists (capacitance only). Each block has its own configuration with DRC, LVS, extraction, its
LEF abstract, its locked row and an area goal (signoff/CELL.toml). spice/channel.spice joins the
blocks and carries estimated loads only for the wires between them, sized from the floor plan
below. The pictures are drawn from the GDS by `make layout-png` (tools/render_layout.py).

| block | outline (W x H) | area | goal | gate area, share of the outline | locked row, worst corner |
|---|---|---|---|---|---|
| trim_dac | 32.1 x 34.5 um | 1109 um2 | 1200 um2 | 334 um2, 30% (units 242 um2) | array_dnl (open, see the mismatch record) |
| range_bias | 26.7 x 21.4 um | 571 um2 | 600 um2 | 273 um2, 48% | bias_full_scale 0.580 to 0.582 uA |
| disc | 19.2 x 20.0 um | 383 um2 | 400 um2 | 214 um2, 56% (174 um2 without dummies) | disc_shift_low 24.06 mV (slow_cold) |
| out_stage | 29.4 x 10.7 um | 314 um2 | 350 um2 | 186 um2, 59% | out_swing 99.66% of VDD (slow_cold) |
| steer | 9.7 x 5.6 um | 55 um2 | 80 um2 | 8 um2, 15% | steer_line_error 0.24% FS (fast_hot) |

The outlines are printed by the layout scripts, and signoff's `area_um2` figures (1114, 571, 387,
317 and 56 um2) are measured on the same cells. The gate areas are summed over the extracted
devices, dummies included.

### Floor plan

![Floor plan](floorplan.png)

tools/floorplan.py (`make floorplan`) places the five LEF outlines and pixel_cfg in one 55 um
pixel, each block at the lowest, then leftmost, free spot in the order trim_dac, range_bias (on
its side, since the two are 58.9 um wide side by side), steer, disc, out_stage, pixel_cfg.
pixel_cfg is given the 308 um2 of cells that its flow reports, in the shape that fits the space
left. The outlines take 2740 um2 of the pixel's 3025 um2, 285 um2 are left for the wiring
between blocks, and nothing overflows. The same placement sizes the wire loads of
spice/channel.spice: the half perimeter around the centres of the blocks that a net joins, on
minimum-width metal2 at 78 aF/um to substrate from the kit's extraction rules.

| net | blocks | length | load |
|---|---|---|---|
| VBP | range_bias, trim_dac | 31 um | 2.4 fF |
| ITRIM | trim_dac, steer | 33 um | 2.6 fF |
| X | steer, disc, out_stage | 40 um | 3.1 fF |
| Y | steer, disc | 18 um | 1.4 fF |
| VBN | disc, out_stage | 30 um | 2.3 fF |
| TLINE | steer to the pixel's edge | 18 um | 1.4 fF |
| D4 to D0 | pixel_cfg, trim_dac | 33 um | 2.6 fF each |
| SIGN, TEST | pixel_cfg, steer | 41 um | 3.2 fF each |

X carries 10.1 fF of wiring inside the drawn blocks (disc 2.7, out_stage 6.9 and steer 0.5 fF),
so with the wire between them 13.2 fF, against the 5 fF that the channel's estimate gave X while
the three blocks were schematics. Its whole load is 230 to 340 fF between 100 MHz and 1 MHz
(slow_cold, an AC run into X of the extracted channel at code 16's threshold), most of it the
gate of out_stage's output PMOS.

### The folded unit

A DAC unit is two 0.42/9 um devices in series, drawn side by side as two diffusion stripes under
one poly strip and joined at their far ends by a diffusion bridge. Its current sigma at the low
range's LSB is 2.55 and 2.76% in two mismatch draws of 200 units (`make unit-mismatch`), against
2.6 and 2.9% for the 0.42/18 unit it replaced. The kit gives the folded pair a slightly higher
threshold than one 0.42/18, so the diode units of range_bias and every bench that stands in for
a unit use the same folded pair. A row of units shares one poly strip at a 0.69 um stripe pitch,
with its gate contacts in a poly head at the right end.

### trim_dac

![trim_dac layout](trim_dac_layout.png)

Two rows of 16 units face each other across a drain channel. Each row ends in a dummy unit on its
own VBP strip, and dummy rows with their own 2 um poly strip on VDD lie above and below, so the
outer ends of the unit rows see the same neighbours as the inner ends. The dummy rows are short
because a full 9 um strip would take the array past its area goal, and nothing under them
conducts. One n-well with a tap ring holds the array.

The five bit switches sit in one row across the middle of the channel, under the LSB, and every
bit is centred on that row: bits 0 and 1 and the spare innermost, bit 2 next to them, then bit 3,
and bit 4 at the row ends. Each bit is thereby point-symmetric about the array's centre. Bits 0
and 1 drop straight onto their switches. The other bits run on tracks of their own, one set for
each unit row, and bit 4's tracks run under VDD plates on metal3, because its units have the
shortest share of track. The inverters sit on the left, and each drives its switch's gate
through a line on metal3.

| bit | units | drain net (fF) | a unit (fF) |
|---|---|---|---|
| 0 | 1 | 0.74 | 0.74 |
| 1 | 2 | 1.72 | 0.86 |
| 2 | 4 | 4.00 | 1.00 |
| 3 | 8 | 7.12 | 0.89 |
| 4 | 16 | 10.72 | 0.67 |

The table is the wiring capacitance of each drain net in the extracted netlist (`make
drain-caps`, tools/drain_caps.py), every capacitor on the net counted. Every unit adds the same
drain junction on top. A unit's share lies within 20% of the mean of 0.83 fF for every bit.

VBP carries the gates of both blocks, the end dummies and the spare included. The table gives its
load at 10 MHz and the time ITRIM takes to settle within 1% after an MSB edge (`dac_block`, both
blocks extracted, `signoff sim signoff/channel.toml dac_block --corner CORNER --samples 0`), and
the whole-circuit bench's settle time of VBP within 0.1 LSB after the MSB step (`channel`, from
`signoff run signoff/channel.toml` on the tree of this drawing). The standing-unit drawing's
figures come from the same decks on commit c4a5aba.

| corner | VBP load, standing / folded | ITRIM settle, standing / folded | VBP settle in the channel, standing / folded |
|---|---|---|---|
| tt | 1.52 / 1.57 pF | 1.70 / 1.95 us | 1.775 / 1.775 us |
| slow_cold | 1.66 / 1.65 pF | 1.77 / 2.00 us | 1.825 / 1.775 us |
| fast_hot | 1.60 / 1.55 pF | 1.71 / 1.99 us | 1.775 / 1.825 us |

The end dummies add about 12% of gate to VBP, which the folded array's shorter wiring nearly
offsets. The MSB edge kicks VBP by 13 to 14 mV against 19 to 22 mV before, but ITRIM recovers
about 0.25 us more slowly. VBP's own settling after the MSB step, which sets the threshold, is
unchanged at 1.825 us at worst (fast_hot), so the one-code settling time in the operating
conditions stands for that step, and the first threshold of a sweep is crossed 0.9 us after VBP
has settled there.

### range_bias

![range_bias layout](range_bias_layout.png)

The 32 diode units are two rows of 16 folded units, the main group above and the extra group
below, each row with an end dummy unit at both ends on its VBP strip. The drains of each row join
on a bar beside its contact row, and the channel between the rows carries one VDD sheet with an
n-tap along its middle, which lies within 11 um of every diffusion. The two range switches stand
right of the gate heads, each beside its own row, with the metal-1 strap R1 from IREF to VBP
across the channel.

bias_full_scale, the current of 31 folded units mirrored from the extracted range_bias in the
high range with their drains at VDD - 0.6 V, is 0.580, 0.582 and 0.580 uA at tt, slow_cold and
fast_hot (limits 0.34 to 0.60 uA, `signoff run signoff/range_bias.toml`).

### disc

![disc layout](disc_layout.png)

From the bottom: the tail's 22 units and the VBN diode's 5 units as two rows of 13 W = 1 um
stripes sharing VSS, a p-tap strip, the pair's row, and the lvt mirror in two rows sharing VDD
with n-taps at both ends. The pair (two 1 um fingers a side) and the mirror (four 3.125 um fingers
a side) are each interdigitated ABBA with a dummy at both ends, in the order D A B B A D, and the
tail and diode rows end in dummies on the VBN strip with every diffusion on VSS. Magic writes no
stress or well-proximity parameters and the kit draws each device's mismatch from its own area,
so an extracted run cannot tell ABBA from AABB. The placement is therefore stated here and in
layout/disc.tcl, and the pair's offset spread stays the schematic's 100-sample figure of the model
bench, on which the ramp headroom row rests.

disc_shift_low, the threshold shift of the extracted disc loaded by the extracted out_stage when
the low range's full scale (0.291 uA) is forced into X, is 24.55 to 25.75 mV at tt, 24.06 to 25.34 mV at slow_cold and 25.75 to 26.88 mV at fast_hot (10 samples a corner,
`signoff run signoff/disc.toml`, limit at least 20 mV). The planted fault x_mirror_swap swaps X
and Y at the pair's drains in the layout alone, and LVS catches it.

### out_stage

![out_stage layout](out_stage_layout.png)

One NMOS row holds the 16 load units and the clamp's two bias units at its centre, with end
dummies and p-taps. Above it one n-well holds the clamp MC (two 5/2 fingers), then the output
PMOS M1 (four 5 um fingers, 20/2.3), MCAP and the replica (four 5/0.8 fingers) on one diffusion
between butted n-taps, and MG stands in a well of its own on TRIP. The replica, its diode and the
gate capacitor were shrunk from 40/1, 14/2 and 8/4 um to fit the area goal, and the clamp from
20/2 to 10/2, with the trip and the clamp's level within 3 mV of the schematic's at every corner.
M1's length went from 2 to 2.3 um because the kit bins its model on finger width, and four 5 um
fingers at L = 2 tripped 12 mV higher than one 20 um device.

out_swing, OUT with X at 0.2 V less OUT with X at VDD - 0.6 V into the kit's inverter, is
99.80, 99.66 and 99.85% of VDD (`signoff run signoff/out_stage.toml`, limit at least 90%).

### steer

![steer layout](steer_layout.png)

One n row and one p row at a 0.78 um gate pitch hold the TEST inverter and the NOR, the ENXB
inverter and the NAND with the MOS load M19, and the switches, with four metal1 tracks in the
channel between the rows. The test-side PMOS M6 (4/0.5) lies flat above the switches.

steer_line_error, the line current against the current into X over codes 1 to 31 of the high
range, is 0.15, 0.08 and 0.24% of full scale (`signoff run signoff/steer.toml`, limit 2%). The bench feeds
steer from the extracted trim_dac, so that the bit switches cascode the units as in the channel,
sets VBP from a diode of 16 folded units at 0.3 uA, and holds X at the trip of the extracted
out_stage and Y at the extracted disc's mirror level. The row's text names trim_dac's schematic,
but signoff judges a row only on extracted blocks, and the extracted array holds the same units
and switches. With SIGN high the same bench reads the line against the current into Y
(SIGN_0.15, 0.08 and 0.24%). The planted fault x_gate_held_off holds the X-side gate off in the layout and
the schematic, and the row fails at every corner at about 100% of full scale.
