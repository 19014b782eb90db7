# burnish-trim

burnish-trim is a per-pixel threshold-trim channel for a hybrid pixel readout chip in SKY130
(sky130A, 1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the
output node of an NMOS-pair discriminator and so lowers the discriminator's threshold by about
24 mV (low range) or 50 mV (high range) from code 0 to code 31. In test mode the same current is
steered onto a line shared by the whole matrix, where a production tester forces VDD - 0.6 V and
reads it. The channel runs from 1.62 to 1.98 V over 0 to 70 C.

What sets the design apart is the unit array of the DAC. Its 31 unit sources and one spare sit in
a 4 x 8 array inside a complete ring of 28 dummy units, so the LSB unit at the centre sees the same
well surroundings as the MSB units at the edges. The unit (0.42/18 um) is sized for about 3% current
sigma at the low-range LSB of 9.4 nA. The array is drawn in Magic (layout/trim_dac.tcl), and every
bench of the channel simulates its extracted netlist.

## Block diagram

```
        IREF 0.30 uA                              IBIAS 0.375 uA
              |                                        |
       +------v------+  VBP   +-------------+          |
RANGE->| range_bias  |------->|  trim_dac   |          |
       +-------------+        | 31 units in |          |
                    D4..D0 -->| dummy ring  |          |
                              +------+------+          |
                                     | ITRIM           |
                              +------v------+          |
                     TEST --->|    steer    |---------------------> TLINE (shared line,
                              +------+------+          |             forced to VDD - 0.6 V)
                                     | X               |
 INP (signal) ---------->+-----------v---+   VBN   +-----------+
 INN (threshold) ------->|     disc      |-------->| out_stage |---> OUT
                         +---------------+    X    +-----------+
 seq (tester side, strobe-clocked): STB RST_N START ADDR -> D4..D0 RANGE TEST[pixel] DONE
```

| block | source | ports | current |
|---|---|---|---|
| range_bias | xschem/range_bias.sch | VDD VSS IREF RANGE VBP | 0.30 uA reference |
| trim_dac | xschem/trim_dac.sch (written by tools/gen_trim_dac.py), layout/trim_dac.tcl | VDD VSS VBP D4 D3 D2 D1 D0 ITRIM | 0.58 uA full scale, high range |
| disc | xschem/disc.sch | VDD VSS INP INN IBIAS X VBN | 1.6 uA tail, 0.375 uA diode |
| out_stage | xschem/out_stage.sch | VDD VSS X VBN OUT | 1.35 uA, and the tail's mirror current during a hit |
| steer | xschem/steer.sch | VDD VSS ITRIM X TLINE TEST | none |
| channel | spice/channel.spice | VDD VSS IREF IBIAS RANGE D4..D0 TEST INP INN TLINE OUT | 3.6 uA |
| seq | rtl/seq.sv | STB RST_N START ADDR[7:0] D[4:0] RANGE TEST[255:0] DONE | logic |

## Results

The figures below come from the CI run of commit d354ec5 (`bash .ci/run` in a fresh clone with an
empty HOME, 8 cores), which runs `signoff run` on signoff/channel.toml and
signoff/trim_dac.toml. In every channel bench trim_dac is its extracted layout (capacitance only)
and the other four blocks are schematics with estimated wire loads on X and TLINE. Rows with
mismatch take 10 fixed-seed samples at each corner (5 at tt for the whole-circuit row). Both
configurations end SIGNOFF PASS. signoff/pending holds only the two stretch rows on DNL, which
gate nothing.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| DNL, low range | within 0.5 LSB | 0.37 LSB | slow_cold, sample 6 | extracted trim_dac | met |
| DNL, high range | within 0.5 LSB | 0.30 LSB | slow_cold, sample 6 | extracted trim_dac | met |
| INL, high range, endpoint fit | within 1.0 LSB | 0.59 LSB | tt, sample 6 | extracted trim_dac | met |
| smallest step, low range | at least 0 | 0.63 LSB | slow_cold, sample 6 | extracted trim_dac | met |
| smallest step, high range | at least 0 | 0.70 LSB | slow_cold, sample 6 | extracted trim_dac | met |
| threshold shift, low range | at least 20 mV | 22.7 mV | slow_cold, sample 6 | extracted trim_dac | met |
| threshold shift, high range | at least 30 mV | 46.5 mV | slow_cold, sample 10 | extracted trim_dac | met |
| test-line error, low range | within 2% FS | 0.73% FS | fast_hot | extracted trim_dac | met |
| test-line error, high range | within 2% FS | 0.72% FS | fast_hot | extracted trim_dac | met |
| supply current, high range, code 31 | at most 8 uA | 3.56 uA (2.27 uA fired) | tt | extracted trim_dac | met |
| the same at the other corners (printed only) | | 3.52 and 3.61 uA | slow_cold, fast_hot | extracted trim_dac | printed |
| whole circuit, codes_ok | 64 of 64 | 64 | tt, slow_cold, fast_hot | extracted trim_dac | met |
| whole circuit with mismatch, codes_ok | 64 of 64 | 64 in every sample | tt, 5 samples | extracted trim_dac | met |
| model's range against the transistors', low range | within 5% | 0.34% | slow_cold | model, and extracted trim_dac | met |
| model's range against the transistors', high range | within 5% | 0.35% | slow_cold | model, and extracted trim_dac | met |
| input-referred noise, an estimate from .noise | printed | 72 uV rms (64 at tt) | fast_hot | schematic disc and out_stage | printed |
| tuned over untuned dispersion, 16 x 16 matrix (stretch) | below 0.2 | 0.075 | fast_hot | model | met, gates nothing |
| sequencer bench, failed checks | 0 | 0 | | RTL in Icarus | met |
| sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus | met |
| sequencer setup slack, slow and fast, 5% derate | at least 0 | 4.35 ns | | routed layout | met |
| sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.21 ns | | routed layout | met |
| sequencer router violations | 0 | 0 | | routed layout | met |
| ramped DNL, low range (own row) | within 0.5 LSB | 0.23 LSB | fast_hot | extracted trim_dac | met |
| ramped DNL, high range (own row) | within 0.5 LSB | 0.13 LSB | fast_hot | extracted trim_dac | met |
| ramped INL, high range (own row) | within 1.0 LSB | 0.27 LSB | fast_hot | extracted trim_dac | met |
| ramped shift, low and high range (own rows) | at least 20 and 30 mV | 22.7 and 46.5 mV | slow_cold | extracted trim_dac | met |
| VBP settled before the first decision (own row) | margin above 0 | 0.80 us | fast_hot | extracted trim_dac | met |
| array alone, DNL of the output current (trim_dac.toml) | within 0.5 LSB | 0.35 LSB | tt, sample 5 | extracted | met |
| array alone, DRC, LVS and extraction (trim_dac.toml) | zero errors, match | clean, 4068 um2, 513 fF of wiring | | layout | met |
| DNL stretch, low and high range | within 0.25 LSB | 0.37 and 0.30 LSB | slow_cold, sample 6 | extracted trim_dac | missed, gates nothing |

The channel's datasheet, with its pins, operating conditions, use and curves, is
[doc/datasheet.md](doc/datasheet.md).

`signoff run signoff/channel.toml --release` was run once on commit 8f9847a, in its CI clone,
and ended SIGNOFF PASS (exit 0): no binding row stands in the way of a release.
signoff/trim_dac.toml passed with `--release` as well. The one later change to a bench (d354ec5)
moved the model's range errors by hundredths of a percent and did not touch any limit. The DNL stretch rows (0.37 and 0.30 LSB against 0.25) are
printed as missed and gate nothing.

Four planted faults are caught, each a patch that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| x_gate_held_off | steer's X-side gate tied off, so no trim current reaches X | function row: 2 codes of 64 at every corner, the two code 0s |
| x_gate_too_long | steer's X-side gate drawn at L = 10 um | model_range_high: 37.7% at slow_cold, 6.27% or more at every corner |
| done_one_strobe_early | the sweep ends one phase early, so DONE rises on strobe 128 | seq_bench: 896 failed checks |
| msb_drain_on_bit3 | one MSB unit's drain drawn onto the bit-3 track | LVS of trim_dac.toml |

In a DC run of the patched copy at slow_cold, high range, code 31, ITRIM sits at 1.53 V against X at 0.99 V,
and the MSB units keep 0.08 V of VSD. The model's block runs have no steer in the path, so only
the transistors' own range shows the loss.

![Threshold against code at tt](doc/transfer_tt.png)

The plot is the transfer bench at tt without mismatch (`make plots`). The thresholds are found by
bisection to 20 uV at DC. The channel bench instead reads them from OUT while INP is ramped at
15.9 mV/us through 100 kOhm, so its firing levels sit about 20 mV above the DC thresholds. That
offset is nearly the same for every code, which is what the ramped rows check.

| run time | value |
|---|---|
| CI wall time, fresh clone, 8 cores | 1083 s |
| signoff run of channel.toml | 699 s of benches, then 366 s for the three planted faults |
| signoff run of trim_dac.toml | about 17 s |
| the sequencer's flow inside it (seq_flow) | 188 s on 2 cores |
| model bench, one corner | about 12 s, and 33 to 49 s since it sweeps every code (see The model) |

signoff's own tables say "met on the schematic" for the channel's rows because four of its five
blocks are schematics. Its notes list them, and trim_dac is simulated from its extraction.

### Mismatch record

`make mismatch` runs the transfer bench at tt over 100 fixed-seed mismatch samples, with the
extracted array, outside CI (run on commit 1fd0462). The limits are 0.5 LSB for DNL and 1.0 LSB for INL.

| figure | worst | mean | sigma | samples above 0.25 LSB | samples above 0.5 LSB |
|---|---|---|---|---|---|
| DNL, low range | 0.40 LSB (sample 63) | 0.15 LSB | 0.068 LSB | 9 | 0 |
| DNL, high range | 0.32 LSB (sample 63) | 0.13 LSB | 0.047 LSB | 3 | 0 |
| INL, high range | 0.59 LSB (sample 6) | 0.44 LSB | 0.047 LSB | 100 | 8 |

Every sample meets the specification's limits. The INL is mostly systematic (0.39 LSB without
mismatch, from the pair's compression at 0.37 of the tail), so every sample lies above 0.25 LSB.
The stretch limit of 0.25 LSB on DNL is missed by 9 samples in the low range and 3 in the high
range.

### Crossings

The corners of the specification pair low supply with cold and high supply with hot. The block
benches, the test-line bench and the whole channel were also run once at the four crossings
below, which channel.toml defines for design runs (`make crossings`, no mismatch, extracted
array). No row of the specification names them, so CI does not run them. Every figure meets
its limit there. These runs, and the mismatch record above, were made on the circuits as of commit
1fd0462, which no later commit has changed. The whole-circuit bench has since gained the
address decoder and was not rerun at the crossings.

| crossing | process, supply, temperature, passives |
|---|---|
| ff_low_hot | ff, 1.62 V, 70 C, high |
| ss_high_cold | ss, 1.98 V, 0 C, low |
| sf_low_hot | sf, 1.62 V, 70 C, high |
| fs_low_cold | fs, 1.62 V, 0 C, low |

| bench: figure | limit | ff_low_hot | ss_high_cold | sf_low_hot | fs_low_cold |
|---|---|---|---|---|---|
| disc_block: shift at 0.29 uA (low-range full scale) | at least 20 mV | 26.3 mV | 23.7 mV | 26.4 mV | 23.6 mV |
| disc_block: shift at 0.58 uA (high-range full scale) | at least 30 mV | 54.0 mV | 48.6 mV | 54.2 mV | 48.4 mV |
| disc_block: tail VDS - VDSAT at 0.58 uA | above 0 | 0.14 V | 0.09 V | 0.15 V | 0.09 V |
| dac_block: DNL, low and high range | within 0.5 LSB | 0.003, 0.005 | 0.003, 0.004 | 0.006, 0.010 | 0.005, 0.007 |
| dac_block: test mode minus circuit, high range | | 0.18% | 0.31% | 0.18% | 0.22% |
| dac_block: VBP kick at the MSB edge | | 21.1 mV | 19.1 mV | 21.0 mV | 19.1 mV |
| testline: error, low and high range | within 2% FS | 0.73, 0.73% | 0.11, 0.05% | 0.17, 0.19% | 0.57, 0.48% |
| testline: MSB unit VSD in circuit and in test mode, high range | | 0.29, 0.54 V | 0.58, 0.58 V | 0.43, 0.50 V | 0.36, 0.51 V |
| testline: ITRIM - TLINE, high range, code 31 | | 23 mV | 5 mV | 44 mV | 57 mV |
| channel: codes_ok | 64 | 64 | 64 | 64 | 64 |
| channel: ramped DNL, low and high range | within 0.5 LSB | 0.19, 0.09 | 0.12, 0.08 | 0.13, 0.07 | 0.12, 0.08 |
| channel: ramped INL, high range | within 1.0 LSB | 0.26 | 0.25 | 0.25 | 0.24 |
| channel: ramped shift, low and high range | at least 20 and 30 mV | 24.2, 50.6 mV | 22.1, 45.7 mV | 25.3, 52.0 mV | 22.0, 45.6 mV |
| channel: VBP settling margin | above 0 | 0.90 us | 1.10 us | 1.00 us | 1.35 us |

The tightest case is ff_low_hot, where X at the trip point leaves the MSB unit only 0.29 V of
VSD in circuit against 0.54 V in test mode, which is most of the 0.73% test-line error. At
sf_low_hot and fs_low_cold the test-side PMOS runs just below threshold at full scale (overdrive
-0.02 V) with 44 to 57 mV across it, which costs nothing yet but is the first thing to watch if
the line is ever forced closer to VDD. The printed line leakage (54 to 200 pA for 255 off gates)
follows ngspice's default GMIN of 1 pS across each off gate's junctions: 255 x (0.6 V - 1.2 V)
x 1 pS gives the -153 pA printed at tt, so the figure bounds the line's leakage from above
rather than measuring it.

The channel's only kit passives are the two metal-1 ties (res_generic_m1) in range_bias and disc,
which join IREF to VBP and IBIAS to VBN, so the passive corner hardly matters.

## How it works

range_bias is a diode built from the DAC's own unit cells: 16 units in the high range and 32 in
the low range, so one unit carries IREF/16 = 18.75 nA or IREF/32 = 9.375 nA. Each DAC bit has its
units in plain mirrors from VBP, a small PMOS bit switch in the drain path and a local inverter,
so D is active high.

The discriminator's pair runs near gm/Id of 15 with a low-threshold PMOS mirror load. INP drives
M1 on the diode side and INN drives M2, whose drain X takes the trim current. While INP is below
threshold, M2 takes more than the mirror gives, so X rests low, near the pair's common source
(0.13 to 0.20 V), and every DAC unit stays saturated until the decision. On a hit X rises through
the trip point. The threshold therefore falls with code, as INN - I(k)/gm to first order. The
output stage is a low-threshold PMOS common source with 1.6 times the load's W/L, so it trips
where X equals the balanced mirror voltage. OUT rests high and falls on a hit.

steer connects ITRIM to X while TEST is low and to TLINE while TEST is high. Its test-side PMOS is
short and wide (4/0.5) so that full scale passes at slow_cold, where the line at 1.02 V turns the
NMOS half off.

### The clamp on X

On a hit the mirror pushes nearly the whole tail into X on top of the trim current. Left alone,
X would climb to within 0.08 V of VDD, the on DAC units would leave saturation, and their drains
would kick VBP and spoil the threshold for a couple of microseconds. out_stage therefore holds X
a little above the trip level. The limit has to follow the trip, which lies at VDD - 0.33 V at
fast_hot and VDD - 0.63 V at slow_cold, while the units need X below about VDD - 0.19 V, so a
fixed clamp cannot serve every corner.

We build the limit from a replica of the output PMOS. Two narrow lvt units (MR) carry 75 nA each
from VBN and sit at the trip level, node TRIP, within 6 mV at every corner. A diode (MG) below
them sets CLAMP_GATE, the gate of the clamp device MC, whose source is X and whose body is on VDD.
Because X drives MC at its source, MC's current climbs steeply with X. It carries 226 to 249 nA
with X at the trip and ten times as much, the tail plus full-scale trim, with X 0.10 to 0.11 V
higher, which at fast_hot is VDD - 0.22 V. A gate capacitor on CLAMP_GATE keeps X's fast edges
from lifting the clamp level.

MC's current at the trip works against the trim current, so every threshold sits 18 to 22 mV
higher than it would without the clamp, the same at every code. The pair then balances near
midscale rather than at code 0, which also cuts the high range's INL at tt from 0.38 to 0.11 LSB.
The model takes the offset in through its block run of disc and out_stage. On the tester's ramp
the clamp also removes most of the firing lag, because X now has only about 0.1 V to swing past
the trip, so the firing levels there stay within a few millivolts of where they were.

The recovery bench (benches/recovery.sp) checks the result at codes 16 and 31 in the high range.
It fires the channel with INP at INN + 0.1 V for 1 us, reads VBP 1 us after INP returns, and
then finds the threshold on a slow rising and a slow falling ramp. Its row holds VBP's deviation,
converted to trim current, within 0.5 LSB. In design runs without mismatch the clamp brought
that figure from 2.0 LSB to 0.25 LSB at fast_hot, the current into X during a hit from under 10%
to over 96% of its value at the trip, and the falling-edge threshold from 12 to 18 mV below the
rising one to within 0.8 mV of it.

The clamp has costs. The replica adds 0.15 uA at rest, and during a hit the mirror's current now
flows through MC instead of stopping, so the fired supply current at tt rises from 2.3 to 4.0 uA.
MC loads X with a few microsiemens at the trip, which shortens the decision but widens X's
bandwidth, so the model's noise estimate (integrated at X) rises from 64 to 320 uV rms at tt.
In a 30-sample mismatch run of disc and out_stage at tt, the clamp added 3.7 mV rms to the
threshold offset at code 0 (5.3 mV in all, against 3.8 mV without it).

Every size and its reason is written beside the device in the schematics. The failures met on the
way are in doc/failures.md, and the design review with the run that covers each finding is in
doc/design_review.rst.

## The unit array

![trim_dac layout](doc/trim_dac_layout.png)

The array is about 31 by 130 um. The units stand vertically in six rows of ten, the outer rows and
columns being dummies, with the LSB at the centre and the MSB's 16 units spread over both halves.
One n-well with a tap ring holds the whole array, and each unit's gate has a short contact to a
VBP strap across its row.

The placement and the device sizes are kept in layout/trim_dac.plan, which both the layout script
and the schematic generator (tools/gen_trim_dac.py) read. After a change to the plan or the
generator, the schematic is written again with `python3 -m tools.gen_trim_dac` and committed with
it. A pytest case fails while the committed schematic differs from what the generator writes.

While the discriminator decides, the on bits' drain nets follow X through their switches, so their
capacitance loads X in proportion to which bits are on. The first drawing, with 190 um rows and
five drain tracks side by side, put 20 to 118 fF on the drain nets and spoiled the ramped DNL
(1.28 LSB, see doc/failures.md). In this one each drain drops onto a short track of its own
between VDD shields, only bits 3 and 4 need vertical buses, and the bit switches and inverters sit
beside the array level with the middle channel. The drain nets carry 1.7, 3.0, 4.4, 13.6 and
24.7 fF for bits 0 to 4, with bit 4's bus padded to keep the nets near binary weight, and no two
drain nets couple by more than 0.9 fF.

signoff/trim_dac.toml judges the array alone: DRC in KLayout and Magic, LVS against the
schematic (the dummies stay in the schematic with every terminal tied), extraction, and its own
DNL row, whose bench (benches/array.sp) feeds VBP from a bench diode of 16 or 32 units at
0.30 uA and holds ITRIM at VDD - 0.6 V.

## The model

model/channel.py predicts the threshold of every code from the parameters of block runs, with
no circuit of its own and no parameter fitted to thresholds. The code's trim current I(k) is the
sum of its bits' currents, each measured with the drain held where X trips, and corrected by the
units' output conductance. X trips where out_stage switches, whatever the trim current, so one
trip level serves every code. The pair turns that current into a shift of the threshold,

    Vth(k) = Vth(0) + Vos - dV(I(k))

where Vth(0) is disc's own threshold with no trim current and dV is the input difference at
which M2 carries I(k) more than M1. We take dV from the EKV model of two devices in saturation on
one source, each at It/2 at balance:

    dV = n UT (v((It + I)/2) - v((It - I)/2)),   v(Id) = 2 ln(exp(sqrt(Id/Is)) - 1)

Every figure in it comes from one operating point of disc at balance. It is the tail's own
current, n is 1 + gmbs/gm of the pair devices, and the specific current Is follows from their
gm/Id, which is (1 - exp(-sqrt(IC)))/(sqrt(IC) n UT) at an inversion coefficient IC. The pair
runs at IC of 2.5 to 3.4 (gm/Id of 14 to 16), where the weak-inversion law (It/gm) atanh(I/It)
with the same gm over-predicts the high range's bow by 0.16 to 0.21 LSB. The bench prints that
law's figures beside the EKV law's (`atanh_*`) for comparison. For a matrix, every pixel gets its
own pair offset and its own 31 unit currents, drawn with the spreads that the block runs measure.

The model bench (benches/model_bench.py, `signoff sim signoff/channel.toml model`) makes those
block runs at each corner through signoff's header and netlist, with trim_dac from its extracted
layout:

| block run | gives |
|---|---|
| disc and out_stage with no trim current, threshold by bisection and its operating point | Vth(0), X at the trip point, It, gm and n of the pair |
| range_bias and trim_dac with ITRIM held at X's trip level | each bit's current alone, both ranges, and the units' output conductance from a 0.1 V step |
| 200 units from a 32- or 16-unit diode, with the kit's mismatch on | the unit's current sigma in each range |
| 100 copies of disc's own pair and load as followers on a bench tail, mismatch on | the pair's offset sigma |
| the whole channel at DC, all 32 codes in both ranges, by bisection to 20 uV | the transistors' own thresholds |
| .noise of the whole channel at codes 0 and 31 in both ranges, INP at the threshold to 1 uV | the input-referred noise estimate |

The model is then held to the transistors on figures that it never saw. The range error and the
largest error at any code are given as a share of the transistors' span, and the INL difference
is the largest |model INL - transistors' INL| over the high range's codes, each on its own
endpoint line. The figures below come from `signoff sim signoff/channel.toml model --corner
tt,slow_cold,fast_hot --samples 0 -j 2` on the schematic blocks with the extracted array. They
are newer than the CI run in the results above.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tail current, the model's It (uA) | 1.587 | 1.570 | 1.605 |
| pair gm (uS), gm/Id, n, IC | 11.97, 15.1, 1.22, 3.0 | 12.44, 15.8, 1.22, 3.4 | 11.20, 13.9, 1.21, 2.5 |
| range error, low and high (%) | 0.78, 1.01 | 0.58, 0.83 | 0.93, 1.11 |
| largest code error, low and high (% of span) | 0.78, 1.01 | 0.58, 0.83 | 0.93, 1.11 |
| INL, high range, transistors and model (LSB) | 0.391, 0.360 | 0.389, 0.372 | 0.386, 0.357 |
| INL difference (LSB) | 0.033 | 0.028 | 0.029 |
| the same with the atanh law (LSB) | 0.177 | 0.208 | 0.161 |
| noise, codes 0 and 31, low range (uV rms) | 61.8, 85.6 | 60.7, 174.7 | 69.3, 90.5 |
| noise, codes 0 and 31, high range (uV rms) | 61.8, 81.7 | 60.7, 65.3 | 69.3, 106.7 |
| tuned over untuned dispersion | 0.067 | 0.062 | 0.075 |
| bench wall time on one core (s) | 36 | 49 | 33 |

The largest code error is at code 31 at every corner, because code 0 comes from the same
operating point in the model and the channel. The model's shift is about 1% short of the
transistors', while its bow is within 0.04 LSB.

The noise is the output noise at X of the whole channel from 1 kHz to 1 GHz over the
low-frequency gain to X, which makes it an estimate: ngspice has no periodic noise analysis,
and below 1 kHz the noise is drift over the millisecond that a pixel's scan takes. The worst
figure, 175 uV, is at slow_cold in the low range at code 31. An AC run at that operating point,
made outside the bench, shows the gain from INP to X peaking near 350 kHz at 515 against 89 at
low frequency. Because the peak is sharp,
the figure moved by a tenth across the 20 uV of the threshold search, so the noise runs bring
INP to 1 uV of the threshold first. The dispersion figure tunes a 16 x 16 matrix with a fixed
seed, every pixel to the code whose threshold lies nearest the matrix's untuned mean, and
divides the tuned threshold sigma by the untuned one (all pixels at code 16). The matrix is tuned
in the range that leaves the smaller spread, which is the low range at every corner.

## Test sequencer

The sequencer sits on the tester side and is clocked by the tester strobe (rising edge). The
strobe that samples START high also latches the 8-bit pixel address (ADDR), which picks one pixel
of the 16 x 16 matrix. One sweep then walks the low range and the high range, codes 0 to 31 in
each, with a fire phase (TEST low, the tester ramps INP) and a read phase (TEST high at the
addressed pixel, the tester reads TLINE) for every code. D and RANGE go to every pixel, but TEST
is a registered one-hot word, so only the addressed pixel ever drives the line and a decoder
glitch cannot reach it.

The strobe period in use is 10 us or more, and the line is read in the last quarter of a read
phase because VBP takes microseconds to settle after TEST moves. In a fire phase the tester
starts its ramp 0.5 us after the strobe, from 0.80 V, and brings INP back low 0.5 us before the
next strobe. The top code is crossed first, and at 15.9 mV/us its decision starts 2.6 us or more
after the strobe, while VBP needs up to 1.8 us to settle from the MSB step.

| strobe | phase entered | RANGE | D | TEST | DONE |
|---|---|---|---|---|---|
| reset | idle | 0 | 0 | all 0 | 0 |
| 1 (samples START high, latches ADDR as the pixel) | 0: fire, low range, code 0 | 0 | 0 | all 0 | 0 |
| p + 1 | p (0 to 127) | p[6] | p[5:1] | TEST[pixel] = p[0], every other bit 0 | 0 |
| 129 | done | 0 | 0 | all 0 | 1 |
| later | done until reset or the next START | 0 | 0 | all 0 | 1 |

START and ADDR are ignored during a sweep. A START in done clears DONE and latches a new pixel.
Reset clears every output at once, between strobes.

### Logic benches

tb/seq_tb.sv wraps the sequencer in a 16 x 16 matrix of behavioural channels (tb/channel_model.sv),
whose unit currents and threshold steps are the model's figures at tt, with every pixel's line
current summed on one TLINE. After every strobe it checks D, RANGE, all 256 TEST bits and DONE
against the table above. It also checks at every change of TEST that at most one bit is high and
only the addressed one, that no output moves between strobes, that the addressed pixel fires at
its threshold on the tester's ramp and that the line carries code x LSB within 1% in every read
phase. The sweeps cover pixels 0, 165 and 255, a START with another address in mid-sweep and
in done, and a reset asserted between strobes in mid-sweep. It prints its failed checks as
`failures`. tb/seq_reset_tb.sv drives every input unknown before reset and counts unknown or
high-impedance output bits after reset and after four strobes (`unknown_outputs`). Both run in
Icarus through tb/run.sh (`make seq-bench`, `make seq-reset`).

The whole-circuit channel bench runs the same RTL in ngspice through d_cosim. Its pixel has
address 165, and tb/seq_pixel.sv brings out that pixel's TEST and the OR of the other 255
bits, which drives the gates of the 255 off pixels on the line.

### Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow scripts on sky130hd, from
rtl/seq.sv to a routed layout (`make flow`, or the seq_flow bench of signoff/channel.toml).
flow/seq_flow.sh runs the flow in build/flow, or in signoff's run folder, and prints three
figures from the flow's final metrics. Placement, repair, routing and the final timing load the
slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty together. We close on a 10 ns
strobe with 5% early and late derates, which leaves a wide margin at the 10 us in use.

The input and output budgets (2 ns, against STB) count from the mean clock arrival at the
registers once the tree is built. The flow's own repair after CTS is therefore skipped, and
flow/post_cts.tcl reads the SDC again before it repairs. RST_N is released while START is low,
and the reset state is then also the idle state, so removal is not timed. Its release must reach
every register within 10 ns.

| figure | value | limit |
|---|---|---|
| worst setup slack, both corners, derated | 4.35 ns (the RST_N release) | at least 0 |
| worst hold slack, both corners, derated | 0.21 ns | at least 0 |
| violations left by the detailed router | 0 | 0 |
| die | 203 um x 203 um, 276 pins, 35% core utilisation before repair, 46% after | |
| wall time on 2 cores | 188 s in the CI run, about 2.5 min alone | |

The figures are those of the CI run. The bench has no corners of its own because the flow loads
both Liberty corners in one run.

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
| `make test` | builds everything from source, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `bash .ci/run` | what CI runs: installs what is missing, then `make test` |
| `make layout` | draws trim_dac in Magic into build/layout/trim_dac.gds |
| `make plots`, `make layout-png` | redraw doc/transfer_tt.png and doc/trim_dac_layout.png |
| `make mismatch` | transfer at tt over 100 mismatch samples, summarised per range |
| `make crossings` | the block benches, testline and channel at the four crossings |
| `make datasheet` | transfer and testline at tt, slow_cold and fast_hot without mismatch, drawn as doc/datasheet_*.png, with a table of their figures |
| `make unit-mismatch` | the unit's current mismatch over 200 instances, two mismatch draws at tt |
| `make model` | the model bench at tt: block runs, the model's figures and the transistors' own thresholds |
| `make seq-bench`, `make seq-reset` | the sequencer's self-checking bench and its reset test in Icarus |
| `make seq-cosim` | the sequencer alone in Icarus through d_cosim, printing the strobe count to DONE |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, printing its slack and router violations |

Netlists, the layout, the sequencer's Icarus image, the off-gate load and every simulation go to
build/, which is never committed. doc/transfer_tt.png is generated by `make plots`
(tools/plot.py), doc/trim_dac_layout.png by `make layout-png` (tools/render_layout.py), and
doc/datasheet_threshold.png, doc/datasheet_linearity.png and doc/datasheet_testline.png by
`make datasheet` (tools/datasheet_plots.py).
