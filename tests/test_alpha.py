import shutil
from pathlib import Path

import pytest

from pumpgen.layout import technology as tech
from pumpgen.model import alpha
from pumpgen.model.alpha import AlphaError, Block, Instance

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "alpha"
STAGE_PORTS = ["IN", "OUT", "G", "PD", "PDS", "PU", "WELL", "VSS"]
HAND = {"name": "hand", "process": "tt", "vdd": 1.2, "temp": 27}


def hand_block():
    stage = Instance("first", "stage", "stage", dict(zip(STAGE_PORTS, ["VDD", "N1", "GA", "G2", "VSS", "G2", "WELL1",
                                                                        "VSS"])), index=1)
    array = Instance("cap1", "cap", "cap_array", {"TOP": "N1", "BOT": "CK1"})
    return Block([stage, array], {}, ["VDD", "N1", "VOUT"])


def write_gds(path, boxes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (left, bottom, right, upper) in boxes:
        index = layout.layer(*tech.gds_layer(layer))
        top.shapes(index).insert(db.Box(left * 1000, bottom * 1000, right * 1000, upper * 1000))
    layout.write(str(path))
    return path


# NETLISTS
def test_wiring_takes_block_nets_and_the_substrate():
    stage = alpha.read_netlist(CASES / "stage.spice", "stage")
    drawn = alpha.wiring(stage, {"IN": "VDD", "OUT": "N1", "WELL": "N1", "VSS": "VSS", "G": "GA", "PD": "G2"}, "first")
    assert drawn[("N1", "VSS")] == pytest.approx(5e-15)
    assert drawn[("N1", "VDD")] == pytest.approx(6e-15)
    assert drawn[("GA", "N1")] == pytest.approx(4e-15)
    assert alpha.supply_wiring(drawn, "N1") == pytest.approx(11e-15)

    array = alpha.read_netlist(CASES / "cap.spice")
    drawn = alpha.wiring(array, {"TOP": "N1", "BOT": "CK1"}, "cap1")
    assert drawn == pytest.approx({("CK1", "N1"): 10e-15, ("CK1", "VSS"): 50e-15, ("N1", "VSS"): 10e-15})
    assert alpha.cmim_units(array)[0][3] == pytest.approx({"l": 36.5e-6, "w": 36.5e-6})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AlphaError, match="no such netlist"):
        alpha.read_netlist(tmp_path / "stage1.spice")
    with pytest.raises(AlphaError, match="no such netlist"):
        alpha.estimate(alpha.corners(ROOT / alpha.LIMITS)["tt"], 20e6, block_path=ROOT / alpha.BLOCK,
                       extracted=tmp_path, gds=tmp_path, out=tmp_path)


def test_garbled_line_fails():
    with pytest.raises(AlphaError, match=r"garbled.spice:4: a capacitor needs two nets and a value"):
        alpha.read_netlist(CASES / "garbled.spice")


def test_missing_port_fails():
    with pytest.raises(AlphaError, match="missing WELL"):
        alpha.read_cell(CASES, "no_well", STAGE_PORTS)


def test_netlist_without_its_end_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open TOP BOT\nCw0 TOP BOT 1f\n")
    with pytest.raises(AlphaError, match="no complete subcircuit"):
        alpha.read_netlist(path)


def test_unknown_net_has_no_level():
    block = hand_block()
    block.instances[0].nets["PU"] = "MYSTERY"
    with pytest.raises(AlphaError, match="no level for net MYSTERY"):
        alpha.blocking_levels(block, block.instances[0], {"N1": (1.2, 2.4), "VOUT": (3.3, 3.3)}, 1.2)


# LAYOUT
def test_merged_well_area_and_perimeter(tmp_path):
    path = write_gds(tmp_path / "wells.gds", [("NWell", (0, 0, 10, 4)), ("NWell", (8, 0, 12, 6)), ("Metal1", (0, 0, 1, 1))])
    (area, perimeter), = alpha.nwells(path)
    assert area == pytest.approx(40 + 24 - 8)
    assert perimeter == pytest.approx(2 * (12 + 6))


def test_empty_layout_fails(tmp_path):
    with pytest.raises(AlphaError, match="no drawn cell"):
        alpha.nwells(write_gds(tmp_path / "empty.gds", []))
    with pytest.raises(AlphaError, match="no such layout"):
        alpha.nwells(tmp_path / "none.gds")
    assert alpha.nwells(write_gds(tmp_path / "bare.gds", [("Metal1", (0, 0, 1, 1))])) == []


