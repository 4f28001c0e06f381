from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from pumpgen.layout import devices, export, row
from pumpgen.layout import technology as tech
from pumpgen.layout.technology import PITCH, RuleError

CHANNEL_MARGIN = 2 * PITCH  # from a cell's edge to the first column of its channel, and from the last to the next cell
STRIP_GAP = 2 * PITCH  # from the cell row to the first trunk, and from the last trunk to the capacitors
ARRAY_GAP = 5000  # between capacitors: the TopMetal1 tab and its island, then TM1.b to the next plate
TAB = 2000  # TopMetal1 and Metal5 tabs that bring a capacitor plate down to its trunk
WIRE = tech.metal_width("Metal2") // 2  # half the width of every Metal2 to Metal4 wire, the same on each


@dataclass
class Terminal:
    net: str
    x: int = 0  # where the terminal meets its trunk
    layer: str = "Metal3"  # layer that arrives at the trunk: Metal3 drop, or Metal5 and TopMetal1 tabs
    kind: str = "drop"


@dataclass
class Placement:
    name: str
    cell: str
    nets: dict  # port: block net
    x: int = 0
    y: int = 0
    box: kdb.Box = None
    pins: dict = field(default_factory=dict)  # port: Box in the cell


def _pins(layout, cell):
    """Each labelled Metal2 pin box of a cell, and its Metal1 VSS pin, by port name."""
    found = {}
    for metal in ("Metal2", "Metal1"):
        number, datatype = tech.gds_layer(metal, "pin")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        label_number, label_type = tech.gds_layer(metal, "label")
        labels = layout.find_layer(label_number, label_type)
        texts = [shape.text for shape in cell.shapes(labels).each() if shape.is_text()] if labels is not None else []
        for shape in cell.shapes(index).each():
            box = shape.box
            names = [text.string for text in texts if box.contains(kdb.Point(text.x, text.y))]
            if len(names) != 1:
                raise RuleError(f"{cell.name}: a {metal} pin at {box} carries {len(names)} labels")
            found.setdefault(names[0], box)
    return found


def _extent(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layer)).bbox()


def _box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))


def _shapes(layout, cell, shapes):
    for shape in shapes:
        number, datatype = tech.gds_layer(*shape.layer)
        box = export._box(export._rect_points(shape))
        cell.shapes(layout.layer(number, datatype)).insert(box)


def _via(layout, cell, cut, x, y):
    _shapes(layout, cell, tech.via_rects(cut, x, y))


