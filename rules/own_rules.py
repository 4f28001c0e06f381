import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import klayout.db as db
import klayout.rdb as rdb

KIT = "ihp-sg13g2"
TECH = Path("libs.tech/klayout/tech")
PROGRAM = "own_rules"

FEOL_LAYERS = [("Activ", "drawing"), ("pSD", "drawing"), ("nSD", "block"), ("NWell", "drawing"),
               ("PWell", "block"), ("IND", "drawing")]
METAL_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LATCHUP_RULE = "LU.b"
LATCHUP_LIMIT = 20.0

# Values of SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25: space, width above which it
# applies, and parallel run above which it applies, all in um. Mn.e and Mn.f are named by
# layer (M2.e to M5.f), as the kit's deck names them.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule for n in range(2, 6)
      for rule in ((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0), (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0))),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
RULE_NAMES = [LATCHUP_RULE] + [rule[0] for rule in SPACING_RULES]

# Worst distance search
TOLERANCE_DBU = 0.1
CHUNK = 2_000_000


class CheckError(Exception):
    pass


# LAYER NUMBERS
def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer files can't be found")
    return Path(root) / KIT / TECH / name


def read_stream_map(path):
    """{layer name: (GDS layer, datatype)} of the drawing entries of a stream layer map."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't read the layer map ({error})") from None
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise CheckError(f"{path}, line {number}: not a layer map line: {line.strip()!r}")
        name, uses = words[0], words[1].split(",")
        if "NET" in uses:
            table.setdefault(name, (int(words[2]), int(words[3])))
    if not table:
        raise CheckError(f"{path}: the layer map holds no drawing layers")
    return table


def read_layer_properties(path):
    """{(layer name, purpose): (GDS layer, datatype)} from a KLayout layer properties file."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise CheckError(f"{path}: can't read the layer properties ({error})") from None
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: not a layer properties file ({error})") from None
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name", ""), entry.findtext("source", "")
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if "." in name and found:
            layer, purpose = name.split(".", 1)
            table[(layer, purpose)] = (int(found.group(1)), int(found.group(2)))
    if not table:
        raise CheckError(f"{path}: the layer properties name no layers")
    return table


def kit_layers(map_path=None, properties_path=None):
    """GDS layer and datatype of every layer the rules read.

    The kit's stream map lists the routing layers only, so the metals come from the map and
    the device layers from the layer properties, unless the map lists them too.
    """
    map_path = Path(map_path) if map_path else kit_file("sg13g2.map")
    properties_path = Path(properties_path) if properties_path else kit_file("sg13g2.lyp")
    stream_map = read_stream_map(map_path)
    layers = {}
    for name in METAL_LAYERS:
        if name not in stream_map:
            raise CheckError(f"{map_path}: the layer map has no {name} drawing layer")
        layers[name] = stream_map[name]
    properties = None
    for name, purpose in FEOL_LAYERS:
        key = name if purpose == "drawing" else f"{name}.{purpose}"
        if purpose == "drawing" and name in stream_map:
            layers[key] = stream_map[name]
            continue
        if properties is None:
            properties = read_layer_properties(properties_path)
        if (name, purpose) not in properties:
            raise CheckError(f"{map_path} and {properties_path}: neither gives the layer {name}.{purpose}")
        layers[key] = properties[(name, purpose)]
    return layers


# LAYOUT
def load_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: can't read the layout ({error})") from None
    tops = sorted(cell.name for cell in layout.top_cells())
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell {top_name} (top cells: {', '.join(tops) or 'none'})")
    elif len(tops) == 1:
        top = layout.top_cell()
    elif not tops:
        raise CheckError(f"{path}: the layout holds no cells")
    else:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(tops)}); name one with --top")
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise CheckError(f"{path}: the layout holds no shapes under {top.name}")
    return layout, top


def region(layout, top, layers, key):
    index = layout.find_layer(*layers[key])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, value):
    return round(value / layout.dbu)


