import pytest

from measure import netlist
from measure.linearity import MeasurementError

STEER = """\
.subckt steer VDD VSS ITRIM X Y TLINE TEST SIGN
X0 ITRIM ENX X VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.5
X1 X ENXB ITRIM VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3
+ as=0.1 ps=1.3 w=0.42 l=0.5
X2 TLINE TESTB ITRIM VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
C0 X VSS 0.5f
.ends
"""


def test_devices_are_found_either_way_round():
    found = netlist.between(STEER, "steer", ("X", "ITRIM"))
    assert [device.name for device in found] == ["x0", "x1"]
    assert netlist.find(STEER, "steer", "ENXB", ("ITRIM", "X"), "pfet")[0].line.endswith("l=0.5")


def test_a_probe_names_the_device_in_its_instance():
    device = netlist.between(STEER, "steer", ("TLINE", "ITRIM"), "pfet")[0]
    assert device.probe("xdut.xsteer", "vgs") == "@m.xdut.xsteer.x2.msky130_fd_pr__pfet_01v8[vgs]"
    assert device.probe("xdut.xsteer") == "@m.xdut.xsteer.x2.msky130_fd_pr__pfet_01v8"


def test_no_match_or_no_cell_fails():
    with pytest.raises(MeasurementError):
        netlist.between(STEER, "steer", ("Y", "ITRIM"))
    with pytest.raises(MeasurementError):
        netlist.find(STEER, "steer", "ENX", ("X", "ITRIM"), "pfet")
    with pytest.raises(MeasurementError):
        netlist.devices(STEER, "disc")
