import copy
import math
from pathlib import Path

import pytest

from pumpgen.layout import devices, rings
from pumpgen.layout import technology as tech
from pumpgen.netlist import build, sizing
from pumpgen.layout.technology import PITCH, RuleError

ROOT = Path(__file__).resolve().parents[1]
GRID = tech.grid_nm()
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
GATE = [(NMOS, "Gat.a3"), (PMOS, "Gat.a4")]


def shapes_on(shapes, layer):
    return [shape for shape in shapes if shape.layer[0] == layer]


def half_side(shape):
    (x0, y0), (x1, y1) = shape.xy.tolist()
    assert x1 - x0 == y1 - y0
    return (x1 - x0) // 2


# GATE LENGTH
@pytest.mark.parametrize("kind, rule_name", GATE)
def test_gate_length_drawn_rule(kind, rule_name):
    length = tech.rule(rule_name)
    with pytest.raises(RuleError, match=f"under {rule_name}"):
        devices.mos_plan(kind, 1000, length - GRID, 1, rated=False)
    assert devices.mos_plan(kind, 1000, length, 1, rated=False).l == length


@pytest.mark.parametrize("kind, rule_name", GATE)
def test_gate_length_rated(kind, rule_name):
    length = tech.RATED_L[kind]
    assert length >= tech.rule(rule_name)
    with pytest.raises(RuleError, match="rated"):
        devices.mos_plan(kind, 1000, length - GRID, 1)
    assert devices.mos_plan(kind, 1000, length, 1).l == length


@pytest.mark.parametrize("kind, rule_name", GATE)
def test_gate_length_centred(kind, rule_name):
    with pytest.raises(RuleError, match="multiple"):
        devices.mos_plan(kind, 1000, tech.rule(rule_name) + GRID, 1, rated=False)


def test_unknown_device():
    with pytest.raises(RuleError, match="unknown device"):
        devices.mos_plan("nokit_nmos", 1000, 600, 1)


# FINGER WIDTH
@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_width_under_active_rule(kind):
    with pytest.raises(RuleError, match="under Act.a"):
        devices.mos_plan(kind, tech.rule("Act.a") - GRID, 600, 1)


@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_width_widened_active_rule(kind):
    d = tech.dims({"Act.a": 3 * PITCH})
    with pytest.raises(RuleError, match="under Act.a"):
        devices.mos_plan(kind, 3 * PITCH - GRID, 600, 1, d=d)
    assert devices.mos_plan(kind, 3 * PITCH, 600, 1, d=d).rows == 3


@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_width_in_tracks(kind):
    with pytest.raises(RuleError, match="tracks"):
        devices.mos_plan(kind, 2 * PITCH - GRID, 600, 1)
    assert devices.mos_plan(kind, 2 * PITCH, 600, 1).rows == 2
    with pytest.raises(RuleError, match="tracks"):
        devices.mos_plan(kind, 3 * PITCH + GRID, 600, 1)
    assert devices.mos_plan(kind, 3 * PITCH, 600, 1).rows == 3


def test_width_one_track():
    with pytest.raises(RuleError, match="two at least"):
        devices.mos_plan(NMOS, PITCH, 600, 1)


# FINGERS
@pytest.mark.parametrize("fingers", [0, -1, 1.0, 2.5])
def test_fingers_refused(fingers):
    with pytest.raises(RuleError, match="finger"):
        devices.mos_plan(NMOS, 1000, 600, fingers)


def test_one_finger():
    plan = devices.mos_plan(NMOS, 1000, 600, 1)
    assert plan.nf == 1
    assert len(plan.columns) == 2


def test_fingers_bool():
    with pytest.raises(RuleError, match="finger"):
        devices.mos_plan(NMOS, 1000, 600, True)


# MIM UNIT
def test_mim_side_under_rule():
    with pytest.raises(RuleError, match="under MIM.a"):
        devices.mim_plan(tech.rule("MIM.a") - GRID)


def test_mim_side_widened_rule():
    d = tech.dims({"MIM.a": 2000})
    with pytest.raises(RuleError, match="under MIM.a"):
        devices.mim_plan(2000 - GRID, d)
    assert devices.mim_plan(2000, d) == 2000


def test_mim_smallest_area():
    side = tech.snap(math.sqrt(tech.rule_um("MIM.f")) * 1000)
    assert ((side - GRID) / 1000) ** 2 < tech.rule_um("MIM.f") <= (side / 1000) ** 2
    with pytest.raises(RuleError, match="MIM.f"):
        devices.mim_plan(side - GRID)
    assert devices.mim_plan(side) == side


def test_mim_largest_area():
    side = tech.snap(math.sqrt(tech.rule_um("MIM.g")) * 1000, up=False)
    with pytest.raises(RuleError, match="MIM.g"):
        devices.mim_plan(side + GRID)
    assert devices.mim_plan(side) == side


