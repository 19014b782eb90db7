"""Firing level of the low range at code 16 over eight phases of a supply ripple, and its DC slope on VDD."""

from measure import linearity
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

BENCH = """\
.param vdd={vdd}
vdd vdd 0 dc {vdd} sin({vdd} %(ripple)g %(frequency)g)
iref iref 0 {iref}
ibias vdd ibias {ibias}
vinn inn 0 {inn}
vinp inp_src 0 dc {inn} pwl(0 %(low)g %(first)g %(low)g %(top)g %(high)g %(back)g %(low)g %(end)g %(low)g) r=%(first)g
rinp inp_src inp 100k
vrange range 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vtest test 0 0
vsign sign 0 0
vtline tline 0 {vline}
xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test sign inp inn tline out channel
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
""" % {"ripple": RIPPLE, "frequency": FREQUENCY, "low": RAMP_LOW, "high": RAMP_HIGH, "first": FIRST_RAMP,
       "top": FIRST_RAMP + RAMP_RISE, "back": FIRST_RAMP + RAMP_RISE + RAMP_FALL, "end": FIRST_RAMP + CYCLE}


def firing_levels(time, inp, out, trip):
    """INP where OUT first falls through `trip` on each ramp."""
    levels = []
    for ramp in range(PHASES):
        start = FIRST_RAMP + ramp * CYCLE
        stop = start + RAMP_RISE
        inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
        if not inside:
            raise linearity.MeasurementError(f"no time points on ramp {ramp}")
        for index in inside[1:]:
            if out[index - 1] >= trip > out[index]:
                share = (out[index - 1] - trip) / (out[index - 1] - out[index])
                levels.append(inp[index - 1] + share * (inp[index] - inp[index - 1]))
                break
        else:
            raise linearity.MeasurementError(f"OUT does not fall on ramp {ramp}")
    return levels


def main():
    channel = DcChannel(saves=("v(inp)",), bench=BENCH)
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
