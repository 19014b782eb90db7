"""Codes that work end to end, from the whole-channel transient."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from model import linearity

STROBE = 10e-6
FIRST_PHASE = 10e-6          # the strobe that samples START enters phase 0
IREF = 0.30e-6
READ_LATE = 0.75             # the line is read in the last quarter of a read phase
READ_EARLY = 1e-6            # and once 1 us after the edge, to see VBP settle


def load(path):
    with open(path) as data:
        header = data.readline().split()
        body = data.read()
    if not body.strip():
        raise linearity.MeasurementError(f"{path}: no data")
    rows = np.loadtxt(body.splitlines(), ndmin=2)
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    for name in ("time", "v(inp)", "v(out)", "i(vtline)"):
        if name not in columns:
            raise linearity.MeasurementError(f"{path}: no column {name}")
    return columns


def phase_start(phase):
    return FIRST_PHASE + phase * STROBE


def firing_level(time, inp, out, start, stop, half):
    """INP where OUT first rises through half supply inside [start, stop], else None."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        return None
    above = out[inside] > half
    if above[0]:
        return None
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        return None
    i = inside[rising[0]]
    fraction = (half - out[i]) / (out[i + 1] - out[i])
    return inp[i] + fraction * (inp[i + 1] - inp[i])


def analyse(columns, vdd):
    time, inp, out = columns["time"], columns["v(inp)"], columns["v(out)"]
    line = columns["i(vtline)"]
    if time[-1] < phase_start(128):
        raise linearity.MeasurementError(f"the run stops at {time[-1]:.4g} s, before the last read phase ends")

    results = {}
    for range_index, range_name in enumerate(("low", "high")):
        unit = IREF / (16 if range_name == "high" else 32)
        firings, late, early, ok = [], [], [], []
        for code in range(32):
            fire = 64 * range_index + 2 * code
            read = fire + 1
            firings.append(firing_level(time, inp, out, phase_start(fire), phase_start(read), vdd / 2))
            late.append(float(np.interp(phase_start(read) + READ_LATE * STROBE, time, line)))
            early.append(float(np.interp(phase_start(read) + READ_EARLY, time, line)))
            ok.append(linearity.code_ok(code, firings[-1], firings[-2] if code else None,
                                        late[-1], late[-2] if code else None, unit))
        results[range_name] = dict(firings=firings, late=late, early=early, ok=ok, unit=unit)
    return results


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = analyse(load(directory / "channel.dat"), vdd)

    codes_ok = 0
    for range_name, result in results.items():
        for code in range(32):
            firing = result["firings"][code]
            shown = f"{firing:.6f}" if firing is not None else "none"
            print(f"# {range_name} {code:2d} fire {shown} line {result['late'][code]:.5e} "
                  f"early {result['early'][code]:.5e} {'ok' if result['ok'][code] else 'MISS'}")
        codes_ok += sum(result["ok"])

        full_scale = result["late"][31]
        settle = max(abs(a - b) for a, b in zip(result["early"], result["late"])) / full_scale * 100
        print(f"line_settle_{range_name}_pct = {settle:.4g}")
        if all(f is not None and math.isfinite(f) for f in result["firings"]):
            figures = linearity.figures(result["firings"])
            print(f"ramp_dnl_{range_name}_lsb = {figures['dnl_lsb']:.4g}")
            print(f"ramp_range_{range_name}_mv = {figures['range_mv']:.4g}")
            if range_name == "high":
                print(f"ramp_inl_high_lsb = {figures['inl_lsb']:.4g}")
        else:
            print(f"# {range_name} range: a code never fired, so no ramped linearity")
    print(f"codes_ok = {codes_ok}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
