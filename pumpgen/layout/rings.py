import numpy as np
import laygo2.object.template as ltemplate

from pumpgen.layout import devices
from pumpgen.layout import technology as tech
from pumpgen.layout.devices import rect
from pumpgen.layout.technology import PITCH, RuleError


# GUARD RINGS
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
