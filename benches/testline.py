"""Test-line current against the in-circuit trim current, every code in both ranges."""

from measure.fixture import DcChannel, RANGES, report
from tools.offgates import offgates

X_GATE = ("@m.xdut.xsteer.xm3.msky130_fd_pr__nfet_01v8[id]",
          "@m.xdut.xsteer.xm4.msky130_fd_pr__pfet_01v8[id]")
Y_GATE = ("@m.xdut.xsteer.xm7.msky130_fd_pr__pfet_01v8[id]",)
MSB_DRAIN = "v(xdut.xdac.drain4)"
TEST_GATE = "@m.xdut.xsteer.xm6.msky130_fd_pr__pfet_01v8"


def main():
    channel = DcChannel(extra=offgates(255), saves=X_GATE + Y_GATE + ("v(xdut.itrim)", "v(xdut.x)", MSB_DRAIN, TEST_GATE + "[vgs]", TEST_GATE + "[vth]"))
    vdd = channel.vdd
    spice = channel.spice

    def into(gate):
        return sum(spice.value(name) for name in gate)

    for range_name in RANGES:
        in_circuit, on_line, unit_vsd = {}, {}, {}

        def measure(code):
            spice.op()
            in_circuit[code] = into(X_GATE)
            if code == 31:
                unit_vsd["circuit"] = vdd - spice.value(MSB_DRAIN)
            channel.set_test(True)
            on_line[code] = channel.line_current()
            if code == 31:
                unit_vsd["test"] = vdd - spice.value(MSB_DRAIN)
                report(f"itrim_minus_tline_{range_name}_mv",
                       (spice.value("v(xdut.itrim)") - (vdd - 0.6)) * 1e3)
                overdrive = abs(spice.value(TEST_GATE + "[vgs]")) - abs(spice.value(TEST_GATE + "[vth]"))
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
        channel.set("vinp", channel.threshold())
        spice.op()
        report(f"err_sign_31_{range_name}_pct", abs(on_line[31] - into(Y_GATE)) / full_scale * 100)

    # off-gate leakage on the line: code 0, TEST low, with 255 loads and then with 1
    for loads in (255, 1):
        if loads != 255:
            channel.load(extra=offgates(loads))
        channel.set_code("low", 0)
        channel.set_test(False)
        channel.set("vinp", 0.8)
        report(f"line_leak_{loads}_pa", channel.line_current() * 1e12)
        if loads == 255:
            report("x_rest_v", spice.value("v(xdut.x)"))


if __name__ == "__main__":
    main()
