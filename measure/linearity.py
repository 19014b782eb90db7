"""Threshold search and the linearity figures of a trim DAC."""

import math


class MeasurementError(ValueError):
    pass


def bisect_threshold(fires, low, high, tolerance=20e-6, max_steps=60):
    """Input level at which `fires` turns true, between `low` (not firing) and `high` (firing)."""
    if not high > low:
        raise MeasurementError(f"empty bracket {low}..{high}")
    if fires(low):
        raise MeasurementError(f"already fires at the bracket's low end {low}")
    if not fires(high):
        raise MeasurementError(f"does not fire at the bracket's high end {high}")

    steps = 0
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
        steps += 1
        if steps > max_steps:
            raise MeasurementError("bisection did not converge")
    return 0.5 * (low + high)


def _checked(values, count=None):
    values = [float(v) for v in values]
    if len(values) < 2:
        raise MeasurementError("need at least two codes")
    if count is not None and len(values) != count:
        raise MeasurementError(f"expected {count} codes, got {len(values)}")
    if not all(math.isfinite(v) for v in values):
        raise MeasurementError("a threshold is not a finite number")
    return values


def lsb(thresholds):
    """Mean step of the endpoint line, signed along the code-0 to top-code shift."""
    values = _checked(thresholds)
    step = (values[-1] - values[0]) / (len(values) - 1)
    if step == 0:
        raise MeasurementError("no shift from the first to the last code")
    return step


def steps_lsb(thresholds):
    values = _checked(thresholds)
    unit = lsb(values)
    return [(b - a) / unit for a, b in zip(values, values[1:])]


def dnl(thresholds):
    return [step - 1.0 for step in steps_lsb(thresholds)]


def inl(thresholds):
    """Deviation from the endpoint line, in LSB, for every code."""
    values = _checked(thresholds)
    unit = lsb(values)
    return [(v - values[0]) / unit - k for k, v in enumerate(values)]


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick from")
    return max(values, key=abs)


def figures(thresholds, count=32):
    """Largest |DNL| and |INL|, smallest step and range, for one range's thresholds in volts."""
    values = _checked(thresholds, count)
    return {
        "dnl_lsb": abs(worst(dnl(values))),
        "inl_lsb": abs(worst(inl(values))),
        "step_min_lsb": min(steps_lsb(values)),
        "range_mv": abs(values[-1] - values[0]) * 1e3,
    }


def code_ok(code, firing, previous_firing, line_current, previous_line, unit_current, min_move,
            direction=-1, tolerance=0.10, first=0):
    """Whether one code passes the whole-circuit check.

    The discriminator must fire on the ramp, and its firing level must move from the previous
    code's (code - 1) by at least `min_move` volts in `direction` (-1 where the threshold falls
    with code). The test line must lie within `tolerance` of |code| x unit_current (of one LSB
    for code 0), and move from the previous code's line current the way |code| does. In a SIGN
    sweep the codes are signed levels from `first` upward, and the line carries |code| units.
    Past the first code, a previous code that never fired leaves nothing to compare with, so
    the code fails.
    """
    if direction not in (-1, 1) or not min_move > 0:
        raise MeasurementError(f"bad rule: direction {direction}, minimum move {min_move}")
    if code < first:
        raise MeasurementError(f"code {code} lies below the sweep's first code {first}")
    if firing is None or not math.isfinite(firing):
        return False
    if code > first:
        if previous_firing is None or not math.isfinite(previous_firing):
            return False
        if not direction * (firing - previous_firing) >= min_move:
            return False
    if line_current is None or not math.isfinite(line_current):
        return False
    if code > first:
        if previous_line is None or not math.isfinite(previous_line):
            return False
        if abs(code) > abs(code - 1) and not line_current > previous_line:
            return False
        if abs(code) < abs(code - 1) and not line_current < previous_line:
            return False
    allowed = tolerance * max(abs(code), 1) * unit_current
    return abs(line_current - abs(code) * unit_current) <= allowed
