import dataclasses
import math

import numpy as np
import pytest

from model import channel as model
from model.channel import ParameterError

NANO = 1e-9

# gm of a pair device at It / 2 = 0.75 uA, n = 1.2 and UT = 25 mV: deep in weak inversion
# (gm/Id a millionth below 1 / (n UT)), and at an inversion coefficient of exactly 1
WEAK_GM = 0.75e-6 / (1.2 * 0.025) * (1 - 1e-6)
IC1_GM = 0.75e-6 * (1 - math.exp(-1)) / (1.2 * 0.025)


def parameters(**changes):
    values = dict(
        base_v=0.9,
        bit_currents={"low": [10 * NANO * (1 << bit) for bit in range(5)],
                      "high": [20 * NANO * (1 << bit) for bit in range(5)]},
        drain_v=1.3,
        unit_conductance={"low": 0.0, "high": 0.0},
        unit_sigma={"low": 0.0, "high": 0.0},
        pair_it=1.5e-6,
        pair_gm=WEAK_GM,
        pair_n=1.2,
        thermal_voltage=0.025,
        trip_v=1.3,
        offset_sigma=0.0,
        bit_currents_y={"low": [9 * NANO * (1 << bit) for bit in range(5)],
                        "high": [18 * NANO * (1 << bit) for bit in range(5)]},
        gain_y=1.0,
    )
    values.update(changes)
    return model.Parameters(**values)


# ---- equations, each with a known answer

def test_code_current_sums_its_bits():
    bits = [1 * NANO, 2 * NANO, 4 * NANO, 8 * NANO, 16 * NANO]
    assert model.dac_current(21, bits) == pytest.approx(21 * NANO)
    assert model.dac_current(0, bits) == 0
    # a bit order swap shows: code 1 is bit 0 alone
    assert model.dac_current(1, bits) == pytest.approx(1 * NANO)


def test_units_make_binary_bits():
    units = np.arange(1, 32, dtype=float)
    assert model.bit_currents_from_units(units) == [1, 2 + 3, 4 + 5 + 6 + 7, sum(range(8, 16)), sum(range(16, 32))]


def test_a_lower_drain_gives_more_current():
    # 31 units of 0.1 nS each, drain 0.1 V below where the bits were measured
    assert model.drain_corrected(100 * NANO, 31, 1e-10, 1.3, 1.2) == pytest.approx(100.31 * NANO)
    assert model.drain_corrected(100 * NANO, 31, 1e-10, 1.3, 1.4) == pytest.approx(99.69 * NANO)


def test_atanh_law():
    assert model.atanh_shift(0.75e-6, 1.5e-6, 30e-6) == pytest.approx(0.05 * 0.5493061443)
    assert model.atanh_shift(-0.75e-6, 1.5e-6, 30e-6) == pytest.approx(-0.05 * 0.5493061443)
    # small currents see the small-signal gm
    assert model.atanh_shift(1e-9, 1.5e-6, 30e-6) == pytest.approx(1e-9 / 30e-6, rel=1e-6)


def test_thermal_voltage():
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert model.thermal_voltage(70) / model.thermal_voltage(0) == pytest.approx(343.15 / 273.15)


def test_inversion_coefficient_from_gm_over_id():
    # gm/Id n UT = (1 - exp(-sqrt(IC))) / sqrt(IC): 0.6321 at IC = 1, 0.4323 at IC = 4
    assert model.inversion_coefficient((1 - math.exp(-1)) / 0.03, 1.2, 0.025) == pytest.approx(1.0, rel=1e-9)
    assert model.inversion_coefficient((1 - math.exp(-2)) / 2 / 0.03, 1.2, 0.025) == pytest.approx(4.0, rel=1e-9)
    # gm/Id cannot reach its weak-inversion limit
    with pytest.raises(ParameterError):
        model.inversion_coefficient(1 / 0.03, 1.2, 0.025)
    with pytest.raises(ParameterError):
        model.inversion_coefficient(-10, 1.2, 0.025)


def test_pinch_off():
    assert model.pinch_off(1.0) == pytest.approx(2 * math.log(math.e - 1))
    assert model.pinch_off(1e-6) == pytest.approx(math.log(1e-6), abs=1e-2)


