"""Threshold against code in both ranges and both signs, each threshold from DC sweeps of INP."""

import os
from pathlib import Path

from measure import linearity, netlist
from measure.fixture import DcChannel, RANGES, msb_unit, report, unit_current

# the lowest level from which the tester ramps INP, in either sweep
RAMP_START = 0.78


def signed_levels(falling, rising):
    """Thresholds of levels -31 to +31: codes 31 to 1 with SIGN low, code 0, codes 1 to 31 with SIGN high."""
    if len(falling) != 32 or len(rising) != 32:
        raise linearity.MeasurementError("each sign needs the thresholds of codes 0 to 31")
    return list(reversed(falling[1:])) + [falling[0]] + list(rising[1:])


def main():
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    msb = msb_unit(cells)
    # M2 and the tail, by their nets: the tail is every unit from COMMON to VSS on VBN
    pair = netlist.find(cells, "disc", "INN", ("X", "COMMON"), "nfet")[0].probe("xdut.xdisc")
    tail_units = [device.probe("xdut.xdisc") for device in netlist.find(cells, "disc", "VBN", ("COMMON", "VSS"), "nfet")]
    tail = [f"{unit}[id]" for unit in tail_units]
    tail_unit = tail_units[0]
    headroom_probes = tuple(f"{device}[{value}]" for device in (pair, tail_unit) for value in ("vds", "vdsat"))
    channel = DcChannel(saves=tuple(tail) + headroom_probes + (f"{msb}[vds]", f"{msb}[vdsat]"))
    spice = channel.spice

    def headroom(range_name, code):
        # VDS - VDSAT of M2 and of a tail unit with INP at this code's threshold
        if code in (0, 31):
            for name, device in (("m2", pair), ("tail", tail_unit)):
                margin = channel.at_threshold(f"{device}[vds]") - channel.at_threshold(f"{device}[vdsat]")
                report(f"{name}_headroom_{range_name}_{code}_v", margin)

    # The unit's B half is the one that leaves saturation, so we take its own VDS. VDD - DRAIN4
    # also counts the drop across A, about 40 mV at the low-range LSB.
    def msb_headroom():
        spice.op()
        return abs(spice.value(f"{msb}[vds]")) - abs(spice.value(f"{msb}[vdsat]"))

    for range_name in RANGES:
        falling = channel.sweep(range_name, lambda code: headroom(range_name, code))
        for code, value in enumerate(falling):
            print(f"# {range_name} {code:2d} {value:.6f}")
        figures = linearity.figures(falling)
        report(f"dnl_{range_name}_lsb", figures["dnl_lsb"])
        if range_name == "high":
            report("inl_high_lsb", figures["inl_lsb"])
        report(f"step_min_{range_name}_lsb", figures["step_min_lsb"])
        report(f"range_{range_name}_mv", figures["range_mv"])

        # SIGN high: the same codes into Y, so the threshold rises
        rising = channel.sweep(range_name, sign=True)
        levels = signed_levels(falling, rising)
        for level, value in zip(range(-31, 32), levels):
            print(f"# sign {range_name} {level:+3d} {value:.6f}")
        figures = linearity.figures(levels, count=63)
        report(f"dnl_sign_{range_name}_lsb", figures["dnl_lsb"])
        if range_name == "high":
            report("inl_sign_high_lsb", figures["inl_lsb"])
        report(f"step_min_sign_{range_name}_lsb", figures["step_min_lsb"])
        shift = (rising[-1] - falling[0]) * 1e3
        report(f"range_sign_{range_name}_mv", shift)
        report(f"sign_gain_{range_name}", shift / linearity.figures(falling)["range_mv"])
        report(f"zero_sign_difference_{range_name}_uv", (rising[0] - falling[0]) * 1e6)

    # Y must not starve at rest: SIGN high, code 31, high range, INP where the ramp starts
    channel.set_code("high", 31, sign=True)
    channel.set_test(False)
    channel.set("vinp", RAMP_START)
    report("msb_headroom_sign_rest_v", msb_headroom())

    # full scale against the tail, with the DAC on the line and the pair balanced at INN
    channel.set_code("high", 31)
    channel.set_test(True)
    channel.set("vinp", 0.9)
    full_scale = channel.line_current()
    report("full_scale_high_ua", full_scale * 1e6)
    report("full_scale_lsb", full_scale / unit_current("high"))
    tail_current = sum(spice.value(name) for name in tail)
    report("tail_ua", tail_current * 1e6)
    report("full_scale_over_tail", full_scale / tail_current)


if __name__ == "__main__":
    main()
