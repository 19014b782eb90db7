#!/usr/bin/env python3
"""Wiring capacitance of each bit's drain net in trim_dac's extracted netlist, a unit."""

import argparse
import sys
from collections import Counter
from pathlib import Path

BITS = 5


def net_capacitance(path):
    """Sum of every capacitor on each net, in F, with net names in lower case."""
    total = Counter()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        value = float(words[3])
        for net in words[1:3]:
            total[net.lower()] += value
    return total


def drain_table(path):
    """Rows of (bit, units, total fF, fF a unit)."""
    total = net_capacitance(path)
    rows = []
    for bit in range(BITS):
        net = f"drain{bit}"
        if net not in total:
            raise ValueError(f"{path}: no capacitance on {net.upper()}")
        units = 1 << bit
        rows.append((bit, units, total[net] * 1e15, total[net] * 1e15 / units))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted trim_dac netlist (signoff extract)")
    arguments = parser.parse_args(argv)
    try:
        rows = drain_table(arguments.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"drain_caps: {error}")
    print("| bit | units | drain net (fF) | a unit (fF) |")
    print("|---|---|---|---|")
    for bit, units, total, unit in rows:
        print(f"| {bit} | {units} | {total:.2f} | {unit:.2f} |")
    per_unit = [row[3] for row in rows]
    mean = sum(per_unit) / len(per_unit)
    print(f"mean_ff = {mean:.2f}")
    print(f"worst_from_mean_pct = {max(abs(value / mean - 1) for value in per_unit) * 100:.1f}")


if __name__ == "__main__":
    main()
