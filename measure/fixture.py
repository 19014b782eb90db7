"""The channel at DC between bench references, for the benches that search over codes."""

import os
from pathlib import Path

from measure import linearity
from measure.ngspice import Ngspice

ROOT = Path(__file__).resolve().parents[1]
IREF = 0.30e-6
IBIAS = 0.375e-6
INN = 0.9
RANGES = ("low", "high")
CODES = range(32)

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


def unit_current(range_name):
    return IREF / (16 if range_name == "high" else 32)


class DcChannel:
    """The channel loaded into ngspice, with its logic inputs and INP set by name."""

    def __init__(self, extra="", saves=()):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        # ngspice drops its own files (bsim4v5.out) in the working folder
        os.chdir(os.environ.get("SIGNOFF_DIR", "."))
        self.spice = Ngspice(log=open("ngspice.log", "w"))
        self.load(extra, saves)

    def load(self, extra="", saves=()):
        """Load the channel with more bench lines; it becomes the circuit that later commands run."""
        channel = (ROOT / "spice" / "channel.spice").read_text()
        bench = BENCH.format(vdd=self.vdd, iref=IREF, ibias=IBIAS, inn=INN, vline=self.vdd - 0.6)
        save = ".save " + " ".join(("v(out)", "vtline#branch") + tuple(saves))
        self.spice.load("* burnish-trim channel at DC\n" + self.header + self.cells + channel + bench
                        + extra + save)

    def set(self, source, value):
        self.spice.command(f"alter {source} dc={value}")

    def set_code(self, range_name, code):
        self.set("vrange", self.vdd if range_name == "high" else 0.0)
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

    def threshold(self, previous=None):
        """INP at which OUT falls, to 20 uV."""
        return threshold_search(self.fires, previous)

    def sweep(self, range_name, at_threshold=None):
        """Thresholds of codes 0 to 31 in one range; `at_threshold(code)` runs at each one."""
        thresholds = []
        for code in CODES:
            self.set_code(range_name, code)
            self.set_test(False)
            found = self.threshold(thresholds[-1] if thresholds else None)
            thresholds.append(found)
            if at_threshold:
                self.set("vinp", found)
                at_threshold(code)
        return thresholds


def threshold_search(fires, previous=None):
    """INP at which `fires` turns true, to 20 uV; a narrow bracket below the previous level first."""
    if previous is not None:
        try:
            return linearity.bisect_threshold(fires, previous - 8e-3, previous + 3e-3)
        except linearity.MeasurementError:
            pass
    return linearity.bisect_threshold(fires, INN - 0.2, INN + 0.3)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
