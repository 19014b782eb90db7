"""Block runs for the channel model, the model's figures, and the transistors' own range."""

import os
import re
import sys

import numpy as np
from scipy import optimize

from measure import linearity
from measure.fixture import IBIAS, INN, IREF, DcChannel, report, threshold_search
from measure.ngspice import SpiceError
from model import channel as model

# trim current into X for the pair's shift; high-range full scale is 0.58 uA
PAIR_CURRENTS = np.arange(0, 0.651e-6, 0.05e-6)
UNIT_SAMPLES = 200
PAIR_SAMPLES = 100
DRAIN_STEP = 0.05
MATRIX_SEED = 1

# A scan takes about a millisecond a pixel on the tester, so noise below 1 kHz is drift
# of the operating point rather than noise on a decision.
NOISE_BAND = (1e3, 1e9)

DISC_BENCH = """\
vdd vdd 0 {vdd}
vinn inn 0 {inn}
vinp inp 0 dc {inn} ac 1
ibias vdd ibias {ibias}
itrim vdd x 0
xdisc vdd 0 inp inn ibias x vbn disc
xout vdd 0 x vbn out out_stage
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
.save all {pair_ids}
"""
PAIR_IDS = tuple(f"@m.xdisc.xm{side}.msky130_fd_pr__nfet_01v8[id]" for side in (1, 2))

DAC_BENCH = """\
vdd vdd 0 {vdd}
iref iref 0 {iref}
vrange range 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vitrim itrim 0 {drain}
xbias vdd 0 iref range vbp range_bias
xdac vdd 0 vbp d4 d3 d2 d1 d0 itrim trim_dac
.save vitrim#branch
"""

UNIT_DEVICE = re.compile(r"^XMUNIT_MAIN1\s.*?\s(sky130_fd_pr__\w+)\s+L=([\d.]+)\s+W=([\d.]+)", re.M | re.I)


