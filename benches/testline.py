"""Test-line current against the in-circuit trim current, every code in both ranges."""

import os
from pathlib import Path

from measure import netlist
from measure.fixture import DcChannel, RANGES, report
from tools.offgates import offgates

MSB_DRAIN = "v(xdut.xdac.drain4)"
INTO_X = "v.xdut.vinto_x#branch"
INTO_Y = "v.xdut.vinto_y#branch"
IDLE_PIXELS = 255


def idle_line_current(channel, count):
    """Line current of `count` idle pixels' off gates alone, the line forced as for the channel.

    Each gate lies between the forced line and its pixel's held ITRIM, two ideal sources, so
    its current adds to the channel's own and changes nothing in the channel. We simulate the
    gates apart from it: 510 devices in the channel's deck made each threshold search five
    times slower.
    """
    channel.spice.load(f"* {count} idle pixels on the line\n" + channel.header + f"vdd vdd 0 {channel.vdd}\n"
                       + offgates(count) + f"vtline tline 0 {channel.vdd - 0.6}\n.save vtline#branch\n")
    channel.spice.op()
    return channel.spice.value("vtline#branch")


def main():
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    test_gate = netlist.between(cells, "steer", ("ITRIM", "TLINE"), "pfet")[0].probe("xdut.xsteer")
    saves = (INTO_X, INTO_Y, "v(xdut.itrim)", "v(xdut.x)", MSB_DRAIN, test_gate + "[vgs]", test_gate + "[vth]")
    channel = DcChannel(saves=saves)
    vdd = channel.vdd
    spice = channel.spice

    # the idle pixels' gates alone, then the channel again
    idle = {count: idle_line_current(channel, count) for count in (IDLE_PIXELS, 1)}
    channel.load(saves=saves)

    for range_name in RANGES:
        in_circuit, on_line, unit_vsd = {}, {}, {}

        def measure(code):
            in_circuit[code] = channel.at_threshold(INTO_X)
            if code == 31:
                unit_vsd["circuit"] = vdd - channel.at_threshold(MSB_DRAIN)
            channel.set_test(True)
            on_line[code] = channel.line_current() + idle[IDLE_PIXELS]
            if code == 31:
                unit_vsd["test"] = vdd - spice.value(MSB_DRAIN)
                report(f"itrim_minus_tline_{range_name}_mv",
                       (spice.value("v(xdut.itrim)") - (vdd - 0.6)) * 1e3)
                overdrive = abs(spice.value(test_gate + "[vgs]")) - abs(spice.value(test_gate + "[vth]"))
                report(f"test_gate_overdrive_{range_name}_v", overdrive)
            channel.set_test(False)

        channel.sweep(range_name, measure)
        full_scale = in_circuit[31]
        errors = [abs(on_line[c] - in_circuit[c]) / full_scale * 100 for c in in_circuit]
        for code in sorted(in_circuit):
            print(f"# {range_name} {code:2d} {in_circuit[code]:.5e} {on_line[code]:.5e}")
        report(f"err_{range_name}_pct", max(errors))
        report(f"msb_vsd_circuit_{range_name}_v", unit_vsd["circuit"])
        report(f"msb_vsd_test_{range_name}_v", unit_vsd["test"])

        # SIGN high at code 31: the current into Y at its threshold against the same line reading
        channel.set_code(range_name, 31, sign=True)
        channel.threshold()
        into_y = channel.at_threshold(INTO_Y)
        report(f"err_sign_31_{range_name}_pct", abs(on_line[31] - into_y) / full_scale * 100)

    # the line at rest: code 0, TEST low, X at rest
    channel.set_code("low", 0)
    channel.set_test(False)
    channel.set("vinp", 0.8)
    own_leak = channel.line_current()
    report("x_rest_v", spice.value("v(xdut.x)"))

    for count in (IDLE_PIXELS, 1):
        report(f"line_leak_{count}_pa", (own_leak + idle[count]) * 1e12)

if __name__ == "__main__":
    main()
