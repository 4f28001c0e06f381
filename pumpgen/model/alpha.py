import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pumpgen.layout import technology as tech
from pumpgen.netlist import schematic, sizing
from pumpgen.model import analysis, spice

BLOCK = "design/dickson_pump.yaml"
EXTRACTED = "build/extracted"
GDS = "build/gds"
LIMITS = "signoff/dickson_pump.limits.toml"
OUT = "build/alpha"
SUPPLIES = ("VSS", "VDD")
SUBSTRATE = {"0", "untied_substrate", "VSUBS"}  # names Magic gives the substrate of a cell
PHASES = {"G1": "CK1", "G2": "CK2"}  # each gate phase and the plate phase it nests in
CAP_LIBS = {None: "cap_typ", "typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
TEST_FREQUENCY = 1e6
POINTS = 5  # bias points across a well's swing
LIFT = 0.9  # share of VDD by which a lifted or kicked net moves with its gate phase
HANG = 300  # s

# RATED LOAD
ILOAD = 20e-6
CLOAD = 10e-12
VD = 0.03


class AlphaError(Exception):
    """A netlist, layout or run that is missing, garbled or inconsistent with the block."""


# NETLISTS
@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)  # (name, nets, model, parameters)
    capacitors: list = field(default_factory=list)  # (name, net, net, farads)
    path: str = ""


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def _lines(path):
    joined = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise AlphaError(f"{path}:{line_number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
            continue
        joined.append((line_number, text))
    return joined


def read_netlist(path, cell=None):
    """The one subcircuit of an extracted netlist, with its devices and its capacitors."""
    path = Path(path)
    if not path.is_file():
        raise AlphaError(f"{path}: no such netlist")
    found, closed = None, False
    for line, text in _lines(path):
        words = text.split()
        where = f"{path}:{line}"
        head = words[0].lower()
        if head == ".subckt":
            if found is not None or len(words) < 2:
                raise AlphaError(f"{where}: can't read {text!r}")
            found = Netlist(words[1], words[2:], path=str(path))
            continue
        if found is None or closed:
            raise AlphaError(f"{where}: {text!r} outside the subcircuit")
        if head == ".ends":
            closed = True
        elif head.startswith("x"):
            parameters = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2 or words[1 + len(plain):] != parameters:
                raise AlphaError(f"{where}: can't read device {text!r}")
            try:
                values = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in parameters)}
            except ValueError as error:
                raise AlphaError(f"{where}: {error}") from None
            found.devices.append((words[0], plain[:-1], plain[-1], values))
        elif head.startswith("c"):
            if len(words) != 4:
                raise AlphaError(f"{where}: a capacitor needs two nets and a value, not {text!r}")
            try:
                farads = number(words[3])
            except ValueError as error:
                raise AlphaError(f"{where}: {error}") from None
            if farads < 0:
                raise AlphaError(f"{where}: negative capacitance {text!r}")
            found.capacitors.append((words[0], words[1], words[2], farads))
        elif head.startswith("r"):
            # A C-only extraction has resistors only where Magic ties a floating substrate to ground
            if len(words) != 4 or not {words[1], words[2]} <= SUBSTRATE:
                raise AlphaError(f"{where}: unexpected resistor {text!r}")
        else:
            raise AlphaError(f"{where}: can't read {text!r}")
    if found is None or not closed:
        raise AlphaError(f"{path}: no complete subcircuit")
    if cell is not None and found.cell != cell:
        raise AlphaError(f"{path}: holds {found.cell}, not {cell}")
    return found


def wiring(netlist, nets, prefix):
    """Extracted capacitance between block nets, {(net, net): farads} in sorted order.

    Ports take the block nets given, the substrate goes on VSS, and internal nets are named prefix.net.
    """
    def block_net(net):
        if net in nets:
            return nets[net]
        if net in SUBSTRATE:
            return "VSS"
        return f"{prefix}.{net}"

    found = {}
    for _, first, second, farads in netlist.capacitors:
        pair = tuple(sorted((block_net(first), block_net(second))))
        if pair[0] != pair[1]:
            found[pair] = found.get(pair, 0.0) + farads
    return found


