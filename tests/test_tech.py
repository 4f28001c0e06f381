import json
import os
from pathlib import Path

import pytest

from pumpgen.layout import technology as tech
from pumpgen.layout.technology import RuleError, TechError

CASES = Path(__file__).parent / "cases" / "tech"
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
KIT_MAP = KLAYOUT / "tech" / "sg13g2.map"
KIT_LYP = KLAYOUT / "tech" / "sg13g2.lyp"
DECK = KLAYOUT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
DEVICE_TABLE = KLAYOUT / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


@pytest.fixture(scope="module")
def deck():
    return json.loads(DECK.read_text())["drc_rules"]


@pytest.fixture(scope="module")
def grid():
    return tech.grid_nm()


# LAYER MAP
@pytest.mark.parametrize("layer, purpose, expected", [
    ("Metal1", "drawing", (8, 0)),
    ("Metal1", "pin", (8, 2)),
    ("Metal1", "obs", (8, 4)),
    ("Metal1", "filler", (8, 22)),
    ("Metal1", "label", (8, 25)),
    ("Via1", "drawing", (19, 0)),
    ("Metal2", "drawing", (10, 0)),
    ("Metal2", "label", (10, 25)),
    ("Metal3", "pin", (30, 2)),
    ("Metal5", "drawing", (67, 0)),
    ("TopVia1", "drawing", (125, 0)),
    ("TopMetal1", "drawing", (126, 0)),
    ("TopMetal1", "pin", (126, 2)),
    ("TopMetal1", "label", (126, 25)),
])
def test_kit_map(layer, purpose, expected):
    assert tech.read_layer_map(KIT_MAP)[(layer, purpose)] == expected


def test_kit_layer_properties():
    table = tech.read_layer_properties(KIT_LYP)
    assert table[("Activ", "drawing")] == (1, 0)
    assert table[("GatPoly", "drawing")] == (5, 0)
    assert table[("Cont", "drawing")] == (6, 0)
    assert table[("NWell", "drawing")] == (31, 0)
    assert table[("MIM", "drawing")] == (36, 0)
    assert table[("Metal1", "label")] == (8, 1)


def test_map_labels_win_over_lyp():
    # The lyp calls 8/1 Metal1.label, but the kit LVS reads Metal1 text from 8/25 as the map does.
    assert tech.gds_layer("Metal1", "label") == (8, 25)
    assert tech.gds_layer("TopMetal1", "label") == (126, 25)
    assert tech.gds_layer("Activ") == (1, 0)
    assert tech.gds_layer("ThickGateOx") == (44, 0)


@pytest.mark.parametrize("layer, purpose", [("Metal9", "drawing"), ("Metal1", "nopurpose")])
def test_unknown_layer(layer, purpose):
    with pytest.raises(TechError, match=layer):
        tech.gds_layer(layer, purpose)


def test_map_purposes():
    assert tech.read_layer_map(CASES / "good.map") == {
        ("Metal1", "drawing"): (8, 0),
        ("Metal1", "pin"): (8, 2),
        ("Metal1", "obs"): (8, 4),
        ("Metal1", "filler"): (8, 22),
        ("Metal1", "label"): (8, 25),
        ("Via1", "drawing"): (19, 0),
        ("Via1", "type7"): (19, 7),
    }


@pytest.mark.parametrize("name, line", [("garbled.map", 3), ("letters.map", 1)])
def test_garbled_map(name, line):
    with pytest.raises(TechError, match=rf"{name}:{line}:"):
        tech.read_layer_map(CASES / name)


@pytest.mark.parametrize("name", ["empty.map", "comments.map"])
def test_empty_map(name):
    with pytest.raises(TechError, match="no layers"):
        tech.read_layer_map(CASES / name)


@pytest.mark.parametrize("name", ["garbled.lyp", "unnamed.lyp", "no_layers.lyp"])
def test_garbled_layer_properties(name):
    with pytest.raises(TechError):
        tech.read_layer_properties(CASES / name)


# KIT LOCATION
def test_missing_layer_files(tmp_path):
    with pytest.raises(TechError, match="does not exist"):
        tech.read_layer_map(tmp_path / "absent.map")
    with pytest.raises(TechError, match="do not exist"):
        tech.read_layer_properties(tmp_path / "absent.lyp")


