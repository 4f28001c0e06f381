from pathlib import Path

import pytest
import yaml

from pumpgen.layout import technology as tech
from pumpgen.netlist import sizing
from pumpgen.netlist.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"
DESIGNS = sorted((ROOT / "design").glob("*.yaml"))


def lengths(found, where=""):
    for key, value in found.items():
        if isinstance(value, dict):
            yield from lengths(value, f"{where}.{key}")
        elif key in sizing.LENGTHS or where.endswith(".rules"):
            yield f"{where}.{key}", value


# DESIGN FILES
def test_design_folder():
    assert DESIGNS
    assert sizing.cells(ROOT / "design") == DESIGNS


def test_empty_folder(tmp_path):
    assert sizing.cells(tmp_path) == []


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_design_reads(path):
    found = sizing.read(path)
    assert found["cell"] == path.stem
    assert found["kind"] in sizing.KINDS


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_lengths_in_nm(path):
    raw = dict(lengths(yaml.safe_load(path.read_text())))
    found = dict(lengths(sizing.read(path)))
    assert found.keys() == raw.keys()
    for where, value in found.items():
        assert type(value) is int, where
        assert value == round(raw[where] * 1000), where
        assert value % tech.grid_nm() == 0, where


def test_stage1_values():
    found = sizing.read(ROOT / "design" / "stage1.yaml")
    assert found["kind"] == "stage"
    assert found["diode"] == "sg13_hv_nmos"
    assert found["devices"] == {
        "switch": {"w": 2000, "l": 500, "nf": 12},
        "well_source": {"w": 2000, "l": 500, "nf": 1},
        "well_cross": {"w": 1000, "l": 500, "nf": 1},
        "pull_up": {"w": 4000, "l": 500, "nf": 4},
        "pull_down": {"w": 2000, "l": 600, "nf": 2},
        "diode": {"w": 2000, "l": 600, "nf": 1},
    }


@pytest.mark.parametrize("cell", ["cap_stage1", "cap_stage2"])
def test_cap_stage_values(cell):
    found = sizing.read(ROOT / "design" / f"{cell}.yaml")
    assert found == {"cell": cell, "kind": "cap_array", "unit": 36500, "gap": 600, "columns": 2, "rows": 2}


def test_rules_in_nm():
    found = sizing.read(CASES / "rules" / "cap_stage.yaml")
    assert found["rules"] == {"MIM.b": 650, "TV1.d": 500}
    assert found["unit"] == 5000


# BROKEN FILES
BROKEN = [  # case folder, cell, message
    ("missing", "stage1", "no such"),
    ("garbled", "stage1", "parse"),
    ("list", "stage1", "mapping, not list"),
    ("empty", "stage1", "mapping, not NoneType"),
    ("no_cell", "stage1", "no 'cell'"),
    ("no_kind", "stage1", "no 'kind'"),
    ("wrong_cell", "stage1", "differs"),
    ("unknown_kind", "stage1", "unknown kind"),
    ("off_grid", "stage1", "off the"),
    ("string_length", "stage1", "must be a number"),
    ("bool_length", "stage1", "must be a number"),
    ("null_length", "cap_stage", "must be a number"),
    ("off_grid_rule", "cap_stage", "off the"),
    ("no_gap", "cap_stage", "needs 'gap'"),
    ("no_diode", "stage1", "device diode needs"),
    ("extra_device", "stage1", "has no device bootstrap"),
    ("unknown_extra", "stage2", "has no device boost"),
]


@pytest.mark.parametrize("case, cell, message", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_file(case, cell, message):
    path = CASES / case / f"{cell}.yaml"
    assert path.is_file() == (case != "missing")
    with pytest.raises(SizingError, match=message):
        sizing.read(path)
