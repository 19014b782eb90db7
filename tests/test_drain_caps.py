import pytest

from tools import drain_caps

NETLIST = """\
* extracted
X0 DRAIN4 VBP a_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=9
C0 DRAIN0 VDD 1.0e-15
C1 drain1 DRAIN0 0.5e-15
C2 DRAIN2 VSS 2.0e-15
C3 DRAIN3 VDD 4.0e-15
C4 DRAIN4 VDD 8.0e-15
C5 DRAIN4 DRAIN3 4.0e-15
"""


def write(tmp_path, text):
    path = tmp_path / "trim_dac.spice"
    path.write_text(text)
    return path


def test_a_unit_takes_its_share_of_every_capacitor_on_its_net(tmp_path):
    rows = drain_caps.drain_table(write(tmp_path, NETLIST))
    assert [row[:2] for row in rows] == [(0, 1), (1, 2), (2, 4), (3, 8), (4, 16)]
    assert [round(row[2], 3) for row in rows] == [1.5, 0.5, 2.0, 8.0, 12.0]
    assert rows[4][3] == pytest.approx(0.75)


def test_a_bit_with_no_capacitance_fails(tmp_path):
    with pytest.raises(ValueError, match="DRAIN2"):
        drain_caps.drain_table(write(tmp_path, NETLIST.replace("C2 DRAIN2", "C2 OTHER")))


def test_the_table_prints_the_spread(tmp_path, capsys):
    drain_caps.main([str(write(tmp_path, NETLIST))])
    out = capsys.readouterr().out
    assert "| 4 | 16 | 12.00 | 0.75 |" in out
    # a unit: 1.5, 0.25, 0.5, 1.0 and 0.75 fF about a mean of 0.8
    assert "mean_ff = 0.80" in out
    assert "worst_from_mean_pct = 87.5" in out
