"""Worst DNL and INL of the transfer bench over its mismatch samples, per range."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = {
    "dnl_low_lsb": "DNL, low range",
    "dnl_high_lsb": "DNL, high range",
    "inl_high_lsb": "INL, high range",
}
LIMITS = (0.25, 0.5)
SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<index>\d+)")
FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")


class SummaryError(Exception):
    pass


def read_figures(log):
    """The wanted figures of one sample's log, each printed exactly once as a finite, non-negative number."""
    if not log.is_file():
        raise SummaryError(f"{log}: missing")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        name = line.split(" ", 1)[0]
        if name not in FIGURES:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise SummaryError(f"{log}:{number}: cannot read {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise SummaryError(f"{log}:{number}: {match['value']!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise SummaryError(f"{log}:{number}: {name} is {value}, and a largest |DNL| or |INL| is finite and not negative")
        if name in found:
            raise SummaryError(f"{log}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SummaryError(f"{log}: no {', '.join(missing)}")
    return found


def read_samples(run, samples, corner="tt"):
    """Every sample's figures, keyed by sample number 1..samples."""
    folder = Path(run) / "spec" / "transfer"
    if not folder.is_dir():
        raise SummaryError(f"{folder}: missing")
    logs = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(entry.name)
        if match and match["corner"] == corner:
            logs[int(match["index"])] = entry / "command.log"
    expected = set(range(1, samples + 1))
    if set(logs) != expected:
        absent = sorted(expected - set(logs))
        extra = sorted(set(logs) - expected)
        raise SummaryError(f"{folder}: samples missing {absent[:10]}, unexpected {extra[:10]}")
    return {index: read_figures(logs[index]) for index in sorted(logs)}


def summarize(figures_by_sample):
    """Worst, mean, sigma and counts over limits for each figure."""
    if len(figures_by_sample) < 2:
        raise SummaryError("a spread needs two samples or more")
    summary = {}
    for name in FIGURES:
        values = {index: figures[name] for index, figures in figures_by_sample.items()}
        numbers = list(values.values())

        # identical samples mean the statistical models were never switched on
        if len(set(numbers)) == 1:
            raise SummaryError(f"all {len(numbers)} samples give {name} = {numbers[0]}, so mismatch did not act")

        worst_sample = max(values, key=values.get)
        summary[name] = {
            "worst": values[worst_sample],
            "worst_sample": worst_sample,
            "mean": statistics.fmean(numbers),
            "sigma": statistics.stdev(numbers),
            "over": {limit: sum(value > limit for value in numbers) for limit in LIMITS},
        }
    return summary


def limit_name(limit):
    return f"{limit:g}".replace(".", "p")


def render(summary, samples):
    lines = [
        f"Transfer bench at tt, {samples} mismatch samples, in endpoint LSB.",
        "",
        "| Figure | Worst | Worst sample | Mean | Sigma | " + " | ".join(f"Over {limit:g} LSB" for limit in LIMITS) + " |",
        "|---" * (5 + len(LIMITS)) + "|",
    ]
    for name, title in FIGURES.items():
        row = summary[name]
        counts = " | ".join(str(row["over"][limit]) for limit in LIMITS)
        lines.append(f"| {title} | {row['worst']:.3f} | {row['worst_sample']} | {row['mean']:.3f} | {row['sigma']:.3f} | {counts} |")
    lines.append("")
    lines.append(f"samples = {samples}")
    for name in FIGURES:
        row = summary[name]
        stem = name.removesuffix("_lsb")
        lines.append(f"{stem}_worst_lsb = {row['worst']:.6g}")
        lines.append(f"{stem}_mean_lsb = {row['mean']:.6g}")
        lines.append(f"{stem}_sigma_lsb = {row['sigma']:.6g}")
        for limit in LIMITS:
            lines.append(f"{stem}_over_{limit_name(limit)} = {row['over'][limit]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = read_samples(args.run, args.samples, args.corner)
        print(render(summarize(figures), args.samples))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
