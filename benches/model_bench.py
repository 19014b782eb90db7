"""Block runs for the channel model, the model's figures, and the transistors' own thresholds."""

import math
import os
import re
import sys

import numpy as np

from measure import linearity, netlist
from measure.fixture import IBIAS, INN, IREF, DcChannel, report
from measure.ngspice import SpiceError
from model import channel as model
from tools.gen_trim_dac import PLAN, read_plan

UNIT_SAMPLES = 200
PAIR_SAMPLES = 100
DRAIN_STEP = 0.05
MATRIX_SEED = 1
NOISE_CODES = (0, model.CODES - 1)
SIGN_RANGE = "low"
PAIR_FIGURES = ("id", "gm", "gmbs")
PAIR_SIDES = ("m1", "m2")

# A scan takes about a millisecond a pixel on the tester, so noise below 1 kHz is drift
# of the operating point rather than noise on a decision.
NOISE_BAND = (1e3, 1e9)
NOISE_BRACKET = 20e-6
NOISE_TOLERANCE = 1e-6

# disc and out_stage alone, with no trim current into X or Y
DISC_BENCH = """\
vdd vdd 0 {vdd}
vinn inn 0 {inn}
vinp inp 0 {inn}
ibias vdd ibias {ibias}
xdisc vdd 0 inp inn ibias x y vbn disc
xout vdd 0 x vbn out out_stage
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
"""

# the same with a bench current into Y, held at zero for the small-signal run
Y_SOURCE = "iy vdd y 0\n"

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

