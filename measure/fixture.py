"""The channel at DC between bench references, for the benches that search over codes."""

import os
from pathlib import Path

import numpy as np

from measure import linearity, netlist
from measure.ngspice import Ngspice

ROOT = Path(__file__).resolve().parents[1]
IREF = 0.30e-6
IBIAS = 0.375e-6
INN = 0.9
RANGES = ("low", "high")
CODES = range(32)

# DC sweeps of INP in the threshold search. An operating point of the channel from scratch
# takes about 90 Newton iterations because of the folded units' inner nodes, and a sweep's
# next point starts from the last one in a few, so a sweep finds a level about three times
# sooner than bisection by operating points.
WIDE_STEP = 2e-3
COARSE_STEP = 0.25e-3
FINE_STEP = 20e-6

# The narrow bracket reaches 4 mV in the code's direction, past one and a half high-range
# steps, and 1.5 mV back. A code outside it falls back on the wide bracket.
AHEAD = 4e-3
BEHIND = 1.5e-3

# tester at DC: the line forced at VDD - 0.6 V, INP and INN from the bench
BENCH = """\
.param vdd={vdd}
vdd vdd 0 {vdd}
iref iref 0 {iref}
ibias vdd ibias {ibias}
vinn inn 0 {inn}
vinp inp 0 {inn}
vrange range 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vtest test 0 0
vsign sign 0 0
vtline tline 0 {vline}
xdut vdd 0 iref ibias range d4 d3 d2 d1 d0 test sign inp inn tline out channel
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
"""


def msb_unit(cells):
    """Operating-point probe of one MSB unit of trim_dac in the channel, from the netlist's text.

    The unit is two PMOS halves in series on VBP, and the probe is of its B half, the one whose
    drain or source is bit 4's drain net.
    """
    for device in netlist.devices(cells, "trim_dac"):
        if device.gate == "VBP" and "DRAIN4" in (device.drain, device.source) and "pfet" in device.model:
            return device.probe("xdut.xdac")
    raise linearity.MeasurementError("trim_dac has no PMOS unit between VBP and DRAIN4")


def unit_current(range_name):
    return IREF / (16 if range_name == "high" else 32)


class DcChannel:
    """The channel loaded into ngspice, with its logic inputs and INP set by name."""

    def __init__(self, extra="", saves=(), bench=BENCH):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        # ngspice drops its own files (bsim4v5.out) in the working folder
        os.chdir(os.environ.get("SIGNOFF_DIR", "."))
        self.spice = Ngspice(log=open("ngspice.log", "w"))
        self.bench = bench
        self.load(extra, saves)

    def load(self, extra="", saves=()):
        """Load the channel with more bench lines; it becomes the circuit that later commands run."""
        channel = (ROOT / "spice" / "channel.spice").read_text()
        bench = self.bench.format(vdd=self.vdd, iref=IREF, ibias=IBIAS, inn=INN, vline=self.vdd - 0.6)
        save = ".save " + " ".join(("v(out)", "vtline#branch") + tuple(saves))
        self.spice.load("* burnish-trim channel at DC\n" + self.header + self.cells + channel + bench
                        + extra + save)

    def set(self, source, value):
        self.spice.command(f"alter {source} dc={value}")

    def forget_plots(self):
        """Drop every plot that the session holds."""
        # ngspice keeps each op's plot, and every op gets slower with their number. Dropping them
        # at each code took the model bench's three sweeps at tt from 37 s to 18 s.
        self.spice.command("destroy all")

    def set_code(self, range_name, code, sign=False):
        self.set("vrange", self.vdd if range_name == "high" else 0.0)
        self.set("vsign", self.vdd if sign else 0.0)
        for bit in range(5):
            self.set(f"vd{bit}", self.vdd if code >> bit & 1 else 0.0)

    def set_test(self, high):
        self.set("vtest", self.vdd if high else 0.0)

    def fires(self, inp):
        """OUT rests high and falls on a hit."""
        self.set("vinp", inp)
        self.spice.op()
        return self.spice.value("v(out)") < self.vdd / 2

    def line_current(self):
        """Current that the channel drives into the line (into the forcing source)."""
        self.spice.op()
        return self.spice.value("vtline#branch")

    def scan(self, low, high, step):
        """OUT over a DC sweep of INP."""
        self.spice.command(f"dc vinp {low:.9g} {high:.9g} {step:.9g}")
        return self.spice.vector("v-sweep"), self.spice.vector("v(out)")

    def threshold(self, previous=None, direction=-1):
        """INP at which OUT falls through VDD/2."""
        self.level = threshold_scan(self.scan, self.vdd / 2, previous, direction)
        return self.level

    def at_threshold(self, name):
        """A saved vector of the search's last sweep, read at the threshold that it found.

        The last sweep is the fine one across the threshold, so this spares an operating point
        from scratch there, the costliest solve of the channel.
        """
        levels = self.spice.vector("v-sweep")
        if not levels[0] <= self.level <= levels[-1]:
            raise linearity.MeasurementError(f"the last sweep does not reach the threshold {self.level:.5f} V")
        return float(np.interp(self.level, levels, self.spice.vector(name)))

    def sweep(self, range_name, at_threshold=None, sign=False):
        """Thresholds of codes 0 to 31 in one range; `at_threshold(code)` runs at each one.

        With SIGN low the threshold falls with code, and with SIGN high it rises. INP is left at
        the threshold when `at_threshold` runs, and the search's last sweep is still the current plot.
        """
        thresholds = []
        for code in CODES:
            self.forget_plots()
            self.set_code(range_name, code, sign)
            self.set_test(False)
            found = self.threshold(thresholds[-1] if thresholds else None, 1 if sign else -1)
            thresholds.append(found)
            if at_threshold:
                self.set("vinp", found)
                at_threshold(code)
        return thresholds


