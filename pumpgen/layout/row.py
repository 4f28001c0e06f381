from dataclasses import dataclass

from pumpgen.layout import devices, library
from pumpgen.layout import technology as tech
from pumpgen.layout.devices import rect
from pumpgen.layout.placement import Placed, draw_buses
from pumpgen.layout.rings import SUBSTRATE_RING
from pumpgen.layout.technology import PITCH, RuleError


OXIDE_GAP = 3  # tracks between the rings of a thin-oxide section and a thick-oxide one
SHARED_GAP = 3  # tracks from the end of one bus to the next on a shared track
WELL_CLEARANCE = 1200  # nm from NMOS Activ to the NWell above: NBL.d less the 1 um that nBuLay grows inside


def row_nets(ports, sizes_nm):
    """Every net of a row cell, ports first, in the order of their buses from the devices up."""
    nets = list(ports)
    for size in sizes_nm.values():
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


def row(cell, ports, sizes_nm, rules=None, sections=None, buses=None):
    """Thin-oxide and thick-oxide sections side by side, each a PMOS row over an NMOS row with the buses between.

    Every PMOS row sits in an NWell of its own, tied by its n+ ring to the body net of its devices, and every section
    has a p+ ring. Devices keep the order of the sizing file, each aligned over the one before it, so that a gate and
    its neighbour share short buses. Each terminal drops on Metal3 to the Metal2 bus of its net, and every port is
    labelled on its bus. sizes_nm gives each device's kind, nets (drain, gate, source, body), finger width w and length
    l in nm and finger count nf, and may name its section. sections lists the sections left to right when there are
    more than the two oxides, and buses gives the bus order from the devices up, nets in one entry sharing a track.
    """
    name = cell
    design, grids, d, edge = library.begin(cell, rules)
    placement, m3m2, m1m2 = grids["placement"], grids["m3m2"], grids["m1m2"]
    templates = library.templates()
    outer = SUBSTRATE_RING - 1

    # 1. PLANS AND SECTIONS
    # A sizing file may list more sections, left to right, and name one on each device
    order = sections or ["thin", "thick"]
    grouped, oxides = {key: [] for key in order}, {}
    for device, size in sizes_nm.items():
        plan = devices.mos_plan(size["kind"], size["w"], size["l"], size["nf"], rated=size.get("rated", False), d=d)
        oxide = "thick" if size["kind"] in devices.MOS_KINDS else "thin"
        key = size.get("section", oxide)
        if key not in grouped:
            raise RuleError(f"{name}: device {device} names section {key}, which the sections list lacks")
        if oxides.setdefault(key, oxide) != oxide:
            raise RuleError(f"{name}: section {key} mixes thin-oxide and thick-oxide devices")
        grouped[key].append(Placed(device, plan, 0, dict(zip("DGSB", size["nets"]))))
    used = [key for key in order if grouped[key]]
    wells = {}
    for key in used:
        bodies = {placed.nets["B"] for placed in grouped[key] if placed.plan.kind.endswith("pmos")}
        if len(bodies) > 1:
            raise RuleError(f"{name}: the PMOS of section {key} share one NWell, so one body net, not {sorted(bodies)}")
        if bodies:
            wells[key] = bodies.pop()
    if "VSS" not in {net for key in used for placed in grouped[key] for net in placed.nets.values()}:
        raise RuleError(f"{name}: a row cell has a VSS net for its substrate rings")
    nets = row_nets(ports, sizes_nm)
    tracks = [[net] for net in nets]
    if buses is not None:
        # An explicit bus order, bottom up; nets listed together share a track and must not overlap
        tracks = [list(entry) if isinstance(entry, list) else [entry] for entry in buses]
        if sorted(net for track in tracks for net in track) != sorted(nets):
            raise RuleError(f"{name}: the buses list must hold every net once, {sorted(nets)}")
    everything = [placed for key in used for placed in grouped[key]]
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
        for placed in grouped[key]:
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
        pmos_end = max([placed.column + placed.plan.width_tracks for placed in grouped[key]
                        if placed.plan.kind.endswith("pmos")] or [start])
        nmos_end = max([placed.column + placed.plan.width_tracks for placed in grouped[key]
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
            design.place(inst=templates["ring_ntap"].generate(
                name=f"ring_well_{key}", params={"columns": pmos_end - start, "rows": pmos_height, "rules": rules}),
                grid=placement, mn=[start, pmos_bottom])
            design.append(rect("NWell", start * PITCH - edge, pmos_bottom * PITCH - edge, pmos_end * PITCH + edge,
                               (pmos_bottom + pmos_height) * PITCH + edge))
            tech.need((pmos_bottom - nmos_height) * PITCH - edge, "NBL.d", "NWell clearance over the NMOS row",
                      minimum=WELL_CLEARANCE)
        design.place(inst=templates["ring_ptap"].generate(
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
    # Every port runs on to the cell's right edge, where the block reaches it
    edge = spans[used[-1]][2] + 2
    for port in ports:
        reach[port].append(edge)
    for track in tracks:
        extents = sorted((min(reach[net]), max(max(reach[net]), min(reach[net]) + 1), net) for net in track if reach[net])
        for (_, high, net), (low, _, other) in zip(extents, extents[1:]):
            if low - high < SHARED_GAP:
                raise RuleError(f"{name}: {net} and {other} share a bus track but come within {low - high} tracks")
    draw_buses(design, m3m2, buses, reach, ports, name)
    return design