# range_bias is drawn, so its extracted netlist names no unit: the size comes from the plan
UNIT_DEVICE = "sky130_fd_pr__pfet_01v8"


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

    # the whole channel at DC, every code of both ranges
    def transistor_thresholds(self):
        return {range_name: self.channel.sweep(range_name) for range_name in model.RANGES}

    # the whole channel at DC with SIGN high, codes 1 to 31 of one range
    def transistor_sign_thresholds(self, range_name, level_zero):
        """Levels 0 to +31; level 0 is code 0 with SIGN low, found by the sweep with SIGN low."""
        levels = [level_zero]
        for code in range(1, model.CODES):
            self.channel.forget_plots()
            self.channel.set_code(range_name, code, sign=True)
            self.channel.set_test(False)
            levels.append(self.channel.threshold(levels[-1], 1))
        return levels

    def noise(self, range_name, code, inp):
        """Output noise at X of the whole channel with INP at the code's threshold, and the gain to X."""
        self.channel.set_code(range_name, code)
        self.channel.set_test(False)
        # X's gain near the trip makes the figure sensitive to the operating point (it once moved
        # by a tenth across the search's 20 uV), so INP is brought to 1 uV of the threshold first.
        inp = linearity.bisect_threshold(self.channel.fires, inp - NOISE_BRACKET, inp + NOISE_BRACKET,
                                         tolerance=NOISE_TOLERANCE)
        self.set("vinp", inp)
        self.spice.command("alter vinp acmag=1")
        # KLU gives wrong .noise results, so this analysis runs on the sparse solver. The
        # channel's deck saves two vectors for the searches, and .noise then refuses to run.
        self.spice.command("option sparse")
        self.spice.command("save all")
        self.spice.command(f"noise v(xdut.x) vinp dec 20 {NOISE_BAND[0] / 10:g} {NOISE_BAND[1]:g}")

        # plots are numbered across the whole session and listed newest first, so take the
        # spectrum of highest number
        start = len(self.spice.lines)
        self.spice.command("setplot")
        spectra = [int(re.search(r"noise(\d+)", line).group(1)) for line in self.spice.lines[start:]
                   if "Noise Spectral Density Curves" in line]
        if not spectra:
            raise linearity.MeasurementError("the noise analysis left no spectrum")
        self.spice.command(f"setplot noise{max(spectra)}")
        frequency = np.array(self.spice.vector("frequency"))
        output = np.array(self.spice.vector("onoise_spectrum"))
        inputs = np.array(self.spice.vector("inoise_spectrum"))
        return frequency, output, output[0] / inputs[0]

    # disc and out_stage at balance: the untrimmed threshold and the pair's operating point
    def balance(self):
        probes = disc_probes(self.cells)
        names = probes["tail"] + [name for side in PAIR_SIDES for group in probes[side].values() for name in group]
        self.load("disc and out_stage at balance", DISC_BENCH.format(vdd=self.vdd, inn=INN, ibias=IBIAS)
                  + ".save v(out) v(x) " + " ".join(names) + "\n")

        # the deck keeps the channel's names for INP's source and OUT, so the channel's own
        # firing test serves on it
        level = self.channel.threshold()
        self.set("vinp", level)
        self.spice.op()
        values = {"v(x)": self.value("v(x)")}
        for name in names:
            try:
                values[name] = self.value(name)
            except SpiceError:
                pass
        return level, balance_point(values, probes)

    # disc and out_stage at balance again, X's response to INP and to a current into Y
    def y_side(self, level):
        """Y's level at balance, and dX/dINP and dX/dIY there from transfer-function runs."""
        # tf refuses to run on a deck whose .save list leaves out its own vectors, so this deck saves all
        self.load("disc and out_stage, a current into Y", DISC_BENCH.format(vdd=self.vdd, inn=INN, ibias=IBIAS)
                  + Y_SOURCE)
        self.set("vinp", level)
        self.spice.op()
        y_level = self.value("v(y)")
        gains = {}
        for source in ("vinp", "iy"):
            self.spice.command(f"tf v(x) {source}")
            gains[source] = self.value("transfer_function")
        return y_level, gains["vinp"], gains["iy"]

    # range_bias and the extracted trim_dac, ITRIM held at X's trip level (or Y's level at balance)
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
        width, length = (float(size) for size in read_plan(PLAN)[0]["unit"])
        shape = (f"{UNIT_DEVICE} L={length:g} W={width} nf=1 ad={0.29 * width:.4g} as={0.29 * width:.4g} "
                 f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} nrd={0.29 / width:.4g} "
                 f"nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")
        sigma = {}
        for range_name, diode_units in (("low", 32), ("high", 16)):
            lines = [f"vdd vdd 0 {self.vdd}", f"iref vbp 0 {IREF}", f"vdrain drain 0 {drain}"]
            for unit in range(diode_units):
                lines += folded_unit(f"xd{unit}", "vbp", "vbp", shape)
            for unit in range(UNIT_SAMPLES):
                lines.append(f"vu{unit} drain d{unit} 0")
                lines += folded_unit(f"xu{unit}", f"d{unit}", "vbp", shape)
            currents = self.mismatch_op(f"{UNIT_SAMPLES} units, {range_name} range", lines,
                                        [f"vu{unit}#branch" for unit in range(UNIT_SAMPLES)])
            sigma[range_name] = float(np.std(currents) / abs(np.mean(currents)))
        return sigma

    # pairs as followers: X fed back to INN, so X - INP is each pair's offset
    def offset_sigma(self):
        """Spread of the offset over many copies of disc's own pair and load, on a bench tail."""
        lines = [f"vdd vdd 0 {self.vdd}", f"vinp inp 0 {INN}", ".subckt pair VDD VSS INP INN X COMMON"]
        lines += [device.line for device in pair_and_load(self.cells)]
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

def folded_unit(name, drain, gate, shape):
    """One DAC unit as its two halves in series: A from VDD to the unit's own middle node, B on to the drain."""
    middle = f"{name}_mid"
    return [f"{name}_a {middle} {gate} vdd vdd {shape}", f"{name}_b {drain} {gate} {middle} vdd {shape}"]


def y_gain(x_per_inp, x_per_iy, gm):
    """gm times the threshold's rise per ampere into Y, which is -(dX/dIY) / (dX/dINP) at balance."""
    if not all(math.isfinite(value) for value in (x_per_inp, x_per_iy, gm)):
        raise linearity.MeasurementError("a small-signal figure of the Y-side run is not a finite number")
    # a hit raises X, and current into Y starves the mirror, so X falls
    if not (x_per_inp > 0 and x_per_iy < 0 and gm > 0):
        raise linearity.MeasurementError(f"dX/dINP {x_per_inp:.4g} V/V and dX/dIY {x_per_iy:.4g} V/A "
                                         f"do not have opposite signs")
    return gm * -x_per_iy / x_per_inp