def cmim_units(netlist):
    units = [device for device in netlist.devices if device[2] == "cap_cmim"]
    if not units:
        raise AlphaError(f"{netlist.path}: no cap_cmim in {netlist.cell}")
    return units


# LAYOUT
def nwells(path):
    """Area (um2) and perimeter (um) of each merged NWell of a cell's layout."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise AlphaError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AlphaError(f"{path}: can't read GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise AlphaError(f"{path}: no drawn cell")
    index = layout.find_layer(*tech.gds_layer("NWell"))
    if index is None:
        return []
    region = db.Region(tops[0].begin_shapes_rec(index))
    region.merge()
    return [(polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu) for polygon in region.each()]


# BLOCK
@dataclass
class Instance:
    name: str
    cell: str
    kind: str
    nets: dict  # port to block net
    index: int = 0  # stage position along the chain, 1 to N+1


@dataclass
class Block:
    instances: list
    devices: dict
    chain: list  # VDD, then every pump node up to VOUT

    def stages(self):
        return sorted((each for each in self.instances if each.kind == "stage"), key=lambda each: each.index)

    def arrays(self):
        return [each for each in self.instances if each.kind == "cap_array"]

    def plate(self, node):
        """The bottom-plate net of the array on a node, VSS for the output capacitor, None if there is none."""
        for each in self.arrays():
            if each.nets["TOP"] == node:
                return each.nets["BOT"]
        return None


def read_block(path=BLOCK):
    path = Path(path)
    try:
        found = sizing.read(path)
        instances = []
        for name, entry in found["instances"].items():
            cell = sizing.read(path.parent / f"{entry['cell']}.yaml")
            ports = dict(zip(sizing.ports_of(cell), entry["nets"]))
            instances.append(Instance(name, entry["cell"], cell["kind"], ports))
    except sizing.SizingError as error:
        raise AlphaError(str(error)) from None
    stages = {each.nets["IN"]: each for each in instances if each.kind == "stage"}
    chain = ["VDD"]
    while chain[-1] in stages:
        stage = stages.pop(chain[-1])
        stage.index = len(chain)
        chain.append(stage.nets["OUT"])
    if stages or len(chain) < 3:
        raise AlphaError(f"{path}: the stages don't form one chain from VDD")
    return Block(instances, found.get("devices") or {}, chain)


# LEVELS
def node_levels(block, vdd, frequency, c, cout, vd=VD):
    """Each pump node's low and high level in steady state at the rated load, from the analysis model."""
    stages = len(block.chain) - 2
    pump = analysis.Pump(stages, c=c, cp=0.0, vdd=vdd, vd=vd, iout=ILOAD, phase_time=1 / (2 * frequency), cout=cout)
    voltages = [vdd * (k + 1) for k in range(stages + 1)]
    for _ in range(4000):
        phases, voltages, _ = pump.period(voltages)
    levels = {}
    for k, node in enumerate(block.chain[1:]):
        means = sorted((phases[name][0][k] + phases[name][1][k]) / 2 for name in analysis.PHASES)
        if k == stages:
            means = [sum(means) / 2] * 2
        levels[node] = tuple(means)
    return levels


