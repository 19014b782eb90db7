"""Threshold against code in both ranges, from a transfer bench log, as a small PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.table import read_thresholds  # noqa: E402


def main(log_path, png_path, title):
    with open(log_path) as log:
        thresholds = read_thresholds(log)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for range_name, marker in (("high", "o"), ("low", "s")):
        values = [(v - thresholds[range_name][0]) * 1e3 for v in thresholds[range_name]]
        axis.plot(range(32), values, marker=marker, markersize=3, linewidth=1, label=f"{range_name} range")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold shift (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:4])
