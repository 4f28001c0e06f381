import math
from dataclasses import dataclass

import numpy as np
import laygo2.object.physical as lphys
import laygo2.object.template as ltemplate

from pumpgen.layout import technology as tech
from pumpgen.layout.technology import PITCH, need, RuleError

MOS_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
LV_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
ALL_KINDS = MOS_KINDS + LV_KINDS


def rect(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    return lphys.Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, purpose], netname=netname)


def track(index):
    """Centre of track index, from the origin of a placement cell."""
    return index * PITCH + PITCH // 2


def _contact_starts(low, high, d):
    """Where each Cont starts, spread evenly between low and high (Cnt.a, Cnt.b), and the span they take."""
    size, space = d["Cnt.a"], d["Cnt.b"]
    count = (high - low + space) // (size + space)
    if count < 1:
        raise RuleError(f"no Cont fits between {low} and {high} nm")
    span = count * size + (count - 1) * space
    start = tech.snap(low + (high - low - span) / 2, up=False)
    return [start + n * (size + space) for n in range(count)], (start, start + span)


def contact_column(x, y0, y1, d):
    """Cont centred on x between y0 and y1; returns the shapes and the span."""
    starts, span = _contact_starts(y0, y1, d)
    half = d["Cnt.a"] // 2
    return [rect("Cont", x - half, y, x + half, y + 2 * half) for y in starts], span


def contact_row(y, x0, x1, d):
    starts, _ = _contact_starts(x0, x1, d)
    half = d["Cnt.a"] // 2
    return [rect("Cont", x, y - half, x + 2 * half, y + half) for x in starts]


def _virtual(name, cellname, elements, size, pins, transform, params):
    return lphys.VirtualInstance(name=name, libname="pumpgen", cellname=cellname, xy=np.array([0, 0]),
                                 native_elements={f"e{n}": shape for n, shape in enumerate(elements)},
                                 shape=None, pitch=np.array([0, 0]), transform=transform,
                                 unit_size=np.asarray(size), pins=pins, params=params)


# MOS
@dataclass(frozen=True)
class MosPlan:
    """Where a MOS puts its parts, in tracks from its origin."""

    kind: str
    w: int  # per finger, nm
    l: int
    nf: int
    rows: int  # Activ rows
    step: int  # tracks between source/drain columns
    d: dict  # drawn dimensions

    @property
    def columns(self):
        return [1 + n * self.step for n in range(self.nf + 1)]

    @property
    def width_tracks(self):
        return self.nf * self.step + 3

    @property
    def height_tracks(self):
        return self.rows + 3

    @property
    def gate_row(self):
        return self.rows + 1

    def strap_rows(self, terminal):
        """Metal2 rows over the Activ: sources on odd rows, drains on even ones."""
        first = 1 if terminal == "S" else 2
        return [row for row in range(first, self.rows + 1, 2)]

    def terminal_columns(self, terminal):
        return self.columns[0::2] if terminal == "S" else self.columns[1::2]


