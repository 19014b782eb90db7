"""The channel at DC between bench references, for the benches that search over codes."""

import os
import re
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


def msb_unit(cells):
    """Operating-point probe of one MSB unit of trim_dac in the channel, from the netlist's text.

    The unit is two PMOS halves in series on VBP, and the probe is of its B half, the one whose
    drain or source is bit 4's drain net. The extracted netlist renumbers its devices and may
    swap drain and source, so it is found by its nets.
    """
    body = re.search(r"^\.subckt trim_dac .*?^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise linearity.MeasurementError("no trim_dac in the netlist")
    for line in re.sub(r"\n\+", " ", body.group(0)).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        nets = [net.upper() for net in fields[1:4]]
        if nets[1] == "VBP" and "DRAIN4" in (nets[0], nets[2]) and "pfet" in fields[5].lower():
            return f"@m.xdut.xdac.{fields[0].lower()}.m{fields[5].lower()}"
    raise linearity.MeasurementError("trim_dac has no PMOS unit between VBP and DRAIN4")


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

    def threshold(self, previous=None, direction=-1):
        """INP at which OUT falls, to 20 uV."""
        return threshold_search(self.fires, previous, direction)

    def sweep(self, range_name, at_threshold=None, sign=False):
        """Thresholds of codes 0 to 31 in one range; `at_threshold(code)` runs at each one.

        With SIGN low the threshold falls with code, and with SIGN high it rises.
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


def threshold_search(fires, previous=None, direction=-1):
    """INP at which `fires` turns true, to 20 uV.

    A narrow bracket around the previous level is tried first, reaching further in `direction`
    (-1 where the threshold falls with code, +1 where it rises).
    """
    if direction not in (-1, 1):
        raise linearity.MeasurementError(f"direction {direction} is neither -1 nor +1")
    if previous is not None:
        below, above = (8e-3, 3e-3) if direction < 0 else (3e-3, 8e-3)
        try:
            return linearity.bisect_threshold(fires, previous - below, previous + above)
        except linearity.MeasurementError:
            pass
    return linearity.bisect_threshold(fires, INN - 0.2, INN + 0.3)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