# LEVELS
def test_output_switch_blocks_with_n1_high():
    block = alpha.read_block(ROOT / alpha.BLOCK)
    levels = {"N1": (1.2, 2.4), "N2": (2.3, 3.5), "VOUT": (3.4, 3.4)}
    output = block.stages()[-1]
    found = alpha.blocking_levels(block, output, levels, 1.2)
    assert found["IN"] == 2.3 and found["OUT"] == found["G"] == found["WELL"] == 3.4
    assert found["PDS"] == 2.4
    assert found["PD"] == pytest.approx(1.2)
    assert found["PU"] == pytest.approx(3.4 - 0.9 * 1.2)
    second = alpha.blocking_levels(block, block.stages()[1], levels, 1.2)
    assert second["IN"] == 1.2 and second["OUT"] == 3.5 and second["PD"] == 0.0 and second["CG"] == 1.2


# HAND CASE
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_hand_alpha_of_one_node(tmp_path):
    block = hand_block()
    levels = {"N1": (1.2, 2.4), "VOUT": (3.3, 3.3)}
    netlists = {"first": alpha.read_netlist(CASES / "stage.spice"), "cap1": alpha.read_netlist(CASES / "cap.spice")}
    wells = {"WELL1": ("N1", 300.0, 70.0)}
    copies = alpha.copies_for(block, levels, 1.2)
    lines, sources = alpha.well_diodes(wells, levels)
    text = alpha.deck(HAND, copies, [CASES / name for name in ("stage.spice", "cap.spice", "models.spice")], lines,
                      sources.values())
    currents = alpha.run(text, tmp_path, kit=False)
    nodes, plates = alpha.collect(block, netlists, copies, currents, wells, sources, levels)
    c = alpha.capacitances(next(copy for copy in copies if copy.name == "cap1_TOP"), currents)["BOT"]

    # wiring 2 + 3 + 5 + 1 fF in the stage and 10 fF under the top plate, 30 fF of well, C = 2 pF + 10 fF fringe
    node = nodes["N1"]
    assert node.wiring == pytest.approx(21e-15, rel=1e-3)
    assert abs(node.devices) < 1e-19
    assert node.junction == pytest.approx(30e-15, rel=1e-3)
    assert c == pytest.approx(2.010e-12, rel=1e-4)
    assert node.cp / c == pytest.approx(51 / 2010, rel=1e-3)
    assert node.other_coupling == pytest.approx(4.5e-15, rel=1e-3)
    assert plates["CK1"] / c == pytest.approx(50 / 2010, rel=1e-3)


# THE BLOCK'S EXTRACTION
def test_block_wiring_by_hand():
    block = alpha.read_block(ROOT / alpha.BLOCK)
    found = alpha.block_wiring(CASES / "block.spice", block, ["CK1", "CK2"])
    # N1: 20 fF + 5 fF to the supplies, 7 fF to CK2; CK1: 30 fF to VSS, 3 fF to N2
    assert found["N1"] == pytest.approx((25e-15, 7e-15))
    assert found["CK1"] == pytest.approx((30e-15, 3e-15))
    assert found["N2"] == pytest.approx((12e-15, 3e-15))
    assert found["VOUT"] == pytest.approx((16e-15, 0.0))


def test_block_wiring_needs_every_node(tmp_path):
    text = (CASES / "block.spice").read_text().replace("C3 n2 VSS 12f\n", "").replace("C7 ck1 n2 3f\n", "")
    (tmp_path / "block.spice").write_text(text)
    with pytest.raises(alpha.AlphaError, match="no extracted capacitance on N2"):
        alpha.block_wiring(tmp_path / "block.spice", alpha.read_block(ROOT / alpha.BLOCK), ["CK1", "CK2"])


def test_block_wiring_of_another_cell_fails(tmp_path):
    text = (CASES / "block.spice").read_text().replace(".subckt dickson_pump", ".subckt nokit_pump")
    (tmp_path / "block.spice").write_text(text)
    with pytest.raises(alpha.AlphaError, match="not dickson_pump"):
        alpha.block_wiring(tmp_path / "block.spice", alpha.read_block(ROOT / alpha.BLOCK), ["CK1"])