def phase(block, index, levels, vdd):
    """The level of a block net in the phase where stage index blocks: its IN low and its OUT high.

    Nodes alternate along the chain, each gate phase is high with its plate, a lifted pull-up gate sits LIFT*VDD
    under its stage's OUT while its gate phase is low, and a kicked net sits at VDD then.
    """
    position = {node: k for k, node in enumerate(block.chain)}
    high = {node for node, k in position.items() if k and (k - index) % 2 == 0}
    plate_high = {block.plate(node) for node in block.chain[1:-1] if node in high}
    kicked = {device["nets"][0]: device["nets"][1] for device in block.devices.values()
              if device["kind"] == "cap_cmim" and device["nets"][1] in PHASES}

    def level(net, lifted_from=None):
        if net == "VDD":
            return vdd
        if net == "VSS":
            return 0.0
        if net == block.chain[-1]:
            return levels[net][1]
        if net in levels:
            return levels[net][1] if net in high else levels[net][0]
        if net in PHASES:
            return vdd if PHASES[net] in plate_high else 0.0
        if net in kicked:
            moved = PHASES[kicked[net]] in plate_high
            if lifted_from is not None:
                return lifted_from - (0.0 if moved else LIFT * vdd)
            return vdd * (1 + (LIFT if moved else 0.0))
        raise AlphaError(f"no level for net {net}")

    return level


def blocking_levels(block, stage, levels, vdd):
    """Every port of a stage instance while its switch blocks, with the well and the gate at OUT.

    Plate edges find every switch off, so this is the state that divides a plate step.
    """
    level = phase(block, stage.index, levels, vdd)
    out = level(stage.nets["OUT"])
    found = {}
    for port, net in stage.nets.items():
        if port in ("OUT", "G", "WELL"):
            found[port] = out
        else:
            found[port] = level(net, out if port == "PU" else None)
    return found


# DECK
@dataclass
class Copy:
    """One instance in the AC deck, with each of its nets on a source of its own; group nets carry the AC."""

    name: str
    subcircuit: str
    ports: list  # port order of the subcircuit
    nets: dict  # port to deck net (a block net, or the port itself for arrays)
    levels: dict  # deck net to DC level
    group: set  # deck nets excited together
    owner: object = None  # the block instance, None for the block's own devices


def _node(copy, net):
    return re.sub(r"[^a-z0-9]", "_", f"{copy.name}_{net}".lower())


def deck(corner, copies, includes, extra=(), sources=()):
    lines = [f"* alpha at {corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
             f"cap {corner.get('cap') or 'typ'}"]
    if corner.get("models"):
        models = corner["models"]
        lines += [f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
                  f".lib {models}/cornerCAP.lib {CAP_LIBS[corner.get('cap')]}",
                  f".lib {models}/cornerDIO.lib dio_{corner['process']}"]
    lines.append(f".temp {corner['temp']:g}")
    lines += [f".include {path}" for path in includes]
    lines += list(extra)
    printed = []
    for copy in copies:
        nodes = [_node(copy, copy.nets[port]) for port in copy.ports]
        lines.append(f"X{copy.name} {' '.join(nodes)} {copy.subcircuit}")
        for net, level in copy.levels.items():
            node = _node(copy, net)
            lines.append(f"V{node} {node} 0 DC {level:.6g} AC {1 if net in copy.group else 0}")
            printed.append(f"imag(i(v{node}))")
    printed += [f"imag(i({source}))" for source in sources]
    lines += [".control", "set num_threads=1", "set numdgt=12", f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}"]
    lines += [f"print {vector}" for vector in printed]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder, kit=True):
    """Runs one deck in its folder with one thread and returns {source: imaginary current}."""
    folder = Path(folder)
    try:
        done = spice.run(text, folder, "alpha.sp", "alpha.log", HANG, kit)
    except spice.SpiceError as error:
        raise AlphaError(str(error)) from None
    currents = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"\s*imag\(i\((\S+)\)\)\s*=\s*(\S+)\s*", line)
        if found:
            currents[found.group(1)] = float(found.group(2))
    expected = re.findall(r"^print imag\(i\((\S+)\)\)$", text, re.M)
    missing = [name for name in expected if name not in currents]
    if done.returncode or missing or re.search(r"^error", done.stdout + done.stderr, re.M | re.I):
        raise AlphaError(f"{folder}: ngspice exit {done.returncode}, {len(missing)} currents missing "
                         f"(see {folder / 'alpha.log'})")
    return currents


