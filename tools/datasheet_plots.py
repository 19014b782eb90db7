"""Datasheet plots and figure table from the transfer and testline runs."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import linearity  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = ("low", "high")
CODES = 32
SOURCE = "schematic blocks, extracted trim_dac, no mismatch"
RUN = "make datasheet at " + ", ".join(CORNERS)
TESTLINE_LIMIT_PCT = 2.0

COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
STYLES = {"high": "-", "low": "--"}
MARKERS = {"high": "o", "low": "s"}

# figures the table takes from each log, with the bench's own names
TRANSFER_FIGURES = ("range_low_mv", "range_high_mv", "dnl_low_lsb", "dnl_high_lsb", "inl_high_lsb")
TESTLINE_FIGURES = ("err_low_pct", "err_high_pct")
TESTLINE_ROWS = {"testline_low": "low", "testline_high": "high"}


class DatasheetError(Exception):
    pass


def parse_log(lines, columns, name="log"):
    """Per-code rows '# RANGE CODE v1 .. vN' and figures 'name = value' of one bench log."""
    codes = {range_name: {} for range_name in RANGES}
    figures = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "#":
                if len(words) != 3 + columns or words[1] not in codes:
                    raise ValueError
                code = int(words[2])
                values = [float(word) for word in words[3:]]
                if not 0 <= code < CODES or code in codes[words[1]] or not all(map(math.isfinite, values)):
                    raise ValueError
                codes[words[1]][code] = values
            elif len(words) == 3 and words[1] == "=":
                figures[words[0]] = float(words[2])
            else:
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{name}, line {number}: cannot read '{line.rstrip()}'") from None

    for range_name, rows in codes.items():
        if sorted(rows) != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(rows))
            raise DatasheetError(f"{name}: {range_name} range has {len(rows)} of {CODES} codes, missing {missing}")
    table = {range_name: np.array([rows[code] for code in range(CODES)]) for range_name, rows in codes.items()}
    return table, figures


def read_log(path, columns, wanted):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log, so the run did not finish")
    with open(path) as log:
        table, figures = parse_log(log, columns, str(path))
    if missing := [figure for figure in wanted if figure not in figures]:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return table, figures


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so signoff did not finish")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    values = {}
    for row in rows:
        try:
            values[row["row"], row["where"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: cannot read row {row}") from None
    return values


def line_errors_pct(in_circuit, on_line):
    """|line - in-circuit| per code, in % of the in-circuit current at the top code."""
    in_circuit = np.asarray(in_circuit, dtype=float)
    on_line = np.asarray(on_line, dtype=float)
    full_scale = in_circuit[-1]
    if not full_scale > 0:
        raise DatasheetError(f"in-circuit full scale is {full_scale:g} A")
    return np.abs(on_line - in_circuit) / full_scale * 100


def load(runs):
    runs = Path(runs)
    data = {}
    for corner in CORNERS:
        thresholds, transfer = read_log(runs / "transfer/spec/transfer" / corner / "command.log", 1, TRANSFER_FIGURES)
        currents, testline = read_log(runs / "testline/spec/testline" / corner / "command.log", 2, TESTLINE_FIGURES)
        data[corner] = {
            "thresholds": {name: values[:, 0] for name, values in thresholds.items()},
            "errors": {name: line_errors_pct(values[:, 0], values[:, 1]) for name, values in currents.items()},
            "figures": transfer | testline,
        }

    # every transfer row is a mismatch row, so at --samples 0 only testline's rows are judged
    read_values(runs / "transfer/spec/values.csv")
    judged = read_values(runs / "testline/spec/values.csv")
    for corner in CORNERS:
        for row, range_name in TESTLINE_ROWS.items():
            if (row, corner) not in judged:
                raise DatasheetError(f"testline values.csv: no row {row} at {corner}")
            data[corner]["figures"][f"judged_{range_name}_pct"] = judged[row, corner]
    check(data)
    return data


def check(data):
    """The logged per-code rows must give the bench's own figures."""
    for corner, entry in data.items():
        figures = entry["figures"]
        for range_name in RANGES:
            recomputed = linearity.figures(entry["thresholds"][range_name])
            pairs = [(f"range_{range_name}_mv", recomputed["range_mv"], 0.01),
                     (f"dnl_{range_name}_lsb", recomputed["dnl_lsb"], 0.01),
                     (f"err_{range_name}_pct", entry["errors"][range_name].max(), 0.01),
                     (f"judged_{range_name}_pct", entry["errors"][range_name].max(), 0.01)]
            if range_name == "high":
                pairs.append(("inl_high_lsb", recomputed["inl_lsb"], 0.01))
            for figure, value, tolerance in pairs:
                if abs(figures[figure] - value) > tolerance:
                    raise DatasheetError(f"{corner}: {figure} is {figures[figure]:g} in the run, "
                                         f"{value:g} from its per-code rows")