def test_mim_smallest_unit_draws():
    side = tech.snap(math.sqrt(tech.rule_um("MIM.f")) * 1000)
    shapes = devices.mim_shapes(side)
    assert len(shapes_on(shapes, "MIM")) == 1
    assert len(shapes_on(shapes, "TopVia1")) >= 1


# MIM ARRAY
def cap_sizing(**changes):
    found = {"cell": "cap_probe", "kind": "cap_array", "unit": 5000, "gap": 600, "columns": 2, "rows": 1}
    found.update(changes)
    return found


def test_array_gap():
    gap = tech.rule("MIM.b")
    with pytest.raises(RuleError, match="MIM.b"):
        build.draw(cap_sizing(gap=gap - GRID))
    assert build.draw(cap_sizing(gap=gap)).name == "cap_probe"


def test_array_gap_widened_rule():
    rules = {"MIM.b": 700}
    with pytest.raises(RuleError, match="MIM.b"):
        build.draw(cap_sizing(gap=700 - GRID, rules=rules))
    build.draw(cap_sizing(gap=700, rules=rules))


def test_array_rules_from_file():
    found = sizing.read(Path(__file__).parent / "cases" / "sizing" / "rules" / "cap_stage.yaml")
    with pytest.raises(RuleError, match="MIM.b"):
        build.draw(found)
    build.draw(dict(found, gap=found["rules"]["MIM.b"]))


@pytest.mark.parametrize("columns, rows", [(0, 1), (1, 0)])
def test_array_empty(columns, rows):
    with pytest.raises(RuleError, match="one unit"):
        build.draw(cap_sizing(columns=columns, rows=rows))


@pytest.mark.parametrize("name", ["MIM.b", "MIM.c", "MIM.d", "TV1.b", "TV1.d"])
def test_array_rules_override(name):
    with pytest.raises(RuleError, match=name):
        build.draw(cap_sizing(rules={name: tech.rule(name) - GRID}))
    build.draw(cap_sizing(rules={name: tech.rule(name)}))


# WELL MARGINS
def margin_bounds(d):
    """Lowest and highest NWell edge outside the PMOS box, worked out from the ring geometry."""
    ring_half = d["Cnt.a"] / 2 + d["Cnt.c"]  # half the Activ of a tie ring
    ntap_outer = PITCH / 2 + ring_half  # n+ ring on the first track outside the box
    ptap_inner = (rings.SUBSTRATE_RING - 0.5) * PITCH - ring_half  # p+ ring further out
    return round(ntap_outer + d["NW.e1"]), round(ptap_inner - d["NW.f1"])


@pytest.mark.parametrize("overrides", [{}, {"NW.e1": 800}, {"NW.f1": 700}, {"Cnt.c": 100}],
                         ids=["kit", "NW.e1", "NW.f1", "Cnt.c"])
def test_well_margins(overrides):
    d = tech.dims(overrides)
    lowest, highest = margin_bounds(d)
    assert lowest <= highest
    with pytest.raises(RuleError, match="NW.e1"):
        rings.well_margins(d, lowest - GRID)
    assert rings.well_margins(d, lowest) == lowest
    assert rings.well_margins(d, highest) == highest
    with pytest.raises(RuleError, match="NW.f1"):
        rings.well_margins(d, highest + GRID)


def test_default_well_edge():
    lowest, highest = margin_bounds(tech.dims())
    edge = rings.WELL_MARGIN * PITCH // 2
    assert rings.well_margins(tech.dims()) == edge
    assert lowest <= edge <= highest


# STAGE RULE OVERRIDES
@pytest.fixture(scope="module")
def stage1():
    return sizing.read(ROOT / "design" / "stage1.yaml")


@pytest.mark.parametrize("name", ["Cnt.b", "Cnt.f", "Gat.d", "M1.c1", "V1.c1", "pSD.c1", "NW.e1", "TGO.a"])
def test_stage_rules_override(stage1, name):
    found = copy.deepcopy(stage1)
    found["rules"] = {name: tech.rule(name) - GRID}
    with pytest.raises(RuleError, match=name):
        build.draw(found)
    found["rules"] = {name: tech.rule(name)}
    assert build.draw(found).name == "stage1"


def test_stage_rules_widen_well(stage1):
    # Widening NW.e1 in a sizing file must be held against the fixed well edge.
    edge = rings.WELL_MARGIN * PITCH // 2
    lowest, _ = margin_bounds(tech.dims())
    widest = tech.rule("NW.e1") + edge - lowest
    found = copy.deepcopy(stage1)
    found["rules"] = {"NW.e1": widest + GRID}
    with pytest.raises(RuleError, match="NW.e1"):
        build.draw(found)
    found["rules"] = {"NW.e1": widest}
    build.draw(found)