def capacitances(copy, currents):
    """{deck net: farads} from the group to each other net, and 'rest' for what went to ground inside the copy."""
    omega = 2 * math.pi * TEST_FREQUENCY
    found, total = {}, 0.0
    for net in copy.levels:
        value = currents[f"v{_node(copy, net)}"] / omega
        if net in copy.group:
            total -= value
        else:
            found[net] = value
    rest = total - sum(found.values())
    if rest < -1e-3 * total - 1e-18:
        raise AlphaError(f"{copy.name}: the other nets take more than the group gives ({rest:g} F)")
    found["rest"] = rest
    return found


# ESTIMATE
@dataclass
class Node:
    name: str
    levels: tuple
    wiring: float = 0.0  # extracted, to VSS, VDD and the substrate
    devices: float = 0.0  # kit models at the blocking levels, to VSS and VDD
    junction: float = 0.0  # NWell to substrate
    wells: list = field(default_factory=list)
    pump_coupling: float = 0.0
    other_coupling: float = 0.0

    @property
    def cp(self):
        return self.wiring + self.devices + self.junction


@dataclass
class Estimate:
    corner: dict
    c: float  # stage capacitor with its plate-to-plate fringe
    unit: float  # one cap_cmim unit from the kit model
    units: int
    fringe: float
    cout: float
    nodes: dict
    plates: dict  # plate net to bottom-plate capacitance
    frequency: float
    block: dict = None  # from the block's extraction, net to (capacitance to the supplies, to other nets)
    plate_wiring: dict = None  # the arrays' own extracted bottom-plate wiring, which the block's replaces

    def alpha(self, node):
        return self.nodes[node].cp / self.c

    def alpha_block(self, node):
        """alpha with the block's extracted wiring in place of the cells' own."""
        found = self.nodes[node]
        return (found.cp - found.wiring + self.block[node][0]) / self.c

    def plate_block(self, plate):
        return self.plates[plate] - self.plate_wiring[plate] + self.block[plate][0]

    def alpha_b(self, plate):
        return self.plates[plate] / self.c


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise AlphaError(f"{path}: no such limits file")
    try:
        found = tomllib.loads(path.read_text()).get("corner") or []
    except tomllib.TOMLDecodeError as error:
        raise AlphaError(f"{path}: {error}") from None
    for corner in found:
        if any(key not in corner for key in ("name", "process", "vdd", "temp")):
            raise AlphaError(f"{path}: corner {corner.get('name', '?')} lacks process, vdd or temp")
    return {corner["name"]: corner for corner in found}


def read_cell(folder, cell, ports):
    """A cell's extracted netlist, whose ports must be the sizing's."""
    netlist = read_netlist(Path(folder) / f"{cell}.spice", cell)
    if netlist.ports != list(ports):
        missing = [port for port in ports if port not in netlist.ports]
        raise AlphaError(f"{netlist.path}: ports {' '.join(netlist.ports)} differ from the sizing's {' '.join(ports)}"
                         + (f" (missing {' '.join(missing)})" if missing else ""))
    return netlist


def block_devices(block):
    """The block's own transistors that touch a pump node, as one subcircuit from the schematic (no layout yet)."""
    nodes = set(block.chain[1:])
    devices = {name: size for name, size in block.devices.items()
               if size["kind"] != "cap_cmim" and set(size["nets"]) & nodes}
    if not devices:
        return [], []
    nets = sorted({net for size in devices.values() for net in size["nets"]})
    lines = [f".subckt alpha_block {' '.join(nets)}"]
    lines += [schematic.mos_line(name, size["kind"], dict(zip("DGSB", size["nets"])), size)
              for name, size in devices.items()]
    return nets, lines + [".ends alpha_block"]


