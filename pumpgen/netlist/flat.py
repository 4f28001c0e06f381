import re
from dataclasses import dataclass
from pathlib import Path

from pumpgen.layout.devices import ALL_KINDS
from pumpgen.model import alpha


class FlatError(Exception):
    """A netlist that can't be read as the extracted block, or a schematic device it lacks."""


@dataclass
class Device:
    name: str
    kind: str
    nets: dict  # terminal: net, lower case
    w: float  # m, one finger


def read(path, cell):
    """The transistors of the one flat subcircuit of an extracted netlist; capacitors are left out."""
    try:
        netlist = alpha.read_netlist(path, cell)
    except alpha.AlphaError as error:
        raise FlatError(str(error)) from None
    devices = []
    for name, nets, kind, values in netlist.devices:
        if kind == "cap_cmim":
            continue
        if kind not in ALL_KINDS:
            raise FlatError(f"{path}: {name} is an instance of {kind}, so the netlist is not flat")
        if len(nets) != 4 or "w" not in values:
            raise FlatError(f"{path}: {name} needs four terminals and a width")
        devices.append(Device(name.lower(), kind, dict(zip("DGSB", (net.lower() for net in nets))), values["w"]))
    if not devices:
        raise FlatError(f"{path}: {cell} holds no transistor")
    return devices


def flat_devices(path, cell):
    """The block's devices when the netlist is its extraction, one subcircuit holding them; None for its schematic."""
    path = Path(path)
    if not path.is_file():
        raise FlatError(f"{path}: no such netlist")
    if sum(line.lower().startswith(".subckt") for line in path.read_text().splitlines()) > 1:
        return None
    try:
        return read(path, cell)
    except FlatError as error:
        if "not flat" in str(error):
            return None
        raise


def fingers(devices, kind, drain, gate, source, width):
    """The names of the extracted pieces of one schematic device: same kind and gate, same channel nets in either
    order. Their widths must add up to the schematic's."""
    drain, gate, source = drain.lower(), gate.lower(), source.lower()
    found, total = [], 0.0
    for device in devices:
        if device.kind != kind or device.nets["G"] != gate:
            continue
        if {device.nets["D"], device.nets["S"]} != {drain, source}:
            continue
        found.append(device.name)
        total += device.w
    if not found:
        raise FlatError(f"no {kind} with gate {gate} between {drain} and {source}")
    if abs(total - width) > 1e-3 * width:
        raise FlatError(f"the {kind} with gate {gate} between {drain} and {source} add up to "
                        f"{total * 1e6:.3g} um, not {width * 1e6:.3g} um")
    return found


def current(name, kind):
    """The ngspice vector of one extracted device's channel current under the bench's XDUT."""
    return f"@n.xdut.{name}.n{kind}[ids]".lower()


def net_vector(vector):
    """A schematic probe inside an instance, v(xdut.xstage2.cas), as the flat netlist names it, v(xdut.xstage2_cas)."""
    match = re.fullmatch(r"v\(xdut\.(x\w+)\.(\w+)\)", vector)
    return f"v(xdut.{match.group(1)}_{match.group(2)})" if match else vector
