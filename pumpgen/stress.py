from pathlib import Path

import numpy as np

from pumpgen import power

GROUND = {"0", "vss", "gnd"}


class StressError(power.PowerError):
    """A device whose terminal voltages can't be read."""


def pump_devices(block):
    """Every transistor of the block's stage instances as (name, {D, G, S: block net}), from the sizing files."""
    from pumpgen import primitives, sizing

    found = sizing.read(block)
    devices = []
    for name, entry in found["instances"].items():
        cell = sizing.read(Path(block).parent / f"{entry['cell']}.yaml")
        if cell["kind"] != "stage":
            continue
        ports = dict(zip(sizing.ports_of(cell), entry["nets"]))
        for device, _, nets in primitives.stage_devices(cell["diode"]):
            devices.append((f"x{name}.xm{device}".lower(), {terminal: ports[nets[terminal]] for terminal in "DGS"}))
    if not devices:
        raise StressError(f"{block} holds no stage, so no pump transistor")
    return devices


def probe(net, prefix="xdut"):
    """The ngspice vector of a block net, as the bench writes it."""
    net = net.lower()
    return "0" if net in GROUND else f"v({prefix}.{net})"


def read_named(path):
    """wrdata output with the header line of 'set wr_vecnames': {vector name: values}, time included."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"{path}: empty waveform file")
    names = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StressError(f"{path}: can't read the values: {error}") from None
    if table.shape[1] != len(names) or len(names) < 2 or len(names) % 2:
        raise StressError(f"{path}: {len(names)} names for {table.shape[1]} columns")
    waves = {"time": table[:, 0]}
    for column in range(0, len(names), 2):
        if not np.array_equal(table[:, column], table[:, 0]):
            raise StressError(f"{path}: time columns differ")
        waves[names[column + 1].lower()] = table[:, column + 1]
    return waves


def stress(devices, waves, prefix="xdut"):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the run, and the greatest of them all."""
    size = len(waves["time"])
    found = {}
    for name, nets in devices:
        levels = {}
        for terminal, net in nets.items():
            vector = probe(net, prefix)
            if vector == "0":
                levels[terminal] = np.zeros(size)
            elif vector in waves:
                levels[terminal] = np.asarray(waves[vector], dtype=float)
            else:
                raise StressError(f"{name}: no waveform {vector} for its {terminal} terminal")
        found[name] = max(np.abs(levels[a] - levels[b]).max() for a, b in (("G", "S"), ("G", "D"), ("D", "S")))
    worst = max(found, key=found.get)
    return found, worst
