import re
from pathlib import Path

import pytest
import yaml

from pumpgen.layout import technology as tech
from pumpgen.netlist import circuits, schematic, sizing

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = sorted((ROOT / "design").glob("*.yaml"))
STAGES = [path for path in DESIGNS if sizing.read(path)["kind"] == "stage"]
ARRAYS = [path for path in DESIGNS if sizing.read(path)["kind"] == "cap_array"]
MOS_LINE = re.compile(r"XM(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([\d.]+)u l=([\d.]+)u ng=(\d+)")
CAP_LINE = re.compile(r"XC(\d+) TOP BOT cap_cmim w=([\d.]+)u l=([\d.]+)u")


def netlist(path):
    return schematic.spice(sizing.read(path), f"design/{path.name}")


def subckt(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


def stem(path):
    return path.stem


# COMMITTED SCHEMATICS
def test_every_design_has_a_schematic():
    assert STAGES and ARRAYS
    assert {path.stem for path in DESIGNS} == {path.stem for path in (ROOT / "cells").glob("*.spice")}


@pytest.mark.parametrize("path", DESIGNS, ids=stem)
def test_matches_committed(path):
    assert netlist(path) == (ROOT / "cells" / f"{path.stem}.spice").read_text()


@pytest.mark.parametrize("path", DESIGNS, ids=stem)
def test_no_multiplier(path):
    for line in netlist(path).splitlines():
        assert " m=" not in line


@pytest.mark.parametrize("path", DESIGNS, ids=stem)
def test_subckt_closed(path):
    lines = netlist(path).splitlines()
    assert lines[0].startswith("*")
    assert lines[-1] == f".ends {path.stem}"
    assert sum(line.startswith(".subckt") for line in lines) == 1


# STAGES
@pytest.mark.parametrize("path", STAGES, ids=stem)
def test_stage_ports(path):
    extras = circuits.stage_extras(sizing.read(path)["devices"])
    assert subckt(netlist(path)) == [".subckt", path.stem, *circuits.stage_ports(extras)]
    assert circuits.stage_ports() == ["IN", "OUT", "G", "PD", "PDS", "PU", "WELL", "VSS"]
    assert circuits.stage_ports(("lift", "hold")) == circuits.stage_ports()
    assert circuits.stage_ports(("cascode",)) == ["IN", "OUT", "G", "PD", "PDS", "PU", "CG", "WELL", "VSS"]


def test_stage2_brings_out_the_cascode_gate():
    assert subckt(netlist(ROOT / "design" / "stage2.yaml")) == [
        ".subckt", "stage2", "IN", "OUT", "G", "PD", "PDS", "PU", "CG", "WELL", "VSS"]
    assert "CG" not in subckt(netlist(ROOT / "design" / "output_stage.yaml"))


@pytest.mark.parametrize("path", STAGES, ids=stem)
def test_stage_devices(path):
    raw = yaml.safe_load(path.read_text())
    found = sizing.read(path)
    lines = [line for line in netlist(path).splitlines() if line.startswith("X")]
    expected = circuits.stage_devices(found["diode"], circuits.stage_extras(found["devices"]))
    assert len(lines) == len(expected) == len(raw["devices"])
    for line, (name, kind, nets) in zip(lines, expected):
        match = MOS_LINE.fullmatch(line)
        assert match, line
        assert match[1] == name
        assert [match[n] for n in range(2, 6)] == [nets[terminal] for terminal in "DGSB"]
        assert match[6] == kind
        size = raw["devices"][name]
        assert float(match[7]) == pytest.approx(size["w"] * size["nf"])
        assert float(match[8]) == pytest.approx(size["l"])
        assert int(match[9]) == size["nf"]


# STAGE EXTRAS
EXTRA_LINES = {
    "stage2": ["XMlift PU G OUT WELL sg13_hv_pmos w=1u l=2u ng=1",
               "XMhold G IN OUT WELL sg13_hv_pmos w=2u l=0.5u ng=1",
               "XMcascode G CG CAS VSS sg13_hv_nmos w=4u l=0.6u ng=2",
               "XMpull_down CAS PD PDS VSS sg13_hv_nmos w=4u l=0.6u ng=2"],
    "output_stage": ["XMlift PU G OUT WELL sg13_hv_pmos w=1u l=2u ng=1",
                     "XMhold G IN OUT WELL sg13_hv_pmos w=2u l=0.5u ng=1",
                     "XMpull_down G PD PDS VSS sg13_hv_nmos w=4u l=0.6u ng=2"],
}


@pytest.mark.parametrize("cell", sorted(EXTRA_LINES))
def test_stage_extras_on_their_nets(cell):
    lines = netlist(ROOT / "design" / f"{cell}.yaml").splitlines()
    assert "XMpull_up G PU OUT WELL sg13_hv_pmos w=16u l=0.5u ng=4" in lines
    for line in EXTRA_LINES[cell]:
        assert line in lines


def test_stage_extras_read_from_the_sizing():
    assert circuits.stage_extras(sizing.read(ROOT / "design" / "stage1.yaml")["devices"]) == ()
    assert circuits.stage_extras(sizing.read(ROOT / "design" / "output_stage.yaml")["devices"]) == ("lift", "hold")
    assert circuits.stage_extras(sizing.read(ROOT / "design" / "stage2.yaml")["devices"]) == ("lift", "hold", "cascode")


def test_unknown_extra_fails():
    with pytest.raises(tech.RuleError, match="no device boost"):
        circuits.stage_devices("sg13_hv_pmos", ("lift", "boost"))


def test_stage_diode_kinds():
    kinds = {sizing.read(path)["diode"] for path in STAGES}
    assert kinds <= {"sg13_hv_nmos", "sg13_hv_pmos"}
    with pytest.raises(tech.RuleError, match="diode"):
        circuits.stage_devices("sg13_lv_nmos")


# MIM ARRAYS
@pytest.mark.parametrize("path", ARRAYS, ids=stem)
def test_cap_array_ports(path):
    assert subckt(netlist(path)) == [".subckt", path.stem, "TOP", "BOT"]


@pytest.mark.parametrize("path", ARRAYS, ids=stem)
def test_cap_array_units(path):
    raw = yaml.safe_load(path.read_text())
    lines = [line for line in netlist(path).splitlines() if line.startswith("X")]
    assert len(lines) == raw["columns"] * raw["rows"]
    for number, line in enumerate(lines, 1):
        match = CAP_LINE.fullmatch(line)
        assert match, line
        assert int(match[1]) == number
        assert float(match[2]) == pytest.approx(raw["unit"])
        assert float(match[3]) == pytest.approx(raw["unit"])


def test_cap_array_count_follows_sizing():
    found = {"cell": "cap_probe", "kind": "cap_array", "unit": 5000, "gap": 600, "columns": 3, "rows": 2}
    text = schematic.spice(found, "design/cap_probe.yaml")
    assert sum(line.startswith("XC") for line in text.splitlines()) == 6
    assert "XC6 TOP BOT cap_cmim w=5u l=5u" in text
