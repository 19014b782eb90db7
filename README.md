# burnish-trim

burnish-trim is a per-pixel threshold-trim channel for a hybrid pixel readout chip in SKY130
(sky130A, 1.8 V devices). A 5-bit binary-weighted PMOS current DAC pushes its current into the
output node of an NMOS-pair discriminator and so raises the discriminator's threshold by about
24 mV (low range) or 50 mV (high range) from code 0 to code 31. In test mode the same current is
steered onto a line shared by the whole matrix, where a production tester forces VDD - 0.6 V and
reads it. The channel runs from 1.62 to 1.98 V over 0 to 70 C.

What sets the design apart is the unit array of the DAC. Its 31 unit sources and one spare sit in
a 4 x 8 array inside a complete ring of 28 dummy units, so the LSB unit at the centre sees the same
well surroundings as the MSB units at the edges. The unit (0.42/18 um) is sized for about 3% current
sigma at the low-range LSB of 9.4 nA.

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
 seq (tester side, strobe-clocked): STB RST_N START -> D4..D0 RANGE TEST DONE
```

| block | source | ports | current |
|---|---|---|---|
| range_bias | xschem/range_bias.sch | VDD VSS IREF RANGE VBP | 0.30 uA reference |
| trim_dac | xschem/trim_dac.sch (written by tools/gen_trim_dac.py) | VDD VSS VBP D4 D3 D2 D1 D0 ITRIM | 0.58 uA full scale, high range |
| disc | xschem/disc.sch | VDD VSS INP INN IBIAS X VBN | 1.6 uA tail, 0.375 uA diode |
| out_stage | xschem/out_stage.sch | VDD VSS X VBN OUT | 1.2 uA |
| steer | xschem/steer.sch | VDD VSS ITRIM X TLINE TEST | none |
| channel | spice/channel.spice | VDD VSS IREF IBIAS RANGE D4..D0 TEST INP INN TLINE OUT | 3.6 uA |
| seq | rtl/seq.sv | STB RST_N START D[4:0] RANGE TEST DONE | logic |

## Results

Every figure below is from the schematic netlists with estimated wire loads, in the CI run of
`signoff run signoff/channel.toml` from a fresh clone (`bash .ci/run`, 8 cores). Rows with
mismatch take 10 fixed-seed samples at each corner (5 at tt for the whole-circuit row). The
verdict of that run is SIGNOFF OPEN: every miss stands in signoff/pending.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, low range | within 0.5 LSB | 0.33 LSB | slow_cold, sample 5 | met |
| DNL, high range | within 0.5 LSB | 0.27 LSB | slow_cold, sample 5 | met |
| INL, high range, endpoint fit | within 1.0 LSB | 0.51 LSB | tt, sample 6 | met |
| smallest step, low range | at least 0 | 0.67 LSB | slow_cold, sample 5 | met |
| smallest step, high range | at least 0 | 0.73 LSB | slow_cold, sample 5 | met |
| threshold shift, low range | at least 20 mV | 22.5 mV | slow_cold, sample 10 | met |
| threshold shift, high range | at least 30 mV | 45.9 mV | slow_cold, sample 10 | met |
| test-line error, low range | within 2% FS | 0.73% FS | fast_hot | met |
| test-line error, high range | within 2% FS | 0.72% FS | fast_hot | met |
| supply current, high range, code 31 | at most 8 uA | 3.59 uA (2.26 uA idle) | tt | met |
| the same at the other corners (printed only) | | 3.56 and 3.63 uA | slow_cold, fast_hot | printed |
| whole circuit, codes_ok | 64 of 64 | 64 | tt, slow_cold, fast_hot | met |
| whole circuit with mismatch, codes_ok | 64 of 64 | 64 in every sample | tt, 5 samples | met |
| ramped DNL, low range (own row) | within 0.5 LSB | 0.76 LSB | tt | pending |
| ramped DNL, high range (own row) | within 0.5 LSB | 0.57 LSB | slow_cold | pending |
| ramped INL, high range (own row) | within 1.0 LSB | 1.04 LSB | slow_cold | pending |
| ramped shift, low and high range (own rows) | at least 20 and 30 mV | 25.7 and 51.2 mV | slow_cold | met |
| DNL stretch, low and high range | within 0.25 LSB | 0.33 and 0.27 LSB | slow_cold, sample 5 | missed, gates nothing |
| model, noise, dispersion, sequencer bench, reset test and flow | | not built | | pending |

![Threshold against code at tt](doc/transfer_tt.png)

The plot is the transfer bench at tt without mismatch (`make plots`). The thresholds are found by
bisection to 20 uV at DC. The channel bench instead reads them from OUT while INP is ramped at
about 13 mV/us through 100 kOhm, so its firing levels sit 7 to 10 mV higher and grow slightly
faster with code, which is what the ramped rows measure.

| run time | value |
|---|---|
| CI wall time, fresh clone, 8 cores | 651 s |
| longest single bench run | testline at slow_cold, 228 s (with 8 runs in parallel) |
| whole-circuit channel run | 170 to 224 s each |
| planted fault (X-side gate held off), three corners | 162 s |

## How it works

range_bias is a diode built from the DAC's own unit cells: 16 units in the high range and 32 in the
low range, so one unit carries IREF/16 = 18.75 nA or IREF/32 = 9.375 nA. Each DAC bit has its
units in plain mirrors from VBP, a small PMOS bit switch in the drain path and a local inverter, so
D is active high. The discriminator's pair (M1 on INN, M2 on INP) runs near gm/Id of 15 with a
low-threshold PMOS mirror load, and M2's drain X takes the trim current. The threshold is
therefore INN + I(k)/gm to first order. The output stage is a low-threshold PMOS common source
with 1.6 times the load's W/L, so it trips where X equals the balanced mirror voltage, and OUT goes
high when INP is above threshold. steer connects ITRIM to X while TEST is low and to TLINE while
TEST is high. Its test-side PMOS is short and wide (4/0.5) so that full scale passes at slow_cold,
where the line at 1.02 V turns the NMOS half off.

Every size and its reason is written beside the device in the schematics. The failures met on the
way are in doc/failures.md, and the design review with the run that covers each finding is in
doc/design_review.rst.

## Test sequencer

The sequencer is clocked by the tester strobe (rising edge). One sweep walks the low range and then
the high range, codes 0 to 31 in each, with a fire phase (TEST low, the tester ramps INP) and a
read phase (TEST high, the tester reads TLINE) for every code. The strobe period in use is 10 us or
more, and the line is read in the last quarter of a read phase because VBP takes microseconds to
settle after TEST moves.

| strobe | phase entered | RANGE | D | TEST | DONE |
|---|---|---|---|---|---|
| reset | idle | 0 | 0 | 0 | 0 |
| 1 (samples START high) | 0: fire, low range, code 0 | 0 | 0 | 0 | 0 |
| p + 1 | p (0 to 127) | p[6] | p[5:1] | p[0] | 0 |
| 129 | done | 0 | 0 | 0 | 1 |
| later | done until reset or the next START | 0 | 0 | 0 | 1 |

START is ignored during a sweep. A pixel address is not built yet. It is to be an 8-bit tester
address latched with START and a decoder that raises TEST at the addressed pixel alone.

## Running it

The project needs the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 with its shared library
and XSPICE d_cosim, Icarus Verilog, Python 3 with the packages in requirements.txt, and `signoff`,
the sign-off tool that judges the benches against the specification's limits. Only SIGNOFF PASS,
the last line of `signoff run`, is signed off. While items stand in signoff/pending the run ends
SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make thresholds` | the main job: threshold against code in both ranges at typical, as a table |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `bash .ci/run` | what CI runs: installs what is missing, then `make test` |
| `make plots` | redraws doc/transfer_tt.png from a fresh transfer run |
| `make seq-cosim` | the sequencer alone in Icarus through d_cosim, printing the strobe count to DONE |
| `make unit-mismatch` | the unit's current mismatch over 200 instances at tt (seed 11) |

Netlists, the sequencer's Icarus image, the off-gate load and every simulation go to build/,
which is never committed. doc/transfer_tt.png is generated by `make plots` (benches/plot.py).
