"""The threshold after a hit and on the falling edge, from the recovery transient."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import linearity, wrdata

IREF = 0.30e-6
UNIT = IREF / 16             # high range
BEFORE = 0.5e-6              # VBP's reference is its mean over this long before the hit
AFTER = 1e-6                 # and it is read this long after INP returns
COLUMNS = ("time", "v(inp)", "v(out)", "v(xdut.x)", "v(xdut.vbp)", "v(xdut.xout.trip)", "into_x",
           "unit_gm_over_id")


@dataclass(frozen=True)
class Schedule:
    """One code's events in benches/recovery.sp, as (start, stop) windows in seconds."""
    code: int
    hit: tuple
    rise: tuple
    fall: tuple


SCHEDULE = (
    Schedule(16, hit=(7e-6, 8e-6), rise=(10e-6, 25e-6), fall=(25e-6, 40e-6)),
    Schedule(31, hit=(47e-6, 48e-6), rise=(50e-6, 67.5e-6), fall=(67.5e-6, 85e-6)),
)
LARGE_HIT = (87e-6, 88e-6)
STOP = 89.5e-6


def load(path):
    return wrdata.load(path, COLUMNS)


def crossing(time, values, level, start, stop, direction):
    """First time inside [start, stop] at which `values` passes `level` going `direction` (+1 up)."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        return None
    above = direction * (values[inside] - level) > 0
    if above[0]:
        return None
    passes = np.flatnonzero(~above[:-1] & above[1:])
    if passes.size == 0:
        return None
    i = inside[passes[0]]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise linearity.MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    return inside


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def analyse_code(columns, vdd, event):
    time, inp, out = columns["time"], columns["v(inp)"], columns["v(out)"]
    x, vbp, current = columns["v(xdut.x)"], columns["v(xdut.vbp)"], columns["into_x"]
    code = event.code
    start, stop = event.hit

    # the hit must fire, and INP must come back from it
    fired = crossing(time, out, vdd / 2, start, stop, -1)
    if fired is None:
        raise linearity.MeasurementError(f"code {code} never fired on the hit")
    rest, hit = at(time, inp, start - 0.1e-6), at(time, inp, stop - 0.1e-6)
    if not hit > rest + 0.05:
        raise linearity.MeasurementError(f"code {code}: INP at {hit:.4g} V is no hit above {rest:.4g} V")
    back = crossing(time, inp, (hit + rest) / 2, stop - 0.5e-6, stop + 0.5e-6, -1)
    if back is None:
        raise linearity.MeasurementError(f"code {code}: INP does not return from the hit")

    # VBP 1 us after the return against its level before the hit, as trim current in LSB
    before = window(time, start - BEFORE, start)
    reference = float(vbp[before].mean())
    gm_over_id = float(columns["unit_gm_over_id"][before].mean())
    if not 1 < gm_over_id < 45:
        raise linearity.MeasurementError(f"unit gm/Id of {gm_over_id:.4g} is no MOS in this circuit")
    deviation = at(time, vbp, back + AFTER) - reference
    after_hit = abs(deviation) * gm_over_id * code

    # X's top and OUT's low level while INP is high
    during = window(time, fired, back)
    top = np.flatnonzero(during)[np.argmax(x[during])]
    late = window(time, (fired + back) / 2, back)

    # thresholds on the slow ramps, OUT falling on the way up and rising on the way down
    rising = crossing(time, out, vdd / 2, *event.rise, -1)
    falling = crossing(time, out, vdd / 2, *event.fall, +1)
    if rising is None or falling is None:
        missing = "rising" if rising is None else "falling"
        raise linearity.MeasurementError(f"code {code}: no threshold on the {missing} ramp")
    at_trip = at(time, current, rising)
    if not 0.7 * code * UNIT < at_trip < 1.3 * code * UNIT:
        raise linearity.MeasurementError(
            f"code {code}: {at_trip * 1e9:.4g} nA into X at the trip is not {code} LSB")

    return {
        "after_hit_lsb": after_hit,
        "vbp_deviation_mv": deviation * 1e3,
        "trim_hold_pct": float(current[top]) / at_trip * 100,
        "into_x_trip_na": at_trip * 1e9,
        "into_x_top_na": float(current[top]) * 1e9,
        "rise_v": at(time, inp, rising),
        "fall_v": at(time, inp, falling),
        "fall_hysteresis_mv": (at(time, inp, falling) - at(time, inp, rising)) * 1e3,
        "x_trip_v": at(time, x, rising),
        "clamp_trip_v": at(time, columns["v(xdut.xout.trip)"], rising),
        "x_top_v": float(x[top]),
        "out_low_v": float(out[late].max()),
    }


def analyse(columns, vdd):
    time = columns["time"]
    if time[-1] < STOP * 0.999:
        raise linearity.MeasurementError(f"the run stops at {time[-1]:.4g} s, before {STOP:.4g} s")
    codes = {event.code: analyse_code(columns, vdd, event) for event in SCHEDULE}

    start, stop = LARGE_HIT
    if crossing(time, columns["v(out)"], vdd / 2, start, stop, -1) is None:
        raise linearity.MeasurementError("the large hit never fired")
    large = float(columns["v(xdut.x)"][window(time, start, stop)].max())
    return codes, large


def worst(codes):
    """The figures that the row and the summary lines take over both codes."""
    values = list(codes.values())
    return {
        "after_hit_lsb": max(v["after_hit_lsb"] for v in values),
        "trim_hold_pct": min(v["trim_hold_pct"] for v in values),
        "fall_hysteresis_mv": linearity.worst(v["fall_hysteresis_mv"] for v in values),
        "x_top_v": max(v["x_top_v"] for v in values),
        "out_low_v": max(v["out_low_v"] for v in values),
    }


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, large = analyse(load(directory / "recovery.dat"), vdd)

    for code, result in codes.items():
        print(f"# code {code}: rising {result['rise_v']:.6f} V, falling {result['fall_v']:.6f} V, "
              f"{result['into_x_trip_na']:.1f} nA into X at the trip and {result['into_x_top_na']:.1f} nA "
              f"at the top of the hit, VBP {result['vbp_deviation_mv']:+.3f} mV 1 us after it")
        print(f"after_hit_{code}_lsb = {result['after_hit_lsb']:.4g}")
        print(f"trim_hold_{code}_pct = {result['trim_hold_pct']:.4g}")
        print(f"fall_hysteresis_{code}_mv = {result['fall_hysteresis_mv']:.4g}")
        print(f"x_top_{code}_v = {result['x_top_v']:.4g}")
        print(f"x_trip_{code}_v = {result['x_trip_v']:.4g}")
        print(f"clamp_trip_{code}_v = {result['clamp_trip_v']:.4g}")

    summary = worst(codes)
    for name in ("after_hit_lsb", "trim_hold_pct", "fall_hysteresis_mv"):
        print(f"{name} = {summary[name]:.4g}")
    print(f"x_top_below_vdd_v = {vdd - summary['x_top_v']:.4g}")
    print(f"x_top_large_below_vdd_v = {vdd - large:.4g}")
    print(f"out_low_v = {summary['out_low_v']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"recovery_post: {error}", file=sys.stderr)
        sys.exit(1)
