from pathlib import Path

import klayout.db as kdb
import pytest

from pumpgen.layout import devices, export
from pumpgen.layout import technology as tech
from pumpgen.netlist import build, schematic, sizing
from pumpgen.layout.technology import RuleError

CASES = Path(__file__).parent / "cases" / "row"
GRID = 5


def layout_of(found):
    return export.to_layout(build.draw(found), found["cell"])


def region(layout, name, purpose="drawing"):
    layer, datatype = tech.gds_layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# SIZING
def test_row_sizing_reads():
    found = sizing.read(CASES / "toy.yaml")
    assert found["devices"]["header"]["w"] == 2000
    assert found["devices"]["inv_n"]["l"] == 130
    assert list(found["devices"]) == ["inv_n", "inv_p", "header", "enb_p", "enb_n"]


@pytest.mark.parametrize("case, message", [
    ("nmos_body", "body is VSS"),
    ("unused_port", "no device uses port B"),
    ("three_nets", "four nets"),
])
def test_broken_row_sizing(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(CASES / case / "toy.yaml")


# SCHEMATIC
def test_row_schematic():
    found = sizing.read(CASES / "toy.yaml")
    lines = schematic.spice(found, "toy.yaml").splitlines()
    assert lines[1] == ".subckt toy VDD VSS EN A Y"
    assert "XMheader VDDL ENB VDD VDD sg13_hv_pmos w=6u l=0.4u ng=3" in lines
    assert not any(" m=" in line for line in lines)


# LAYOUT
def test_row_layout_labels_every_port():
    layout = layout_of(sizing.read(CASES / "toy.yaml"))
    texts = set()
    layer, datatype = tech.gds_layer("Metal2", "label")
    for shape in layout.top_cell().shapes(layout.find_layer(layer, datatype)).each():
        texts.add(shape.text.string)
    assert texts == {"VDD", "VSS", "EN", "A", "Y"}


def test_thick_oxide_covers_only_hv_devices():
    found = sizing.read(CASES / "toy.yaml")
    layout = layout_of(found)
    oxide = region(layout, "ThickGateOx")
    gates = region(layout, "GatPoly") & region(layout, "Activ")
    assert not gates.is_empty()
    thin = gates - oxide
    thick = gates & oxide
    assert thin.area() > 0 and thick.area() > 0
    space = oxide.separation_check(region(layout, "Activ") - oxide, tech.rule("TGO.b") - GRID)
    assert space.count() == 0


def test_each_nwell_holds_one_oxide():
    layout = layout_of(sizing.read(CASES / "toy.yaml"))
    wells = list(region(layout, "NWell").each())
    assert len(wells) == 2
    oxide = region(layout, "ThickGateOx")
    inside = [not (kdb.Region(well) & oxide).is_empty() for well in wells]
    assert sorted(inside) == [False, True]


def test_one_body_net_per_well():
    found = sizing.read(CASES / "two_wells" / "toy.yaml")
    with pytest.raises(RuleError, match="one body net"):
        build.draw(found)


def test_row_needs_vss():
    found = sizing.read(CASES / "no_vss" / "toy.yaml")
    with pytest.raises(RuleError, match="VSS"):
        build.draw(found)


def toy_with(tmp_path, head="", devices=None):
    text = (CASES / "toy.yaml").read_text().replace("devices:\n", head + "devices:\n")
    for old, replacement in (devices or {}).items():
        text = text.replace(old, replacement)
    (tmp_path / "toy.yaml").write_text(text)
    return sizing.read(tmp_path / "toy.yaml")


def test_sections_follow_their_list(tmp_path):
    found = toy_with(tmp_path, "sections: [thick, thin]\n")
    layout = layout_of(found)
    oxide = region(layout, "ThickGateOx").bbox()
    thin = (region(layout, "Activ") - region(layout, "ThickGateOx")).bbox()
    assert oxide.right < thin.left
    space = region(layout, "ThickGateOx").separation_check(region(layout, "Activ") - region(layout, "ThickGateOx"),
                                                          tech.rule("TGO.b") - GRID)
    assert space.count() == 0


def test_device_names_a_listed_section(tmp_path):
    found = toy_with(tmp_path, devices={"nf: 3}": "nf: 3, section: left}"})
    with pytest.raises(RuleError, match="section left"):
        build.draw(found)


def test_buses_list_holds_every_net(tmp_path):
    found = toy_with(tmp_path, "buses: [VSS, VDD, EN, A, Y, VDDL]\n")
    with pytest.raises(RuleError, match="every net once"):
        build.draw(found)


def test_shared_bus_track_refuses_overlap(tmp_path):
    found = toy_with(tmp_path, "buses: [VSS, VDD, EN, [A, Y], VDDL, ENB]\n")
    with pytest.raises(RuleError, match="share a bus track"):
        build.draw(found)


def test_shared_bus_track_saves_height(tmp_path):
    alone = layout_of(toy_with(tmp_path, "buses: [VSS, VDD, EN, A, Y, VDDL, ENB]\n"))
    # A port runs on to the right edge, so only a net that ends left of it can share its track
    shared = layout_of(toy_with(tmp_path, "buses: [VSS, VDD, [VDDL, EN], A, Y, ENB]\n"))
    assert shared.top_cell().dbbox().height() < alone.top_cell().dbbox().height()


def test_row_refuses_short_hv_gate_when_rated(tmp_path):
    text = (CASES / "toy.yaml").read_text().replace("l: 0.45, nf: 1}", "l: 0.45, nf: 1, rated: true}")
    (tmp_path / "toy.yaml").write_text(text)
    with pytest.raises(RuleError, match="rated"):
        build.draw(sizing.read(tmp_path / "toy.yaml"))


def test_row_refuses_lv_gate_under_rule(tmp_path):
    text = (CASES / "toy.yaml").read_text().replace("l: 0.13, nf: 2}\n  inv_p", "l: 0.125, nf: 2}\n  inv_p")
    (tmp_path / "toy.yaml").write_text(text)
    with pytest.raises(RuleError, match="Gat.a"):
        build.draw(sizing.read(tmp_path / "toy.yaml"))


def test_row_builds(tmp_path):
    cell, gds, netlist = build.build_cell(CASES / "toy.yaml", tmp_path)
    assert cell == "toy" and gds.is_file() and netlist.is_file()


@pytest.mark.parametrize("kind, oxide", [("sg13_lv_nmos", False), ("sg13_lv_pmos", False),
                                         ("sg13_hv_nmos", True), ("sg13_hv_pmos", True)])
def test_device_oxide(kind, oxide):
    from pumpgen.layout import devices

    length = 130 if "lv" in kind else 600
    shapes = devices.mos_shapes(devices.mos_plan(kind, 1000, length, 2, rated=False))
    layers = {shape.layer[0] for shape in shapes}
    assert ("ThickGateOx" in layers) == oxide
    assert ("pSD" in layers) == kind.endswith("pmos")


@pytest.mark.parametrize("length, fails", [(125, True), (130, False)])
def test_lv_gate_length_at_rule(length, fails):
    from pumpgen.layout import devices

    if fails:
        with pytest.raises(RuleError, match="Gat.a"):
            devices.mos_plan("sg13_lv_nmos", 1000, length, 1)
    else:
        assert devices.mos_plan("sg13_lv_nmos", 1000, length, 1).l == length