def block(cell, ports, instances, sizes, floorplan, gds_folder, rules=None):
    """The block from its cells' GDS: two rows of cells around a strip of Metal4 trunks, and the capacitors over all.

    floorplan names the instances of the row under the strip, of the row over it, and the capacitors from left to
    right ("devices" is the block's own transistors). Each net under its optional "spaced" key gets a free track on
    either side of its trunk. Every cell port leaves on a Metal2 bus at the cell's right side,
    steps onto a Metal3 column of the channel beside the cell and runs to its net's trunk. The capacitors lie over the
    cells, which use Metal3 at most. Each brings its Metal5 plate down to its trunk through a Via4, and its TopMetal1
    plate out on a tab to a Metal5 island over its trunk in the gap beside it.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layers = {name: layout.layer(*tech.gds_layer(name)) for name in
              ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")}

    # 1. CELLS AND CAPACITORS
    items = {}
    for name, entry in instances.items():
        path = Path(gds_folder) / f"{entry['cell']}.gds"
        if not path.is_file():
            raise RuleError(f"{cell}: no layout {path} for instance {name}")
        if layout.cell(entry["cell"]) is None:
            layout.read(str(path))
        child = layout.cell(entry["cell"])
        items[name] = Placement(name, entry["cell"], dict(entry["nets"]), box=child.bbox())
        if entry["kind"] != "cap_array":
            items[name].pins = _pins(layout, child)
    transistors = {name: size for name, size in sizes.items() if size["kind"] != "cap_cmim"}
    if transistors:
        name = f"{cell}_devices"
        nets = sorted({net for size in transistors.values() for net in size["nets"]})
        design = row.row(name, nets, {device: dict(size) for device, size in transistors.items()}, rules)
        drawn = export.to_layout(design, name)
        child = layout.create_cell(name)
        child.copy_tree(drawn.top_cell())
        items["devices"] = Placement("devices", name, {net: net for net in nets}, box=child.bbox())
        items["devices"].pins = _pins(layout, child)
    for name, size in sizes.items():
        if size["kind"] == "cap_cmim":
            items[name] = _capacitor(layout, name, size)
    listed = [name for group in ("below", "above", "capacitors") for name in floorplan[group]]
    if sorted(listed) != sorted(items):
        raise RuleError(f"{cell}: the floorplan lists {sorted(listed)}, the block holds {sorted(items)}")

    # 2. ROW UNDER THE STRIP
    terminals = []
    below_top = _row(top, layers, [items[name] for name in floorplan["below"]], 0, terminals, "up")

    # 3. TRUNKS
    nets = sorted({item.nets[port] for item in items.values() for port in item.nets if item.nets[port]} | set(ports))
    first = below_top + STRIP_GAP + PITCH // 2
    spaced = set(floorplan.get("spaced", ()))
    trunk_y, track, free = {}, 0, True
    for net in nets:
        if net in spaced and not free:
            track += 1
        trunk_y[net] = first + track * PITCH
        track += 1
        free = net in spaced
        if free:
            track += 1
    strip_top = first + track * PITCH

    # 4. ROW OVER THE STRIP
    above = [items[name] for name in floorplan["above"]]
    _row(top, layers, above, strip_top + STRIP_GAP - PITCH // 2, terminals, "down")

    # 5. CAPACITORS OVER ALL
    x = 0
    for name in floorplan["capacitors"]:
        item = items[name]
        child = layout.cell(item.cell)
        item.x, item.y = x - item.box.left, -item.box.bottom

        # A capacitor too short to cover the strip from the block's lower edge is centred on its plate's trunk
        if item.y + item.box.top < trunk_y[item.nets["BOT"]] + PITCH:
            item.y = trunk_y[item.nets["BOT"]] - item.box.center().y
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(item.x, item.y)))
        terminals += _plates(top, layers, item, trunk_y)
        x = item.x + item.box.right + ARRAY_GAP

    # 6. DROPS AND TRUNKS
    reach = {net: [] for net in nets}
    for terminal, y in terminals:
        if terminal.net not in trunk_y:
            raise RuleError(f"{cell}: no trunk for {terminal.net}")
        if terminal.kind == "drop":
            _box(top, layers["Metal3"], terminal.x - WIRE, y, terminal.x + WIRE, trunk_y[terminal.net])
            _via(layout, top, "Via3", terminal.x, trunk_y[terminal.net])
        reach[terminal.net].append(terminal.x)
    pin = layout.layer(*tech.gds_layer("Metal4", "pin"))
    label = layout.layer(*tech.gds_layer("Metal4", "label"))
    for net, y in trunk_y.items():
        # Only a port runs out to the block's left edge. An inner trunk spans its own terminals, because every
        # micrometre of it loads the boosted nodes (BOOT, PU2, PU3) and couples the trunks beside it.
        reached = reach[net] or [0]
        low = -2 * PITCH if net in ports else min(reached) - PITCH
        high = max(reached)
        _box(top, layers["Metal4"], low - WIRE, y - WIRE, max(high, low + PITCH) + WIRE, y + WIRE)
        _box(top, pin, low - WIRE, y - WIRE, low + PITCH, y + WIRE)
        top.shapes(label).insert(kdb.Text(net, kdb.Trans(low + PITCH // 2, y)))
    return layout


def _row(top, layers, row_items, base, terminals, toward):
    """Places cells left to right with their lower edges on base, each with its channel, and returns the row's top."""
    layout = top.layout()
    x, highest = 0, base
    for item in row_items:
        child = layout.cell(item.cell)
        item.x, item.y = x - item.box.left, base - item.box.bottom
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(item.x, item.y)))
        column = item.x + item.box.right + CHANNEL_MARGIN
        for port, box in sorted(item.pins.items(), key=lambda pair: pair[1].center().y):
            net = item.nets.get(port)
            if net is None:
                raise RuleError(f"port {port} of {item.name} has no net")
            if box.width() > box.height():
                # Metal2 bus ending at the right side
                y = item.y + box.center().y
                _box(top, layers["Metal2"], item.x + box.right - PITCH, y - WIRE, column, y + WIRE)
                _via(layout, top, "Via2", column, y)
                terminals.append((Terminal(net, column), y))
                column += PITCH
                continue

            # A stage's VSS is its p+ ring, left from the middle of the ring's side toward the strip
            metal = _extent(child, layers["Metal1"])
            half_width = tech.metal_width("Metal1") // 2
            y = item.y + (metal.top - half_width if toward == "up" else metal.bottom + half_width)
            ring_x = item.x + (metal.left + metal.right) // 2 // PITCH * PITCH
            _via(layout, top, "Via1", ring_x, y)
            _via(layout, top, "Via2", ring_x, y)
            half = tech.min_length("Metal2", 2 * WIRE) // 2
            _box(top, layers["Metal2"], ring_x - half, y - WIRE, ring_x + half, y + WIRE)
            terminals.append((Terminal(net, ring_x), y))
        x = column + CHANNEL_MARGIN
        highest = max(highest, item.y + item.box.top)
    return highest


