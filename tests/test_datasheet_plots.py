import subprocess
import sys
from pathlib import Path

import pytest

from tools import datasheet_plots as plots
from tools.datasheet_plots import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"low": 10e-9, "high": 20e-9}


def thresholds(range_name):
    # low range: 1 mV steps but a 2 mV step into code 16; high range: even 2 mV steps
    if range_name == "high":
        return [0.9 - 2e-3 * code for code in range(32)]
    return [0.9 - 1e-3 * code - (1e-3 if code >= 16 else 0) for code in range(32)]


def transfer_log(range_count=32):
    lines = []
    for range_name in ("low", "high"):
        count = range_count if range_name == "low" else 32
        lines += [f"# {range_name} {code:2d} {value:.6f}" for code, value in
                  enumerate(thresholds(range_name)[:count])]
    lines += ["dnl_low_lsb = 0.9375", "dnl_high_lsb = 0", "inl_high_lsb = 0",
              "range_low_mv = 32", "range_high_mv = 62"]
    return "\n".join(lines) + "\n"


def line_log():
    # the line carries 1% more than the circuit in the low range and 1% less in the high,
    # so both errors reach 1% FS at code 31
    lines = []
    for range_name, unit in UNIT.items():
        scale = 1.01 if range_name == "low" else 0.99
        lines += [f"# {range_name} {code:2d} {code * unit:.5e} {code * unit * scale:.5e}" for code in range(32)]
    lines += ["err_low_pct = 1", "err_high_pct = 1"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path):
    for bench, text in (("transfer", transfer_log()), ("testline", line_log())):
        for corner in plots.CORNERS:
            folder = tmp_path / bench / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    (tmp_path / "transfer/spec/values.csv").write_text("row,where,value,unit,netlist\n")
    rows = [f"testline_{name},{corner},1.0,% FS,schematic" for name in ("low", "high") for corner in plots.CORNERS]
    (tmp_path / "testline/spec/values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return tmp_path


def test_known_linearity_and_errors(runs):
    data = plots.load(runs)
    low = data["tt"]["thresholds"]["low"]
    assert plots.linearity.dnl(low)[15] == pytest.approx(2 / (32 / 31) - 1, abs=1e-3)
    assert plots.linearity.dnl(low)[0] == pytest.approx(1 / (32 / 31) - 1, abs=1e-3)
    errors = data["slow_cold"]["errors"]
    assert errors["low"][31] == pytest.approx(1.0, abs=1e-3)
    assert errors["high"][16] == pytest.approx(16 / 31, abs=1e-3)
    assert errors["low"][0] == 0


def test_table_and_pictures(runs, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    plots.main(runs, doc)
    table = capsys.readouterr().out
    assert "| fast_hot | 32.0 | 62.0 | 0.938 | 0.000 | 0.000 | 1.00 | 1.00 |" in table
    for name in ("threshold", "linearity", "testline"):
        assert (doc / f"datasheet_{name}.png").stat().st_size > 1000


def test_missing_log(runs):
    (runs / "testline/spec/testline/fast_hot/command.log").unlink()
    with pytest.raises(DatasheetError, match="no such log"):
        plots.load(runs)


def test_missing_corner_row(runs):
    values = runs / "testline/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "slow_cold" not in line))
    with pytest.raises(DatasheetError, match="testline_low at slow_cold"):
        plots.load(runs)


def test_short_range(runs):
    (runs / "transfer/spec/transfer/tt/command.log").write_text(transfer_log(range_count=31))
    with pytest.raises(DatasheetError, match="31 of 32"):
        plots.load(runs)


@pytest.mark.parametrize("line", ["# low 12 0.8x91", "# middle 3 0.9", "# low 12", "dnl_low_lsb: 0.1"])
def test_garbled_line(runs, line):
    log = runs / "transfer/spec/transfer/tt/command.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        plots.load(runs)


def test_figure_disagrees_with_rows(runs):
    log = runs / "testline/spec/testline/tt/command.log"
    log.write_text(log.read_text().replace("err_high_pct = 1", "err_high_pct = 2"))
    with pytest.raises(DatasheetError, match="err_high_pct"):
        plots.load(runs)


def test_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.datasheet_plots", str(tmp_path), str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no such log" in result.stderr
