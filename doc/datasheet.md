# burnish-trim threshold-trim channel

burnish-trim is the per-pixel threshold trim of a hybrid pixel readout chip in SKY130 (sky130A,
1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the output node
of an NMOS-pair discriminator and lowers the discriminator's threshold by 0.79 mV a code in the
low range or 1.62 mV a code in the high range (tt). In test mode the same current is steered onto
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
| IBIAS | reference | 0.375 uA into the pin, biases the tail and the output stage |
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
| INP source resistance in the benches | | 100 | | kOhm |

## Tuning a pixel

The threshold starts near INN plus the pair's offset at code 0 and falls with code. With RANGE
low the code spans about 24 mV, enough to pull in an offset of up to about 3.4 sigma (the pair's
offset sigma is 3.5 mV), so a matrix is normally tuned in the low range. To tune, we ramp INP
at each code, note where OUT falls, and keep the code whose firing level lies nearest the
matrix's common target. The high range doubles the span for pixels that the low range cannot
reach, at twice the step. For example, a pixel with a 6 mV offset needs about 8 low-range codes
(6 mV / 0.79 mV) to come back to the untuned mean of code 16, so it lands on code 24.

## Screening a die

The tester resets the sequencer, sets ADDR to the pixel, and pulses START for one strobe. Each
later strobe enters the next phase: for each range and code a fire phase (TEST low, the tester
ramps INP and sees OUT fall) and a read phase (TEST high at that pixel alone, the tester reads the
line in the last quarter of the phase). After 128 phases DONE rises. The line must carry k x LSB
within 10% for the code to pass (the whole-circuit bench's rule), and it tracks the in-circuit
current within 2% of full scale. The strobe-by-strobe table is in the README.

## Characteristics

Unless the table says otherwise, the figures come from the CI run of commit d354ec5 (`bash
.ci/run` in a fresh clone), at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C) and fast_hot (ff,
1.98 V, 70 C). Rows with mismatch take 10 fixed-seed samples at each corner, and the worst is
given.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| DNL, low range | within 0.5 LSB | 0.37 LSB | slow_cold, sample 6 | transistors, extracted trim_dac |
| DNL, high range | within 0.5 LSB | 0.30 LSB | slow_cold, sample 6 | transistors, extracted trim_dac |
| INL, high range, endpoint fit | within 1.0 LSB | 0.59 LSB | tt, sample 6 | transistors, extracted trim_dac |
| monotonic, smallest step low and high | at least 0 | 0.63 and 0.70 LSB | slow_cold, sample 6 | transistors, extracted trim_dac |
| threshold shift, low range | at least 20 mV | 22.7 mV | slow_cold, sample 6 | transistors, extracted trim_dac |
| threshold shift, high range | at least 30 mV | 46.5 mV | slow_cold, sample 10 | transistors, extracted trim_dac |
| test-line error, low and high range | within 2% FS | 0.73 and 0.72% FS | fast_hot | transistors, extracted trim_dac |
| supply current, high range, code 31 | at most 8 uA | 3.56 uA | tt | transistors, extracted trim_dac |
| whole circuit with the sequencer, codes that work | 64 of 64 | 64 | every corner, and 5 mismatch samples at tt | transistors and RTL, extracted trim_dac |
| ramped DNL low and high, ramped INL high | 0.5, 0.5 and 1.0 LSB | 0.23, 0.13 and 0.27 LSB | fast_hot | transistors, extracted trim_dac |
| model's range against the transistors', low and high | within 5% | 0.34 and 0.35% | slow_cold | model and transistors, extracted trim_dac |
| input-referred noise, an estimate from .noise | none | 72 uV rms | fast_hot | schematic disc and out_stage |
| tuned over untuned dispersion, 16 x 16 matrix | below 0.2 (stretch) | 0.075 | fast_hot | model |
| DNL stretch, low and high | within 0.25 LSB | 0.37 and 0.30 LSB | slow_cold, sample 6 | transistors, extracted trim_dac (missed, gates nothing) |
| sequencer bench, failed checks | 0 | 0 | | RTL in Icarus |
| sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| sequencer setup and hold slack, 5% derate | at least 0 | 4.35 and 0.21 ns | slow and fast Liberty | routed layout, OpenROAD |
| sequencer router violations | 0 | 0 | | routed layout, OpenROAD |
| array alone: DNL of the output current | within 0.5 LSB | 0.35 LSB | tt, sample 5 | extracted trim_dac |
| array alone: DRC, LVS | clean, match | clean, 75 devices match | | layout |

![Threshold against code](datasheet_threshold.png)

![DNL and INL per code](datasheet_linearity.png)

![Test-line error per code](datasheet_testline.png)

The three plots are the transfer and testline benches without mismatch (`make datasheet`,
tools/datasheet_plots.py). DNL stays within 0.07 LSB and INL within 0.39 LSB there, so the
mismatch figures above are almost all the units' own spread. The high range's INL bows by
0.39 LSB because the pair compresses at 0.37 of its tail, the same at every corner.

## Mismatch record

`make mismatch` ran the transfer bench at tt over 100 fixed-seed samples, outside CI, with the
extracted array and the circuits as of commit 1fd0462, which no later commit has changed. The
worst DNL was 0.40 LSB (low) and 0.32 LSB (high), and the worst INL 0.59 LSB. Every sample met
the specification's limits. The stretch limit of 0.25 LSB on DNL was missed by 9 samples in the
low range and 3 in the high range.

## Crossings

The block benches, the test-line bench and the whole channel were also run once at four
crossings of the specification's ranges (`make crossings`, extracted array, no mismatch, the
circuits as of commit 1fd0462): ff at 1.62 V and 70 C, ss at 1.98 V and 0 C, sf at 1.62 V and 70
C and fs at 1.62 V and 0 C, each with the passives at the other extreme. Every figure met its
limit. The tightest case was ff at 1.62 V and 70 C, where the MSB unit keeps 0.29 V of VSD in
circuit and the test-line error is 0.73%.

