from pathlib import Path

import numpy as np

from pumpgen.netlist import benches as decks
from pumpgen.measure import power
from pumpgen.netlist import circuits, sizing


class StressError(power.PowerError):
    """A device whose terminal voltages can't be read."""


def pump_devices(block):
    """Every pump transistor as (name, {D, G, S: vector}): those of the stage instances and the block's own."""
    from pumpgen.netlist import benches as decks
    from pumpgen.netlist import circuits
    from pumpgen.netlist import sizing

    devices = []
    for name, cell, ports in decks.stages(block):
        for device, _, nets in circuits.stage_devices(cell["diode"], circuits.stage_extras(cell["devices"])):
            vectors = {terminal: decks.probe(ports[nets[terminal]]) if nets[terminal] in ports
                       else decks.probe(nets[terminal], name) for terminal in "DGS"}
            devices.append((f"x{name}.xm{device}".lower(), vectors))
    for device, size in (sizing.read(block).get("devices") or {}).items():
        if size["kind"] != "cap_cmim":
            nets = dict(zip("DGSB", size["nets"]))
            devices.append((f"xm{device}".lower(), {terminal: decks.probe(nets[terminal]) for terminal in "DGS"}))
    return devices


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


def stress(devices, waves):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the run, and the greatest of them all."""
    if not devices:
        raise StressError("no pump transistor to measure")
    size = len(waves["time"])
    found = {}
    for name, vectors in devices:
        levels = {}
        for terminal, vector in vectors.items():
            if vector == "0":
                levels[terminal] = np.zeros(size)
            elif vector in waves:
                levels[terminal] = np.asarray(waves[vector], dtype=float)
            else:
                raise StressError(f"{name}: no waveform {vector} for its {terminal} terminal")
        found[name] = max(np.abs(levels[a] - levels[b]).max() for a, b in (("G", "S"), ("G", "D"), ("D", "S")))
    worst = max(found, key=found.get)
    return found, worst
