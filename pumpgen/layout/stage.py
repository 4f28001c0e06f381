import laygo2.object.physical as lphys

from pumpgen.layout import devices, library
from pumpgen.layout import technology as tech
from pumpgen.layout.devices import rect
from pumpgen.layout.placement import Placed, draw_buses
from pumpgen.layout.rings import SUBSTRATE_RING
from pumpgen.layout.technology import PITCH
from pumpgen.netlist import circuits

BUS_ORDER = ["G", "OUT", "WELL", "IN", "PU", "PD", "PDS", "CG", "CAS"]


def stage(cell, diode, sizes_nm, rules=None):
    """The charge-transfer stage: PMOS switch, well switches and pull-up in one NWell, NMOS pull-down (and diode) beside it.

    sizes_nm gives each device's finger width w and length l in nm and its finger count nf.
    """
    name = cell
    design, grids, d, edge = library.begin(cell, rules)
    placement, m3m2, m1m2 = grids["placement"], grids["m3m2"], grids["m1m2"]
    templates = library.templates()

    # 1. PLANS
    groups = {"sg13_hv_pmos": [], "sg13_hv_nmos": []}
    extras = circuits.stage_extras(sizes_nm)
    for device, kind, nets in circuits.stage_devices(diode, extras):
        size = sizes_nm[device]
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
        params = {"w": placed.plan.w, "l": placed.plan.l, "nf": placed.plan.nf, "rules": rules}
        design.place(inst=templates[placed.plan.kind].generate(name=placed.name, params=params), grid=placement,
                     mn=[placed.column, 0])

    # 3. RINGS, WELL AND OXIDE
    outer = SUBSTRATE_RING - 1
    design.place(inst=templates["ring_ntap"].generate(name="ring_well", params={"columns": pmos_columns, "rows": rows, "rules": rules}),
                 grid=placement, mn=[0, 0])
    design.place(inst=templates["ring_ptap"].generate(
        name="ring_pmos", params={"columns": pmos_columns + 2 * outer, "rows": rows + 2 * outer, "rules": rules}),
        grid=placement, mn=[-outer, -outer])
    design.place(inst=templates["ring_ptap"].generate(
        name="ring_nmos", params={"columns": nmos_columns, "rows": rows + 2 * outer, "rules": rules}),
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
    port_edge = pmos_columns + SUBSTRATE_RING + nmos_columns + 2
    draw_buses(design, m3m2, buses, reach, circuits.stage_ports(extras), name, port_edge)
    design.append(m1m2.via(mn=[-1, buses["WELL"]]))
    left = -SUBSTRATE_RING * PITCH + PITCH // 2
    half = tech.metal_width("Metal1") // 2
    design.append(lphys.Pin(xy=[[left - half, 0], [left + half, PITCH]], layer=["Metal1", "pin"], netname="VSS"))
    return design