def test_ekv_pair_at_inversion_coefficient_one():
    # I2 = 1.0 uA and I1 = 0.5 uA of a specific current of 0.75 uA, by hand:
    # 1.2 x 25 mV x (2 ln(e^1.1547 - 1) - 2 ln(e^0.8165 - 1)) = 32.58 mV
    assert model.ekv_shift(0.5e-6, 1.5e-6, IC1_GM, 1.2, 0.025) == pytest.approx(32.580e-3, rel=1e-4)
    assert model.ekv_shift(-0.5e-6, 1.5e-6, IC1_GM, 1.2, 0.025) == pytest.approx(-32.580e-3, rel=1e-4)
    # the same gm in the weak-inversion law compresses more
    assert model.atanh_shift(0.5e-6, 1.5e-6, IC1_GM) == pytest.approx(32.896e-3, rel=1e-4)


def test_ekv_pair_keeps_the_small_signal_gm():
    assert model.ekv_shift(1e-10, 1.5e-6, IC1_GM, 1.2, 0.025) == pytest.approx(1e-10 / IC1_GM, rel=1e-5)


def test_ekv_pair_in_weak_inversion_is_atanh():
    current = 0.58e-6
    expected = 2 * 1.2 * 0.025 * math.atanh(current / 1.5e-6)
    assert model.ekv_shift(current, 1.5e-6, WEAK_GM, 1.2, 0.025) == pytest.approx(expected, rel=1e-3)
    assert model.pair_shift(current, parameters()) == pytest.approx(expected, rel=1e-3)
    assert model.weak_pair_shift(current, parameters()) == pytest.approx(expected, rel=1e-3)


def test_threshold_falls_with_code_from_the_base_plus_offset():
    params = parameters()
    assert model.threshold(0, "low", params, offset=2e-3) == pytest.approx(0.902)
    expected = 0.9 - 2 * 1.2 * 0.025 * math.atanh(310 * NANO / 1.5e-6)
    assert model.threshold(31, "low", params) == pytest.approx(expected, rel=1e-4)
    levels = model.thresholds("high", params)
    assert all(b < a for a, b in zip(levels, levels[1:]))


def test_range_is_the_shift_of_full_scale():
    params = parameters(pair_gm=IC1_GM)
    shift = model.ekv_shift(620 * NANO, 1.5e-6, IC1_GM, 1.2, 0.025)
    assert model.threshold_range("high", params) == pytest.approx(shift)
    weak = model.threshold_range("high", params, law=model.weak_pair_shift)
    assert weak == pytest.approx(1.5e-6 / IC1_GM * math.atanh(620 * NANO / 1.5e-6))


def test_trip_level_moves_the_drain():
    # X trips 0.1 V below where the bits were measured: 31 units of 1 nS give 3.1 nA more
    params = parameters(unit_conductance={"low": 1e-9, "high": 0.0}, trip_v=1.2)
    assert model.trim_current(31, "low", params) == pytest.approx(313.1 * NANO)
    params = parameters(unit_conductance={"low": 1e-9, "high": 0.0}, trip_v=1.4)
    assert model.trim_current(31, "low", params) == pytest.approx(306.9 * NANO)


def test_sign_current_sums_the_y_side_bits():
    params = parameters()
    assert model.sign_current(21, "low", params) == pytest.approx(189 * NANO)
    assert model.sign_current(1, "high", params) == pytest.approx(18 * NANO)
    assert model.sign_current(0, "low", params) == 0
    # the X side keeps its own bits
    assert model.trim_current(21, "low", params) == pytest.approx(210 * NANO)
    bits = [1 * NANO, 2 * NANO, 4 * NANO, 8 * NANO, 16 * NANO]
    assert model.sign_current(3, "low", params, bits=bits) == pytest.approx(3 * NANO)


