import math

import numpy as np
import pytest

from measure import fixture, linearity
from benches import model_bench
from benches.model_bench import Runs, balance_point, disc_probes, pair_and_load, y_gain
from tools import gen_trim_dac

DISC = """\
.subckt disc VDD VSS INP INN IBIAS X Y VBN
XM3 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=12.5
XM4 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2
+ w=12.5
XM1 Y INP COMMON VSS sky130_fd_pr__nfet_01v8 l=4 w=2
XM2 X INN COMMON VSS sky130_fd_pr__nfet_01v8 l=4 w=2
XMT1 COMMON VBN VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1
XMT2 COMMON VBN VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1
XMB1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1
XMDT1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1
.ends
"""

# the same disc as an extracted netlist holds it: renumbered, the pair in two fingers a side,
# one finger with drain and source swapped
EXTRACTED = """\
.subckt disc VDD VSS INP INN IBIAS X Y VBN
X0 COMMON INN X VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 X INN COMMON VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X2 Y INP COMMON VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X3 Y INP COMMON VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X4 VDD Y Y VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=12.5 l=2
X5 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=1.8 ps=13 w=12.5 l=2
X6 COMMON VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
C0 X VSS 2.7f
.ends
"""


def runs_with(cells):
    runs = Runs.__new__(Runs)
    runs.cells = cells
    return runs


def test_pair_and_load_are_copied_from_disc_with_continuations_joined():
    found = pair_and_load(DISC)
    assert [line.line.split()[0] for line in found] == ["XM1", "XM2", "XM3", "XM4"]
    assert found[3].line.endswith("w=12.5")


def test_pair_and_load_are_found_by_their_nets_in_an_extracted_disc():
    assert [device.name for device in pair_and_load(EXTRACTED)] == ["x2", "x3", "x0", "x1", "x4", "x5"]


def test_a_disc_without_its_pair_fails():
    with pytest.raises(linearity.MeasurementError):
        pair_and_load(DISC.replace("XM2 X INN", "XM2 X INP"))
    with pytest.raises(linearity.MeasurementError):
        pair_and_load("")


def plan_unit():
    width, length = gen_trim_dac.read_plan(gen_trim_dac.PLAN)[0]["unit"]
    return f"L={float(length):g}", f"W={float(width):g}"


def unit_decks(cells):
    runs = runs_with(cells)
    runs.vdd = 1.8
    decks = []

    def mismatch_op(title, lines, probes):
        decks.append(lines)
        return np.linspace(9e-9, 10e-9, len(probes))

    runs.mismatch_op = mismatch_op
    return runs.unit_sigma(1.2), decks


def test_every_unit_of_the_sigma_run_is_a_folded_pair_of_the_plan_size():
    sigma, decks = unit_decks("")
    assert set(sigma) == {"low", "high"}
    for lines, diode_units in zip(decks, (32, 16)):
        devices = [line.split() for line in lines if line.startswith("x")]
        assert len(devices) == 2 * (diode_units + model_bench.UNIT_SAMPLES)
        assert all(fields[5:8] == ["sky130_fd_pr__pfet_01v8", *plan_unit()] for fields in devices)
        nets = {fields[0]: fields[1:5] for fields in devices}
        assert nets["xd0_a"] == ["xd0_mid", "vbp", "vdd", "vdd"]
        assert nets["xd0_b"] == ["vbp", "vbp", "xd0_mid", "vdd"]
        assert nets["xu7_a"] == ["xu7_mid", "vbp", "vdd", "vdd"]
        assert nets["xu7_b"] == ["d7", "vbp", "xu7_mid", "vdd"]


def probe(device, figure):
    return f"@m.xdisc.{device}.msky130_fd_pr__nfet_01v8[{figure}]"


def balance_values(**changes):
    values = {"v(x)": 1.31,
              probe("xmt1", "id"): 0.8e-6, probe("xmt2", "id"): 0.78e-6,
              probe("xm1", "id"): 0.79e-6, probe("xm2", "id"): 0.79e-6,
              probe("xm1", "gm"): 12e-6, probe("xm2", "gm"): 11e-6,
              probe("xm1", "gmbs"): 2.6e-6, probe("xm2", "gmbs"): 2.4e-6}
    values.update(changes)
    return values


def test_probes_cover_the_pair_and_every_tail_unit_but_not_the_bias():
    probes = disc_probes(DISC)
    assert probes["tail"] == [probe("xmt1", "id"), probe("xmt2", "id")]
    assert probes["m1"]["gm"] == [probe("xm1", "gm")] and probes["m2"]["gm"] == [probe("xm2", "gm")]