## Model

The Python model (model/channel.py) gives each code's threshold as Vth(0) + Vos - dV(I(k)).
I(k) sums the bits' currents, measured on the extracted array with ITRIM held at X's trip
level and corrected for the units' output conductance. dV is the input difference at which the
pair's M2 carries I(k) more than M1, from the EKV model of the two devices. Vth(0), the tail
current, the pair's gm and its slope factor come from one operating point of the discriminator
at balance, so no parameter is fitted to the thresholds that the model is compared with.

| parameter at tt | value |
|---|---|
| unit current, low and high range | 9.30 and 18.65 nA |
| unit current sigma, low and high range | 2.6 and 2.0% |
| unit output conductance, low and high range | 0.31 and 0.49 nS |
| tail current | 1.59 uA |
| pair gm at balance, gm/Id, inversion coefficient | 11.97 uS, 15.1, 3.0 |
| X at the trip point | 1.31 V |
| pair offset sigma | 3.5 mV |
| model's range, low and high | 24.25 and 49.74 mV (transistors 24.44 and 50.24 mV) |
| largest code error, low and high | 0.78 and 1.01% of the span |
| high range's INL, model and transistors | 0.36 and 0.39 LSB |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the output noise
of the whole channel at X is taken from .noise at the threshold of codes 0 and 31 in both
ranges, integrated from 1 kHz to 1 GHz and divided by the low-frequency gain to X. The worst of
the four is 86 uV rms at tt, 107 uV at fast_hot and 175 uV at slow_cold (low range, code 31,
where the gain to X peaks near 350 kHz), about a fifth of an LSB in the low range. These
figures and those of the table above come from `signoff sim signoff/channel.toml model` at the
three corners, and are newer than the CI run in the results table, whose noise row covered disc
and out_stage alone.

## Layout

![trim_dac layout](trim_dac_layout.png)

The array is 31 x 130 um (4068 um2). The drain nets of bits 0 to 4 carry 1.7, 3.0, 4.4, 13.6
and 24.7 fF, and no two drain nets couple by more than 0.9 fF. The picture is drawn from the
GDS by `make layout-png` (tools/render_layout.py).
