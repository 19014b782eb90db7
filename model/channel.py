"""Threshold of the trim channel against code and SIGN, from the parameters of its block runs."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

RANGES = ("low", "high")
BITS = 5
CODES = 32
LEVELS = tuple(range(-(CODES - 1), CODES))
UNITS_PER_BIT = tuple(1 << bit for bit in range(BITS))

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's figures, as the block runs give them.

    base_v: INP at which disc and out_stage fire with no trim current
    bit_currents: each bit's current alone (A), per range, with its drain at drain_v
    bit_currents_y: the same with the drain at Y's level at balance, for SIGN high
    unit_conductance: a unit's output conductance (S), per range
    unit_sigma: a unit's relative current sigma, per range
    pair_it, pair_gm, pair_n: the tail's current, and gm and slope factor of one pair device at balance
    thermal_voltage: kT/q at the corner's temperature
    trip_v: X at the trip point, set by out_stage alone
    gain_y: threshold shift per ampere into Y over the law's 1 / gm, at balance
    """

    base_v: float
    bit_currents: dict
    drain_v: float
    unit_conductance: dict
    unit_sigma: dict
    pair_it: float
    pair_gm: float
    pair_n: float
    thermal_voltage: float
    trip_v: float
    offset_sigma: float
    bit_currents_y: dict
    gain_y: float

    def __post_init__(self):
        scalars = ("base_v", "drain_v", "pair_it", "pair_gm", "pair_n", "thermal_voltage", "trip_v",
                   "offset_sigma", "gain_y")
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a finite number")
        for name in ("base_v", "drain_v", "pair_it", "pair_gm", "thermal_voltage", "trip_v"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        if not 1 <= self.pair_n < 3:
            raise ParameterError(f"pair_n {self.pair_n} is not a slope factor")
        if self.offset_sigma < 0:
            raise ParameterError("offset_sigma is negative")
        # the mirror passes Y's current to X at close to unity
        if not 0.5 < self.gain_y < 2:
            raise ParameterError(f"gain_y {self.gain_y} is far from the mirror's unity")
        # gm/Id cannot pass its weak-inversion limit 1 / (n UT)
        inversion_coefficient(self.pair_gm / (self.pair_it / 2), self.pair_n, self.thermal_voltage)

        for name in ("bit_currents", "bit_currents_y", "unit_conductance", "unit_sigma"):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(RANGES):
                raise ParameterError(f"{name} needs exactly the ranges {RANGES}")
        for range_name in RANGES:
            for name in ("bit_currents", "bit_currents_y"):
                check_bits(name, range_name, getattr(self, name)[range_name])
            if not (math.isfinite(self.unit_conductance[range_name]) and self.unit_conductance[range_name] >= 0):
                raise ParameterError(f"unit_conductance[{range_name}] must be zero or positive")
            if not (math.isfinite(self.unit_sigma[range_name]) and 0 <= self.unit_sigma[range_name] < 0.5):
                raise ParameterError(f"unit_sigma[{range_name}] must lie in 0 to 0.5")
            if not max(self.full_scale(range_name), self.full_scale_y(range_name)) < self.pair_it:
                raise ParameterError(f"full scale of the {range_name} range reaches the tail current")

    def full_scale(self, range_name):
        return sum(self.bit_currents[range_name])

    def full_scale_y(self, range_name):
        return sum(self.bit_currents_y[range_name])


def check_bits(name, range_name, bits):
    """Five positive currents, each near its binary weight, or the table is garbled."""
    try:
        currents = [float(value) for value in bits]
    except (TypeError, ValueError):
        raise ParameterError(f"{name}[{range_name}] is not a list of currents") from None
    if len(currents) != BITS or not all(math.isfinite(c) and c > 0 for c in currents):
        raise ParameterError(f"{name}[{range_name}] needs {BITS} positive currents")
    unit = currents[0]
    for bit, current in enumerate(currents):
        if not 0.5 < current / (unit * UNITS_PER_BIT[bit]) < 2:
            raise ParameterError(f"bit {bit} of {name}[{range_name}] is {current:.4g} A, "
                                 f"far from {UNITS_PER_BIT[bit]} units of {unit:.4g} A")


# ---- the DAC

def code_units(code):
    if not 0 <= code < CODES:
        raise ParameterError(f"code {code} outside 0 to {CODES - 1}")
    return code


def unit_currents(unit_current, sigma, rng=None):
    """The 31 units of one array, each with its own draw (all equal when rng is None)."""
    count = CODES - 1
    if rng is None or sigma == 0:
        return np.full(count, unit_current)
    return unit_current * (1 + sigma * rng.standard_normal(count))


def bit_currents_from_units(units):
    """Units 0, 1-2, 3-6, 7-14, 15-30 make bits 0 to 4."""
    units = np.asarray(units, dtype=float)
    if units.shape != (CODES - 1,):
        raise ParameterError(f"need {CODES - 1} unit currents")
    edges = np.cumsum((0,) + UNITS_PER_BIT)
    return [float(units[edges[bit]:edges[bit + 1]].sum()) for bit in range(BITS)]


def dac_current(code, bit_currents):
    """Current of one code with every drain at the voltage the bits were measured at."""
    code_units(code)
    return sum(current for bit, current in enumerate(bit_currents) if code >> bit & 1)


def drain_corrected(current, code, unit_conductance, measured_v, drain_v):
    """A lower drain gives the PMOS units more source-drain voltage and so more current."""
    return current + code_units(code) * unit_conductance * (measured_v - drain_v)


# ---- the pair

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / ELECTRON_CHARGE


def inversion_coefficient(gm_over_id, n, ut):
    """IC of an EKV device from its gm/Id, where gm/Id = (1 - exp(-sqrt(IC))) / (sqrt(IC) n UT)."""
    ratio = gm_over_id * n * ut
    if not 0 < ratio < 1:
        raise ParameterError(f"gm/Id of {gm_over_id:.4g} /V lies outside 0 to 1 / (n UT) = {1 / (n * ut):.4g} /V")
    root = optimize.brentq(lambda s: -math.expm1(-s) / s - ratio, 1e-9, 1e3, xtol=1e-14, rtol=1e-14)
    return root * root


def pinch_off(current_ratio):
    """(Vp - Vs) / UT of an EKV device in saturation carrying current_ratio times its specific current."""
    return 2 * math.log(math.expm1(math.sqrt(current_ratio)))


def atanh_shift(current, it, gm):
    """The weak-inversion pair law, (It / gm) atanh(I / It)."""
    if not abs(current) < it:
        raise ParameterError(f"trim current {current:.4g} A reaches the tail current {it:.4g} A")
    return it / gm * math.atanh(current / it)


def ekv_shift(current, it, gm, n, ut):
    """INN - INP at which M2 carries I more than M1, both EKV devices in saturation on one source.

    The specific current comes from the devices' gm/Id at balance, where each carries It / 2.
    """
    if not abs(current) < it:
        raise ParameterError(f"trim current {current:.4g} A reaches the tail current {it:.4g} A")
    balance = it / 2
    specific = balance / inversion_coefficient(gm / balance, n, ut)
    return n * ut * (pinch_off((balance + current / 2) / specific) - pinch_off((balance - current / 2) / specific))


def pair_shift(current, params):
    return ekv_shift(current, params.pair_it, params.pair_gm, params.pair_n, params.thermal_voltage)


def weak_pair_shift(current, params):
    return atanh_shift(current, params.pair_it, params.pair_gm)


def trim_current(code, range_name, params, bits=None):
    """The code's current into X at the trip point, with the drains at X."""
    bits = params.bit_currents[range_name] if bits is None else bits
    return drain_corrected(dac_current(code, bits), code, params.unit_conductance[range_name],
                           params.drain_v, params.trip_v)


def threshold(code, range_name, params, offset=0.0, bits=None, law=pair_shift):
    """INP at which the channel fires: the untrimmed threshold and the pair's offset, less the trim's shift."""
    current = trim_current(code, range_name, params, bits)
    return params.base_v + offset - law(current, params)


def thresholds(range_name, params, offset=0.0, bits=None, law=pair_shift):
    return [threshold(code, range_name, params, offset, bits, law) for code in range(CODES)]


def threshold_range(range_name, params, law=pair_shift):
    """Shift from code 0 to code 31, as a positive number of volts."""
    return threshold(0, range_name, params, law=law) - threshold(CODES - 1, range_name, params, law=law)


# ---- SIGN high: the trim current into Y

def sign_current(code, range_name, params, bits=None):
    """The code's current into Y at the trip point, with the drains at Y's level at balance."""
    return dac_current(code, params.bit_currents_y[range_name] if bits is None else bits)


def sign_threshold(code, range_name, params, offset=0.0, bits=None, law=pair_shift):
    """INP at which the channel fires with SIGN high: the same law, raising the threshold through gain_y."""
    current = sign_current(code, range_name, params, bits)
    return params.base_v + offset + params.gain_y * law(current, params)


def sign_thresholds(range_name, params, offset=0.0, bits=None, law=pair_shift):
    """Codes 0 to 31 with SIGN high, which are levels 0 to +31."""
    return [sign_threshold(code, range_name, params, offset, bits, law) for code in range(CODES)]


def sign_range(range_name, params, law=pair_shift):
    """Rise from level 0 to level +31, as a positive number of volts."""
    return (sign_threshold(CODES - 1, range_name, params, law=law)
            - threshold(0, range_name, params, law=law))


def level_threshold(level, range_name, params, offset=0.0, bits=None, bits_y=None):
    """Level -k is code k with SIGN low, +k is code k with SIGN high, and 0 is code 0 with SIGN low."""
    if level not in LEVELS:
        raise ParameterError(f"level {level} outside {LEVELS[0]} to {LEVELS[-1]}")
    if level <= 0:
        return threshold(-level, range_name, params, offset, bits)
    return sign_threshold(level, range_name, params, offset, bits_y)


def signed_thresholds(range_name, params, offset=0.0, bits=None, bits_y=None):
    return [level_threshold(level, range_name, params, offset, bits, bits_y) for level in LEVELS]


# ---- the model against the transistors

def range_error_pct(model_range, transistor_range):
    if not transistor_range > 0:
        raise ParameterError(f"transistor range {transistor_range} is not positive")
    return abs(model_range - transistor_range) / transistor_range * 100


def _paired(model_levels, transistor_levels):
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != (CODES,) or transistor_levels.shape != (CODES,):
        raise ParameterError(f"need {CODES} thresholds from the model and from the transistors")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(transistor_levels))):
        raise ParameterError("a threshold is not a finite number")
    return model_levels, transistor_levels