def pair_sides(cells):
    """disc's pair by side, M1 on INP and M2 on INN, each as the fingers that the netlist holds."""
    return {"m1": netlist.find(cells, "disc", "INP", ("Y", "COMMON"), "nfet"),
            "m2": netlist.find(cells, "disc", "INN", ("X", "COMMON"), "nfet")}


def pair_and_load(cells):
    """The device lines of disc's pair and mirror load, every finger."""
    mirror = netlist.find(cells, "disc", "Y", ("Y", "VDD"), "pfet") + netlist.find(cells, "disc", "Y", ("X", "VDD"), "pfet")
    return [device for side in pair_sides(cells).values() for device in side] + mirror


def disc_probes(cells):
    """Operating-point probes of each side's fingers (id, gm, gmbs) and of every tail unit (id)."""
    probes = {side: {figure: [device.probe("xdisc", figure) for device in devices] for figure in PAIR_FIGURES}
              for side, devices in pair_sides(cells).items()}
    probes["tail"] = [device.probe("xdisc", "id") for device in netlist.find(cells, "disc", "VBN", ("COMMON", "VSS"), "nfet")]
    return probes


def balance_point(values, probes):
    """The tail's current, the pair sides' mean gm and slope factor n = 1 + gmbs / gm, and X at balance.

    A side's figure is the sum over its fingers.
    """
    def read(name):
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise linearity.MeasurementError(f"the operating point at balance lacks {name}")
        return value

    if not probes.get("tail"):
        raise linearity.MeasurementError("disc has no tail device to take the tail current from")
    tail = sum(read(name) for name in probes["tail"])
    sides = {figure: [sum(read(name) for name in probes[side][figure]) for side in PAIR_SIDES]
             for figure in PAIR_FIGURES}
    gm = float(np.mean(sides["gm"]))
    if not (tail > 0 and gm > 0 and all(value >= 0 for value in sides["gmbs"])):
        raise linearity.MeasurementError(f"tail current {tail:.4g} A or gm {gm:.4g} S is not positive")
    # the tail must carry what the pair's two sides carry, or the wrong devices were read
    if not abs(sum(sides["id"]) - tail) < 0.01 * tail:
        raise linearity.MeasurementError(f"the pair carries {sum(sides['id']):.4g} A against a tail of {tail:.4g} A")
    return {"tail": tail, "gm": gm, "n": 1 + float(np.mean(sides["gmbs"])) / gm, "x": read("v(x)")}


