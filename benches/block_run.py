#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen.netlist import benches as decks  # noqa: E402
from pumpgen.netlist import circuits, flat, sizing  # noqa: E402
from pumpgen.measure import stress  # noqa: E402
from pumpgen.model import spice  # noqa: E402

CELL = "dickson_pump"
CURRENT = re.compile(r"@n\.xdut\.x(\w+?)\.xm(\w+)\.n(\w+)\[ids\]")
INNER = re.compile(r"v\(xdut\.x\w+\.\w+\)")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to find definition|could not find a valid modelname", re.I | re.M)
HANG = 1800  # s, the time that signoff gives one run


def schematic_device(block, instance, device):
    """Block nets of one stage device's drain, gate and source, and its total width in m."""
    for name, cell, ports in decks.stages(block):
        if name != instance:
            continue
        for found, kind, nets in circuits.stage_devices(cell["diode"], circuits.stage_extras(cell["devices"])):
            if found == device:
                size = cell["devices"][device]
                return kind, [ports.get(nets[terminal], f"x{instance}_{nets[terminal]}") for terminal in "DGS"], \
                    size["w"] * size["nf"] * 1e-9
    raise flat.FlatError(f"{block}: no device {device} in a stage {instance}")


def flat_names(deck, block, devices):
    """Each schematic vector of the deck that the flat netlist names otherwise: {vector: [flat vectors]}."""
    names = {}
    for match in CURRENT.finditer(deck):
        instance, device, _ = match.groups()
        kind, (drain, gate, source), width = schematic_device(block, instance, device)
        names[match.group(0)] = [flat.current(name, kind)
                                 for name in flat.fingers(devices, kind, drain, gate, source, width)]
    for vector in set(INNER.findall(deck)):
        names[vector] = [flat.net_vector(vector)]
    return names


def rewrite(deck, names):
    lines = []
    for line in deck.splitlines():
        if line.split()[:1] and line.split()[0] in ("save", "wrdata"):
            words = [word for token in line.split() for word in
                     (names[token] if token in names else [token])]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def restore(path, vectors, names):
    """The waves file with the schematic's vector names again, fingers summed.

    The kit's ids is a magnitude whichever way the extraction ordered a finger's drain and source, so the fingers add
    as they are. The post scripts take the direction from the channel terminals.
    """
    waves = stress.read_named(path)
    columns, header = [], []
    for vector in vectors:
        if vector in names:
            value = sum(waves[name.lower()] for name in names[vector])
        else:
            value = waves[vector.lower()]
        columns += [waves["time"], value]
        header += ["time", vector]
    rows = zip(*columns)
    Path(path).write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{item:.12e}" for item in row)
                                                              for row in rows) + "\n")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: block_run.py DECK POST...")
    deck_path, post = Path(sys.argv[1]), sys.argv[2:]
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"block_run: {', '.join(missing)} not set")
    if not deck_path.is_file():
        sys.exit(f"block_run: no deck {deck_path}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    title, body = deck_path.read_text().split("\n", 1)
    params = [f".param {name.lower()}={os.environ['SIGNOFF_' + name]}" for name in ("ILOAD", "CLOAD")
              if os.environ.get("SIGNOFF_" + name)]
    names = {}
    try:
        devices = flat.flat_devices(netlist, CELL)
        if devices is not None:
            names = flat_names(body, decks.BLOCK, devices)
            body = rewrite(body, names)
    except (flat.FlatError, sizing.SizingError) as error:
        sys.exit(f"block_run: {error}")
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", *params, f".include {netlist}", body])
    try:
        result = spice.run(text, folder, "run.sp", "run.log", HANG, kit=True)
    except spice.SpiceError as error:
        sys.exit(f"block_run: {error}")
    if result.returncode or ERRORS.search(result.stdout + result.stderr):
        sys.exit(f"block_run: ngspice failed on {folder / 'run.sp'} (exit {result.returncode}), see run.log")

    # Waves back under the schematic's names, so the figures read the same on either netlist
    for line in deck_path.read_text().splitlines() if names else []:
        words = line.split()
        if words[:1] == ["wrdata"]:
            try:
                restore(folder / words[1], words[2:], names)
            except (stress.StressError, KeyError) as error:
                sys.exit(f"block_run: {words[1]}: {error}")
    sys.exit(subprocess.run(post).returncode)


if __name__ == "__main__":
    main()