def code_error_pct(model_levels, transistor_levels):
    """Largest |model - transistors| over the codes, as a share of the transistors' span."""
    model_levels, transistor_levels = _paired(model_levels, transistor_levels)
    span = abs(transistor_levels[0] - transistor_levels[-1])
    if not span > 0:
        raise ParameterError("the transistors' thresholds do not move with code")
    return float(np.max(np.abs(model_levels - transistor_levels)) / span * 100)


def endpoint_inl(levels):
    """Each code's distance from the line through codes 0 and 31, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0:
        raise ParameterError("no shift from the first to the last code")
    return (levels - levels[0]) / step - np.arange(levels.size)


def inl_difference_lsb(model_levels, transistor_levels):
    """Largest |model INL - transistors' INL| over the codes, each on its own endpoint line."""
    model_levels, transistor_levels = _paired(model_levels, transistor_levels)
    return float(np.max(np.abs(endpoint_inl(model_levels) - endpoint_inl(transistor_levels))))


# ---- a matrix of pixels

def matrix_dispersion(range_name, params, seed, side=16, untuned_code=16):
    """Threshold sigma of a side x side matrix at one code, and after tuning each pixel.

    Every pixel gets its own pair offset and its own 31 unit draws. Untuned, every pixel
    sits at untuned_code. Tuned, each takes the code whose threshold lies nearest to the
    matrix's untuned mean.
    """
    rng = np.random.default_rng(seed)
    unit = params.full_scale(range_name) / (CODES - 1)
    scale = [current / (unit * UNITS_PER_BIT[bit]) for bit, current in enumerate(params.bit_currents[range_name])]
    untuned, tables = [], []
    for _ in range(side * side):
        offset = params.offset_sigma * rng.standard_normal()
        drawn = bit_currents_from_units(unit_currents(unit, params.unit_sigma[range_name], rng))
        # the measured bits' systematic error rides on every pixel
        bits = [current * factor for current, factor in zip(drawn, scale)]
        table = np.array(thresholds(range_name, params, offset, bits))
        tables.append(table)
        untuned.append(table[untuned_code])
    target = float(np.mean(untuned))
    tuned = [table[np.argmin(np.abs(table - target))] for table in tables]
    return float(np.std(untuned)), float(np.std(tuned))