def main():
    runs = Runs()
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # the transistors' own thresholds, and the whole channel's noise at the end codes
    transistor = runs.transistor_thresholds()
    transistor_sign = runs.transistor_sign_thresholds(SIGN_RANGE, transistor[SIGN_RANGE][0])
    noise = {}
    for range_name in model.RANGES:
        for code in NOISE_CODES:
            frequency, output, gain = runs.noise(range_name, code, transistor[range_name][code])
            noise[range_name, code] = model.input_noise_rms(frequency, output, gain, NOISE_BAND)

    # block runs
    base, balance = runs.balance()
    runs.tail = balance["tail"]
    bits, conductance = runs.dac(balance["x"])
    y_level, x_per_inp, x_per_iy = runs.y_side(base)
    bits_y, _ = runs.dac(y_level)
    gain_y = y_gain(x_per_inp, x_per_iy, balance["gm"])
    unit_sigma = runs.unit_sigma(balance["x"])
    offset_sigma = runs.offset_sigma()

    params = model.Parameters(base_v=base, bit_currents=bits, drain_v=balance["x"], unit_conductance=conductance,
                              unit_sigma=unit_sigma, pair_it=balance["tail"], pair_gm=balance["gm"],
                              pair_n=balance["n"], thermal_voltage=model.thermal_voltage(temperature),
                              trip_v=balance["x"], offset_sigma=offset_sigma, bit_currents_y=bits_y,
                              gain_y=gain_y)

    # parameters from the block runs
    for range_name in model.RANGES:
        report(f"unit_{range_name}_na", params.full_scale(range_name) / (model.CODES - 1) * 1e9)
        report(f"unit_sigma_{range_name}_pct", unit_sigma[range_name] * 100)
        report(f"unit_conductance_{range_name}_ps", conductance[range_name] * 1e12)
    report("tail_ua", balance["tail"] * 1e6)
    report("model_it_ua", params.pair_it * 1e6)
    report("pair_gm_us", params.pair_gm * 1e6)
    report("pair_gm_over_id", params.pair_gm / (params.pair_it / 2))
    report("pair_n", params.pair_n)
    report("pair_ic", model.inversion_coefficient(params.pair_gm / (params.pair_it / 2), params.pair_n,
                                                  params.thermal_voltage))
    report("base_v", base)
    report("trip_v", params.trip_v)
    report("offset_sigma_mv", offset_sigma * 1e3)
    report("y_balance_v", y_level)
    for range_name in model.RANGES:
        report(f"unit_y_{range_name}_na", params.full_scale_y(range_name) / (model.CODES - 1) * 1e9)
    report("gain_y", gain_y)

    # the model against the transistors, and the weak-inversion law beside it for comparison
    for range_name in model.RANGES:
        predicted = model.thresholds(range_name, params)
        weak = model.thresholds(range_name, params, law=model.weak_pair_shift)
        for code, (level, measured) in enumerate(zip(predicted, transistor[range_name])):
            print(f"# {range_name} {code:2d} model {level:.6f} transistors {measured:.6f}")
        span = transistor[range_name][0] - transistor[range_name][-1]
        model_range = model.threshold_range(range_name, params)
        report(f"transistor_range_{range_name}_mv", span * 1e3)
        report(f"model_range_{range_name}_mv", model_range * 1e3)
        report(f"range_err_{range_name}_pct", model.range_error_pct(model_range, span))
        report(f"code_err_{range_name}_pct", model.code_error_pct(predicted, transistor[range_name]))
        report(f"atanh_code_err_{range_name}_pct", model.code_error_pct(weak, transistor[range_name]))
        if range_name == "high":
            report("transistor_inl_high_lsb", abs(linearity.worst(model.endpoint_inl(transistor["high"]))))
            report("model_inl_high_lsb", abs(linearity.worst(model.endpoint_inl(predicted))))
            report("inl_bow_lsb", model.inl_difference_lsb(predicted, transistor["high"]))
            report("atanh_inl_bow_lsb", model.inl_difference_lsb(weak, transistor["high"]))

    # SIGN high against the transistors, levels 0 to +31
    predicted = model.sign_thresholds(SIGN_RANGE, params)
    for code, (level, measured) in enumerate(zip(predicted, transistor_sign)):
        print(f"# {SIGN_RANGE} +{code:<2d} model {level:.6f} transistors {measured:.6f}")
    rise = transistor_sign[-1] - transistor_sign[0]
    model_rise = model.sign_range(SIGN_RANGE, params)
    report("transistor_range_sign_mv", rise * 1e3)
    report("model_range_sign_mv", model_rise * 1e3)
    report("range_err_sign_pct", model.range_error_pct(model_rise, rise))
    report("code_err_sign_pct", model.code_error_pct(predicted, transistor_sign))

    # noise, an estimate
    print(f"# noise is an estimate from .noise of the whole channel: output noise at X from "
          f"{NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz over the low-frequency gain to X, INP at the "
          f"code's threshold")
    for (range_name, code), value in noise.items():
        report(f"noise_{range_name}_{code}_uv", value * 1e6)
    report("noise_uv_rms", model.worst_noise(noise) * 1e6)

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

    # the same matrix over the 63 signed levels of the low range, untuned at level 0
    untuned, tuned = model.signed_matrix_dispersion(SIGN_RANGE, params, MATRIX_SEED)
    report("untuned_sigma_sign_mv", untuned * 1e3)
    report("tuned_sigma_sign_mv", tuned * 1e3)
    report("tuned_ratio_sign", model.tuned_ratio(untuned, tuned))


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, model.ParameterError, SpiceError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
