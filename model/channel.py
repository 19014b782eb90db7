"""Threshold of the trim channel against code, from the parameters of its block runs."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

RANGES = ("low", "high")
BITS = 5
CODES = 32
UNITS_PER_BIT = tuple(1 << bit for bit in range(BITS))


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's figures, as the block runs give them.

    bit_currents: each bit's current alone (A), per range, with its drain at drain_v
    unit_conductance: a unit's output conductance (S), per range
    unit_sigma: a unit's relative current sigma, per range
    pair_vc, pair_it: the pair's shift against trim current, vc * atanh(I / it)
    trip_v, trip_slope: X at the trip point against trim current, trip_v + trip_slope * I
    """

    inn: float
    bit_currents: dict
    drain_v: float
    unit_conductance: dict
    unit_sigma: dict
    pair_vc: float
    pair_it: float
    trip_v: float
    trip_slope: float
    offset_sigma: float

    def __post_init__(self):
        scalars = ("inn", "drain_v", "pair_vc", "pair_it", "trip_v", "trip_slope", "offset_sigma")
        for name in scalars:
            if not math.isfinite(getattr(self, name)):
                raise ParameterError(f"{name} is not a finite number")
        for name in ("inn", "drain_v", "pair_vc", "pair_it", "trip_v"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        if self.offset_sigma < 0:
            raise ParameterError("offset_sigma is negative")

        for name in ("bit_currents", "unit_conductance", "unit_sigma"):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(RANGES):
                raise ParameterError(f"{name} needs exactly the ranges {RANGES}")
        for range_name in RANGES:
            currents = [float(value) for value in self.bit_currents[range_name]]
            if len(currents) != BITS or not all(math.isfinite(c) and c > 0 for c in currents):
                raise ParameterError(f"bit_currents[{range_name}] needs {BITS} positive currents")
            # each bit must be near its binary weight, or the table is garbled
            unit = currents[0]
            for bit, current in enumerate(currents):
                if not 0.5 < current / (unit * UNITS_PER_BIT[bit]) < 2:
                    raise ParameterError(f"bit {bit} of the {range_name} range is {current:.4g} A, "
                                         f"far from {UNITS_PER_BIT[bit]} units of {unit:.4g} A")
            if not (math.isfinite(self.unit_conductance[range_name]) and self.unit_conductance[range_name] >= 0):
                raise ParameterError(f"unit_conductance[{range_name}] must be zero or positive")
            if not (math.isfinite(self.unit_sigma[range_name]) and 0 <= self.unit_sigma[range_name] < 0.5):
                raise ParameterError(f"unit_sigma[{range_name}] must lie in 0 to 0.5")
            if not self.full_scale(range_name) < self.pair_it:
                raise ParameterError(f"full scale of the {range_name} range reaches the pair's limit current")

    def full_scale(self, range_name):
        return sum(self.bit_currents[range_name])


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

def pair_shift(current, vc, it):
    """INP must move by vc * atanh(I / it) for M2 to take I more than the mirror gives."""
    if not abs(current) < it:
        raise ParameterError(f"trim current {current:.4g} A reaches the pair's limit {it:.4g} A")
    return vc * math.atanh(current / it)


def pair_gm(vc, it):
    """Small-signal transconductance at balance."""
    return it / vc


def trip_voltage(current, params):
    return params.trip_v + params.trip_slope * current


def trim_current(code, range_name, params, bits=None):
    """The code's current into X at the trip point, with the drains at X."""
    bits = params.bit_currents[range_name] if bits is None else bits
    measured = dac_current(code, bits)
    current = measured
    # X at the trip point moves a little with the current, so iterate a few times
    for _ in range(3):
        current = drain_corrected(measured, code, params.unit_conductance[range_name],
                                  params.drain_v, trip_voltage(current, params))
    return current


def threshold(code, range_name, params, offset=0.0, bits=None):
    """INP at which the channel fires: INN, the pair's offset, less the trim's shift."""
    current = trim_current(code, range_name, params, bits)
    return params.inn + offset - pair_shift(current, params.pair_vc, params.pair_it)


def thresholds(range_name, params, offset=0.0, bits=None):
    return [threshold(code, range_name, params, offset, bits) for code in range(CODES)]


def threshold_range(range_name, params):
    """Shift from code 0 to code 31, as a positive number of volts."""
    return threshold(0, range_name, params) - threshold(CODES - 1, range_name, params)


def range_error_pct(model_range, transistor_range):
    if not transistor_range > 0:
        raise ParameterError(f"transistor range {transistor_range} is not positive")
    return abs(model_range - transistor_range) / transistor_range * 100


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
