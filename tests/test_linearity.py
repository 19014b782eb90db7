import math

import pytest

from measure import linearity
from measure.linearity import MeasurementError


def ramp(step=1e-3, start=0.9, count=32):
    return [start + k * step for k in range(count)]


def test_ideal_staircase():
    figures = linearity.figures(ramp())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["step_min_lsb"] == pytest.approx(1)
    assert figures["range_mv"] == pytest.approx(31)


def test_one_double_step():
    # step 16 is 2 mV, the others 1 mV: 32 mV over 31 steps
    values = ramp()
    values = values[:16] + [v + 1e-3 for v in values[16:]]
    unit = 32e-3 / 31
    assert linearity.lsb(values) == pytest.approx(unit)
    assert linearity.figures(values)["dnl_lsb"] == pytest.approx(2e-3 / unit - 1)
    assert linearity.dnl(values)[0] == pytest.approx(1e-3 / unit - 1)
    # the line is crossed between codes 15 and 16
    errors = linearity.inl(values)
    assert errors[15] == pytest.approx(15e-3 / unit - 15)
    assert errors[16] == pytest.approx(17e-3 / unit - 16)
    assert linearity.figures(values)["inl_lsb"] == pytest.approx(0.46875)


def test_range_counts_volts_as_millivolts():
    assert linearity.figures(ramp(step=2e-3))["range_mv"] == pytest.approx(62)


def test_falling_thresholds_give_the_size_of_the_shift_and_positive_steps():
    figures = linearity.figures(ramp(step=-1e-3))
    assert figures["range_mv"] == pytest.approx(31)
    assert figures["step_min_lsb"] == pytest.approx(1)


def test_step_back_is_negative():
    values = ramp()
    values[10] = values[9] - 0.5e-3
    values[11] = values[9] + 2e-3
    figures = linearity.figures(values)
    assert figures["step_min_lsb"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.7], -0.7), ([-0.7, 0.3], -0.7), ([0.7, -0.3], 0.7), ([-0.3, 0.7], 0.7)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert linearity.worst(values) == expected


def test_worst_dnl_picked_in_either_order():
    up = ramp()
    up = up[:5] + [v + 0.4e-3 for v in up[5:]]
    up = up[:20] + [v + 0.9e-3 for v in up[20:]]
    down = [2 * up[-1] - v for v in reversed(up)]
    assert linearity.figures(up)["dnl_lsb"] == pytest.approx(linearity.figures(down)["dnl_lsb"])
    assert linearity.figures(up)["dnl_lsb"] == pytest.approx(1.9e-3 / (32.3e-3 / 31) - 1)


@pytest.mark.parametrize("values", [ramp()[:31], ramp() + [1.0], [], [0.9], ramp()[:31] + [math.nan]])
def test_missing_or_garbled_input_fails(values):
    with pytest.raises(MeasurementError):
        linearity.figures(values)


def test_text_input_fails():
    with pytest.raises(ValueError):
        linearity.figures(["0.9"] * 31 + ["high"])


def test_flat_thresholds_fail():
    with pytest.raises(MeasurementError):
        linearity.figures([0.9] * 32)


def test_bisection_finds_a_known_edge():
    edge = 0.91234
    found = linearity.bisect_threshold(lambda v: v > edge, 0.8, 1.0)
    assert abs(found - edge) <= 20e-6


def test_bisection_respects_its_tolerance():
    edge = 0.95
    found = linearity.bisect_threshold(lambda v: v >= edge, 0.0, 1.8, tolerance=1e-6)
    assert abs(found - edge) <= 1e-6


@pytest.mark.parametrize("low, high", [(0.95, 1.0), (0.8, 0.85), (1.0, 0.8)])
def test_bisection_refuses_a_bad_bracket(low, high):
    with pytest.raises(MeasurementError):
        linearity.bisect_threshold(lambda v: v > 0.9, low, high)


def test_inverted_comparator_is_not_a_threshold():
    with pytest.raises(MeasurementError):
        linearity.bisect_threshold(lambda v: v < 0.9, 0.8, 1.0)


UNIT = 18.75e-9
MOVE = 0.24e-3      # a quarter of 30 mV over 31 codes


def test_code_ok_accepts_a_good_code():
    assert linearity.code_ok(5, 0.895, 0.8968, 5 * UNIT, 4 * UNIT, UNIT, MOVE)


def test_code_zero_needs_a_near_empty_line():
    assert linearity.code_ok(0, 0.9, None, 0.05 * UNIT, None, UNIT, MOVE)
    assert not linearity.code_ok(0, 0.9, None, 0.2 * UNIT, None, UNIT, MOVE)


@pytest.mark.parametrize("firing, previous", [
    (0.904, 0.904), (0.905, 0.904), (0.9038, 0.904), (None, 0.904), (math.nan, 0.9), (0.9, math.nan)])
def test_code_ok_needs_a_falling_firing_level(firing, previous):
    assert not linearity.code_ok(5, firing, previous, 5 * UNIT, 4 * UNIT, UNIT, MOVE)


