"""MOS devices of one block, found by the nets on their terminals.

An extracted block names its devices X0, X1, ... in no set order, splits a device into its
drawn fingers and may list drain and source either way, so a bench finds a device by its
gate and the two nets of its channel rather than by name.
"""

import re
from typing import NamedTuple

from measure.linearity import MeasurementError


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    line: str

    def probe(self, path, figure=None):
        """ngspice's name for this device in instance `path`, or for one of its figures."""
        name = f"@m.{path}.{self.name}.m{self.model}"
        return name if figure is None else f"{name}[{figure}]"


def body(netlist, cell):
    """The lines of one subcircuit, continuations joined."""
    match = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no {cell} in the netlist")
    return [line for line in re.sub(r"\n\+", " ", match.group(0)).splitlines() if line.split()]


def devices(netlist, cell):
    """Every MOS device of `cell`, nets in upper case."""
    found = []
    for line in body(netlist, cell)[1:]:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and "fet" in fields[5].lower():
            found.append(Device(fields[0].lower(), *(net.upper() for net in fields[1:5]), fields[5].lower(), line))
    return found


def find(netlist, cell, gate, channel, kind="fet"):
    """Devices of `cell` with this gate and the two nets `channel` at drain and source, either way.

    `kind` is a part of the model's name (nfet, pfet). At least one must be found.
    """
    ends = sorted(net.upper() for net in channel)
    matched = [device for device in devices(netlist, cell)
               if device.gate == gate.upper() and sorted((device.drain, device.source)) == ends
               and kind in device.model]
    if not matched:
        raise MeasurementError(f"{cell} has no {kind} with gate {gate} between {ends[0]} and {ends[1]}")
    return matched


def between(netlist, cell, channel, kind="fet"):
    """Devices of `cell` with the two nets `channel` at drain and source, whatever their gate."""
    ends = sorted(net.upper() for net in channel)
    matched = [device for device in devices(netlist, cell)
               if sorted((device.drain, device.source)) == ends and kind in device.model]
    if not matched:
        raise MeasurementError(f"{cell} has no {kind} between {ends[0]} and {ends[1]}")
    return matched