def test_stage_rules_unknown(stage1):
    found = dict(stage1, rules={"M9.a": 500})
    with pytest.raises(RuleError, match="no drawn dimension"):
        build.draw(found)


def test_stage_unknown_diode(stage1):
    with pytest.raises(RuleError, match="diode"):
        build.draw(dict(stage1, diode="sg13_lv_nmos"))


# LARGER OF TWO RULES
VIA_PADS = [  # cut, metal, enclosure rule, endcap rule
    (cut, metal, enclosure, tech.ENDCAP[metal])
    for cut, (lower, upper, _, low_rule, up_rule) in tech.VIAS.items()
    for metal, enclosure in ((lower, low_rule), (upper, up_rule))
    if metal in tech.ENDCAP
]


@pytest.mark.parametrize("cut, metal, enclosure, endcap", VIA_PADS)
@pytest.mark.parametrize("enclosure_value, endcap_value", [(120, 80), (80, 130)])
def test_via_pad_follows_larger(cut, metal, enclosure, endcap, enclosure_value, endcap_value):
    assert enclosure != endcap
    half = tech.rule(tech.VIAS[cut][2]) // 2
    shapes = tech.via_rects(cut, 1000, 2000, d={enclosure: enclosure_value, endcap: endcap_value})
    pad = shapes_on(shapes, metal)[0]
    assert half_side(pad) == half + max(enclosure_value, endcap_value)
    assert pad.xy.tolist()[0] == [1000 - half_side(pad), 2000 - half_side(pad)]


def test_via_pad_meets_metal1_area():
    # With small enclosures the Metal1 pad grows to the square that meets M1.d.
    shapes = tech.via_rects("Via1", d={"V1.c": 10, "V1.c1": 10})
    side = 2 * half_side(shapes_on(shapes, "Metal1")[0])
    assert side == tech.snap(math.sqrt(tech.rule_um("M1.d")) * 1000)
    assert (side / 1000) ** 2 >= tech.rule_um("M1.d")
    assert side / 2 > tech.rule("V1.a") // 2 + 10


@pytest.mark.parametrize("enclosure, expected", [(420, "width"), (1000, "pad")])
def test_top_via_pad_against_width(enclosure, expected):
    half = tech.rule("TV1.a") // 2
    width = tech.metal_width("TopMetal1") // 2
    shapes = tech.via_rects("TopVia1", d={"TV1.d": enclosure})
    found = half_side(shapes_on(shapes, "TopMetal1")[0])
    if expected == "width":
        assert half + enclosure < width
        assert found == width
    else:
        assert half + enclosure > width
        assert found == half + enclosure


@pytest.mark.parametrize("metal, rule_name", [("Metal2", "M2.a"), ("Metal4", "M4.a"), ("Metal1", "M1.a")])
def test_metal_width_follows_larger(monkeypatch, metal, rule_name):
    rule = tech.rule(rule_name)
    monkeypatch.setitem(tech.WIDTH, metal, rule - 50)
    assert tech.metal_width(metal) == rule
    monkeypatch.setitem(tech.WIDTH, metal, rule + 100)
    assert tech.metal_width(metal) == rule + 100


@pytest.mark.parametrize("endcap, expected", [(50, "contact"), (10, "width")])
def test_ring_corner_follows_larger(endcap, expected):
    d = dict(tech.dims(), **{"M1.c1": endcap})
    metal = tech.metal_width("Metal1") // 2
    contact = d["Cnt.a"] // 2 + endcap
    corner = contact if expected == "contact" else metal
    assert corner == max(metal, contact) and metal != contact
    shapes = rings.ring_shapes("ntap", 2, 2, d=d)
    bottom = shapes_on(shapes, "Metal1")[0]
    (x0, y0), (x1, y1) = bottom.xy.tolist()
    assert x0 == -PITCH // 2 - corner
    assert x1 == 2 * PITCH + PITCH // 2 + corner
    assert y1 - y0 == 2 * metal


@pytest.mark.parametrize("overrides, limit", [({}, "contact"), ({"Act.a": 400}, "Act.a")])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tie_width_follows_larger(overrides, limit, kind):
    d = tech.dims(overrides)
    contact = d["Cnt.a"] + 2 * d["Cnt.c"]
    narrowest = contact if limit == "contact" else d["Act.a"]
    assert narrowest == max(contact, d["Act.a"]) and contact != d["Act.a"]
    for x1, y1 in ((narrowest - GRID, 2000), (2000, narrowest - GRID)):
        with pytest.raises(RuleError, match="tie width"):
            devices.tie_shapes(kind, 0, 0, x1, y1, d)
    for x1, y1 in ((narrowest, 2000), (2000, narrowest)):
        assert shapes_on(devices.tie_shapes(kind, 0, 0, x1, y1, d), "Activ")
