import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import laygo2.object.grid as lgrid
import laygo2.object.physical as lphys
import laygo2.object.template as ltemplate

KIT = "ihp-sg13g2"
NM = 1  # database unit of every generator
PITCH = 500  # routing track and placement pitch, Metal1 to Metal4
TOP_PITCH = 3280  # TopMetal1 tracks (TM1.a + TM1.b)
MAP_PURPOSES = {0: "drawing", 2: "pin", 4: "obs", 22: "filler", 25: "label"}


class TechError(Exception):
    """A kit file that is missing or can't be read."""


class RuleError(ValueError):
    """A generator input that would break a layout rule."""


# KIT FILES
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"{path} does not exist")
    return path


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise TechError(f"kit file {path} does not exist")
    return path


def read_layer_map(path):
    """{(layer name, purpose): (GDS layer, datatype)} from a stream layer map such as sg13g2.map."""
    table = {}
    if not Path(path).is_file():
        raise TechError(f"layer map {path} does not exist")
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise TechError(f"{path}:{number}: can't read layer map line {line.strip()!r}")
        name, uses, layer, datatype = words[0], words[1], int(words[2]), int(words[3])
        if name == "NAME":
            name, uses = uses.split("/")[0], "NAME"
        purpose = "label" if uses == "NAME" else MAP_PURPOSES.get(datatype, f"type{datatype}")
        table.setdefault((name, purpose), (layer, datatype))
    if not table:
        raise TechError(f"{path} holds no layers")
    return table


def read_layer_properties(path):
    """{(layer name, purpose): (GDS layer, datatype)} from a KLayout .lyp file."""
    if not Path(path).is_file():
        raise TechError(f"layer properties {path} do not exist")
    text = Path(path).read_text()
    pairs = re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text)
    if not pairs:
        raise TechError(f"{path} holds no named layers")
    table = {}
    for name, source in pairs:
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if "." not in name or not found:
            raise TechError(f"{path}: can't read layer {name!r} at {source!r}")
        layer, purpose = name.split(".", 1)
        table[(layer, purpose)] = (int(found.group(1)), int(found.group(2)))
    return table


def read_rules(path, section="drc_rules"):
    """Rule values in um, keyed as the kit keys them (NW_c1, Mim_d)."""
    try:
        rules = json.loads(Path(path).read_text())[section]
    except (OSError, ValueError, KeyError) as error:
        raise TechError(f"can't read rule values from {path}: {error}") from None
    return rules


@lru_cache(maxsize=None)
def layers():
    table = read_layer_properties(kit_file("libs.tech/klayout/tech/sg13g2.lyp"))
    table.update(read_layer_map(kit_file("libs.tech/klayout/tech/sg13g2.map")))
    return table


