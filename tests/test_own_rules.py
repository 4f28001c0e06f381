import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "own_rules.py"
sys.path.insert(0, str(Path(__file__).parent / "cases" / "own_rules"))

import draw  # noqa: E402
import latchup_cases  # noqa: E402
import spacing_cases  # noqa: E402
from draw import own_rules  # noqa: E402

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
SPACING_NAMES = [rule[0] for rule in own_rules.SPACING_RULES]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT)


def summaries(stdout):
    return dict(line.split(": ", 1) for line in stdout.splitlines())


def markers(report):
    database = rdb.ReportDatabase("")
    database.load(str(report))
    found = {}
    for category in database.each_category():
        texts = []
        for item in database.each_item_per_category(category.rdb_id()):
            texts.append(" ".join(value.string() for value in item.each_value() if value.is_string()))
        found[category.name()] = texts
    return found


def distances(texts):
    return sorted(float(re.search(r"worst distance ([\d.]+) um", text).group(1)) for text in texts)


def check(folder, shapes, name="case"):
    gds = draw.write(folder / f"{name}.gds", shapes)
    report = folder / f"{name}.lyrdb"
    result = run(gds, "--report", report)
    assert result.returncode in (0, 1), result.stderr
    return result, summaries(result.stdout), markers(report)


# KIT LAYERS AND VALUES
def test_kit_layer_numbers():
    assert own_rules.kit_layers() == {
        "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21),
        "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
        "Metal5": (67, 0), "TopMetal2": (134, 0),
    }


