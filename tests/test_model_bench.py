import numpy as np
import pytest

from measure import linearity
from benches import model_bench
from benches.model_bench import Runs, fit_pair

CURRENTS = model_bench.PAIR_CURRENTS


def test_fit_recovers_a_known_pair():
    shift = 0.06 * np.arctanh(CURRENTS / 1.8e-6)
    vc, it, residual = fit_pair(CURRENTS, shift)
    assert vc == pytest.approx(0.06, rel=1e-3)
    assert it == pytest.approx(1.8e-6, rel=1e-3)
    assert residual < 1e-7


def test_fit_refuses_a_falling_or_garbled_shift():
    shift = 0.06 * np.arctanh(CURRENTS / 1.8e-6)
    with pytest.raises(linearity.MeasurementError):
        fit_pair(CURRENTS, -shift)
    with pytest.raises(linearity.MeasurementError):
        fit_pair(CURRENTS, np.where(CURRENTS > 0.3e-6, np.nan, shift))
    with pytest.raises(linearity.MeasurementError):
        fit_pair(CURRENTS, shift[:-1])


DISC = """\
.subckt disc VDD VSS INP INN IBIAS X VBN
XM3 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=12.5
XM4 X MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2
+ w=12.5
XM1 MIRROR INP COMMON VSS sky130_fd_pr__nfet_01v8 l=4 w=2
XM2 X INN COMMON VSS sky130_fd_pr__nfet_01v8 l=4 w=2
XMT1 COMMON VBN VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1
.ends
"""


def runs_with(cells):
    runs = Runs.__new__(Runs)
    runs.cells = cells
    return runs


def test_pair_devices_are_copied_from_disc_with_continuations_joined():
    found = runs_with(DISC).disc_devices(("XM1", "XM2", "XM3", "XM4"))
    assert [line.split()[0] for line in found] == ["XM3", "XM4", "XM1", "XM2"]
    assert found[1].endswith("w=12.5")


def test_a_disc_without_its_pair_fails():
    with pytest.raises(linearity.MeasurementError):
        runs_with(DISC.replace("XM2 ", "XM9 ")).disc_devices(("XM1", "XM2", "XM3", "XM4"))
    with pytest.raises(linearity.MeasurementError):
        runs_with("").disc_devices(("XM1",))


def test_the_unit_is_read_from_range_bias():
    line = "XMUNIT_MAIN1 DRAIN_MAIN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=18 W=0.42 nf=1"
    assert model_bench.UNIT_DEVICE.search(line).groups() == ("sky130_fd_pr__pfet_01v8", "18", "0.42")