# LU.b
def segment_distances(points, segments):
    """Distance from each point to the nearest segment, all in database units."""
    start, vector = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length2 = np.maximum((vector ** 2).sum(axis=1), 1e-12)
    nearest = np.empty(len(points))
    step = max(1, CHUNK // max(1, len(segments)))
    for first in range(0, len(points), step):
        chunk = points[first:first + step, None, :]
        along = np.clip(((chunk - start) * vector).sum(axis=2) / length2, 0.0, 1.0)
        offset = chunk - (start + along[..., None] * vector)
        nearest[first:first + step] = np.sqrt((offset ** 2).sum(axis=2)).min(axis=1)
    return nearest


def distances_to_each(point, segments):
    start, vector = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length2 = np.maximum((vector ** 2).sum(axis=1), 1e-12)
    along = np.clip(((point - start) * vector).sum(axis=1) / length2, 0.0, 1.0)
    return np.hypot(*(point - (start + along[:, None] * vector)).T)


def near_segments(segments, box):
    """The segments that can be nearest to some point of the box."""
    gap_x = np.maximum(0, np.maximum(np.minimum(segments[:, 0], segments[:, 2]) - box.right,
                                     box.left - np.maximum(segments[:, 0], segments[:, 2])))
    gap_y = np.maximum(0, np.maximum(np.minimum(segments[:, 1], segments[:, 3]) - box.top,
                                     box.bottom - np.maximum(segments[:, 1], segments[:, 3])))
    corners = np.array([[box.left, box.bottom], [box.right, box.bottom], [box.right, box.top], [box.left, box.top]],
                       dtype=float)
    farthest = np.max([distances_to_each(corner, segments) for corner in corners], axis=0)
    return segments[np.hypot(gap_x, gap_y) <= farthest.min()]


def quads(polygon):
    cells = []
    for piece in polygon.decompose_trapezoids():
        points = [(point.x, point.y) for point in piece.each_point()]
        if len(points) == 3:
            points.append(points[-1])
        cells.append(points)
    return np.array(cells, dtype=float)


def split(cells):
    corner0, corner1, corner2, corner3 = (cells[:, i] for i in range(4))
    middle01, middle12 = (corner0 + corner1) / 2, (corner1 + corner2) / 2
    middle23, middle30 = (corner2 + corner3) / 2, (corner3 + corner0) / 2
    centre = cells.mean(axis=1)
    return np.concatenate([
        np.stack([corner0, middle01, centre, middle30], axis=1),
        np.stack([middle01, corner1, middle12, centre], axis=1),
        np.stack([centre, middle12, corner2, middle23], axis=1),
        np.stack([middle30, centre, middle23, corner3], axis=1),
    ])


def worst_distance(polygon, segments, floor):
    """Largest distance from a point of the polygon to the nearest segment, and that point.

    With several ties, or a ring around the area, the farthest point need not be a vertex: it
    can lie midway along an edge or inside. The distance changes no faster than the point moves,
    so no point of a convex cell is farther than the distance at its centre plus the centre's
    reach to its farthest corner. Cells that can't beat the best point so far (or the floor) are
    dropped and the rest split in four, which gives the maximum to TOLERANCE_DBU, or only shows
    that it is under the floor.
    """
    vertices = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
    if len(segments) == 0:
        return math.inf, vertices[0]
    segments = near_segments(segments, polygon.bbox())
    distances = segment_distances(vertices, segments)
    best, where = distances.max(), vertices[distances.argmax()]
    cells = quads(polygon)
    while len(cells):
        centres = cells.mean(axis=1)
        distances = segment_distances(centres, segments)
        if distances.max() > best:
            best, where = distances.max(), centres[distances.argmax()]
        reach = np.sqrt(((cells - centres[:, None, :]) ** 2).sum(axis=2)).max(axis=1)
        open_cells = distances + reach > max(best, floor) + TOLERANCE_DBU
        cells = split(cells[open_cells])
    return best, where


def tie_segments(ties):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def check_latchup(layout, top, layers):
    """LU.b as SG13G2 Layout Rules, section 7.2.2 state it: any portion of N+Activ in PWell.

    N+ is Activ outside pSD and nSD.block, a tie is Activ inside pSD, both outside NWell and
    PWell.block, as in the kit's deck. The deck sizes the ties by 20 um and passes an N+ area
    that touches the sized ties anywhere, so a large area with one corner near a tie passes.
    Here every point of the area must be within 20 um of a tie, the stricter reading.
    """
    activ = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    outside_pwell = region(layout, top, layers, "NWell") + region(layout, top, layers, "PWell.block")
    nplus = (activ - psd - region(layout, top, layers, "nSD.block") - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    segments = tie_segments(ties)
    limit = LATCHUP_LIMIT / layout.dbu
    found = []
    for polygon in nplus.each():
        distance, where = worst_distance(polygon, segments, limit)
        if distance > limit:
            found.append((polygon, distance * layout.dbu, where * layout.dbu))
    return found


# WIDE-METAL SPACING
def wide_part(metal, layout, width):
    """The parts of the metal wider than the width, by opening with half the width.

    A line exactly the width wide shrinks to nothing and drops out, so the test is strict; it
    needs the width to be an even number of database units.
    """
    span = to_dbu(layout, width)
    if span % 2 or abs(span * layout.dbu - width) > 1e-9:
        raise CheckError(f"width {width} um is not an even number of database units ({layout.dbu} um)")
    return metal.sized(-span // 2).sized(span // 2)


def overlap(piece, other):
    """Length of the piece that the other edge covers when projected on it."""
    direction = db.DVector(piece.d()) * (1.0 / piece.length())
    ends = sorted(db.DVector(point - piece.p1).sprod(direction) for point in (other.p1, other.p2))
    return max(0.0, min(ends[1], piece.length()) - max(ends[0], 0.0))


def check_spacing(metal, wide, layout, space, run):
    """Edge pairs closer than the space where a wide part runs along the gap for more than the run.

    The space check is shielded and sees notches; a pair counts when the part of either edge
    that bounds a wide line faces the other edge over more than the run.
    """
    run_dbu = to_dbu(layout, run)
    pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection, None, run_dbu + 1, None)
    if pairs.is_empty() or wide.is_empty():
        return []
    wide_edges = metal.edges() & wide.edges()
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            beside = db.Edges([edge]) & wide_edges
            if any(overlap(piece, other) > run_dbu for piece in beside.each()):
                found.append(pair)
                break
    return found


# REPORT
def describe(name):
    if name == LATCHUP_RULE:
        return (f"{name}: every part of an N+Activ area in PWell within {LATCHUP_LIMIT:g} um of a pSD-PWell tie "
                "(stricter than the kit's deck, which passes an area when any part of it is near a tie)")
    for rule, layer, space, width, run in SPACING_RULES:
        if rule == name:
            return f"{name}: {layer} space at least {space:g} um beside a line wider than {width:g} um " \
                   f"over a parallel run above {run:g} um"
    raise KeyError(name)


def summary(name, found):
    if not found:
        return f"{name}: clean"
    count = f"{len(found)} violation{'s' if len(found) != 1 else ''}"
    if name == LATCHUP_RULE:
        worst = max(distance for _, distance, _ in found)
        return f"{name}: {count} (" + ("no substrate tie" if math.isinf(worst) else f"worst {worst:.3f} um") + ")"
    return f"{name}: {count} (smallest space {min(space for _, space in found):.3f} um)"


def latchup_text(distance, where):
    if math.isinf(distance):
        return "worst distance: no substrate tie in the layout"
    return f"worst distance {distance:.3f} um at ({where[0]:.3f}, {where[1]:.3f})"


def check_layout(path, layers, top_name=None):
    """Results by rule name: LU.b as (polygon, distance um, point um), spacing as (edge pair, space um)."""
    layout, top = load_layout(path, top_name)
    results = {LATCHUP_RULE: check_latchup(layout, top, layers)}
    inductor = region(layout, top, layers, "IND")
    for name, layer, space, width, run in SPACING_RULES:
        metal = region(layout, top, layers, layer).merged()
        measured = metal - inductor if layer == "TopMetal2" else metal
        wide = wide_part(measured, layout, width)
        pairs = check_spacing(metal, wide, layout, space, run)
        results[name] = [(pair, pair.distance() * layout.dbu) for pair in pairs]
    return layout, top, results


def write_report(path, layout, top, results, source):
    report = rdb.ReportDatabase(PROGRAM)
    report.original_file = str(source)
    report.top_cell_name = top.name
    cell = report.create_cell(top.name)
    for name in RULE_NAMES:
        category = report.create_category(name)
        category.description = describe(name)
        for found in results[name]:
            item = report.create_item(cell.rdb_id(), category.rdb_id())
            if name == LATCHUP_RULE:
                polygon, distance, where = found
                item.add_value(polygon.to_dtype(layout.dbu))
                item.add_value(latchup_text(distance, where))
            else:
                pair, space = found
                item.add_value(pair.to_dtype(layout.dbu))
                item.add_value(f"space {space:.3f} um")
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        report.save(str(path))
    except (OSError, RuntimeError) as error:
        raise CheckError(f"{path}: can't write the report ({error})") from None


# ENTRY POINTS
def run_one(path, layers, top_name, report):
    layout, top, results = check_layout(path, layers, top_name)
    if report:
        write_report(report, layout, top, results, path)
    for name in RULE_NAMES:
        print(summary(name, results[name]))
    return any(results.values())


def run_all(folder, layers):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such folder")
    layouts = sorted(folder.glob("*.gds"))
    if not layouts:
        raise CheckError(f"{folder}: the folder holds no GDS files")
    failed = False
    for path in layouts:
        try:
            layout, top, results = check_layout(path, layers)
            write_report(folder.parent / "rules" / f"{top.name}.lyrdb", layout, top, results, path)
            for name in RULE_NAMES:
                print(f"{top.name}: {summary(name, results[name])}")
            failed |= any(results.values())
        except CheckError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            failed = True
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="LU.b (strict reading) and wide-metal spacing.")
    parser.add_argument("gds", nargs="?", help="layout to check")
    parser.add_argument("--top", help="top cell, needed when the layout has several")
    parser.add_argument("--report", help="marker database to write (.lyrdb)")
    parser.add_argument("--all", metavar="FOLDER", help="check every *.gds in FOLDER, reports to FOLDER/../rules")
    parser.add_argument("--map", help="stream layer map (default: the kit's)")
    parser.add_argument("--layers", help="layer properties for the device layers (default: the kit's)")
    arguments = parser.parse_args(argv)
    if bool(arguments.gds) == bool(arguments.all):
        parser.error("give either a GDS file or --all FOLDER")
    if arguments.all and (arguments.top or arguments.report):
        parser.error("--top and --report check one layout; --all takes each file's single top cell")
    try:
        layers = kit_layers(arguments.map, arguments.layers)
        if arguments.all:
            failed = run_all(arguments.all, layers)
        else:
            failed = run_one(arguments.gds, layers, arguments.top, arguments.report)
    except CheckError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
