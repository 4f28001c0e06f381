from pathlib import Path

import pytest

from pumpgen.netlist import build, schematic, sizing

CASES = Path(__file__).parent / "cases" / "block"


def test_block_schematic():
    found = sizing.read(CASES / "good" / "pair.yaml")
    lines = schematic.spice(found, "pair.yaml").splitlines()
    assert lines[1:] == [".subckt pair VDD VSS EN CK", "Xring VDD VSS EN CK ring",
                         "XCboot CK VSS cap_cmim w=10u l=10u", "XMreset CK EN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2",
                 ".ends pair"]


@pytest.mark.parametrize("case, message", [("unknown_cell", "no sizing file"), ("bad_device", "2 nets"),
                                           ("short_nets", "3 nets to the 4 ports")])
def test_broken_block(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(CASES / case / "pair.yaml")


def test_block_builds_its_schematic_alone(tmp_path, capsys):
    assert build.main(["--design", str(CASES / "good"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "pair.spice").is_file()
    assert not (tmp_path / "gds" / "pair.gds").exists()
    assert (tmp_path / "gds" / "ring.gds").is_file()
    assert "pair: no layout generator yet" in capsys.readouterr().out


def test_block_transistor_keeps_the_rated_length():
    from pumpgen.layout.technology import RuleError

    with pytest.raises(RuleError, match="rated"):
        sizing.read(CASES / "short_gate" / "pair.yaml")