class Runs:
    """Every circuit of the model bench in one ngspice session."""

    def __init__(self):
        self.channel = DcChannel()
        self.spice = self.channel.spice
        self.vdd = self.channel.vdd
        self.header = self.channel.header
        self.cells = self.channel.cells

    def load(self, title, bench, mismatch=False):
        header = self.header
        if mismatch:
            # the unit and pair spreads need the kit's mismatch on in this deck alone
            if "MC_MM_SWITCH=0" not in header:
                raise linearity.MeasurementError("no mismatch switch in the header")
            header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        self.spice.load(f"* {title}\n" + header + self.cells + bench)

    def set(self, source, value):
        self.spice.command(f"alter {source} dc={value}")

    def value(self, name):
        return self.spice.value(name)

    # transistors' own range, the whole channel at codes 0 and 31
    def transistor_ranges(self):
        ranges = {}
        for range_name in model.RANGES:
            levels = []
            for code in (0, model.CODES - 1):
                self.channel.set_code(range_name, code)
                self.channel.set_test(False)
                levels.append(self.channel.threshold())
            ranges[range_name] = levels[0] - levels[1]
        return ranges

    # disc and out_stage with a bench current into X
    def pair(self):
        self.load("disc and out_stage, trim current into X", DISC_BENCH.format(vdd=self.vdd, inn=INN, ibias=IBIAS,
                                                                                 pair_ids=" ".join(PAIR_IDS)))

        # the deck keeps the channel's names for INP's source and OUT, so the channel's own
        # firing test serves on it
        levels, trips = [], []
        for current in PAIR_CURRENTS:
            self.set("itrim", current)
            level = threshold_search(self.channel.fires, levels[-1] if levels else None)
            self.set("vinp", level)
            self.spice.op()
            levels.append(level)
            trips.append(self.value("v(x)"))
            if current == 0:
                self.tail = sum(self.value(name) for name in PAIR_IDS)
        shift = levels[0] - np.array(levels)
        return shift, np.array(trips), levels[0]

    def noise(self, inp):
        """Output noise at X with INP at the untrimmed threshold, and the gain to X."""
        self.set("itrim", 0)
        self.set("vinp", inp)
        self.spice.command("option sparse")
        self.spice.command(f"noise v(x) vinp dec 20 {NOISE_BAND[0] / 10:g} {NOISE_BAND[1]:g}")

        # plots are numbered across the whole session, so find the spectrum by its title
        start = len(self.spice.lines)
        self.spice.command("setplot")
        spectra = [re.search(r"noise\d+", line).group(0) for line in self.spice.lines[start:]
                   if "Noise Spectral Density Curves" in line]
        if not spectra:
            raise linearity.MeasurementError("the noise analysis left no spectrum")
        self.spice.command(f"setplot {spectra[-1]}")
        frequency = np.array(self.spice.vector("frequency"))
        output = np.array(self.spice.vector("onoise_spectrum"))
        inputs = np.array(self.spice.vector("inoise_spectrum"))
        return frequency, output, output[0] / inputs[0]

    # range_bias and the extracted trim_dac, ITRIM held at X's trip level
    def dac(self, drain):
        self.load("range_bias and trim_dac, ITRIM forced", DAC_BENCH.format(vdd=self.vdd, iref=IREF, drain=drain))
        bits, conductance = {}, {}
        for range_name in model.RANGES:
            self.set("vrange", self.vdd if range_name == "high" else 0)

            def current(code, level=drain):
                for bit in range(model.BITS):
                    self.set(f"vd{bit}", self.vdd if code >> bit & 1 else 0)
                self.set("vitrim", level)
                self.spice.op()
                return self.value("vitrim#branch")

            bits[range_name] = [current(1 << bit) for bit in range(model.BITS)]
            full = model.CODES - 1
            slope = (current(full, drain - DRAIN_STEP) - current(full, drain + DRAIN_STEP)) / (2 * DRAIN_STEP)
            conductance[range_name] = slope / full
        return bits, conductance

    # many units in one deck, each its own mismatch draw
    def unit_sigma(self, drain):
        found = UNIT_DEVICE.search(self.cells)
        if not found:
            raise linearity.MeasurementError("no range_bias unit in the netlist to copy")
        device, length, width = found.groups()
        width = float(width)
        shape = (f"{device} L={length} W={width} nf=1 ad={0.29 * width:.4g} as={0.29 * width:.4g} "
                 f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} nrd={0.29 / width:.4g} "
                 f"nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")
        sigma = {}
        for range_name, diode_units in (("low", 32), ("high", 16)):
            lines = [f"vdd vdd 0 {self.vdd}", f"iref vbp 0 {IREF}", f"vdrain drain 0 {drain}"]
            lines += [f"xd{unit} vbp vbp vdd vdd {shape}" for unit in range(diode_units)]
            for unit in range(UNIT_SAMPLES):
                lines.append(f"vu{unit} drain d{unit} 0")
                lines.append(f"xu{unit} d{unit} vbp vdd vdd {shape}")
            currents = self.mismatch_op(f"{UNIT_SAMPLES} units, {range_name} range", lines,
                                        [f"vu{unit}#branch" for unit in range(UNIT_SAMPLES)])
            sigma[range_name] = float(np.std(currents) / abs(np.mean(currents)))
        return sigma

    # pairs as followers: X fed back to INN, so X - INP is each pair's offset
    def offset_sigma(self):
        """Spread of the offset over many copies of disc's own pair and load, on a bench tail."""
        lines = [f"vdd vdd 0 {self.vdd}", f"vinp inp 0 {INN}", ".subckt pair VDD VSS INP INN X COMMON"]
        lines += self.disc_devices(("XM1", "XM2", "XM3", "XM4"))
        lines.append(".ends pair")
        for pair in range(PAIR_SAMPLES):
            lines.append(f"itail{pair} c{pair} 0 {self.tail}")
            lines.append(f"xp{pair} vdd 0 inp x{pair} x{pair} c{pair} pair")
        levels = self.mismatch_op(f"{PAIR_SAMPLES} pairs as followers", lines,
                                  [f"v(x{pair})" for pair in range(PAIR_SAMPLES)])
        return float(np.std(levels - INN))

    def mismatch_op(self, title, lines, probes):
        """One operating point of a deck with the kit's mismatch on, and the probes' values."""
        self.load(title, "\n".join(lines + [".save " + " ".join(probes)]) + "\n", mismatch=True)
        self.spice.op()
        return np.array([self.value(probe) for probe in probes])

    def disc_devices(self, names):
        """The named device lines of disc, as the netlist holds them."""
        body = re.search(r"^\.subckt disc .*?^\.ends", self.cells, re.M | re.S | re.I)
        if not body:
            raise linearity.MeasurementError("no disc in the netlist")
        text = re.sub(r"\n\+", " ", body.group(0))
        found = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].upper() in names]
        if len(found) != len(names):
            raise linearity.MeasurementError(f"disc lacks one of {names}")
        return found