def copies_for(block, levels, vdd):
    """One copy of every cell for each pump node it touches, and of each array for its top and bottom plates."""
    chain = block.chain
    copies = []
    for stage in block.stages():
        nets = {port: (stage.nets["OUT"] if port == "WELL" else net) for port, net in stage.nets.items()}
        by_port = blocking_levels(block, stage, levels, vdd)
        deck_levels = {nets[port]: value for port, value in by_port.items()}
        for node in sorted({net for net in nets.values() if net in chain[1:]}, key=chain.index):
            copies.append(Copy(f"{stage.name}_{node}", stage.cell, list(stage.nets), nets, deck_levels, {node}, stage))
    for each in block.arrays():
        top = sum(levels[each.nets["TOP"]]) / 2
        for port in ("TOP", "BOT") if each.nets["BOT"] != "VSS" else ("TOP",):
            copies.append(Copy(f"{each.name}_{port}", each.cell, ["TOP", "BOT"], {"TOP": "TOP", "BOT": "BOT"},
                               {"TOP": top, "BOT": 0.0}, {port}, each))
    nets, _ = block_devices(block)
    if nets:
        # The block's transistors are taken in the first stage's blocking phase (N1 high)
        level = phase(block, 1, levels, vdd)
        device_levels = {net: level(net) for net in nets}
        for node in [net for net in nets if net in chain[1:]]:
            copies.append(Copy(f"block_{node}", "alpha_block", nets, {net: net for net in nets}, device_levels, {node}))
    return copies


def well_diodes(wells, levels):
    """Deck lines of the kit's NWell diode for each well at POINTS levels across its node's swing."""
    lines, sources = [], {}
    for well, (node, area, perimeter) in wells.items():
        low, high = levels[node]
        for point in range(POINTS):
            level = low + (high - low) * point / (POINTS - 1)
            name = f"{well}_{point}".lower()
            lines += [f"Xd{name} d{name} 0 ddnwpsub ab={area:.6g}p pb={perimeter:.6g}u",
                      f"Vd{name} d{name} 0 DC {level:.6g} AC 1"]
            sources[(well, point)] = f"vd{name}"
    return lines, sources


def supply_wiring(drawn, node):
    return sum(value for pair, value in drawn.items() if node in pair and set(pair) & set(SUPPLIES))


def collect(block, netlists, copies, currents, wells, sources, levels):
    """Each pump node's capacitance, split into wiring, devices and well junction, and each plate's."""
    chain = block.chain
    nodes = {node: Node(node, levels[node]) for node in chain[1:]}
    plates = {}
    for copy in copies:
        found = capacitances(copy, currents)
        (target,) = copy.group
        owner = copy.owner
        if owner is not None and owner.kind == "cap_array":
            # The array's own plate-to-plate capacitance is C (or the output capacitor), never a parasitic
            drawn = wiring(netlists[owner.name], {"TOP": "TOP", "BOT": "BOT"}, owner.name)
            to_substrate = supply_wiring(drawn, target)
            if target == "TOP":
                nodes[owner.nets["TOP"]].wiring += to_substrate
                nodes[owner.nets["TOP"]].devices += found["rest"] - to_substrate
            else:
                plates[owner.nets["BOT"]] = found["rest"]
            continue
        node = nodes[target]
        supply = sum(value for net, value in found.items() if net in SUPPLIES or net == "rest")
        wired = 0.0
        if owner is not None:
            wired = supply_wiring(wiring(netlists[owner.name], {port: copy.nets[port] for port in owner.nets},
                                         owner.name), target)
        if supply - wired < -5e-17:
            raise AlphaError(f"{copy.name}: {supply * 1e15:.2f} fF to the supplies in the AC run, less than the "
                             f"{wired * 1e15:.2f} fF of extracted wiring")
        node.wiring += wired
        node.devices += supply - wired
        node.pump_coupling += sum(value for net, value in found.items() if net in nodes)
        node.other_coupling += sum(value for net, value in found.items()
                                   if net not in nodes and net not in SUPPLIES and net != "rest")
    omega = 2 * math.pi * TEST_FREQUENCY
    for (well, point), source in sources.items():
        weight = (0.5 if point in (0, POINTS - 1) else 1.0) / (POINTS - 1)
        nodes[wells[well][0]].junction -= currents[source] / omega * weight
    for well, (node, area, perimeter) in wells.items():
        nodes[node].wells.append((well, area, perimeter))
    return nodes, plates


