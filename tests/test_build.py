from pathlib import Path

import klayout.db as kdb
import pytest

from pumpgen.layout import technology as tech
from pumpgen.netlist import build, sizing
from pumpgen.layout.technology import RuleError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"
DESIGNS = sorted((ROOT / "design").glob("*.yaml"))
LAYOUTS = [path for path in DESIGNS if sizing.read(path)["kind"] in build.GENERATORS or "floorplan" in sizing.read(path)]
STAGE_PORTS = ["IN", "OUT", "G", "PD", "PDS", "PU", "WELL", "VSS"]
PORTS = {"stage1": STAGE_PORTS, "output_stage": STAGE_PORTS, "stage2": [*STAGE_PORTS[:6], "CG", *STAGE_PORTS[6:]]}
LABELS = {tech.gds_layer(metal, "label"): metal for metal in tech.METALS}


def stem(path):
    return path.stem


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, name):
    index = layout.find_layer(*tech.gds_layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


def labels(layout):
    """Every text of the top cell as (text, layer, datatype, point)."""
    cell = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, info.datatype, shape.text_pos))
    return found


# FULL BUILD
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Run from the project root with the default design folder, as make build does.
    out = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert build.main(["--out", str(out)]) == 0
    return out


def test_every_cell_written(built):
    assert sorted(path.stem for path in (built / "gds").glob("*.gds")) == [path.stem for path in LAYOUTS]
    assert sorted(path.stem for path in (built / "cells").glob("*.spice")) == [path.stem for path in DESIGNS]


@pytest.mark.parametrize("path", DESIGNS, ids=stem)
def test_schematic_matches_committed(built, path):
    assert (built / "cells" / f"{path.stem}.spice").read_text() == (ROOT / "cells" / f"{path.stem}.spice").read_text()


@pytest.mark.parametrize("path", LAYOUTS, ids=stem)
def test_top_cell_named_after_cell(built, path):
    layout = read_gds(built / "gds" / f"{path.stem}.gds")
    assert [cell.name for cell in layout.top_cells()] == [path.stem]
    assert layout.dbu == pytest.approx(0.001)


@pytest.mark.parametrize("path", LAYOUTS, ids=stem)
def test_port_labels(built, path):
    layout = read_gds(built / "gds" / f"{path.stem}.gds")
    found = labels(layout)
    found_sizing = sizing.read(path)
    if found_sizing["kind"] == "row":
        ports = found_sizing["ports"]
    elif found_sizing["kind"] == "block":
        # Every trunk is labelled, so that the extracted block keeps the net names that its benches probe
        entries = [*found_sizing["instances"].values(), *(found_sizing.get("devices") or {}).values()]
        ports = {net for entry in entries for net in entry["nets"]} | set(found_sizing["ports"])
    else:
        ports = ["TOP", "BOT"] if found_sizing["kind"] == "cap_array" else PORTS[path.stem]
    assert sorted(text for text, _, _, _ in found) == sorted(ports)
    for text, number, datatype, _ in found:
        assert (number, datatype) in LABELS, text
        assert datatype == 25


@pytest.mark.parametrize("path", LAYOUTS, ids=stem)
def test_labels_on_pins(built, path):
    layout = read_gds(built / "gds" / f"{path.stem}.gds")
    cell = layout.top_cell()
    for text, number, _, point in labels(layout):
        pins = cell.shapes(layout.find_layer(number, 2))
        assert any(shape.box.contains(point) for shape in pins.each() if shape.is_box()), text


@pytest.mark.parametrize("path", LAYOUTS, ids=stem)
def test_cuts_land_on_both_metals(built, path):
    layout = read_gds(built / "gds" / f"{path.stem}.gds")
    cuts = 0
    for cut, (lower, upper, *_) in tech.VIAS.items():
        found = region(layout, cut)
        cuts += found.count()
        assert (found - region(layout, lower)).is_empty(), f"{cut} off {lower}"
        assert (found - region(layout, upper)).is_empty(), f"{cut} off {upper}"
    contacts = region(layout, "Cont")
    assert (contacts - region(layout, "Metal1")).is_empty()
    assert (contacts - region(layout, "Activ") - region(layout, "GatPoly")).is_empty()
    assert cuts > 0


@pytest.mark.parametrize("path", [path for path in DESIGNS if sizing.read(path)["kind"] == "cap_array"], ids=stem)
def test_top_vias_over_mim(built, path):
    layout = read_gds(built / "gds" / f"{path.stem}.gds")
    found = sizing.read(path)
    assert region(layout, "MIM").count() == found["columns"] * found["rows"]
    assert (region(layout, "TopVia1") - region(layout, "MIM")).is_empty()


# ONE CELL
def test_named_cell_only(tmp_path, capsys):
    assert build.main(["--design", str(ROOT / "design"), "--out", str(tmp_path), "stage2"]) == 0
    assert [path.name for path in (tmp_path / "gds").iterdir()] == ["stage2.gds"]
    assert [path.name for path in (tmp_path / "cells").iterdir()] == ["stage2.spice"]
    assert capsys.readouterr().out.startswith("stage2: ")


# COMMAND LINE ERRORS
def test_unknown_cell(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        build.main(["--design", str(ROOT / "design"), "--out", str(tmp_path), "stage1", "stage9"])
    assert stop.value.code != 0
    assert "stage9" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_empty_design_folder(tmp_path, capsys):
    (tmp_path / "design").mkdir()
    with pytest.raises(SystemExit) as stop:
        build.main(["--design", str(tmp_path / "design"), "--out", str(tmp_path / "out")])
    assert stop.value.code != 0
    assert "no sizing files" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_incomplete_stage(tmp_path):
    with pytest.raises((sizing.SizingError, RuleError), match="diode"):
        build.build_cell(CASES / "no_diode" / "stage1.yaml", tmp_path)


def test_missing_design_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        build.main(["--design", str(tmp_path / "design"), "--out", str(tmp_path / "out")])
    assert stop.value.code != 0
