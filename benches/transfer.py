"""Threshold against code in both ranges, each threshold by bisection at DC."""

from measure import linearity
from measure.fixture import DcChannel, RANGES, report, unit_current

TAIL = tuple(f"@m.xdut.xdisc.xmt{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in range(1, 23))
PAIR = "@m.xdut.xdisc.xm2.msky130_fd_pr__nfet_01v8"
TAIL_UNIT = "@m.xdut.xdisc.xmt1.msky130_fd_pr__nfet_01v8"
HEADROOM = tuple(f"{device}[{value}]" for device in (PAIR, TAIL_UNIT) for value in ("vds", "vdsat"))


def main():
    channel = DcChannel(saves=TAIL + HEADROOM)
    spice = channel.spice

    def headroom(range_name, code):
        # VDS - VDSAT of M2 and of a tail unit with INP at this code's threshold
        if code in (0, 31):
            spice.op()
            for name, device in (("m2", PAIR), ("tail", TAIL_UNIT)):
                margin = spice.value(f"{device}[vds]") - spice.value(f"{device}[vdsat]")
                report(f"{name}_headroom_{range_name}_{code}_v", margin)

    for range_name in RANGES:
        thresholds = channel.sweep(range_name, lambda code: headroom(range_name, code))
        for code, value in enumerate(thresholds):
            print(f"# {range_name} {code:2d} {value:.6f}")
        figures = linearity.figures(thresholds)
        report(f"dnl_{range_name}_lsb", figures["dnl_lsb"])
        if range_name == "high":
            report("inl_high_lsb", figures["inl_lsb"])
        report(f"step_min_{range_name}_lsb", figures["step_min_lsb"])
        report(f"range_{range_name}_mv", figures["range_mv"])

    # full scale against the tail, with the DAC on the line and the pair balanced at INN
    channel.set_code("high", 31)
    channel.set_test(True)
    channel.set("vinp", 0.9)
    full_scale = channel.line_current()
    report("full_scale_high_ua", full_scale * 1e6)
    report("full_scale_lsb", full_scale / unit_current("high"))
    tail = sum(spice.value(name) for name in TAIL)
    report("tail_ua", tail * 1e6)
    report("full_scale_over_tail", full_scale / tail)


if __name__ == "__main__":
    main()