def block_wiring(path, block, plates):
    """Each pump node's and plate's extracted capacitance in the whole block: to the supplies, and to other nets."""
    netlist = read_netlist(path, "dickson_pump")
    nets = {net.lower(): net for each in block.instances for net in each.nets.values()}
    nets.update({net: net for each in block.instances for net in each.nets.values()})
    drawn = wiring(netlist, nets, "dickson_pump")
    found = {}
    for net in [*block.chain[1:], *plates]:
        if not any(net in pair for pair in drawn):
            raise AlphaError(f"{path}: no extracted capacitance on {net}")
        to_supplies = supply_wiring(drawn, net)
        found[net] = (to_supplies, sum(value for pair, value in drawn.items() if net in pair) - to_supplies)
    return found


def estimate(corner, frequency, block_path=BLOCK, extracted=EXTRACTED, gds=GDS, out=OUT, vd=VD, whole=None):
    block = read_block(block_path)
    chain = block.chain
    netlists = {each.name: read_cell(extracted, each.cell, list(each.nets)) for each in block.instances
                if each.kind in ("stage", "cap_array")}

    # WELLS
    wells = {}
    for stage in block.stages():
        found = nwells(Path(gds) / f"{stage.cell}.gds")
        if len(found) != 1:
            raise AlphaError(f"{stage.cell}: {len(found)} NWells in its layout, one expected (the switch's well)")
        wells[stage.nets["WELL"]] = (stage.nets["OUT"], *found[0])

    # LEVELS
    # The levels take the sizing's 1.5 fF/um2 for C; the capacitances come from the kit's models below
    array = next(each for each in block.arrays() if each.nets["TOP"] == chain[1])
    output = next(each for each in block.arrays() if each.nets["TOP"] == chain[-1])

    def drawn(each):
        return sum(1.5e-15 * unit[3]["w"] * unit[3]["l"] * 1e12 for unit in cmim_units(netlists[each.name]))

    levels = node_levels(block, corner["vdd"], frequency, drawn(array), drawn(output) + CLOAD, vd)

    # RUN
    copies = copies_for(block, levels, corner["vdd"])
    diode_lines, sources = well_diodes(wells, levels)
    _, device_lines = block_devices(block)
    includes = [Path(extracted).resolve() / f"{cell}.spice"
                for cell in sorted({each.cell for each in block.instances if each.name in netlists})]
    text = deck(dict(corner, models=tech.kit_root() / "libs.tech/ngspice/models"), copies, includes,
                device_lines + diode_lines, sources.values())
    currents = run(text, Path(out) / corner["name"])
    nodes, plates = collect(block, netlists, copies, currents, wells, sources, levels)

    # CAPACITORS
    c = capacitances(next(copy for copy in copies if copy.name == f"{array.name}_TOP"), currents)["BOT"]
    cout = capacitances(next(copy for copy in copies if copy.name == f"{output.name}_TOP"), currents)["BOT"]
    fringe = wiring(netlists[array.name], {"TOP": "TOP", "BOT": "BOT"}, array.name).get(("BOT", "TOP"), 0.0)
    units = len(cmim_units(netlists[array.name]))
    found = Estimate(corner, c, (c - fringe) / units, units, fringe, cout, nodes, plates, frequency)
    if whole is not None:
        found.block = block_wiring(whole, block, plates)
        for each in block.arrays():
            if each.nets["BOT"] in SUPPLIES:
                # The output array's own plate fringe is part of Cout, as in the cells' figures
                fringe_out = wiring(netlists[each.name], {"TOP": "TOP", "BOT": "BOT"}, each.name).get(("BOT", "TOP"), 0.0)
                to_supplies, to_nets = found.block[each.nets["TOP"]]
                found.block[each.nets["TOP"]] = (to_supplies - fringe_out, to_nets)
        found.plate_wiring = {each.nets["BOT"]: supply_wiring(wiring(netlists[each.name], {"TOP": "TOP", "BOT": "BOT"},
                                                                     each.name), "BOT")
                              for each in block.arrays() if each.nets["BOT"] in plates}
    return found