def test_pdk_root_unset(fresh_kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        tech.layers()
    with pytest.raises(TechError, match="PDK_ROOT"):
        tech.rule("M1.a")


def test_pdk_root_without_kit(fresh_kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="does not exist"):
        tech.layers()
    with pytest.raises(TechError, match="does not exist"):
        tech.rule("M1.a")


def test_wrong_kit_name(fresh_kit, monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(TechError, match="nokit"):
        tech.gds_layer("Metal1")


def test_kit_without_files(fresh_kit, monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="kit file"):
        tech.layers()
    with pytest.raises(TechError, match="kit file"):
        tech.rule_um("grid")


# RULE VALUES
DECK_KEYS = {
    "M1.a": "M1_a", "M1.b": "M1_b", "M1.c1": "M1_c1",
    "M2.a": "Mn_a", "M3.b": "Mn_b", "M4.a": "Mn_a", "M5.b": "Mn_b",
    "V1.a": "V1_a", "V1.c": "V1_c", "V1.c1": "V1_c1", "V2.a": "Vn_a", "V3.c": "Vn_c", "V4.c1": "Vn_c1",
    "TV1.a": "TV1_a", "TV1.b": "TV1_b", "TV1.c": "TV1_c", "TV1.d": "TV1_d", "TM1.a": "TM1_a", "TM1.b": "TM1_b",
    "Act.a": "Act_a", "Cnt.a": "Cnt_a", "Cnt.b": "Cnt_b", "Cnt.f": "Cnt_f",
    "Gat.a3": "Gat_a3", "Gat.a4": "Gat_a4", "Gat.d": "Gat_d",
    "pSD.c1": "pSD_c1", "pSD.i1": "pSD_i1", "TGO.a": "TGO_a",
    "NW.e1": "NW_e1", "NW.f1": "NW_f1", "NBL.f": "NBL_f",
    "MIM.a": "Mim_a", "MIM.b": "Mim_b", "MIM.c": "Mim_c", "MIM.d": "Mim_d",
}


@pytest.mark.parametrize("name, key", DECK_KEYS.items())
def test_rule_from_deck(name, key, deck):
    assert tech.rule_um(name) == deck[key]
    assert tech.rule(name) == round(deck[key] * 1000)


def test_grid_from_deck(deck):
    assert tech.grid_nm() == round(deck["grid"] * 1000)


@pytest.mark.parametrize("name, key", [("MIM.f", "Mim_f"), ("MIM.g", "Mim_g"), ("M1.d", "M1_d"), ("M3.d", "Mn_d")])
def test_area_rule_in_um2(name, key, deck):
    assert tech.rule_um(name) == deck[key]


def test_rule_only_in_device_table(deck):
    # The deck has no Mn_c1, so Metal2 to Metal5 endcaps come from the device generators' table.
    assert "Mn_c1" not in deck
    table = json.loads(DEVICE_TABLE.read_text())["techParams"]
    assert tech.rule("M2.c1") == round(table["Mn_c1"] * 1000)


@pytest.mark.parametrize("name", ["M1.zz", "MIM.zz", "Metal1.a", "Gat.a9"])
def test_unknown_rule(name):
    with pytest.raises(TechError, match="no rule"):
        tech.rule(name)


def test_rule_not_a_length(monkeypatch):
    monkeypatch.setattr(tech, "_rules", lambda: {"LBE_h": "No value", "grid": 0.005})
    with pytest.raises(TechError, match="not a length"):
        tech.rule("LBE.h")


# SNAPPING
def test_snap_on_grid(grid):
    on = 200 * grid
    assert tech.snap(on) == on
    assert tech.snap(on, up=False) == on
    assert tech.snap(float(on)) == on


def test_snap_off_grid(grid):
    on = 200 * grid
    assert tech.snap(on + 1) == on + grid
    assert tech.snap(on + 1, up=False) == on
    assert tech.snap(on - 1) == on
    assert tech.snap(on - 1, up=False) == on - grid
    assert tech.snap(on + grid / 2, up=False) == on


def test_snap_negative(grid):
    assert tech.snap(-1) == 0
    assert tech.snap(-1, up=False) == -grid


def test_snap_own_step():
    assert tech.snap(501, step=500) == 1000
    assert tech.snap(999, step=500, up=False) == 500


# LIMITS
def test_need(grid):
    bound = tech.rule("Cnt.b")
    with pytest.raises(RuleError, match="under Cnt.b"):
        tech.need(bound - grid, "Cnt.b", "contact space")
    assert tech.need(bound, "Cnt.b", "contact space") == bound
    assert tech.need(bound + grid, "Cnt.b", "contact space") == bound + grid


def test_need_off_grid(grid):
    bound = tech.rule("Cnt.b")
    with pytest.raises(RuleError, match="grid"):
        tech.need(bound + 1, "Cnt.b", "contact space")


def test_need_own_minimum(grid):
    with pytest.raises(RuleError, match="under Act.a"):
        tech.need(1000 - grid, "Act.a", "finger width", minimum=1000)
    assert tech.need(1000, "Act.a", "finger width", minimum=1000) == 1000


def test_at_most():
    limit = tech.rule_um("MIM.g")
    assert tech.at_most(limit, "MIM.g", "MIM area", limit) == limit
    with pytest.raises(RuleError, match="over MIM.g"):
        tech.at_most(limit + 1e-6, "MIM.g", "MIM area", limit)
    with pytest.raises(RuleError, match="over MIM.g"):
        tech.at_most(limit + 1, "MIM.g", "MIM area", limit)


# DRAWN DIMENSIONS
def test_dims_defaults():
    assert tech.dims() == {name: tech.rule(name) for name in tech.DRAWN}
    assert tech.dims(None) == tech.dims({})


@pytest.mark.parametrize("name", tech.DRAWN)
def test_dims_under_rule(name, grid):
    with pytest.raises(RuleError, match=name):
        tech.dims({name: tech.rule(name) - grid})


@pytest.mark.parametrize("name", tech.DRAWN)
def test_dims_at_rule(name):
    assert tech.dims({name: tech.rule(name)})[name] == tech.rule(name)


@pytest.mark.parametrize("name", tech.DRAWN)
def test_dims_off_grid(name):
    with pytest.raises(RuleError, match="grid"):
        tech.dims({name: tech.rule(name) + 1})


@pytest.mark.parametrize("name", sorted(tech.EXACT))
def test_dims_cut_over_rule(name, grid):
    with pytest.raises(RuleError, match="exactly"):
        tech.dims({name: tech.rule(name) + grid})


@pytest.mark.parametrize("name", sorted(set(tech.DRAWN) - tech.EXACT))
def test_dims_widened(name, grid):
    found = tech.dims({name: tech.rule(name) + grid})
    assert found[name] == tech.rule(name) + grid
    assert {key: value for key, value in found.items() if key != name} == \
        {key: tech.rule(key) for key in tech.DRAWN if key != name}


@pytest.mark.parametrize("name", ["M1.zz", "M1.a", "cnt.b"])
def test_dims_unknown_name(name):
    with pytest.raises(RuleError, match="no drawn dimension"):
        tech.dims({name: 1000})


# GRIDS
ROUTING = {  # grid: (vertical metal, horizontal metal, cut, pitch)
    "m1m2": ("Metal1", "Metal2", "Via1", tech.PITCH),
    "m3m2": ("Metal3", "Metal2", "Via2", tech.PITCH),
    "m3m4": ("Metal3", "Metal4", "Via3", tech.PITCH),
    "m5m4": ("Metal5", "Metal4", "Via4", tech.PITCH),
    "m5tm1": ("Metal5", "TopMetal1", "TopVia1", tech.TOP_PITCH),
}


def test_grid_names():
    assert set(tech.grids()) == {"placement", *ROUTING}


def test_pitches():
    assert tech.PITCH == 500
    assert tech.TOP_PITCH == tech.rule("TM1.a") + tech.rule("TM1.b")


@pytest.mark.parametrize("index", [-3, 0, 1, 7])
def test_placement_grid(index):
    placement = tech.grids()["placement"]
    assert placement.xy[index, index].tolist() == [index * 500, index * 500]
    assert placement.mn[[index * 500, index * 500]].tolist() == [index, index]


@pytest.mark.parametrize("index", [-2, 0, 3])
@pytest.mark.parametrize("name", ROUTING)
def test_routing_tracks(name, index):
    pitch = ROUTING[name][3]
    routing = tech.grids()[name]
    centre = round((index + 0.5) * pitch)
    assert routing.xy[index, index].tolist() == [centre, centre]
    assert routing.mn[[centre, centre]].tolist() == [index, index]
    assert routing.vgrid.elements.tolist() == [pitch // 2]
    assert routing.hgrid.elements.tolist() == [pitch // 2]
    assert routing.vgrid.range.tolist() == [0, pitch]


@pytest.mark.parametrize("name", ROUTING)
def test_routing_layers(name):
    vertical, horizontal, cut, _ = ROUTING[name]
    routing = tech.grids()[name]
    assert routing.vlayer[0].tolist() == [vertical, "drawing"]
    assert routing.hlayer[0].tolist() == [horizontal, "drawing"]
    assert routing.pin_vlayer[0].tolist() == [vertical, "pin"]
    assert routing.pin_hlayer[0].tolist() == [horizontal, "pin"]
    assert routing.viamap[0, 0].name == f"via_{cut}"
    assert routing.vwidth[0] == tech.metal_width(vertical)
    assert routing.hwidth[0] == tech.metal_width(horizontal)


@pytest.mark.parametrize("metal, rule_name", [("Metal1", "M1.a"), ("Metal2", "M2.a"), ("Metal5", "M5.a"),
                                              ("TopMetal1", "TM1.a")])
def test_metal_width_meets_rule(metal, rule_name):
    assert tech.metal_width(metal) >= tech.rule(rule_name)