def falling_edge(levels, outputs, trip):
    """INP at which OUT first falls through `trip` on a rising sweep, interpolated between points.

    None where OUT is already below `trip` at the sweep's start or never falls through it.
    """
    if len(levels) != len(outputs) or len(levels) < 2:
        raise linearity.MeasurementError("a sweep needs two or more points, one output each")
    if outputs[0] < trip:
        return None
    for index in range(1, len(levels)):
        above, below = outputs[index - 1], outputs[index]
        if below < trip:
            share = (above - trip) / (above - below)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return None


def threshold_scan(scan, trip, previous=None, direction=-1):
    """INP at which OUT falls through `trip`, from DC sweeps of INP that `scan(low, high, step)` runs.

    A coarse sweep over a narrow bracket around the previous level comes first, reaching further in
    `direction` (-1 where the threshold falls with code, +1 where it rises), and the wide bracket
    only where that misses. A fine sweep across the coarse crossing then gives the level.
    """
    if direction not in (-1, 1):
        raise linearity.MeasurementError(f"direction {direction} is neither -1 nor +1")
    brackets = [(INN - 0.2, INN + 0.3, WIDE_STEP)]
    if previous is not None:
        below, above = (AHEAD, BEHIND) if direction < 0 else (BEHIND, AHEAD)
        brackets.insert(0, (previous - below, previous + above, COARSE_STEP))

    for low, high, step in brackets:
        rough = falling_edge(*scan(low, high, step), trip)
        if rough is not None:
            break
    else:
        raise linearity.MeasurementError(f"OUT never falls through {trip:.3f} V between {low:.4f} and {high:.4f} V")

    # A sweep that starts from a different point lands a few microvolts apart at the edge, so
    # the fine window reaches two fine steps past the coarse one on either side.
    while step > FINE_STEP:
        margin = step + 2 * FINE_STEP
        step = step / 10 if step / 10 >= 2 * FINE_STEP else FINE_STEP
        fine = falling_edge(*scan(rough - margin, rough + margin, step), trip)
        if fine is None:
            raise linearity.MeasurementError(f"the fine sweep around {rough:.5f} V found no edge")
        rough = fine
    return rough


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