def test_sign_threshold_rises_by_the_law_times_gain_y():
    params = parameters(gain_y=1.1)
    # 31 units of 9 nA in weak inversion: 1.1 x 2 x 1.2 x 25 mV x atanh(279 nA / 1.5 uA) = 12.42 mV
    assert model.sign_threshold(31, "low", params) - 0.9 == pytest.approx(12.4206e-3, rel=1e-3)
    assert model.sign_threshold(31, "low", params, offset=-2e-3) - 0.898 == pytest.approx(12.4206e-3, rel=1e-3)
    assert model.sign_threshold(0, "low", params, offset=2e-3) == pytest.approx(0.902)
    levels = model.sign_thresholds("high", params)
    assert len(levels) == 32
    assert all(b > a for a, b in zip(levels, levels[1:]))


def test_sign_range_at_inversion_coefficient_one():
    # a Y-side full scale of 0.5 uA gives 32.58 mV through the law, and gain_y 1.02 on top
    bits_y = [0.5e-6 / 31 * (1 << bit) for bit in range(5)]
    params = parameters(pair_gm=IC1_GM, gain_y=1.02, bit_currents_y={"low": bits_y, "high": bits_y})
    assert model.sign_range("low", params) == pytest.approx(1.02 * 32.580e-3, rel=1e-4)
    # gain_y leaves the X side alone
    assert model.threshold_range("low", params) == pytest.approx(
        model.threshold_range("low", parameters(pair_gm=IC1_GM)))


def test_signed_levels_run_from_minus_to_plus_31():
    params = parameters(gain_y=1.1)
    levels = model.signed_thresholds("low", params, offset=1e-3)
    assert len(levels) == 63 == len(model.LEVELS)
    assert all(b > a for a, b in zip(levels, levels[1:]))
    assert levels[31] == pytest.approx(0.901)
    assert levels[0] == pytest.approx(model.threshold(31, "low", params, offset=1e-3))
    assert levels[-1] == pytest.approx(model.sign_threshold(31, "low", params, offset=1e-3))
    assert model.level_threshold(-5, "low", params) == pytest.approx(model.threshold(5, "low", params))
    assert model.level_threshold(5, "low", params) == pytest.approx(model.sign_threshold(5, "low", params))


def test_each_side_takes_its_own_bits():
    params = parameters()
    bits = [1 * NANO * (1 << bit) for bit in range(5)]
    bits_y = [3 * NANO * (1 << bit) for bit in range(5)]
    levels = model.signed_thresholds("low", params, bits=bits, bits_y=bits_y)
    assert levels[30] == pytest.approx(0.9 - model.pair_shift(1 * NANO, params))
    assert levels[32] == pytest.approx(0.9 + model.pair_shift(3 * NANO, params))


def test_equal_sides_give_symmetric_levels():
    # with the same bits on both sides and unity gain, level +k sits as far above level 0 as -k below
    bits = {"low": [10 * NANO * (1 << bit) for bit in range(5)], "high": [20 * NANO * (1 << bit) for bit in range(5)]}
    levels = np.array(model.signed_thresholds("low", parameters(bit_currents_y=bits)))
    assert levels[31:] - 0.9 == pytest.approx(0.9 - levels[31::-1], abs=1e-12)


def test_a_level_outside_the_range_fails():
    for level in (-32, 32):
        with pytest.raises(ParameterError):
            model.level_threshold(level, "low", parameters())
    with pytest.raises(ParameterError):
        model.sign_threshold(32, "low", parameters())


def test_range_error_in_both_orders():
    assert model.range_error_pct(24.5e-3, 25e-3) == pytest.approx(2.0)
    assert model.range_error_pct(25.5e-3, 25e-3) == pytest.approx(2.0)
    assert model.range_error_pct(25e-3, 24.5e-3) == pytest.approx(0.5e-3 / 24.5e-3 * 100)
    with pytest.raises(ParameterError):
        model.range_error_pct(25e-3, 0)


STRAIGHT = 0.9 - 1e-3 * np.arange(32)


def test_code_error_is_the_worst_code_over_the_span():
    # 0.31 mV off at one code against a span of 31 mV is 1%
    model_levels = STRAIGHT.copy()
    model_levels[5] += 0.31e-3
    assert model.code_error_pct(model_levels, STRAIGHT) == pytest.approx(1.0)
    # the larger error is picked wherever it stands and whatever its sign
    for small, large in ((3, 28), (28, 3)):
        model_levels = STRAIGHT.copy()
        model_levels[small] += 0.1e-3
        model_levels[large] -= 0.62e-3
        assert model.code_error_pct(model_levels, STRAIGHT) == pytest.approx(2.0)