# PREDICTION
def predict(found, vd=VD, whole=False):
    """The sizing form and the model's efficiency with a large output capacitor, at the estimate's clock; whole takes
    the alphas from the block's extraction."""
    import sympy

    stage_nodes = list(found.nodes)[:-1]
    stages = len(stage_nodes)
    vdd, frequency, c = found.corner["vdd"], found.frequency, found.c
    alpha = sum((found.alpha_block if whole else found.alpha)(node) for node in stage_nodes) / stages
    beta = vd / vdd
    x = ILOAD / (2 * frequency) / (c * vdd)
    drop = analysis.sizing_drop(stages, ILOAD, frequency, c, alpha * c)
    vout = (stages + 1) * (vdd - vd) - stages * alpha / (1 + alpha) * vdd - drop
    model = analysis.predict(stages, alpha, beta, x, vdd=vdd, output=sympy.oo)
    pin = model["input_energy"] * c * vdd ** 2 * frequency
    plates = sum(found.plate_block(plate) if whole else found.plates[plate] for plate in found.plates) \
        * vdd ** 2 * frequency
    return {"alpha": alpha, "beta": beta, "x": x, "drop": drop, "vout": vout, "efficiency": model["efficiency"],
            "pin": pin, "plates": plates}


# REPORT
def _ff(value, width):
    return f"{0.0 if abs(value) < 5e-17 else value * 1e15:{width}.1f}"


def report(found):
    corner = found.corner
    lines = [f"{corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, cap "
             f"{corner.get('cap') or 'typ'}; levels for a {found.frequency / 1e6:.2f} MHz clock",
             f"C = {found.c * 1e12:.3f} pF: {found.units} cap_cmim units of {found.unit * 1e15:.1f} fF from the kit's "
             f"model (area and perimeter terms) and {found.fringe * 1e15:.1f} fF of extracted plate fringe. "
             f"Output capacitor {found.cout * 1e12:.3f} pF.",
             "",
             f"{'node':5} {'levels V':>11} {'wiring':>7} {'devices':>8} {'NWell':>7} {'Cp fF':>7} {'alpha':>7}"
             f" {'to nodes':>9} {'to gates':>9}  wells"]
    for node in found.nodes.values():
        wells = ", ".join(f"{well} {area:.1f} um2 {perimeter:.1f} um" for well, area, perimeter in node.wells)
        lines.append(f"{node.name:5} {node.levels[0]:5.2f}-{node.levels[1]:<5.2f} {_ff(node.wiring, 7)}"
                     f" {_ff(node.devices, 8)} {_ff(node.junction, 7)} {_ff(node.cp, 7)}"
                     f" {found.alpha(node.name):7.4f} {_ff(node.pump_coupling, 9)}"
                     f" {_ff(node.other_coupling, 9)}  {wells or '-'}")
    lines += ["", f"{'plate':5} {'Cb fF':>7} {'alpha_b':>8}"]
    for plate, value in found.plates.items():
        lines.append(f"{plate:5} {value * 1e15:7.1f} {found.alpha_b(plate):8.4f}")
    if found.block is not None:
        lines += ["", "From the block's extraction, which also holds the wiring between the cells:",
                  f"{'net':5} {'cells fF':>8} {'block fF':>8} {'alpha':>7} {'block':>7} {'to nets':>8}"]
        for node in found.nodes.values():
            lines.append(f"{node.name:5} {_ff(node.wiring, 8)} {_ff(found.block[node.name][0], 8)}"
                         f" {found.alpha(node.name):7.4f} {found.alpha_block(node.name):7.4f}"
                         f" {_ff(found.block[node.name][1], 8)}")
        for plate, value in found.plates.items():
            lines.append(f"{plate:5} {_ff(found.plate_wiring[plate], 8)} {_ff(found.block[plate][0], 8)}"
                         f" {found.alpha_b(plate):7.4f} {found.plate_block(plate) / found.c:7.4f}"
                         f" {_ff(found.block[plate][1], 8)}")
    return "\n".join(lines)


