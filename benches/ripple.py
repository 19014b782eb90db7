"""Firing level of the low range at code 16 over eight phases of a supply ripple, and its DC slope on VDD."""

from measure import fixture, linearity
from measure.fixture import DcChannel, report

RIPPLE = 10e-3
FREQUENCY = 110e3
CODE = 16
PHASES = 8
SUPPLY_STEP = 50e-3

# The tester's ramp of the whole-circuit bench, 0.78 to 0.96 V in 8.5 us through 100 kOhm,
# repeated every 2 1/8 periods of the ripple, so each ramp meets the ripple 45 degrees later.
RAMP_LOW, RAMP_HIGH = 0.78, 0.96
RAMP_RISE, RAMP_FALL = 8.5e-6, 0.5e-6
FIRST_RAMP = 20e-6
CYCLE = (2 + 1 / PHASES) / FREQUENCY
STOP = FIRST_RAMP + PHASES * CYCLE

# the DC bench with VDD rippling and INP ramped through 100 kOhm by the same source, vinp
RIPPLE_SUPPLY = "vdd vdd 0 dc {vdd} sin({vdd} %g %g)\n" % (RIPPLE, FREQUENCY)
RAMP = ("vinp inp_src 0 dc {inn} pwl(0 %g %g %g %g %g %g %g %g %g) r=%g\nrinp inp_src inp 100k\n"
        % (RAMP_LOW, FIRST_RAMP, RAMP_LOW, FIRST_RAMP + RAMP_RISE, RAMP_HIGH,
           FIRST_RAMP + RAMP_RISE + RAMP_FALL, RAMP_LOW, FIRST_RAMP + CYCLE, RAMP_LOW, FIRST_RAMP))


def ripple_bench():
    bench = fixture.BENCH
    for line, replacement in (("vdd vdd 0 {vdd}\n", RIPPLE_SUPPLY), ("vinp inp 0 {inn}\n", RAMP)):
        if line not in bench:
            raise linearity.MeasurementError(f"the DC bench has no line {line.strip()!r} to replace")
        bench = bench.replace(line, replacement)
    return bench


def firing_levels(time, inp, out, trip):
    """INP where OUT first falls through `trip` on each ramp."""
    levels = []
    for ramp in range(PHASES):
        start = FIRST_RAMP + ramp * CYCLE
        inside = [index for index, moment in enumerate(time) if start <= moment <= start + RAMP_RISE]
        if len(inside) < 2:
            raise linearity.MeasurementError(f"no time points on ramp {ramp}")
        level = fixture.falling_edge([inp[index] for index in inside], [out[index] for index in inside], trip)
        if level is None:
            raise linearity.MeasurementError(f"OUT does not fall on ramp {ramp}")
        levels.append(level)
    return levels


def main():
    channel = DcChannel(saves=("v(inp)",), bench=ripple_bench())
    vdd = channel.vdd

    # DC: the low range's LSB at the nominal supply, and code 16's slope on VDD
    channel.set_test(False)
    ends = []
    for code in (0, 31):
        channel.forget_plots()
        channel.set_code("low", code)
        ends.append(channel.threshold())
    lsb = (ends[0] - ends[1]) / 31
    report("lsb_low_mv", lsb * 1e3)
    levels = []
    for supply in (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP, vdd):
        channel.forget_plots()
        channel.set("vdd", supply)
        channel.set_code("low", CODE)
        levels.append(channel.threshold())
    report("dvth_dvdd_mv_per_v", (levels[1] - levels[0]) / (2 * SUPPLY_STEP) * 1e3)

    # the ramps on a rippling supply
    channel.forget_plots()
    channel.set_code("low", CODE)
    channel.spice.command(f"tran 20n {STOP:.6g} 0 50n")
    time = channel.spice.vector("time")
    fired = firing_levels(time, channel.spice.vector("v(inp)"), channel.spice.vector("v(out)"), vdd / 2)
    for ramp, level in enumerate(fired):
        print(f"# phase {ramp * 360 // PHASES:3d} deg {level:.6f} V")
    report("spread_lsb", (max(fired) - min(fired)) / lsb)
    report("spread_mv", (max(fired) - min(fired)) * 1e3)
    report("ramp_lag_mv", (sum(fired) / PHASES - levels[2]) * 1e3)


if __name__ == "__main__":
    main()