def test_inl_difference_of_two_bows():
    codes = np.arange(32)
    bow = codes * (31 - codes) / (15 * 16)
    transistors = STRAIGHT - 1e-3 * 0.4 * bow
    assert abs(model.endpoint_inl(transistors)).max() == pytest.approx(0.4)
    assert model.inl_difference_lsb(STRAIGHT, transistors) == pytest.approx(0.4)
    # a model that bows 0.3 or 0.5 LSB misses by 0.1 LSB either way
    for model_bow in (0.3, 0.5):
        model_levels = STRAIGHT - 1e-3 * model_bow * bow
        assert model.inl_difference_lsb(model_levels, transistors) == pytest.approx(0.1)
        assert model.inl_difference_lsb(transistors, model_levels) == pytest.approx(0.1)


def test_comparisons_refuse_garbled_thresholds():
    with pytest.raises(ParameterError):
        model.code_error_pct(STRAIGHT[:-1], STRAIGHT)
    with pytest.raises(ParameterError):
        model.code_error_pct(STRAIGHT, np.full(32, 0.9))
    with pytest.raises(ParameterError):
        model.inl_difference_lsb(np.where(np.arange(32) == 7, np.nan, STRAIGHT), STRAIGHT)
    with pytest.raises(ParameterError):
        model.inl_difference_lsb(STRAIGHT, np.full(32, 0.9))


def test_noise_of_a_flat_spectrum():
    frequency = np.linspace(0, 2e6, 2001)
    density = np.full_like(frequency, 10e-9)
    # 10 nV/rtHz over 1 MHz is 10 uV at the output, 1 uV at the input for a gain of 10
    assert model.input_noise_rms(frequency, density, 10, (0, 1e6)) == pytest.approx(1e-6)
    assert model.input_noise_rms(frequency, density, 20, (0, 1e6)) == pytest.approx(0.5e-6)


def test_noise_band_outside_the_spectrum_fails():
    frequency = np.logspace(2, 9, 141)
    density = np.full_like(frequency, 1e-9)
    with pytest.raises(ParameterError):
        model.input_noise_rms(frequency, density, 10, (10, 1e9))
    with pytest.raises(ParameterError):
        model.input_noise_rms(frequency, density * np.nan, 10, (1e3, 1e9))
    with pytest.raises(ParameterError):
        model.input_noise_rms(frequency, density, 0, (1e3, 1e9))


def test_worst_noise_in_both_orders():
    assert model.worst_noise({("low", 0): 60e-6, ("high", 31): 80e-6}) == 80e-6
    assert model.worst_noise({("low", 0): 80e-6, ("high", 31): 60e-6}) == 80e-6
    with pytest.raises(ParameterError):
        model.worst_noise({})
    with pytest.raises(ParameterError):
        model.worst_noise({("low", 0): float("nan"), ("high", 31): 60e-6})


# ---- the matrix

def test_tuning_leaves_about_one_lsb_over_root_twelve():
    # offsets of 1 mV against a range of 10.5 mV: every pixel can be tuned, and the
    # tuned spread is the step of 0.34 mV over sqrt(12)
    params = parameters(offset_sigma=1e-3)
    untuned, tuned = model.matrix_dispersion("low", params, seed=1)
    step = model.threshold_range("low", params) / 31
    assert untuned == pytest.approx(1e-3, rel=0.15)
    assert tuned == pytest.approx(step / math.sqrt(12), rel=0.25)


def test_the_same_seed_gives_the_same_matrix():
    params = parameters(offset_sigma=3e-3, unit_sigma={"low": 0.03, "high": 0.02})
    assert model.matrix_dispersion("low", params, seed=7) == model.matrix_dispersion("low", params, seed=7)


def test_a_matrix_with_no_spread_has_no_ratio():
    with pytest.raises(ParameterError):
        model.tuned_ratio(*model.matrix_dispersion("low", parameters(), seed=1))
    with pytest.raises(ParameterError):
        model.tuned_ratio(*model.signed_matrix_dispersion("low", parameters(), seed=1))