NOTES = """\
wiring: extracted capacitance to VSS, VDD and the substrate. devices: the kit's MOS models at each cell's
blocking levels (AC at 1 MHz, IN low, OUT, gate and well high), less the wiring; the block's boot_reset is
taken from its schematic. NWell: the kit's ddnwpsub diode (NWell with nBuLay over the substrate) with each
stage cell's drawn well, averaged over its node's swing; each well WELLk follows its stage's OUT node, so it
is counted there, and Magic's extraction holds no well junction. alpha = Cp/C for every node, VOUT too.
to nodes, to gates: coupling to the other pump nodes and to gates, gate phases and lifted nets, not in Cp.
Cb: extracted bottom plate to substrate of the stage array; the clock driver's own output is not in it."""


def prediction_table(results, vd=VD, whole=False):
    lines = [f"{'corner':8} {'f MHz':>6} {'C pF':>6} {'alpha':>7} {'beta':>6} {'drop V':>7} {'Vout V':>7}"
             f" {'eff %':>6} {'Pin uW':>7} {'plates uW':>9}"]
    for found in results:
        value = predict(found, vd, whole)
        lines.append(f"{found.corner['name']:8} {found.frequency / 1e6:6.2f} {found.c * 1e12:6.3f}"
                     f" {value['alpha']:7.4f} {value['beta']:6.4f} {value['drop']:7.3f} {value['vout']:7.3f}"
                     f" {100 * value['efficiency']:6.1f} {value['pin'] * 1e6:7.1f} {value['plates'] * 1e6:9.2f}")
    return "\n".join(lines)


def _clock(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value) * 1e6
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=MHZ") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pumpgen.model.alpha")
    parser.add_argument("--corner", nargs="*", help="corners of the limits file (default: all)")
    parser.add_argument("--clock", nargs="*", type=_clock, default=[], metavar="CORNER=MHZ",
                        help="clock frequency at a corner; with one for every corner, the prediction is printed")
    parser.add_argument("--default-clock", type=float, default=20.0, metavar="MHZ")
    parser.add_argument("--vd", type=float, default=VD * 1e3, metavar="MV",
                        help="switch drop for the levels and the prediction")
    parser.add_argument("--block", default=BLOCK)
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--whole", metavar="NETLIST", help="the block's own extraction, whose wiring replaces the cells'")
    args = parser.parse_args(argv)
    try:
        known = corners(args.limits)
        names = args.corner or list(known)
        unknown = [name for name in names + [name for name, _ in args.clock] if name not in known]
        if unknown:
            raise AlphaError(f"unknown corner {', '.join(unknown)}")
        clocks = dict(args.clock)
        vd = args.vd / 1e3
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            results = list(pool.map(lambda name: estimate(known[name], clocks.get(name, args.default_clock * 1e6),
                                                          args.block, args.extracted, args.gds, args.out, vd, args.whole),
                                    names))
    except (AlphaError, tech.TechError) as error:
        print(f"alpha: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(report(found) for found in results))
    print()
    print(NOTES)
    if all(name in clocks for name in names):
        print()
        print(f"Sizing form with Vd = {vd * 1e3:g} mV, alpha the mean of the stage nodes, model efficiency with the "
              f"mean output and a large output capacitor; plates is 2*Cb*Vdd^2*f, outside the model.")
        print(prediction_table(results, vd))
        if args.whole:
            print()
            print("The same with the alphas and Cb from the block's extraction:")
            print(prediction_table(results, vd, whole=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
