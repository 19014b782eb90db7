"""Codes that work end to end, from the whole-channel transient."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import linearity, wrdata

STROBE = 10e-6
FIRST_PHASE = 40e-6          # strobe 4 enters phase 0, after the masked write and START
MASKED = (20e-6, 30e-6)      # the pixel holds its masked pattern while the tester ramps
IREF = 0.30e-6
READ_LATE = 0.75             # the line is read in the last quarter of a read phase
READ_EARLY = 1e-6            # and once 1 us after the edge, to see VBP settle

# the threshold falls with code; a code must move it by a quarter of the smallest step
# that the specification's shift allows (20 mV and 30 mV over 31 codes)
DIRECTION = -1
MIN_MOVE = {"low": 20e-3 / 31 / 4, "high": 30e-3 / 31 / 4}

# VBP counts as settled when the 16 units of code 16 are within 0.1 LSB, a band of
# 0.1 / (16 gm/Id) volts. gm/Id is read off a range_bias diode unit, the same device at
# the same current as a DAC unit.
SETTLE_LSB = 0.1
MSB_CODE = 16
X_RISE = 0.1                 # X this far above its rest level ends the settling window
X_KICK = 0.25e-6             # X's own kick from a code step is over by then
COLUMNS = ("time", "v(inp)", "v(out)", "v(hit)", "i(vtline)", "v(xdut.vbp)", "v(xdut.x)",
           "unit_gm_over_id", "v(others)")


def load(path):
    return wrdata.load(path, COLUMNS)


def phase_start(phase):
    return FIRST_PHASE + phase * STROBE


def firing(time, inp, out, start, stop, half, rising=False):
    """(INP, time) where OUT first falls through half supply inside [start, stop], else None.

    With `rising`, the output is one that rests low and rises on a hit (the pixel's HIT).
    """
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        return None
    if rising:
        out = 2 * half - out
    below = out[inside] < half
    if below[0]:
        return None
    falling = np.flatnonzero(~below[:-1] & below[1:])
    if falling.size == 0:
        return None
    i = inside[falling[0]]
    fraction = (out[i] - half) / (out[i] - out[i + 1])
    return (inp[i] + fraction * (inp[i + 1] - inp[i]),
            time[i] + fraction * (time[i + 1] - time[i]))


def decision_start(time, x, step, fired):
    """Start of X's last rise before the code fired at time `fired`.

    This is the last time before `fired` at which X lies within X_RISE of its lowest level from
    X_KICK after the step. X leaves its rest well before INP reaches the threshold, so this
    time is early.
    """
    after = np.flatnonzero((time >= step + X_KICK) & (time < fired))
    if after.size < 2:
        raise linearity.MeasurementError(f"no samples between the step at {step:.4g} s and the firing")
    resting = np.flatnonzero(x[after] <= x[after].min() + X_RISE)
    return time[after[resting[-1]]]


def settle_time(time, vbp, step, until, band):
    """Time after `step` from which VBP stays within `band` of its level before the step.

    The level is VBP's mean over the microsecond before the step. VBP still outside the band
    at `until` counts as never settled, and the whole window is returned plus one strobe.
    """
    before = (time >= step - 1e-6) & (time < step)
    after = np.flatnonzero((time >= step) & (time <= until))
    if not before.any() or after.size < 2:
        raise linearity.MeasurementError(f"no samples around the step at {step:.4g} s")
    level = vbp[before].mean()
    outside = np.abs(vbp[after] - level) > band
    if outside[-1]:
        return until - step + STROBE
    if not outside.any():
        return 0.0
    return time[after[np.flatnonzero(outside)[-1] + 1]] - step


def msb_settle(time, vbp, gm_over_id, step, decision):
    """settle_time after a code step through the MSB, in a band of SETTLE_LSB of 16 units.

    The window ends where X starts its last rise (`decision` after the step), or one strobe
    after the step where the code never fired.
    """
    until = step + (decision if decision is not None else STROBE)
    unit_gm_over_id = float(np.interp(step - 0.5e-6, time, gm_over_id))
    if not 1 < unit_gm_over_id < 45:
        raise linearity.MeasurementError(f"unit gm/Id of {unit_gm_over_id:.4g} is no MOS in this circuit")
    return settle_time(time, vbp, step, until, SETTLE_LSB / (MSB_CODE * unit_gm_over_id))


def ramp_headroom(time, inp, firings, windows):
    """Margins of the tester's ramp against one sweep's firing levels, in volts.

    `windows` holds the (start, stop) times of the sweep's fire phases. The lower margin is the
    lowest firing level less the highest level that any fire phase starts from. The upper one
    is the lowest top that any fire phase reaches less the highest firing level.
    """
    levels = [level for level in firings if level is not None]
    if not levels:
        raise linearity.MeasurementError("no code fired, so the ramp has no margin to measure")
    starts, tops = [], []
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise linearity.MeasurementError(f"no samples in the fire phase from {start:.4g} s")
        starts.append(inp[inside].min())
        tops.append(inp[inside].max())
    return min(levels) - max(starts), min(tops) - max(levels)


def pixel_firing(time, inp, out, hit, start, stop, half):
    """(INP, time) where the pixel fires inside [start, stop], else None.

    The level and time are OUT's, whose fall is smooth enough to interpolate between the
    simulator's steps. HIT switches within one step, which would blur the level by up to a
    millivolt on the ramp, so it only has to rise in the same window.
    """
    found = firing(time, inp, out, start, stop, half)
    if found is None or firing(time, inp, hit, start, stop, half, rising=True) is None:
        return None
    return found


def fire_and_read(columns, fire, read, vdd):
    """(firing level, delay, X's decision start, late line current) of one setting.

    The first three count from `fire`, the start of its fire phase, and are None where the pixel
    never fired. The line is read late in the read phase that starts at `read`.
    """
    time, x = columns["time"], columns["v(xdut.x)"]
    found = pixel_firing(time, columns["v(inp)"], columns["v(out)"], columns["v(hit)"], fire, read, vdd / 2)
    late = float(np.interp(read + READ_LATE * STROBE, time, columns["i(vtline)"]))
    if found is None:
        return None, None, None, late
    return found[0], found[1] - fire, decision_start(time, x, fire, found[1]) - fire, late


def masked(time, out, hit):
    """(HIT's highest level, OUT's lowest) while the pixel holds its masked pattern."""
    inside = (time >= MASKED[0]) & (time < MASKED[1])
    if np.count_nonzero(inside) < 2:
        raise linearity.MeasurementError("no samples while the pixel is masked")
    return float(hit[inside].max()), float(out[inside].min())


def analyse(columns, vdd):
    time, inp, line, vbp = columns["time"], columns["v(inp)"], columns["i(vtline)"], columns["v(xdut.vbp)"]
    gm_over_id = columns["unit_gm_over_id"]
    if time[-1] < phase_start(128):
        raise linearity.MeasurementError(f"the run stops at {time[-1]:.4g} s, before the last read phase ends")

    results = {}
    for range_index, range_name in enumerate(("low", "high")):
        unit = IREF / (16 if range_name == "high" else 32)
        firings, delays, decisions, late, early, ok = [], [], [], [], [], []
        for code in range(32):
            fire = 64 * range_index + 2 * code
            read = fire + 1
            figures = fire_and_read(columns, phase_start(fire), phase_start(read), vdd)
            for column, value in zip((firings, delays, decisions, late), figures):
                column.append(value)
            early.append(float(np.interp(phase_start(read) + READ_EARLY, time, line)))
            ok.append(linearity.code_ok(code, firings[-1], firings[-2] if code else None,
                                        late[-1], late[-2] if code else None, unit,
                                        MIN_MOVE[range_name], DIRECTION))

        # VBP after the MSB step, up to the moment that X starts its last rise
        settle = msb_settle(time, vbp, gm_over_id, phase_start(64 * range_index + 2 * MSB_CODE),
                            decisions[MSB_CODE])
        fires = [64 * range_index + 2 * code for code in range(32)]
        margins = ramp_headroom(time, inp, firings, [(phase_start(p), phase_start(p + 1)) for p in fires])
        results[range_name] = dict(firings=firings, delays=delays, decisions=decisions, late=late,
                                   early=early, ok=ok, unit=unit, settle=settle, margins=margins)
    return results


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = load(directory / "channel.dat")
    results = analyse(columns, vdd)

    codes_ok = 0
    for range_name, result in results.items():
        for code in range(32):
            level = result["firings"][code]
            shown = (f"{level:.6f} at {result['delays'][code] * 1e6:.3f} us, X leaves rest at "
                     f"{result['decisions'][code] * 1e6:.3f} us" if level is not None else "none")
            print(f"# {range_name} {code:2d} fire {shown} line {result['late'][code]:.5e} "
                  f"early {result['early'][code]:.5e} {'ok' if result['ok'][code] else 'MISS'}")
        codes_ok += sum(result["ok"])

        full_scale = result["late"][31]
        settle = max(abs(a - b) for a, b in zip(result["early"], result["late"])) / full_scale * 100
        print(f"line_settle_{range_name}_pct = {settle:.4g}")
        below, above = result["margins"]
        print(f"ramp_below_{range_name}_mv = {below * 1e3:.4g}")
        print(f"ramp_above_{range_name}_mv = {above * 1e3:.4g}")
        if all(f is not None and math.isfinite(f) for f in result["firings"]):
            figures = linearity.figures(result["firings"])
            print(f"ramp_dnl_{range_name}_lsb = {figures['dnl_lsb']:.4g}")
            print(f"ramp_range_{range_name}_mv = {figures['range_mv']:.4g}")
            if range_name == "high":
                print(f"ramp_inl_high_lsb = {figures['inl_lsb']:.4g}")
        else:
            print(f"# {range_name} range: a code never fired, so no ramped linearity")
    print(f"codes_ok = {codes_ok}")

    # the ramp must clear 5 sigma of the pair's offset on both sides of every sweep
    headroom = min(margin for result in results.values() for margin in result["margins"])
    print(f"ramp_headroom_mv = {headroom * 1e3:.4g}")

    # the masked pattern: the discriminator fires, and the pixel's hit output stays at rest
    hit_max, out_min = masked(columns["time"], columns["v(out)"], columns["v(hit)"])
    print(f"masked_hit_max_v = {hit_max:.4g}")
    print(f"masked_out_min_v = {out_min:.4g}")
    print(f"masked_silent = {int(out_min < vdd / 2 and hit_max < vdd / 2)}")

    # the other 255 pixels' TEST, folded into one line by the bench's wrapper
    print(f"others_test_max_v = {float(np.max(columns['v(others)'])):.4g}")

    # VBP must settle after the MSB step before the ramp reaches any threshold
    settle = max(result["settle"] for result in results.values())
    decisions = [d for result in results.values() for d in result["decisions"] if d is not None]
    if not decisions:
        raise linearity.MeasurementError("no code fired, so there is no crossing time")
    first = min(decisions)
    print(f"vbp_settle_us = {settle * 1e6:.4g}")
    print(f"first_crossing_us = {first * 1e6:.4g}")
    print(f"settle_margin_us = {(first - settle) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