def test_signed_tuning_leaves_about_one_lsb_over_root_twelve():
    # offsets of 3 mV on either side, and 31 steps of about 0.4 mV each way: every pixel can
    # be tuned, but only with both signs
    params = parameters(offset_sigma=3e-3)
    untuned, tuned = model.signed_matrix_dispersion("low", params, seed=1)
    step = model.threshold_range("low", params) / 31
    assert untuned == pytest.approx(3e-3, rel=0.15)
    assert tuned == pytest.approx(step / math.sqrt(12), rel=0.25)


def test_signed_tuning_with_a_doubled_y_side_is_coarser():
    # steps twice as large above level 0 leave the pixels tuned upward twice the residue
    fine = model.signed_matrix_dispersion("low", parameters(offset_sigma=3e-3), seed=1)[1]
    coarse = model.signed_matrix_dispersion("low", parameters(offset_sigma=3e-3, gain_y=1.99), seed=1)[1]
    assert coarse > 1.3 * fine


def test_signed_untuned_level_carries_no_unit_mismatch():
    # level 0 has no trim current, so unit spread alone leaves nothing to tune
    params = parameters(unit_sigma={"low": 0.03, "high": 0.02})
    untuned, _ = model.signed_matrix_dispersion("low", params, seed=1)
    assert untuned < 1e-9


def test_the_same_seed_gives_the_same_signed_matrix():
    params = parameters(offset_sigma=3e-3, unit_sigma={"low": 0.03, "high": 0.02}, gain_y=1.02)
    first = model.signed_matrix_dispersion("low", params, seed=7)
    assert model.signed_matrix_dispersion("low", params, seed=7) == first
    assert model.signed_matrix_dispersion("low", params, seed=8) != first


# ---- garbled parameter sets fail

@pytest.mark.parametrize("changes", [
    {"bit_currents": {"low": [10 * NANO] * 5, "high": [20 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents": {"low": [10 * NANO * (1 << b) for b in reversed(range(5))],
                      "high": [20 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents": {"low": [10 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents": {"low": [10 * NANO * (1 << b) for b in range(4)],
                      "high": [20 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents": {"low": [-10 * NANO * (1 << b) for b in range(5)],
                      "high": [20 * NANO * (1 << b) for b in range(5)]}},
    {"unit_sigma": {"low": 3.0, "high": 0.02}},
    {"unit_conductance": {"low": -1e-10, "high": 0.0}},
    {"trip_v": float("nan")},
    {"pair_it": 0.5e-6},
    {"pair_gm": 0.0},
    {"pair_gm": 2 * WEAK_GM},
    {"pair_n": 0.9},
    {"thermal_voltage": float("nan")},
    {"base_v": -0.9},
    {"offset_sigma": -1e-3},
    {"bit_currents_y": {"low": [9 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents_y": {"low": [9 * NANO * (1 << b) for b in reversed(range(5))],
                        "high": [18 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents_y": {"low": [9 * NANO * (1 << b) for b in range(4)],
                        "high": [18 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents_y": {"low": [-9 * NANO * (1 << b) for b in range(5)],
                        "high": [18 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents_y": {"low": "garbled", "high": [18 * NANO * (1 << b) for b in range(5)]}},
    {"bit_currents_y": {"low": [9 * NANO * (1 << b) for b in range(5)],
                        "high": [0.1e-6 * (1 << b) for b in range(5)]}},
    {"bit_currents_y": None},
    {"gain_y": float("nan")},
    {"gain_y": None},
    {"gain_y": "1.0"},
    {"gain_y": 0.0},
    {"gain_y": -1.0},
    {"gain_y": 2.0},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ParameterError):
        parameters(**changes)


def test_code_outside_the_dac_fails():
    with pytest.raises(ParameterError):
        model.threshold(32, "low", parameters())
    with pytest.raises(ParameterError):
        model.ekv_shift(2e-6, 1.5e-6, IC1_GM, 1.2, 0.025)
    with pytest.raises(ParameterError):
        model.atanh_shift(-2e-6, 1.5e-6, IC1_GM)


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters().base_v = 1.0
