# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.
Figures name the run that showed them. All of them come from schematic netlists.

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
instances written by benches/offgates.py.

## A reset held low from time zero is never seen by the sequencer

Under d_cosim every Verilog input starts at 0 before the always blocks wait for an edge, so a
reset that is low from t = 0 gives no falling edge and the flops stay unknown, while the pins
still read 0 V. The benches pull RST_N low at 0.2 us and release it at 1 us.

## Test-side PMOS too narrow at slow_cold

With a 2/0.5 test-side PMOS, V(ITRIM) - V(TLINE) reached 121 mV at slow_cold, high range,
code 31 (testline bench), above the 0.1 V that the design review allows. The line error was
still only 0.07% of full scale, but the margin was gone. The PMOS is now 4/0.5.
