"""Levels that work end to end in the SIGN sweep, low range, from the whole-channel transient."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import channel_post
from measure import linearity

STROBE = channel_post.STROBE
FIRST_PHASE = 20e-6          # strobe 1 samples START, strobe 2 enters phase 0
LEVELS = range(-31, 32)
UNIT = channel_post.IREF / 32

# the threshold rises with the level, by a quarter of the smallest step that the
# specification's low-range shift allows
DIRECTION = 1
MIN_MOVE = channel_post.MIN_MOVE["low"]

# the carries through the MSB: code 16 to 15 at level -15 (SIGN low), 15 to 16 at level +16
MSB_LEVELS = (1 - channel_post.MSB_CODE, channel_post.MSB_CODE)


def phase_start(phase):
    return FIRST_PHASE + phase * STROBE


def fire_phase(level):
    return 2 * (level - LEVELS[0])


def analyse(columns, vdd):
    time, inp, vbp = columns["time"], columns["v(inp)"], columns["v(xdut.vbp)"]
    last = fire_phase(LEVELS[-1]) + 2
    if time[-1] < phase_start(last):
        raise linearity.MeasurementError(f"the run stops at {time[-1]:.4g} s, before the last read phase ends")

    firings, delays, decisions, late, ok = {}, {}, {}, {}, {}
    for level in LEVELS:
        fire = fire_phase(level)
        (firings[level], delays[level], decisions[level],
         late[level]) = channel_post.fire_and_read(columns, phase_start(fire), phase_start(fire + 1), vdd)
        first = level == LEVELS[0]
        ok[level] = linearity.code_ok(level, firings[level], None if first else firings[level - 1], late[level],
                                      None if first else late[level - 1], UNIT, MIN_MOVE, DIRECTION,
                                      first=LEVELS[0])

    # VBP after each MSB carry, up to the moment that X starts its last rise
    settle = max(channel_post.msb_settle(time, vbp, columns["unit_gm_over_id"], phase_start(fire_phase(level)),
                                         decisions[level]) for level in MSB_LEVELS)

    windows = [(phase_start(fire_phase(level)), phase_start(fire_phase(level) + 1)) for level in LEVELS]
    margins = channel_post.ramp_headroom(time, inp, list(firings.values()), windows)
    return dict(firings=firings, delays=delays, decisions=decisions, late=late, ok=ok, settle=settle,
                margins=margins)


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(channel_post.load(directory / "sign.dat"), vdd)

    for level in LEVELS:
        found = result["firings"][level]
        shown = f"{found:.6f} at {result['delays'][level] * 1e6:.3f} us" if found is not None else "none"
        print(f"# sign low {level:+3d} fire {shown} line {result['late'][level]:.5e} "
              f"{'ok' if result['ok'][level] else 'MISS'}")
    print(f"codes_ok = {sum(result['ok'].values())}")

    firings = [result["firings"][level] for level in LEVELS]
    if all(f is not None and math.isfinite(f) for f in firings):
        figures = linearity.figures(firings, count=len(LEVELS))
        print(f"ramp_dnl_lsb = {figures['dnl_lsb']:.4g}")
        print(f"ramp_step_min_lsb = {figures['step_min_lsb']:.4g}")
        print(f"ramp_range_sign_mv = {(firings[-1] - result['firings'][0]) * 1e3:.4g}")
    else:
        print("# a level never fired, so no ramped linearity")

    below, above = result["margins"]
    print(f"ramp_below_mv = {below * 1e3:.4g}")
    print(f"ramp_above_mv = {above * 1e3:.4g}")
    print(f"ramp_headroom_mv = {min(below, above) * 1e3:.4g}")

    decisions = [d for d in result["decisions"].values() if d is not None]
    if not decisions:
        raise linearity.MeasurementError("no level fired, so there is no crossing time")
    print(f"vbp_settle_us = {result['settle'] * 1e6:.4g}")
    print(f"first_crossing_us = {min(decisions) * 1e6:.4g}")
    print(f"settle_margin_us = {(min(decisions) - result['settle']) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"sign_post: {error}", file=sys.stderr)
        sys.exit(1)