def finish(figure, path, right=1.0):
    figure.tight_layout(rect=(0, 0.04, right, 1))
    figure.text(0.01, 0.01, f"{SOURCE}; {RUN}", fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def corner_legend(owner, **options):
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="0.3", linestyle=STYLES[name], marker=MARKERS[name], markersize=3,
                           label=f"{name} range") for name in RANGES]
    owner.legend(handles=handles, fontsize=7, **options)


def plot_threshold(data, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    codes = np.arange(CODES)
    for corner in CORNERS:
        for name in RANGES:
            values = data[corner]["thresholds"][name]
            axis.plot(codes, (values - values[0]) * 1e3, color=COLOURS[corner], linestyle=STYLES[name],
                      marker=MARKERS[name], markersize=2, linewidth=0.9)
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold shift from code 0 (mV)")
    axis.set_xlim(0, CODES - 1)
    axis.set_title("Threshold against code, DC bisection (transfer bench)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    corner_legend(axis, loc="lower left", ncol=2)
    finish(figure, path)


def plot_linearity(data, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.2), dpi=100, sharex=True)
    for corner in CORNERS:
        for name in RANGES:
            values = data[corner]["thresholds"][name]
            style = {"color": COLOURS[corner], "linestyle": STYLES[name], "marker": MARKERS[name],
                     "markersize": 2, "linewidth": 0.8}
            # the step into code k is drawn at k
            top.plot(np.arange(1, CODES), linearity.dnl(values), **style)
            bottom.plot(np.arange(CODES), linearity.inl(values), **style)
    top.set_ylabel("DNL (LSB)", fontsize=8)
    bottom.set_ylabel("INL (LSB)", fontsize=8)
    bottom.set_xlabel("trim code", fontsize=8)
    bottom.set_xlim(0, CODES - 1)
    top.set_title("DNL and INL, endpoint fit (transfer bench)", fontsize=9)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    corner_legend(figure, loc="center right", handlelength=2.2)
    finish(figure, path, right=0.78)


def plot_testline(data, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    codes = np.arange(CODES)
    for corner in CORNERS:
        for name in RANGES:
            axis.plot(codes, data[corner]["errors"][name], color=COLOURS[corner], linestyle=STYLES[name],
                      marker=MARKERS[name], markersize=2, linewidth=0.9)
    axis.axhline(TESTLINE_LIMIT_PCT, color="black", linewidth=1)
    axis.text(0.5, TESTLINE_LIMIT_PCT - 0.04, f"limit {TESTLINE_LIMIT_PCT:g}% FS", fontsize=7, va="top")
    axis.set_xlabel("trim code")
    axis.set_ylabel("test-line error (% of full scale)")
    axis.set_xlim(0, CODES - 1)
    axis.set_ylim(0, TESTLINE_LIMIT_PCT * 1.1)
    axis.set_title("Test-line current error, line forced at VDD - 0.6 V (testline bench)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    corner_legend(axis, loc="center left", ncol=2)
    finish(figure, path)


def table(data):
    lines = [
        "| corner | shift, low (mV) | shift, high (mV) | DNL, low (LSB) | DNL, high (LSB) | INL, high (LSB) "
        "| test-line error, low (% FS) | test-line error, high (% FS) |",
        "|---" * 8 + "|",
    ]
    for corner in CORNERS:
        figures = data[corner]["figures"]
        lines.append(f"| {corner} | {figures['range_low_mv']:.1f} | {figures['range_high_mv']:.1f} "
                     f"| {figures['dnl_low_lsb']:.3f} | {figures['dnl_high_lsb']:.3f} | {figures['inl_high_lsb']:.3f} "
                     f"| {figures['judged_low_pct']:.2f} | {figures['judged_high_pct']:.2f} |")
    return "\n".join(lines)


def main(runs, doc):
    data = load(runs)
    doc = Path(doc)
    plot_threshold(data, doc / "datasheet_threshold.png")
    plot_linearity(data, doc / "datasheet_linearity.png")
    plot_testline(data, doc / "datasheet_testline.png")
    print(table(data))
    print(f"\n{SOURCE}. Shift, DNL and INL as the transfer bench printed them, the test-line errors "
          f"from testline's values.csv ({RUN}).")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m tools.datasheet_plots RUNS DOC")
    try:
        main(*sys.argv[1:])
    except (DatasheetError, linearity.MeasurementError) as error:
        sys.exit(f"datasheet_plots: {error}")