def _capacitor(layout, name, size):
    """One cap_cmim of the block with its own Metal5 and TopMetal1 plates, as a one-unit array."""
    from pumpgen.layout import cap_array

    if size["w"] != size["l"]:
        raise RuleError(f"{name}: a block capacitor is square")
    design = cap_array.cap_array(name, size["w"], tech.rule("MIM.b"), 1, 1)
    drawn = export.to_layout(design, name)
    child = layout.create_cell(name)
    child.copy_tree(drawn.top_cell())
    return Placement(name, name, dict(zip(("TOP", "BOT"), size["nets"])), box=child.bbox())


def _plates(top, layers, item, trunk_y):
    """A Via4 from the Metal5 plate down to its trunk, and a TopMetal1 tab from the top plate to an island over its own."""
    layout = top.layout()
    child = layout.cell(item.cell)
    plate = _extent(child, layers["Metal5"]).moved(item.x, item.y)
    found = []

    # Metal5 plate: just inside its left edge, outside the MIM
    net = item.nets["BOT"]
    x, y = plate.left + tech.rule("MIM.c") // 2, trunk_y[net]
    if not plate.bottom < y < plate.top:
        raise RuleError(f"{item.name}: the {net} trunk does not pass under the plate")
    _via(layout, top, "Via4", x, y)
    found.append((Terminal(net, x, "Metal5", "tab"), y))

    # TopMetal1 plate: a tab to the right, over an island clear of the Metal5 plate
    net = item.nets["TOP"]
    island = tech.rule("M5.b") + TAB // 2
    x, y = plate.right + island, trunk_y[net]
    plate_top = _extent(child, layers["TopMetal1"]).moved(item.x, item.y)
    _box(top, layers["TopMetal1"], plate_top.right - TAB, y - TAB // 2, x + TAB // 2, y + TAB // 2)
    _box(top, layers["Metal5"], x - TAB // 4, y - TAB // 4, x + TAB // 4, y + TAB // 4)
    _via(layout, top, "TopVia1", x, y)
    _via(layout, top, "Via4", x, y)
    found.append((Terminal(net, x, "TopMetal1", "tab"), y))
    return found
