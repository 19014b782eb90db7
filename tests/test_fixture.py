import pytest

from benches import transfer
from measure import fixture
from measure.linearity import MeasurementError

EXTRACTED = """\
.subckt trim_dac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM
X0 d3b D3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0 ps=0 w=0.42 l=18
X2 drain4 VBP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0 ps=0 w=0.42 l=18
X3 VDD VBP drain3 VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0 ps=0 w=0.42 l=18
X4 VDD VBP drain4 VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42
+ as=0.12 ps=1.42 w=0.42 l=18
.ends
"""


def test_the_msb_unit_is_found_by_its_nets():
    assert fixture.msb_unit(EXTRACTED) == "@m.xdut.xdac.x4.msky130_fd_pr__pfet_01v8"


def test_the_msb_unit_is_found_with_drain_and_source_either_way():
    schematic = ".subckt trim_dac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM\n" \
                "XMUNIT4_1 DRAIN4 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=18 W=0.42\n.ends\n"
    assert fixture.msb_unit(schematic) == "@m.xdut.xdac.xmunit4_1.msky130_fd_pr__pfet_01v8"


def test_the_msb_unit_is_the_half_on_drain4_of_a_folded_unit():
    schematic = ".subckt trim_dac VDD VSS VBP D4 D3 D2 D1 D0 ITRIM\n" \
                "XMUNIT4_1_A MID4_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=9 W=0.42\n" \
                "XMUNIT4_1_B DRAIN4 VBP MID4_1 VDD sky130_fd_pr__pfet_01v8 L=9 W=0.42\n.ends\n"
    assert fixture.msb_unit(schematic) == "@m.xdut.xdac.xmunit4_1_b.msky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("netlist", [
    "",
    EXTRACTED.replace("drain4", "drain5"),
    EXTRACTED.replace(".subckt trim_dac", ".subckt other_dac"),
])
def test_no_msb_unit_fails(netlist):
    with pytest.raises(MeasurementError):
        fixture.msb_unit(netlist)


def edge_scan(edge, calls):
    """A bench stand-in: OUT falls from 1.8 V to 0 V over 40 uV of INP centred on `edge`."""
    def scan(low, high, step):
        calls.append((low, high, step))
        count = int(round((high - low) / step)) + 1
        levels = [low + k * step for k in range(count)]
        return levels, [min(1.8, max(0.0, 0.9 - (level - edge) * 0.9 / 20e-6)) for level in levels]
    return scan


def test_the_narrow_bracket_reaches_in_the_code_direction():
    # 3 mV above the previous level lies inside the upward bracket and outside the downward
    # one, whose search falls back on the wide bracket and so sweeps more points
    points = {}
    for direction in (1, -1):
        calls = []
        found = fixture.threshold_scan(edge_scan(0.903, calls), 0.9, 0.9, direction)
        assert found == pytest.approx(0.903, abs=2e-6)
        points[direction] = sum(round((high - low) / step) + 1 for low, high, step in calls)
    assert points[1] < points[-1]
    with pytest.raises(MeasurementError):
        fixture.threshold_scan(edge_scan(0.906, []), 0.9, 0.9, direction=0)


def test_the_search_ends_on_a_fine_sweep():
    calls = []
    fixture.threshold_scan(edge_scan(0.8713, calls), 0.9, 0.875)
    assert calls[-1][2] == pytest.approx(fixture.FINE_STEP)
    assert calls[-1][0] < 0.8713 < calls[-1][1]


def test_no_edge_in_reach_fails():
    with pytest.raises(MeasurementError):
        fixture.threshold_scan(edge_scan(1.5, []), 0.9)


def test_the_falling_edge_is_interpolated():
    assert fixture.falling_edge([0.0, 1.0, 2.0], [1.8, 1.2, 0.0], 0.9) == pytest.approx(1.25)
    assert fixture.falling_edge([0.0, 1.0], [0.5, 0.0], 0.9) is None
    assert fixture.falling_edge([0.0, 1.0], [1.8, 1.7], 0.9) is None
    with pytest.raises(MeasurementError):
        fixture.falling_edge([0.0], [1.8], 0.9)


def test_signed_levels_run_from_minus_to_plus():
    falling = [0.9 - 1e-3 * k for k in range(32)]
    rising = [0.9 + 1.1e-3 * k for k in range(32)]
    levels = transfer.signed_levels(falling, rising)
    assert len(levels) == 63
    assert levels[0] == falling[31] and levels[31] == falling[0] and levels[62] == rising[31]
    assert levels[30] == falling[1] and levels[32] == rising[1]


def test_signed_levels_need_both_sweeps_whole():
    with pytest.raises(MeasurementError):
        transfer.signed_levels([0.9] * 31, [0.9] * 32)