def signed_matrix_dispersion(range_name, params, seed, side=16):
    """Threshold sigma of a side x side matrix at level 0, and after tuning over the 63 levels.

    A pixel's units serve both signs, so each draw scales its bit on the X side and on the Y
    side alike. Tuned, each pixel takes the level whose threshold lies nearest to the matrix's
    untuned mean.
    """
    rng = np.random.default_rng(seed)
    untuned, tables = [], []
    for _ in range(side * side):
        offset = params.offset_sigma * rng.standard_normal()
        drawn = bit_currents_from_units(unit_currents(1.0, params.unit_sigma[range_name], rng))
        scale = [total / UNITS_PER_BIT[bit] for bit, total in enumerate(drawn)]
        bits = [current * factor for current, factor in zip(params.bit_currents[range_name], scale)]
        bits_y = [current * factor for current, factor in zip(params.bit_currents_y[range_name], scale)]
        table = np.array(signed_thresholds(range_name, params, offset, bits, bits_y))
        tables.append(table)
        untuned.append(table[LEVELS.index(0)])
    target = float(np.mean(untuned))
    tuned = [table[np.argmin(np.abs(table - target))] for table in tables]
    return float(np.std(untuned)), float(np.std(tuned))


def tuned_ratio(untuned, tuned):
    """Tuned over untuned threshold sigma, from matrix_dispersion."""
    # rounding leaves a spread of about 1e-16 V where there is none
    if not untuned > 1e-9:
        raise ParameterError("untuned dispersion is zero: no offset and no unit mismatch")
    return tuned / untuned


# ---- noise

def input_noise_rms(frequency, output_density, gain, band):
    """Output noise density (V/sqrt(Hz)) integrated over band, referred to the input by gain."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    low, high = band
    if frequency.shape != output_density.shape or frequency.size < 2:
        raise ParameterError("noise spectrum and frequencies do not match")
    if not (np.all(np.isfinite(output_density)) and np.all(output_density >= 0)):
        raise ParameterError("noise density is not finite and positive")
    if not np.all(np.diff(frequency) > 0):
        raise ParameterError("frequencies must rise")
    # a decade sweep's last point can fall a rounding error short of its stop
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise ParameterError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    if not gain > 0:
        raise ParameterError("gain must be positive")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = integrate.trapezoid(output_density[inside] ** 2, frequency[inside])
    return math.sqrt(power) / gain


def worst_noise(estimates):
    """The largest of the noise estimates (a mapping of operating point to V rms)."""
    values = list(estimates.values())
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise ParameterError("noise estimates missing or not positive")
    return max(values)