@lru_cache(maxsize=None)
def _rules():
    """The deck's values first, then the device generators' table for the rules that the deck keys by group (V1_c)."""
    table = read_rules(kit_file("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"), "techParams")
    table.update(read_rules(kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")))
    return table


def gds_layer(name, purpose="drawing"):
    try:
        return layers()[(name, purpose)]
    except KeyError:
        raise TechError(f"the kit has no layer {name}.{purpose}") from None


# RULE VALUES
def rule_um(name):
    """A rule value by its name in the layout rules (MIM.c, TV1.d, NBL.f)."""
    table = _rules()
    key = re.sub(r"^(M|V)[2-5]_", r"\1n_", name.replace(".", "_"))
    if key not in table:
        folded = {each.lower(): each for each in table}
        if key.lower() not in folded:
            raise TechError(f"the kit's deck has no rule {name}")
        key = folded[key.lower()]
    value = table[key]
    if not isinstance(value, (int, float)):
        raise TechError(f"rule {name} is not a length: {value!r}")
    return float(value)


def rule(name):
    """A rule value in nm, on the manufacturing grid."""
    return snap(round(rule_um(name) * 1000))


def grid_nm():
    return round(rule_um("grid") * 1000)


def snap(value, step=None, up=True):
    step = step or grid_nm()
    if up:
        return int(math.ceil(value / step - 1e-9) * step)
    return int(math.floor(value / step + 1e-9) * step)


def need(value, name, what, minimum=None):
    """Refuse an input under a rule value (or under minimum, derived from rules)."""
    bound = rule(name) if minimum is None else minimum
    if value < bound:
        raise RuleError(f"{what} of {value / 1000:g} um is under {name} ({bound / 1000:g} um)")
    if value % grid_nm():
        raise RuleError(f"{what} of {value / 1000:g} um is off the {grid_nm()} nm grid")
    return value


def at_most(value, name, what, maximum):
    if value > maximum:
        raise RuleError(f"{what} of {value:g} is over {name} ({maximum:g})")
    return value


# DRAWN DIMENSIONS
DRAWN = ["Act.a", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Gat.c", "Gat.d", "M1.c1", "V1.a", "V1.c1",
         "pSD.c", "pSD.c1", "pSD.i1", "TGO.a", "NW.e1", "NW.f1", "MIM.a", "MIM.b", "MIM.c", "MIM.d",
         "TV1.a", "TV1.b", "TV1.d"]
EXACT = {"Cnt.a", "V1.a", "TV1.a"}  # cuts drawn at exactly their size


def dims(overrides=None):
    """The rule values that the generators draw with, in nm; an override may widen one but never go under its rule."""
    found = {name: rule(name) for name in DRAWN}
    for name, value in (overrides or {}).items():
        if name not in found:
            raise RuleError(f"no drawn dimension is named {name}")
        need(value, name, f"drawn {name}")
        if name in EXACT and value != found[name]:
            raise RuleError(f"{name} is a cut size and is drawn at exactly {found[name] / 1000:g} um")
        found[name] = value
    return found


# Rated lengths for devices that see more than VDD (process specification, sg13_hv VGS 3.3 V)
RATED_L = {"sg13_hv_nmos": 600, "sg13_hv_pmos": 500}
GATE_RULE = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4", "sg13_lv_nmos": "Gat.a", "sg13_lv_pmos": "Gat.a"}


# BURIED LAYER
BURIED_INSIDE = 1000  # the deck grows nBuLay as NWell sized -1.495 um then +0.495 um, so 1 um inside wells about 3 um wide


# VIA TEMPLATES
VIAS = {  # cut layer: (lower metal, upper metal, cut rule, lower enclosure, upper enclosure)
    "Via1": ("Metal1", "Metal2", "V1.a", "V1.c", "V1.c"),
    "Via2": ("Metal2", "Metal3", "V2.a", "V2.c", "V2.c"),
    "Via3": ("Metal3", "Metal4", "V3.a", "V3.c", "V3.c"),
    "Via4": ("Metal4", "Metal5", "V4.a", "V4.c", "V4.c"),
    "TopVia1": ("Metal5", "TopMetal1", "TV1.a", "TV1.c", "TV1.d"),
}
ENDCAP = {"Metal1": "V1.c1", "Metal2": "V2.c1", "Metal3": "V3.c1", "Metal4": "V4.c1"}


def via_rects(cut, x=0, y=0, d=None):
    """The cut and its two landing pads, centred on (x, y); each pad keeps its endcap in both directions."""
    lower, upper, size_rule, low_rule, up_rule = VIAS[cut]
    value = (lambda name: d[name] if d and name in d else rule(name))
    half = value(size_rule) // 2
    shapes = [lphys.Rect(xy=[[x - half, y - half], [x + half, y + half]], layer=[cut, "drawing"])]
    for metal, enclosure in ((lower, low_rule), (upper, up_rule)):
        pad = half + max(value(enclosure), value(ENDCAP[metal]) if metal in ENDCAP else 0)
        width = max(pad, metal_width(metal) // 2, square_half(metal))
        shapes.append(lphys.Rect(xy=[[x - width, y - width], [x + width, y + width]], layer=[metal, "drawing"]))
    return shapes


def via_template(cut):
    def bbox(params):
        return np.array([[0, 0], [0, 0]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {f"{cut}_{n}": shape for n, shape in enumerate(via_rects(cut))}
        return lphys.VirtualInstance(name=name, libname="pumpgen", cellname=f"via_{cut}", xy=np.array([0, 0]),
                                     native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                                     unit_size=np.array([0, 0]), pins={}, params=params)

    return ltemplate.UserDefinedTemplate(name=f"via_{cut}", bbox_func=bbox, pins_func=pins, generate_func=generate)


def square_half(metal):
    """Half the side of the smallest square pad that meets the metal's area rule, where it fits the track pitch."""
    area = {"Metal1": "M1.d"}.get(metal)
    return snap(math.sqrt(rule_um(area)) * 500) if area else 0


def min_length(metal, width):
    """Length of a bar of the given width that meets the metal's area rule (M1.d, Mn.d)."""
    area = "M1.d" if metal == "Metal1" else f"M{metal[-1]}.d" if metal[-1] in "2345" else None
    return snap(rule_um(area) * 1e6 / width) if area else 0


# GRIDS
WIDTH = {"Metal1": 220, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200, "TopMetal1": 1640}


def metal_width(metal):
    rule_name = {"Metal1": "M1.a", "TopMetal1": "TM1.a"}.get(metal, f"M{metal[-1]}.a")
    return max(WIDTH[metal], rule(rule_name))


def placement_grid(name="placement", pitch=PITCH):
    """Cell boundaries and device origins lie on its lines."""
    xgrid = lgrid.OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[0])
    ygrid = lgrid.OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[0])
    return lgrid.PlacementGrid(name=name, vgrid=xgrid, hgrid=ygrid)


def routing_grid(vertical, horizontal, pitch=None):
    """Tracks at the centres of the pitch cells: vertical wires on one metal, horizontal on the next, vias where they cross."""
    pitch = pitch or (TOP_PITCH if "TopMetal1" in (vertical, horizontal) else PITCH)
    low, high = sorted((vertical, horizontal), key=METALS.index)
    cut = next(name for name, entry in VIAS.items() if entry[:2] == (low, high))
    xgrid = lgrid.OneDimGrid(name=f"{vertical}_x", scope=[0, pitch], elements=[pitch // 2])
    ygrid = lgrid.OneDimGrid(name=f"{horizontal}_y", scope=[0, pitch], elements=[pitch // 2])
    cm = lgrid.CircularMapping
    extension = {metal: metal_width(metal) // 2 + rule(ENDCAP.get(metal, "V4.c1")) for metal in (vertical, horizontal)}
    via = via_template(cut)
    return lgrid.RoutingGrid(
        name=f"route_{vertical}_{horizontal}", vgrid=xgrid, hgrid=ygrid,
        vwidth=cm([metal_width(vertical)]), hwidth=cm([metal_width(horizontal)]),
        vextension=cm([extension[vertical]]), hextension=cm([extension[horizontal]]),
        vlayer=cm([[vertical, "drawing"]], dtype=object), hlayer=cm([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=cm([[vertical, "pin"]], dtype=object), pin_hlayer=cm([[horizontal, "pin"]], dtype=object),
        viamap=lgrid.CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical",
        vextension0=cm([extension[vertical]]), hextension0=cm([extension[horizontal]]))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


@lru_cache(maxsize=None)
def grids():
    """The project's grids: placement, and routing from Metal1 to TopMetal1."""
    return {
        "placement": placement_grid(),
        "m1m2": routing_grid("Metal1", "Metal2"),
        "m3m2": routing_grid("Metal3", "Metal2"),
        "m3m4": routing_grid("Metal3", "Metal4"),
        "m5m4": routing_grid("Metal5", "Metal4"),
        "m5tm1": routing_grid("Metal5", "TopMetal1"),
    }