def mos_plan(kind, w, l, nf, rated=True, d=None):
    d = d or tech.dims()
    if kind not in ALL_KINDS:
        raise RuleError(f"unknown device {kind}")
    need(l, tech.GATE_RULE[kind], f"{kind} gate length")
    if rated and kind in tech.RATED_L:
        need(l, tech.GATE_RULE[kind], f"{kind} gate length (rated for 3.3 V)", minimum=tech.RATED_L[kind])
    if l % (2 * tech.grid_nm()):
        raise RuleError(f"{kind} gate length {l} nm must be a multiple of {2 * tech.grid_nm()} nm to centre on a track")
    need(w, "Act.a", f"{kind} finger width", minimum=d["Act.a"])
    if w % PITCH or w < 2 * PITCH:
        raise RuleError(f"{kind} finger width {w} nm must be a whole number of {PITCH} nm tracks, two at least")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise RuleError(f"{kind} needs one finger at least, not {nf}")
    reach = l + 2 * d["Cnt.f"] + d["Cnt.a"]
    return MosPlan(kind, w, l, nf, w // PITCH, math.ceil(reach / PITCH), d)


def mos_shapes(plan):
    """Every shape of one MOS, its Metal2 straps and its gate landing, from its origin."""
    shapes, d = [], plan.d
    pmos = plan.kind.endswith("pmos")
    cont_half = d["Cnt.a"] // 2
    activ_margin = cont_half + d["Cnt.c"]
    xs = [track(column) for column in plan.columns]
    y0, y1 = PITCH, PITCH + plan.w
    shapes.append(rect("Activ", xs[0] - activ_margin, y0, xs[-1] + activ_margin, y1))

    # GATES
    gate_y = track(plan.gate_row)
    bar_half = cont_half + d["Cnt.d"]
    gate_centres = [(xs[n] + xs[n + 1]) // 2 for n in range(plan.nf)]
    for centre in gate_centres:
        if centre - plan.l // 2 - (xs[gate_centres.index(centre)] + cont_half) < d["Cnt.f"]:
            raise RuleError("Cont to GatPoly is under Cnt.f")
        shapes.append(rect("GatPoly", centre - plan.l // 2, y0 - d["Gat.c"], centre + plan.l // 2, gate_y + bar_half))
    pad_x = track(0)
    shapes.append(rect("GatPoly", pad_x - bar_half, gate_y - bar_half, gate_centres[-1] + plan.l // 2, gate_y + bar_half))
    if gate_y - bar_half - y1 < d["Gat.d"] or gate_y - cont_half - y1 < d["Cnt.e"]:
        raise RuleError("gate bar too near the Activ")
    shapes.append(rect("Cont", pad_x - cont_half, gate_y - cont_half, pad_x + cont_half, gate_y + cont_half))
    shapes += tech.via_rects("Via1", pad_x, gate_y, d)
    strap_half = tech.metal_width("Metal2") // 2
    landing = tech.min_length("Metal2", 2 * strap_half)
    reach = d["V1.a"] // 2 + d["V1.c1"]
    shapes.append(rect("Metal2", pad_x - reach, gate_y - strap_half, max(pad_x + reach, pad_x - reach + landing), gate_y + strap_half))

    # SOURCE AND DRAIN
    metal_half = tech.metal_width("Metal1") // 2
    for x in xs:
        conts, (low, high) = contact_column(x, y0 + d["Cnt.c"], y1 - d["Cnt.c"], d)
        shapes += conts
        shapes.append(rect("Metal1", x - metal_half, low - d["M1.c1"], x + metal_half, high + d["M1.c1"]))
    for terminal in ("S", "D"):
        columns = [track(column) for column in plan.terminal_columns(terminal)]
        for row in plan.strap_rows(terminal):
            y = track(row)
            right = max(columns[-1] + reach, columns[0] - reach + landing)
            shapes.append(rect("Metal2", columns[0] - reach, y - strap_half, right, y + strap_half))
            for x in columns:
                shapes += tech.via_rects("Via1", x, y, d)

    # IMPLANT AND OXIDE
    width, height = plan.width_tracks * PITCH, plan.height_tracks * PITCH
    if pmos:
        grow = max(d["pSD.i1"], d["pSD.c"])
        if grow > activ_margin + PITCH:
            raise RuleError("pSD does not fit its cell")
        shapes.append(rect("pSD", 0, 0, width, height))
    if plan.kind in MOS_KINDS:
        shapes.append(rect("ThickGateOx", 0, 0, width, height))
    return shapes


def mos_pins(plan):
    """Landing points in tracks: (column, row) where a Via2 may drop onto each terminal."""
    pins = {}
    for terminal in ("S", "D"):
        pins[terminal] = [(column, row) for column in plan.terminal_columns(terminal) for row in plan.strap_rows(terminal)]
    pins["G"] = [(0, plan.gate_row)]
    return pins


def mos_template(kind):
    def plan_of(params):
        return mos_plan(kind, params["w"], params["l"], params["nf"], params.get("rated", True), tech.dims(params.get("rules")))

    def bbox(params):
        plan = plan_of(params)
        return np.array([[0, 0], [plan.width_tracks * PITCH, plan.height_tracks * PITCH]])

    def pins(params):
        plan = plan_of(params)
        found = {}
        for terminal, places in mos_pins(plan).items():
            column, row = places[0]
            x, y = track(column), track(row)
            found[terminal] = lphys.Pin(xy=[[x, y], [x, y]], layer=["Metal2", "pin"], netname=terminal)
        return found

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        plan = plan_of(params)
        size = [plan.width_tracks * PITCH, plan.height_tracks * PITCH]
        inst = _virtual(name, kind, mos_shapes(plan), size, pins(params), transform, dict(params, plan=plan))
        return inst

    return ltemplate.UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


# TIES
def tie_shapes(kind, x0, y0, x1, y1, d=None):
    """A tie strip of Activ on the rectangle given, with contacts and Metal1; p+ for the substrate, n+ for an NWell."""
    d = d or tech.dims()
    need(min(x1 - x0, y1 - y0), "Act.a", "tie width", minimum=max(d["Act.a"], d["Cnt.a"] + 2 * d["Cnt.c"]))
    shapes = [rect("Activ", x0, y0, x1, y1)]
    margin = d["Cnt.c"]
    if x1 - x0 >= y1 - y0:
        shapes += contact_row((y0 + y1) // 2, x0 + margin, x1 - margin, d)
    else:
        shapes += contact_column((x0 + x1) // 2, y0 + margin, y1 - margin, d)[0]
    metal_half = tech.metal_width("Metal1") // 2
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) // 2
        shapes.append(rect("Metal1", x0, y - metal_half, x1, y + metal_half))
    else:
        x = (x0 + x1) // 2
        shapes.append(rect("Metal1", x - metal_half, y0, x + metal_half, y1))
    if kind == "ptap":
        grow = d["pSD.c1"]
        shapes.append(rect("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    elif kind != "ntap":
        raise RuleError(f"unknown tie {kind}")
    return shapes


# MIM UNIT
def mim_plan(side, d=None):
    d = d or tech.dims()
    need(side, "MIM.a", "MIM side", minimum=d["MIM.a"])
    area = (side / 1000) ** 2
    if area < tech.rule_um("MIM.f"):
        raise RuleError(f"MIM area {area:g} um2 is under MIM.f")
    tech.at_most(area, "MIM.g", "MIM area (um2)", tech.rule_um("MIM.g"))
    return side


def mim_shapes(side, x0=0, y0=0, d=None):
    """One cap_cmim: MIM on Metal5, TopVia1 over it, TopMetal1 across the vias. Metal5 and TopMetal1 are left to the array."""
    d = d or tech.dims()
    mim_plan(side, d)
    shapes = [rect("MIM", x0, y0, x0 + side, y0 + side)]
    size, space, enclosure = d["TV1.a"], 2 * d["TV1.b"], d["MIM.d"]
    count = (side - 2 * enclosure + space) // (size + space)
    span = count * size + (count - 1) * space
    start = tech.snap((side - span) / 2, up=False)
    if start < enclosure:
        raise RuleError("TopVia1 array breaks MIM.d")
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * (size + space), y0 + start + j * (size + space)
            shapes.append(rect("TopVia1", x, y, x + size, y + size))
    return shapes