def test_rule_values_are_the_kit_deck_values():
    values = json.loads((KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == own_rules.LATCHUP_LIMIT
    for name, layer, space, width, run_length in own_rules.SPACING_RULES:
        key = "Mn" + name[2:] if re.fullmatch(r"M[2-5]\..", name) else name
        key = key.replace(".", "_")
        assert (values[key], values[key + "_w"], values[key + "_cr"]) == (space, width, run_length), name


def test_every_rule_has_a_category(tmp_path):
    _, lines, found = check(tmp_path, latchup_cases.far_corner(19.9))
    assert list(lines) == own_rules.RULE_NAMES
    assert sorted(found) == sorted(own_rules.RULE_NAMES)


# LU.b
@pytest.mark.parametrize("distance, flagged", [(19.9, False), (20.0, False), (20.005, True), (20.1, True)])
def test_far_corner_distance(tmp_path, distance, flagged):
    result, lines, found = check(tmp_path, latchup_cases.far_corner(distance))
    if flagged:
        assert result.returncode == 1
        assert lines["LU.b"] == f"1 violation (worst {distance:.3f} um)"
        assert distances(found["LU.b"]) == [pytest.approx(distance, abs=0.001)]
    else:
        assert result.returncode == 0, result.stdout
        assert lines["LU.b"] == "clean"
        assert found["LU.b"] == []


def test_worst_distance_by_hand(tmp_path):
    # Far corner (12, 9) to the tie's corner (-3, -7): sqrt(15^2 + 16^2) = sqrt(481)
    expected = math.sqrt(15.0 ** 2 + 16.0 ** 2)
    assert latchup_cases.DIAGONAL == expected
    result, lines, found = check(tmp_path, latchup_cases.diagonal())
    assert result.returncode == 1
    assert float(re.search(r"worst ([\d.]+) um", lines["LU.b"]).group(1)) == pytest.approx(expected, abs=0.001)
    assert distances(found["LU.b"]) == [pytest.approx(expected, abs=0.001)]
    assert "at (12.000, 9.000)" in found["LU.b"][0]


def test_farthest_point_inside_a_ring(tmp_path):
    _, lines, found = check(tmp_path, latchup_cases.ring_hole())
    assert lines["LU.b"] == f"1 violation (worst {latchup_cases.RING_WORST:.3f} um)"
    assert "at (25.000, 25.000)" in found["LU.b"][0]


def test_farthest_point_along_an_edge(tmp_path):
    _, lines, found = check(tmp_path, latchup_cases.between_ties())
    expected = latchup_cases.BETWEEN_WORST
    assert lines["LU.b"] == f"1 violation (worst {expected:.3f} um)"
    assert distances(found["LU.b"]) == [pytest.approx(expected, abs=0.001)]
    assert f"at ({expected:.3f}, 10.000)" in found["LU.b"][0]


@pytest.mark.parametrize("far_first", [True, False], ids=["far_first", "far_last"])
def test_worst_of_two_areas(tmp_path, far_first):
    _, lines, found = check(tmp_path, latchup_cases.two_areas(far_first))
    assert lines["LU.b"] == f"2 violations (worst {latchup_cases.FAR_WORST:.3f} um)"
    assert distances(found["LU.b"]) == [pytest.approx(latchup_cases.NEAR_WORST, abs=0.001),
                                        pytest.approx(latchup_cases.FAR_WORST, abs=0.001)]


# DR5 STAGE
def test_stage_with_its_ring(tmp_path):
    result, lines, _ = check(tmp_path, latchup_cases.stage())
    assert result.returncode == 0, result.stdout
    assert lines["LU.b"] == "clean"


def test_stage_without_its_ring(tmp_path):
    # The far end of the NMOS (x = 40) to the distant tie (x = -30); the n+ ring in the NWell is no N+ area
    result, lines, found = check(tmp_path, latchup_cases.stage(own_ring=False))
    assert result.returncode == 1
    assert lines["LU.b"] == "1 violation (worst 70.000 um)"
    assert distances(found["LU.b"]) == [pytest.approx(70.0, abs=0.001)]


def test_stage_without_any_tie(tmp_path):
    result, lines, found = check(tmp_path, latchup_cases.stage(own_ring=False, distant_tie=False))
    assert result.returncode == 1
    assert lines["LU.b"] == "1 violation (no substrate tie)"
    assert found["LU.b"] == ["worst distance: no substrate tie in the layout"]


def test_stage_with_a_neighbour_near_one_corner(tmp_path):
    # The kit's deck passes this NMOS: its lower left corner is 8.9 um from the neighbour's ring
    result, lines, found = check(tmp_path, latchup_cases.stage(own_ring=False, neighbour=True, distant_tie=False))
    assert result.returncode == 1
    expected = latchup_cases.NEIGHBOUR_WORST
    assert lines["LU.b"] == f"1 violation (worst {expected:.3f} um)"
    assert distances(found["LU.b"]) == [pytest.approx(expected, abs=0.001)]


def kit_latchup_count(folder, gds):
    deck = KIT_TECH / "drc" / "run_drc.py"
    subprocess.run([sys.executable, str(deck), f"--path={gds}", "--table=latchup", "--run_mode=flat",
                    f"--run_dir={folder}"], capture_output=True, text=True, cwd=folder)
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, f"the kit's deck wrote no report in {folder}"
    return len(markers(reports[0]).get("LU.b", []))


def klayout_version():
    if shutil.which("klayout") is None:
        return ()
    found = re.search(r"(\d+)\.(\d+)\.(\d+)", subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout)
    return tuple(int(part) for part in found.groups()) if found else ()


def test_kit_deck_passes_the_neighbour_case(tmp_path):
    assert klayout_version() >= (0, 30, 3), "the kit's deck needs KLayout 0.30.3 or later on PATH"
    near = draw.write(tmp_path / "neighbour.gds",
                      latchup_cases.stage(own_ring=False, neighbour=True, distant_tie=False))
    far = draw.write(tmp_path / "alone.gds", latchup_cases.stage(own_ring=False))
    (tmp_path / "near").mkdir()
    (tmp_path / "far").mkdir()
    assert kit_latchup_count(tmp_path / "near", near) == 0
    assert kit_latchup_count(tmp_path / "far", far) == 1


# WIDE-METAL SPACING
SPACING_KINDS = {"gap_under": 1, "gap_at": 0, "width_at": 0, "width_under": 0, "run_at": 0, "run_under": 0}


@pytest.fixture(scope="module")
def spacing_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing")
    return {kind: check(folder, spacing_cases.case(kind), kind) for kind in SPACING_KINDS}


@pytest.mark.parametrize("kind", SPACING_KINDS)
@pytest.mark.parametrize("name", SPACING_NAMES)
def test_spacing_boundary(spacing_results, kind, name):
    result, lines, found = spacing_results[kind]
    assert len(found[name]) == SPACING_KINDS[kind], lines[name]
    if SPACING_KINDS[kind]:
        space = spacing_cases.rule(name)[2] - spacing_cases.GRID
        assert lines[name] == f"1 violation (smallest space {space:.3f} um)"
    else:
        assert lines[name] == "clean"


@pytest.mark.parametrize("kind", SPACING_KINDS)
def test_spacing_exit_status(spacing_results, kind):
    result, _, _ = spacing_results[kind]
    assert result.returncode == (1 if SPACING_KINDS[kind] else 0), result.stdout


@pytest.mark.parametrize("close_first", [True, False], ids=["close_first", "close_last"])
def test_smallest_of_two_spaces(tmp_path, close_first):
    _, lines, found = check(tmp_path, spacing_cases.two_gaps(close_first))
    assert lines["M1.e"] == "2 violations (smallest space 0.200 um)"
    assert sorted(found["M1.e"]) == ["space 0.200 um", "space 0.210 um"]


def test_notch_between_wide_arms(tmp_path):
    _, lines, _ = check(tmp_path, spacing_cases.notch())
    assert lines["M1.e"] == "1 violation (smallest space 0.215 um)"


# FAILURES
def test_missing_layout(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert f"{tmp_path / 'absent.gds'}: no such layout file" in result.stderr


def test_unreadable_layout(tmp_path):
    gds = tmp_path / "noise.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    result = run(gds)
    assert result.returncode == 2
    assert f"{gds}: can't read the layout" in result.stderr


def test_missing_top_cell(tmp_path):
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9))
    result = run(gds, "--top", "stage9")
    assert result.returncode == 2
    assert f"{gds}: no cell stage9 (top cells: case)" in result.stderr


def test_several_top_cells(tmp_path):
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9), others=["spare"])
    result = run(gds)
    assert result.returncode == 2
    assert f"{gds}: 2 top cells (case, spare); name one with --top" in result.stderr
    assert run(gds, "--top", "case").returncode == 0


