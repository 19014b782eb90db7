import dataclasses
import math

import numpy as np
import pytest

from model import channel as model
from model.channel import ParameterError

NANO = 1e-9


def parameters(**changes):
    values = dict(
        inn=0.9,
        bit_currents={"low": [10 * NANO * (1 << bit) for bit in range(5)],
                      "high": [20 * NANO * (1 << bit) for bit in range(5)]},
        drain_v=1.3,
        unit_conductance={"low": 0.0, "high": 0.0},
        unit_sigma={"low": 0.0, "high": 0.0},
        pair_vc=0.05,
        pair_it=1.5e-6,
        trip_v=1.3,
        trip_slope=0.0,
        offset_sigma=0.0,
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


def test_pair_shift_is_atanh():
    assert model.pair_shift(0.75e-6, 0.05, 1.5e-6) == pytest.approx(0.05 * 0.5493061443)
    assert model.pair_shift(-0.75e-6, 0.05, 1.5e-6) == pytest.approx(-0.05 * 0.5493061443)
    assert model.pair_gm(0.05, 1.5e-6) == pytest.approx(30e-6)
    # small currents see the small-signal gm
    assert model.pair_shift(1e-9, 0.05, 1.5e-6) == pytest.approx(1e-9 / 30e-6, rel=1e-6)


def test_threshold_falls_with_code_from_inn_plus_offset():
    params = parameters()
    assert model.threshold(0, "low", params, offset=2e-3) == pytest.approx(0.902)
    expected = 0.9 - 0.05 * math.atanh(310 * NANO / 1.5e-6)
    assert model.threshold(31, "low", params) == pytest.approx(expected)
    levels = model.thresholds("high", params)
    assert all(b < a for a, b in zip(levels, levels[1:]))


def test_range_is_the_shift_of_full_scale():
    params = parameters()
    assert model.threshold_range("high", params) == pytest.approx(0.05 * math.atanh(620 * NANO / 1.5e-6))


def test_trip_level_moves_the_drain():
    # X 0.1 V lower at full scale gives 31 units of 1 nS 3.1 nA more
    params = parameters(unit_conductance={"low": 1e-9, "high": 0.0}, trip_slope=-0.1 / (310 * NANO))
    assert model.trim_current(31, "low", params) == pytest.approx(313.1 * NANO, rel=1e-3)


def test_range_error_in_both_orders():
    assert model.range_error_pct(24.5e-3, 25e-3) == pytest.approx(2.0)
    assert model.range_error_pct(25.5e-3, 25e-3) == pytest.approx(2.0)
    assert model.range_error_pct(25e-3, 24.5e-3) == pytest.approx(0.5e-3 / 24.5e-3 * 100)
    with pytest.raises(ParameterError):
        model.range_error_pct(25e-3, 0)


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
    {"pair_vc": 0.0},
    {"pair_it": 0.5e-6},
    {"offset_sigma": -1e-3},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ParameterError):
        parameters(**changes)


def test_code_outside_the_dac_fails():
    with pytest.raises(ParameterError):
        model.threshold(32, "low", parameters())
    with pytest.raises(ParameterError):
        model.pair_shift(2e-6, 0.05, 1.5e-6)


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters().inn = 1.0