def fit_pair(currents, shift):
    """vc and it of vc * atanh(I / it), from the shift against trim current."""
    currents = np.asarray(currents, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if currents.shape != shift.shape or currents.size < 3:
        raise linearity.MeasurementError("the pair's shift needs one value per current, three or more")
    if not (np.all(np.isfinite(shift)) and np.all(np.diff(shift) > 0)):
        raise linearity.MeasurementError("the pair's shift must rise with trim current")

    def curve(current, vc, it):
        return vc * np.arctanh(current / it)

    guess = (shift[-1] / currents[-1] * 1.5e-6, 1.5e-6)
    bounds = ((1e-3, currents[-1] * 1.05), (1.0, 1e-4))
    (vc, it), _ = optimize.curve_fit(curve, currents, shift, p0=guess, bounds=bounds)
    residual = float(np.max(np.abs(curve(currents, vc, it) - shift)))
    return vc, it, residual


def main():
    runs = Runs()
    transistor = runs.transistor_ranges()

    shift, trips, untrimmed = runs.pair()
    vc, it, residual = fit_pair(PAIR_CURRENTS, shift)
    trip_slope, trip_v = np.polyfit(PAIR_CURRENTS, trips, 1)
    frequency, output, gain = runs.noise(untrimmed)

    bits, conductance = runs.dac(trip_v)
    unit_sigma = runs.unit_sigma(trip_v)
    offset_sigma = runs.offset_sigma()

    params = model.Parameters(inn=INN, bit_currents=bits, drain_v=float(trip_v), unit_conductance=conductance,
                              unit_sigma=unit_sigma, pair_vc=float(vc), pair_it=float(it), trip_v=float(trip_v),
                              trip_slope=float(trip_slope), offset_sigma=offset_sigma)

    # parameters from the block runs
    for range_name in model.RANGES:
        report(f"unit_{range_name}_na", params.full_scale(range_name) / (model.CODES - 1) * 1e9)
        report(f"unit_sigma_{range_name}_pct", unit_sigma[range_name] * 100)
        report(f"unit_conductance_{range_name}_ps", conductance[range_name] * 1e12)
    report("pair_gm_us", model.pair_gm(vc, it) * 1e6)
    report("pair_limit_ua", it * 1e6)
    report("pair_fit_residual_uv", residual * 1e6)
    report("trip_v", trip_v)
    report("offset_sigma_mv", offset_sigma * 1e3)

    # the model against the transistors
    for range_name in model.RANGES:
        predicted = model.threshold_range(range_name, params)
        for code, level in enumerate(model.thresholds(range_name, params)):
            print(f"# model {range_name} {code:2d} {level:.6f}")
        report(f"transistor_range_{range_name}_mv", transistor[range_name] * 1e3)
        report(f"model_range_{range_name}_mv", predicted * 1e3)
        report(f"range_err_{range_name}_pct", model.range_error_pct(predicted, transistor[range_name]))

    # noise, an estimate
    noise = model.input_noise_rms(frequency, output, gain, NOISE_BAND)
    print(f"# noise_uv_rms is an estimate from .noise: output noise at X from {NOISE_BAND[0]:g} Hz "
          f"to {NOISE_BAND[1]:g} Hz over the low-frequency gain to X ({gain:.4g})")
    report("noise_uv_rms", noise * 1e6)

    # a 16 x 16 matrix tuned pixel by pixel
    ratios = {}
    for range_name in model.RANGES:
        untuned, tuned = model.matrix_dispersion(range_name, params, MATRIX_SEED)
        ratios[range_name] = model.tuned_ratio(untuned, tuned)
        report(f"untuned_sigma_{range_name}_mv", untuned * 1e3)
        report(f"tuned_sigma_{range_name}_mv", tuned * 1e3)
        report(f"tuned_ratio_{range_name}", ratios[range_name])
    # the matrix is tuned in the range that leaves the smaller spread
    report("tuned_ratio", min(ratios.values()))


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, model.ParameterError, SpiceError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