def test_empty_layout(tmp_path):
    gds = draw.write(tmp_path / "empty.gds", [])
    result = run(gds)
    assert result.returncode == 2
    assert f"{gds}: the layout holds no shapes under case" in result.stderr


def test_garbled_map(tmp_path):
    garbled = tmp_path / "garbled.map"
    text = (KIT_TECH / "sg13g2.map").read_text().replace("Metal3           NET,SPNET,PIN,LEFPIN,VIA     30",
                                                         "Metal3           NET,SPNET,PIN,LEFPIN,VIA     3O", 1)
    garbled.write_text(text)
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9))
    result = run(gds, "--map", garbled)
    assert result.returncode == 2
    assert re.search(rf"{re.escape(str(garbled))}, line \d+: not a layer map line: 'Metal3 +NET", result.stderr)
    assert result.stdout == ""


def test_map_without_a_metal(tmp_path):
    short = tmp_path / "short.map"
    lines = (KIT_TECH / "sg13g2.map").read_text().splitlines()
    short.write_text("\n".join(line for line in lines if not line.startswith("Metal4 ")) + "\n")
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9))
    result = run(gds, "--map", short)
    assert result.returncode == 2
    assert f"{short}: the layer map has no Metal4 drawing layer" in result.stderr


def test_garbled_layer_properties(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text((KIT_TECH / "sg13g2.lyp").read_text()[:5000])
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9))
    result = run(gds, "--layers", garbled)
    assert result.returncode == 2
    assert f"{garbled}: not a layer properties file" in result.stderr


def test_missing_map(tmp_path):
    gds = draw.write(tmp_path / "case.gds", latchup_cases.far_corner(19.9))
    result = run(gds, "--map", tmp_path / "absent.map")
    assert result.returncode == 2
    assert f"{tmp_path / 'absent.map'}: can't read the layer map" in result.stderr


# EVERY LAYOUT IN A FOLDER
def test_all_layouts(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw.write(folder / "near.gds", latchup_cases.far_corner(19.9), top="near")
    draw.write(folder / "far.gds", latchup_cases.far_corner(20.1), top="far")
    result = run("--all", folder)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 2 * len(own_rules.RULE_NAMES)
    assert "far: LU.b: 1 violation (worst 20.100 um)" in lines
    assert "near: LU.b: clean" in lines
    assert sorted(path.name for path in (tmp_path / "rules").iterdir()) == ["far.lyrdb", "near.lyrdb"]
    assert len(markers(tmp_path / "rules" / "far.lyrdb")["LU.b"]) == 1


def test_all_layouts_clean(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw.write(folder / "one.gds", latchup_cases.far_corner(19.9), top="one")
    draw.write(folder / "two.gds", latchup_cases.stage(), top="two")
    result = run("--all", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(line.endswith(": clean") for line in result.stdout.splitlines())


def test_all_layouts_with_a_bad_file(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw.write(folder / "one.gds", latchup_cases.far_corner(19.9), top="one")
    draw.write(folder / "blank.gds", [], top="blank")
    result = run("--all", folder)
    assert result.returncode == 1
    assert f"{folder / 'blank.gds'}: the layout holds no shapes under blank" in result.stderr
    assert "one: LU.b: clean" in result.stdout.splitlines()


def test_all_layouts_in_an_empty_folder(tmp_path):
    result = run("--all", tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path}: the folder holds no GDS files" in result.stderr