def test_code_ok_follows_the_direction_given():
    assert linearity.code_ok(5, 0.905, 0.904, 5 * UNIT, 4 * UNIT, UNIT, MOVE, direction=1)
    assert not linearity.code_ok(5, 0.903, 0.904, 5 * UNIT, 4 * UNIT, UNIT, MOVE, direction=1)


def test_code_ok_needs_a_quarter_step():
    # just above and just below a quarter of the smallest step
    assert linearity.code_ok(5, 0.9 - 0.25e-3, 0.9, 5 * UNIT, 4 * UNIT, UNIT, MOVE)
    assert not linearity.code_ok(5, 0.9 - 0.23e-3, 0.9, 5 * UNIT, 4 * UNIT, UNIT, MOVE)


def test_a_lost_trim_path_moves_too_little():
    # with no trim current into X the firing level drifts by a few tens of microvolts a code
    levels = [0.9 - 30e-6 * k for k in range(32)]
    passed = sum(linearity.code_ok(k, levels[k], levels[k - 1] if k else None,
                                   k * UNIT, (k - 1) * UNIT if k else None, UNIT, MOVE)
                 for k in range(32))
    assert passed == 1


@pytest.mark.parametrize("direction, move", [(0, MOVE), (2, MOVE), (-1, 0.0), (-1, -MOVE)])
def test_code_ok_refuses_a_bad_rule(direction, move):
    with pytest.raises(MeasurementError):
        linearity.code_ok(5, 0.895, 0.9, 5 * UNIT, 4 * UNIT, UNIT, move, direction)


def test_code_ok_needs_the_line_within_ten_percent():
    assert linearity.code_ok(10, 0.89, 0.891, 10.9 * UNIT, 9 * UNIT, UNIT, MOVE)
    assert not linearity.code_ok(10, 0.89, 0.891, 11.1 * UNIT, 9 * UNIT, UNIT, MOVE)
    assert not linearity.code_ok(10, 0.89, 0.891, 8.9 * UNIT, 8 * UNIT, UNIT, MOVE)
    # half the current, as with a lost bit or a halved reference
    assert not linearity.code_ok(10, 0.89, 0.891, 5 * UNIT, 4.5 * UNIT, UNIT, MOVE)


def test_code_ok_needs_a_previous_code_that_fired():
    assert not linearity.code_ok(5, 0.895, None, 5 * UNIT, 4 * UNIT, UNIT, MOVE)
    assert not linearity.code_ok(5, 0.895, 0.896, 5 * UNIT, None, UNIT, MOVE)


def test_code_ok_needs_a_rising_line():
    assert not linearity.code_ok(10, 0.89, 0.891, 10 * UNIT, 10.05 * UNIT, UNIT, MOVE)


def test_table_reads_both_ranges():
    from measure.table import read_thresholds
    lines = [f"# low {k:2d} {0.9 + k * 1e-3:.6f}" for k in range(32)]
    lines += [f"# high {k:2d} {0.9 + k * 2e-3:.6f}" for k in reversed(range(32))]
    lines += ["dnl_low_lsb = 0.1"]
    table = read_thresholds(lines)
    assert table["high"][31] == pytest.approx(0.962)
    assert table["low"][1] == pytest.approx(0.901)


def test_table_refuses_a_missing_code():
    from measure.table import read_thresholds
    lines = [f"# low {k:2d} 0.9" for k in range(32)] + [f"# high {k:2d} 0.9" for k in range(31)]
    with pytest.raises(MeasurementError):
        read_thresholds(lines)


# ---- signed levels of the SIGN sweep, from -31 upward

def test_the_line_falls_toward_level_zero():
    # level -5 after -6: the line must carry less than before
    assert linearity.code_ok(-5, 0.9, 0.8997, 5 * UNIT, 6 * UNIT, UNIT, MOVE, direction=1, first=-31)
    assert not linearity.code_ok(-5, 0.9, 0.8997, 5 * UNIT, 4.9 * UNIT, UNIT, MOVE, direction=1, first=-31)


def test_the_line_rises_again_past_level_zero():
    assert linearity.code_ok(1, 0.9003, 0.9, 1 * UNIT, 0.0, UNIT, MOVE, direction=1, first=-31)
    assert not linearity.code_ok(1, 0.9003, 0.9, 1 * UNIT, 1.05 * UNIT, UNIT, MOVE, direction=1, first=-31)


def test_level_zero_comes_after_level_minus_one():
    assert linearity.code_ok(0, 0.9, 0.8997, 0.05 * UNIT, UNIT, UNIT, MOVE, direction=1, first=-31)
    # no previous level to compare with is a miss past the first level
    assert not linearity.code_ok(0, 0.9, None, 0.05 * UNIT, None, UNIT, MOVE, direction=1, first=-31)


def test_a_negative_level_reads_its_magnitude_on_the_line():
    assert linearity.code_ok(-31, 0.88, None, 31 * UNIT, None, UNIT, MOVE, direction=1, first=-31)
    assert not linearity.code_ok(-31, 0.88, None, -31 * UNIT, None, UNIT, MOVE, direction=1, first=-31)


def test_a_level_below_the_first_is_refused():
    with pytest.raises(MeasurementError):
        linearity.code_ok(-32, 0.88, None, 32 * UNIT, None, UNIT, MOVE, direction=1, first=-31)
