from pathlib import Path

import pytest

from pumpgen.netlist import flat

CASES = Path(__file__).parent / "cases" / "flat"
CELL = "dickson_pump"


def devices():
    return flat.read(CASES / "pump.spice", CELL)


# READING
def test_reads_transistors_and_skips_parasitics():
    found = devices()
    assert [device.name for device in found] == ["x0", "x1", "x2", "x4"]
    assert found[3].nets == {"D": "xstage2_cas", "G": "xstage2_cg", "S": "n2", "B": "vss"}
    assert found[0].w == pytest.approx(3e-6)


def test_hierarchical_netlist_is_not_flat():
    assert [device.name for device in flat.flat_devices(CASES / "pump.spice", CELL)] == ["x0", "x1", "x2", "x4"]
    assert flat.flat_devices(CASES / "hierarchical.spice", CELL) is None


@pytest.mark.parametrize("case, message", [("garbled.spice", "can.t read"), ("unended.spice", "no complete"),
                                           ("missing.spice", "no such netlist")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(flat.FlatError, match=message):
        flat.read(CASES / case, CELL)


def test_other_cell_is_missing():
    with pytest.raises(flat.FlatError, match="not nokit_pump"):
        flat.read(CASES / "pump.spice", "nokit_pump")


# MATCHING
def test_fingers_found_in_either_orientation():
    # Two 3 um fingers make the 6 um switch; the second has drain and source swapped
    assert flat.fingers(devices(), "sg13_hv_pmos", "N1", "GATE1", "VDD", 6e-6) == ["x0", "x1"]
    assert flat.fingers(devices(), "sg13_hv_pmos", "VDD", "GATE1", "N1", 6e-6) == ["x0", "x1"]


@pytest.mark.parametrize("width", [5.9e-6, 6.1e-6, 3e-6])
def test_fingers_must_add_up(width):
    with pytest.raises(flat.FlatError, match="add up"):
        flat.fingers(devices(), "sg13_hv_pmos", "N1", "GATE1", "VDD", width)


def test_fingers_of_absent_device_fail():
    with pytest.raises(flat.FlatError, match="no sg13_hv_nmos"):
        flat.fingers(devices(), "sg13_hv_nmos", "N1", "GATE1", "VDD", 6e-6)


def test_vector_names():
    assert flat.current("X12", "sg13_hv_pmos") == "@n.xdut.x12.nsg13_hv_pmos[ids]"
    assert flat.net_vector("v(xdut.xstage2.cas)") == "v(xdut.xstage2_cas)"
    assert flat.net_vector("v(xdut.n1)") == "v(xdut.n1)"
