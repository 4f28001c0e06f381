"""Primitives from the device templates: guard rings, MIM arrays and the charge-transfer stage."""

from dataclasses import dataclass

import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lphys
import laygo2.object.template as ltemplate

from . import devices, tech
from .devices import rect, track
from .tech import PITCH, RuleError


# GUARD RING
def ring_shapes(kind, columns, rows, x0=0, y0=0, d=None):
    """A tie ring on the tracks just outside a box of columns x rows tracks whose corner is at (x0, y0)."""
    d = d or tech.dims()
    if columns < 1 or rows < 1:
        raise RuleError(f"a guard ring needs a box of one track at least, not {columns} x {rows}")
    left, right = x0 - PITCH // 2, x0 + columns * PITCH + PITCH // 2
    bottom, top = y0 - PITCH // 2, y0 + rows * PITCH + PITCH // 2
    half = d["Cnt.a"] // 2 + d["Cnt.c"]
    metal = tech.metal_width("Metal1") // 2
    corner = max(metal, d["Cnt.a"] // 2 + d["M1.c1"])
    shapes = []
    for x_low, y_low, x_high, y_high in ((left, bottom, right, bottom), (left, top, right, top),
                                         (left, bottom, left, top), (right, bottom, right, top)):
        shapes.append(rect("Activ", x_low - half, y_low - half, x_high + half, y_high + half))
        across_x, across_y = (corner, metal) if y_low == y_high else (metal, corner)
        shapes.append(rect("Metal1", x_low - across_x, y_low - across_y, x_high + across_x, y_high + across_y))
    size = d["Cnt.a"] // 2
    points = {(x, y) for x in range(left, right + 1, PITCH) for y in (bottom, top)}
    points |= {(x, y) for y in range(bottom, top + 1, PITCH) for x in (left, right)}
    shapes += [rect("Cont", x - size, y - size, x + size, y + size) for x, y in sorted(points)]
    if kind == "ptap":
        grow = half + d["pSD.c1"]
        shapes += [rect("pSD", left - grow, bottom - grow, right + grow, bottom + grow),
                   rect("pSD", left - grow, top - grow, right + grow, top + grow),
                   rect("pSD", left - grow, bottom - grow, left + grow, top + grow),
                   rect("pSD", right - grow, bottom - grow, right + grow, top + grow)]
    elif kind != "ntap":
        raise RuleError(f"unknown guard ring {kind}")
    return shapes


def guard_ring_template(kind):
    def bbox(params):
        return np.array([[-PITCH, -PITCH], [(params["columns"] + 1) * PITCH, (params["rows"] + 1) * PITCH]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes = ring_shapes(kind, params["columns"], params["rows"], d=tech.dims(params.get("rules")))
        return devices._virtual(name, f"ring_{kind}", shapes, [(params["columns"] + 2) * PITCH, (params["rows"] + 2) * PITCH],
                                {}, transform, params)

    return ltemplate.UserDefinedTemplate(name=f"ring_{kind}", bbox_func=bbox, pins_func=pins, generate_func=generate)


# Tracks from a PMOS box to its NWell edge and to the substrate ring around it
WELL_MARGIN = 5  # half tracks: NWell edge 1.25 um outside the box
SUBSTRATE_RING = 5  # ring track index outside the box: 4.5 tracks


def well_margins(d, well_edge=WELL_MARGIN * PITCH // 2):
    """The NWell edge outside a PMOS box, held against NW.e1 (its n+ ring), NW.f1 and NBL.f (the p+ ring beyond)."""
    half = d["Cnt.a"] // 2 + d["Cnt.c"]
    ntap_outer = PITCH // 2 + half
    ptap_inner = SUBSTRATE_RING * PITCH - PITCH // 2 - half
    tech.need(well_edge - ntap_outer, "NW.e1", "NWell enclosure of its ring", minimum=d["NW.e1"])
    tech.need(ptap_inner - well_edge, "NW.f1", "NWell space to the substrate ring", minimum=d["NW.f1"])
    tech.need(ptap_inner - well_edge + tech.BURIED_INSIDE, "NBL.f", "grown nBuLay space to the substrate ring")
    return well_edge


def draw_buses(design, grid, buses, reach, ports, name):
    """Each net's Metal2 bus from the first to the last column that reaches it, labelled where it is a port."""
    for net, row_index in buses.items():
        if not reach[net]:
            raise RuleError(f"{name}: nothing reaches the {net} bus")
        low, high = min(reach[net]), max(reach[net])
        if low == high:
            high = low + 1
        design.append(grid.route(mn=[[low, row_index], [high, row_index]]))
        if net in ports:
            design.append(grid.pin(name=net, mn=[[low, row_index], [high, row_index]], netname=net))


# STAGE
@dataclass
class Placed:
    name: str
    plan: devices.MosPlan
    column: int  # track of its origin
    nets: dict  # terminal: net


EXTRAS = ("lift", "hold", "cascode")  # devices a stage may add to the base set
BUS_ORDER = ["G", "IN", "OUT", "WELL", "PU", "PD", "PDS", "CG", "CAS"]


def stage_ports(extras=()):
    """The stage's ports in the order of its subcircuit; the cascode's gate CG is a port only when it is drawn."""
    return ["IN", "OUT", "G", "PD", "PDS", "PU", *(["CG"] if "cascode" in extras else []), "WELL", "VSS"]


def stage_devices(diode, extras=()):
    """The stage's devices as (name, kind, {terminal: net}), in their placement order.

    The pull-up takes its gate from PU. A lift resets PU to OUT while the switch conducts, a hold pull-up gated from IN
    keeps the switch off once OUT has risen above IN, and a cascode splits the pull-down's drain voltage.
    """
    unknown = set(extras) - set(EXTRAS)
    if unknown:
        raise RuleError(f"a stage has no device {', '.join(sorted(unknown))}")
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    found = [
        ("well_source", pmos, {"D": "WELL", "G": "G", "S": "IN", "B": "WELL"}),
        ("switch", pmos, {"D": "OUT", "G": "G", "S": "IN", "B": "WELL"}),
        ("well_cross", pmos, {"D": "WELL", "G": "IN", "S": "OUT", "B": "WELL"}),
        ("pull_up", pmos, {"D": "G", "G": "PU", "S": "OUT", "B": "WELL"}),
    ]
    if "lift" in extras:
        found.append(("lift", pmos, {"D": "PU", "G": "G", "S": "OUT", "B": "WELL"}))
    if "hold" in extras:
        found.append(("hold", pmos, {"D": "G", "G": "IN", "S": "OUT", "B": "WELL"}))
    if diode == pmos:
        found.append(("diode", pmos, {"D": "OUT", "G": "OUT", "S": "IN", "B": "WELL"}))
    if "cascode" in extras:
        found.append(("cascode", nmos, {"D": "G", "G": "CG", "S": "CAS", "B": "VSS"}))
    found.append(("pull_down", nmos, {"D": "CAS" if "cascode" in extras else "G", "G": "PD", "S": "PDS", "B": "VSS"}))
    if diode == nmos:
        found.append(("diode", diode, {"D": "IN", "G": "IN", "S": "OUT", "B": "VSS"}))
    elif diode != pmos:
        raise RuleError(f"a stage diode is sg13_hv_nmos or sg13_hv_pmos, not {diode}")
    return found


def stage_extras(sizing):
    return tuple(name for name in EXTRAS if name in sizing["devices"])


def stage(sizing):
    """The charge-transfer stage: PMOS switch, well switches and pull-up in one NWell, NMOS pull-down (and diode) beside it."""
    name = sizing["cell"]
    grids = tech.grids()
    placement, m3m2, m1m2 = grids["placement"], grids["m3m2"], grids["m1m2"]
    d = tech.dims(sizing.get("rules"))
    edge = well_margins(d)
    design = ldb.Design(name=name, libname="pumpgen")
    templates = {kind: devices.mos_template(kind) for kind in devices.MOS_KINDS}

    # 1. PLANS
    groups = {"sg13_hv_pmos": [], "sg13_hv_nmos": []}
    extras = stage_extras(sizing)
    for device, kind, nets in stage_devices(sizing["diode"], extras):
        size = sizing["devices"][device]
        plan = devices.mos_plan(kind, size["w"], size["l"], size["nf"], d=d)
        groups[kind].append(Placed(device, plan, 0, nets))
    used = {net for group in groups.values() for placed in group for net in placed.nets.values()}
    order = [net for net in BUS_ORDER if net in used]
    height = max(placed.plan.height_tracks for group in groups.values() for placed in group)
    buses = {net: height + n for n, net in enumerate(order)}
    rows = height + len(order)

    # 2. PLACEMENT
    column = 0
    for placed in groups["sg13_hv_pmos"]:
        placed.column, column = column, column + placed.plan.width_tracks
    pmos_columns = column
    column = pmos_columns + SUBSTRATE_RING
    for placed in groups["sg13_hv_nmos"]:
        placed.column, column = column, column + placed.plan.width_tracks
    nmos_columns = column - pmos_columns - SUBSTRATE_RING
    for placed in [*groups["sg13_hv_pmos"], *groups["sg13_hv_nmos"]]:
        params = {"w": placed.plan.w, "l": placed.plan.l, "nf": placed.plan.nf, "rules": sizing.get("rules")}
        design.place(inst=templates[placed.plan.kind].generate(name=placed.name, params=params), grid=placement,
                     mn=[placed.column, 0])

    # 3. RINGS, WELL AND OXIDE
    outer = SUBSTRATE_RING - 1
    design.place(inst=guard_ring_template("ntap").generate(name="ring_well", params={"columns": pmos_columns, "rows": rows, "rules": sizing.get("rules")}),
                 grid=placement, mn=[0, 0])
    design.place(inst=guard_ring_template("ptap").generate(
        name="ring_pmos", params={"columns": pmos_columns + 2 * outer, "rows": rows + 2 * outer, "rules": sizing.get("rules")}),
        grid=placement, mn=[-outer, -outer])
    design.place(inst=guard_ring_template("ptap").generate(
        name="ring_nmos", params={"columns": nmos_columns, "rows": rows + 2 * outer, "rules": sizing.get("rules")}),
        grid=placement, mn=[pmos_columns + SUBSTRATE_RING, -outer])
    design.append(rect("NWell", -edge, -edge, pmos_columns * PITCH + edge, rows * PITCH + edge))
    oxide = SUBSTRATE_RING * PITCH + d["Cnt.a"] // 2 + d["Cnt.c"] + d["TGO.a"]
    right = (pmos_columns + SUBSTRATE_RING + nmos_columns) * PITCH
    design.append(rect("ThickGateOx", -oxide, -oxide, right + oxide - PITCH * (SUBSTRATE_RING - 1), rows * PITCH + oxide))

    # 4. DROPS TO THE BUSES
    reach = {net: [] for net in order}
    for placed in [*groups["sg13_hv_pmos"], *groups["sg13_hv_nmos"]]:
        for terminal, places in devices.mos_pins(placed.plan).items():
            net = placed.nets[terminal]
            column, row = places[0]
            x = placed.column + column
            design.append(m3m2.route(mn=[[x, row], [x, buses[net]]]))
            design.append(m3m2.via(mn=[x, row]))
            design.append(m3m2.via(mn=[x, buses[net]]))
            reach[net].append(x)

    # 5. BUSES AND PORTS
    reach["WELL"].append(-1)
    draw_buses(design, m3m2, buses, reach, stage_ports(extras), name)
    design.append(m1m2.via(mn=[-1, buses["WELL"]]))
    left = -SUBSTRATE_RING * PITCH + PITCH // 2
    design.append(lphys.Pin(xy=[[left - 110, 0], [left + 110, PITCH]], layer=["Metal1", "pin"], netname="VSS"))
    return design


# MIM ARRAY
def cap_array(sizing):
    """Equal cap_cmim units in rows and columns, one Metal5 plate under them all and one TopMetal1 plate over them."""
    name = sizing["cell"]
    side, gap = sizing["unit"], sizing["gap"]
    d = tech.dims(sizing.get("rules"))
    tech.need(gap, "MIM.b", "space between MIM units", minimum=d["MIM.b"])
    devices.mim_plan(side, d)
    columns, rows = sizing["columns"], sizing["rows"]
    if columns < 1 or rows < 1:
        raise RuleError(f"{name}: an array needs one unit at least")
    design = ldb.Design(name=name, libname="pumpgen")
    shapes = []
    for i in range(columns):
        for j in range(rows):
            shapes += devices.mim_shapes(side, i * (side + gap), j * (side + gap), d)
    width, height = columns * side + (columns - 1) * gap, rows * side + (rows - 1) * gap
    bottom = d["MIM.c"]
    shapes.append(rect("Metal5", -bottom, -bottom, width + bottom, height + bottom))
    top = d["TV1.d"] - d["MIM.d"]
    shapes.append(rect("TopMetal1", -top, -top, width + top, height + top))
    for n, shape in enumerate(shapes):
        design.append(shape)
    design.append(lphys.Pin(xy=[[0, 0], [width, height]], layer=["TopMetal1", "pin"], netname="TOP"))
    design.append(lphys.Pin(xy=[[-bottom, -bottom], [0, height]], layer=["Metal5", "pin"], netname="BOT"))
    return design


# ROW CELL
OXIDE_GAP = 3  # tracks between the rings of a thin-oxide section and a thick-oxide one
SHARED_GAP = 3  # tracks from the end of one bus to the next on a shared track
WELL_CLEARANCE = 1200  # nm from NMOS Activ to the NWell above: NBL.d less the 1 um that nBuLay grows inside


def row_nets(sizing):
    """Every net of a row cell, ports first, in the order of their buses from the devices up."""
    nets = list(sizing["ports"])
    for size in sizing["devices"].values():
        nets += [net for net in size["nets"] if net not in nets]
    return nets


@dataclass
class Drop:
    column: int
    low: int
    high: int
    net: str


def _clashes(drops, column, low, high, net):
    """Two drops on one column need a free track between their via pads, even on the same net (M3.b)."""
    return any(drop.column == column and drop.low <= high + 1 and low <= drop.high + 1 for drop in drops)


def row(sizing):
    """Thin-oxide and thick-oxide sections side by side, each a PMOS row over an NMOS row with the buses between.

    Every PMOS row sits in an NWell of its own, tied by its n+ ring to the body net of its devices, and every section
    has a p+ ring. Devices keep the order of the sizing file, each aligned over the one before it, so that a gate and
    its neighbour share short buses. Each terminal drops on Metal3 to the Metal2 bus of its net, and every port is
    labelled on its bus.
    """
    name = sizing["cell"]
    grids = tech.grids()
    placement, m3m2, m1m2 = grids["placement"], grids["m3m2"], grids["m1m2"]
    rules = sizing.get("rules")
    d = tech.dims(rules)
    edge = well_margins(d)
    design = ldb.Design(name=name, libname="pumpgen")
    templates = {kind: devices.mos_template(kind) for kind in devices.ALL_KINDS}
    outer = SUBSTRATE_RING - 1

    # 1. PLANS AND SECTIONS
    # A sizing file may list more sections, left to right, and name one on each device
    order = sizing.get("sections", ["thin", "thick"])
    sections, oxides = {key: [] for key in order}, {}
    for device, size in sizing["devices"].items():
        plan = devices.mos_plan(size["kind"], size["w"], size["l"], size["nf"], rated=size.get("rated", False), d=d)
        oxide = "thick" if size["kind"] in devices.MOS_KINDS else "thin"
        key = size.get("section", oxide)
        if key not in sections:
            raise RuleError(f"{name}: device {device} names section {key}, which the sections list lacks")
        if oxides.setdefault(key, oxide) != oxide:
            raise RuleError(f"{name}: section {key} mixes thin-oxide and thick-oxide devices")
        sections[key].append(Placed(device, plan, 0, dict(zip("DGSB", size["nets"]))))
    used = [key for key in order if sections[key]]
    wells = {}
    for key in used:
        bodies = {placed.nets["B"] for placed in sections[key] if placed.plan.kind.endswith("pmos")}
        if len(bodies) > 1:
            raise RuleError(f"{name}: the PMOS of section {key} share one NWell, so one body net, not {sorted(bodies)}")
        if bodies:
            wells[key] = bodies.pop()
    if "VSS" not in {net for key in used for placed in sections[key] for net in placed.nets.values()}:
        raise RuleError(f"{name}: a row cell has a VSS net for its substrate rings")
    nets = row_nets(sizing)
    tracks = [[net] for net in nets]
    if "buses" in sizing:
        # An explicit bus order, bottom up; nets listed together share a track and must not overlap
        tracks = [list(entry) if isinstance(entry, list) else [entry] for entry in sizing["buses"]]
        if sorted(net for track in tracks for net in track) != sorted(nets):
            raise RuleError(f"{name}: the buses list must hold every net once, {sorted(nets)}")
    everything = [placed for key in used for placed in sections[key]]
    nmos_height = max([placed.plan.height_tracks for placed in everything if placed.plan.kind.endswith("nmos")] or [0])
    pmos_height = max([placed.plan.height_tracks for placed in everything if placed.plan.kind.endswith("pmos")] or [0])
    first_bus = nmos_height + 1
    buses = {net: first_bus + n for n, track in enumerate(tracks) for net in track}
    clearance = -(-(WELL_CLEARANCE + edge) // PITCH)
    pmos_bottom = max(first_bus + len(tracks) + 1, nmos_height + clearance)
    top = pmos_bottom + pmos_height + outer

    def pins(placed):
        found = {}
        for terminal, places in devices.mos_pins(placed.plan).items():
            column, row_index = places[0]
            if placed.plan.kind.endswith("pmos"):
                row_index = pmos_bottom + placed.plan.height_tracks - 1 - row_index
            found[terminal] = (placed.column + column, row_index)
        return found

    # 2. PLACEMENT
    drops, column, spans = [], 0, {}
    for index, key in enumerate(used):
        start = column + outer
        cursor = {"pmos": start, "nmos": start}
        anchor = start
        for placed in sections[key]:
            side = placed.plan.kind[-4:]
            placed.column = max(cursor[side], anchor)
            while True:
                planned = [(x, min(y, buses[placed.nets[t]]), max(y, buses[placed.nets[t]]), placed.nets[t])
                           for t, (x, y) in pins(placed).items()]
                if not any(_clashes(drops, *entry) for entry in planned):
                    break
                placed.column += 1
            drops += [Drop(*entry) for entry in planned]
            anchor = placed.column
            cursor[side] = placed.column + placed.plan.width_tracks
        pmos_end = max([placed.column + placed.plan.width_tracks for placed in sections[key]
                        if placed.plan.kind.endswith("pmos")] or [start])
        nmos_end = max([placed.column + placed.plan.width_tracks for placed in sections[key]
                        if placed.plan.kind.endswith("nmos")] or [start])
        spans[key] = (start, pmos_end, max(pmos_end + outer, nmos_end))
        following = used[index + 1] if index + 1 < len(used) else None
        column = spans[key][2] + 1 + (OXIDE_GAP if following and oxides[following] != oxides[key] else 0)
    for placed in everything:
        params = {"w": placed.plan.w, "l": placed.plan.l, "nf": placed.plan.nf, "rated": False, "rules": rules}
        instance = templates[placed.plan.kind].generate(name=placed.name, params=params,
                                                        transform="MX" if placed.plan.kind.endswith("pmos") else "R0")
        y = pmos_bottom + placed.plan.height_tracks if placed.plan.kind.endswith("pmos") else 0
        design.place(inst=instance, grid=placement, mn=[placed.column, y])

    # 3. RINGS, WELLS AND OXIDE
    for key in used:
        start, pmos_end, end = spans[key]
        if key in wells:
            design.place(inst=guard_ring_template("ntap").generate(
                name=f"ring_well_{key}", params={"columns": pmos_end - start, "rows": pmos_height, "rules": rules}),
                grid=placement, mn=[start, pmos_bottom])
            design.append(rect("NWell", start * PITCH - edge, pmos_bottom * PITCH - edge, pmos_end * PITCH + edge,
                               (pmos_bottom + pmos_height) * PITCH + edge))
            tech.need((pmos_bottom - nmos_height) * PITCH - edge, "NBL.d", "NWell clearance over the NMOS row",
                      minimum=WELL_CLEARANCE)
        design.place(inst=guard_ring_template("ptap").generate(
            name=f"ring_{key}", params={"columns": end - start + outer, "rows": top, "rules": rules}),
            grid=placement, mn=[start - outer, 0])
    ring = d["Cnt.a"] // 2 + d["Cnt.c"]
    for index, key in enumerate(used):
        if oxides[key] != "thick":
            continue
        start, _, end = spans[key]
        oxide = ring + d["TGO.a"]
        left, right = (start - outer - 1) * PITCH + PITCH // 2, end * PITCH + PITCH // 2
        design.append(rect("ThickGateOx", left - oxide, -PITCH // 2 - oxide, right + oxide,
                           top * PITCH + PITCH // 2 + oxide))
        for neighbour in used[max(index - 1, 0):index + 2]:
            if oxides[neighbour] != "thin":
                continue
            if spans[neighbour][0] < start:
                space = left - oxide - (spans[neighbour][2] * PITCH + PITCH // 2) - ring
            else:
                space = (spans[neighbour][0] - outer - 1) * PITCH + PITCH // 2 - ring - right - oxide
            tech.need(space, "TGO.b", "ThickGateOx space to the thin-oxide ring", minimum=tech.rule("TGO.b"))

    # 4. DROPS TO THE BUSES
    reach = {net: [] for net in nets}
    for placed in everything:
        for terminal, (x, y) in pins(placed).items():
            net = placed.nets[terminal]
            design.append(m3m2.route(mn=[[x, y], [x, buses[net]]]))
            design.append(m3m2.via(mn=[x, y]))
            design.append(m3m2.via(mn=[x, buses[net]]))
            reach[net].append(x)

    # 5. TIES TO THE BUSES
    for key, net in wells.items():
        x, y = spans[key][0] - 1, pmos_bottom - 1
        design.append(m1m2.via(mn=[x, y]))
        design.append(m3m2.via(mn=[x, y]))
        half, reach_cut = tech.metal_width("Metal2") // 2, d["V1.a"] // 2 + d["V1.c1"]
        centre_x, centre_y = devices.track(x), devices.track(y)
        length = max(tech.min_length("Metal2", 2 * half), 2 * reach_cut)
        design.append(rect("Metal2", centre_x - reach_cut, centre_y - half, centre_x - reach_cut + length, centre_y + half))
        design.append(m3m2.route(mn=[[x, y], [x, buses[net]]]))
        design.append(m3m2.via(mn=[x, buses[net]]))
        reach[net].append(x)
    x = spans[used[0]][0] - outer - 1
    design.append(m1m2.via(mn=[x, buses["VSS"]]))
    reach["VSS"].append(x)

    # 6. BUSES AND PORTS
    for track in tracks:
        extents = sorted((min(reach[net]), max(max(reach[net]), min(reach[net]) + 1), net) for net in track if reach[net])
        for (_, high, net), (low, _, other) in zip(extents, extents[1:]):
            if low - high < SHARED_GAP:
                raise RuleError(f"{name}: {net} and {other} share a bus track but come within {low - high} tracks")
    draw_buses(design, m3m2, buses, reach, sizing["ports"], name)
    return design