def test_a_side_sums_its_fingers():
    probes = disc_probes(EXTRACTED)
    values = {"v(x)": 1.3, probe("x6", "id"): 1.58e-6}
    for side, names in (("m1", ("x2", "x3")), ("m2", ("x0", "x1"))):
        assert probes[side]["id"] == [probe(name, "id") for name in names]
        for name in names:
            values.update({probe(name, "id"): 0.395e-6, probe(name, "gm"): 5.75e-6, probe(name, "gmbs"): 1.25e-6})
    point = balance_point(values, probes)
    assert point["gm"] == pytest.approx(11.5e-6)
    assert point["n"] == pytest.approx(1 + 2.5 / 11.5)


def test_balance_point_of_a_known_operating_point():
    point = balance_point(balance_values(), disc_probes(DISC))
    assert point["tail"] == pytest.approx(1.58e-6)
    assert point["gm"] == pytest.approx(11.5e-6)
    assert point["n"] == pytest.approx(1 + 2.5 / 11.5)
    assert point["x"] == 1.31


@pytest.mark.parametrize("changes", [
    {probe("xmt2", "id"): None},
    {probe("xmt1", "id"): math.nan},
    {probe("xm2", "gm"): None},
    {"v(x)": None},
    {probe("xmt1", "id"): -0.8e-6, probe("xmt2", "id"): -0.78e-6},
    # a tail that is not what the pair carries
    {probe("xmt2", "id"): 0.4e-6},
])
def test_an_operating_point_without_the_tail_or_the_pair_fails(changes):
    values = {name: value for name, value in balance_values(**changes).items() if value is not None}
    with pytest.raises(linearity.MeasurementError):
        balance_point(values, disc_probes(DISC))


def test_a_disc_without_a_tail_fails():
    with pytest.raises(linearity.MeasurementError):
        disc_probes(DISC.replace("COMMON VBN VSS", "COMMON VBN IBIAS"))
    with pytest.raises(linearity.MeasurementError):
        balance_point(balance_values(), {**disc_probes(DISC), "tail": []})


# ---- SIGN high

def test_y_gain_of_a_known_operating_point():
    # X moves 100 V per volt of INP and -10 V per uA into Y: the threshold rises 0.1 V/uA,
    # which is 1.1 times the law's 1 / gm for gm = 11 uS
    assert y_gain(100.0, -1e7, 11e-6) == pytest.approx(1.1)
    assert y_gain(200.0, -1e7, 11e-6) == pytest.approx(0.55)


@pytest.mark.parametrize("figures", [
    (100.0, 1e7, 11e-6),
    (-100.0, -1e7, 11e-6),
    (100.0, -1e7, 0.0),
    (math.nan, -1e7, 11e-6),
    (100.0, math.inf, 11e-6),
])
def test_a_y_side_run_with_the_wrong_signs_or_no_figure_fails(figures):
    with pytest.raises(linearity.MeasurementError):
        y_gain(*figures)


def test_the_bench_current_flows_into_y():
    # an ngspice current source takes its current from its first node and drives it into its second
    name, plus, minus = model_bench.Y_SOURCE.split()[:3]
    assert (name, plus, minus) == ("iy", "vdd", "y")


class FakeChannel:
    """A channel whose threshold rises 0.8 mV a code with SIGN high and falls with SIGN low."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.sources = {"vsign": 0.0}
        self.code = 0
        self.forgotten = 0

    def set_code(self, range_name, code, sign=False):
        self.code = code
        self.sources["vsign"] = self.vdd if sign else 0.0

    def set(self, source, value):
        self.sources[source] = value

    def set_test(self, high):
        self.sources["vtest"] = self.vdd if high else 0.0

    def forget_plots(self):
        self.forgotten += 1

    def edge(self):
        sign = 1 if self.sources["vsign"] > self.vdd / 2 else -1
        return 0.9 + sign * 0.8e-3 * self.code

    def scan(self, low, high, step):
        count = int(round((high - low) / step)) + 1
        levels = [low + k * step for k in range(count)]
        return levels, [0.0 if level >= self.edge() else self.vdd for level in levels]

    def threshold(self, previous=None, direction=-1):
        return fixture.threshold_scan(self.scan, self.vdd / 2, previous, direction)


def fake_runs():
    runs = Runs.__new__(Runs)
    runs.vdd = 1.8
    runs.channel = FakeChannel(runs.vdd)
    return runs


def test_the_sign_sweep_holds_sign_high():
    runs = fake_runs()
    levels = runs.transistor_sign_thresholds("low", 0.9)
    assert len(levels) == 32
    assert levels[0] == 0.9
    assert levels[31] == pytest.approx(0.9 + 31 * 0.8e-3, abs=20e-6)
    assert all(b > a for a, b in zip(levels, levels[1:]))
    assert runs.channel.sources["vtest"] == 0
    assert runs.channel.forgotten == 31
