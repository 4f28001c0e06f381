import argparse
import sys
from pathlib import Path

from pumpgen.layout import block, cap_array, export, row, stage
from pumpgen.netlist import schematic, sizing

# Each sizing kind names its generator's module under pumpgen/layout; lengths go in as nm
GENERATORS = {
    "stage": lambda found: stage.stage(found["cell"], found["diode"], found["devices"], found.get("rules")),
    "cap_array": lambda found: cap_array.cap_array(found["cell"], found["unit"], found["gap"], found["columns"],
                                                   found["rows"], found.get("rules")),
    "row": lambda found: row.row(found["cell"], found["ports"], found["devices"], found.get("rules"),
                                 found.get("sections"), found.get("buses")),
}


def draw(found):
    """The laygo2 design of one cell from its read sizing."""
    return GENERATORS[found["kind"]](found)


def draw_block(found, design_folder, gds_folder):
    """The block's klayout layout from its sizing and the GDS of its cells, which must be built first."""
    instances = {}
    for name, entry in found["instances"].items():
        cell = sizing.read(Path(design_folder) / f"{entry['cell']}.yaml")
        instances[name] = {"cell": entry["cell"], "kind": cell["kind"],
                           "nets": dict(zip(sizing.ports_of(cell), entry["nets"]))}
    return block.block(found["cell"], found["ports"], instances, found.get("devices") or {}, found["floorplan"],
                       gds_folder, found.get("rules"))


def build_cell(path, out):
    found = sizing.read(path)
    gds = None
    if found["kind"] in GENERATORS:
        design = draw(found)
        gds = export.write_gds(export.to_layout(design, found["cell"]), Path(out) / "gds" / f"{found['cell']}.gds")
    elif found["kind"] == "block" and "floorplan" in found:
        layout = draw_block(found, Path(path).parent, Path(out) / "gds")
        gds = export.write_gds(layout, Path(out) / "gds" / f"{found['cell']}.gds")
    netlist = Path(out) / "cells" / f"{found['cell']}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(schematic.spice(found, Path(path).as_posix()))
    return found["cell"], gds, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pumpgen.netlist.build")
    parser.add_argument("--design", default="design", help="folder of sizing files")
    parser.add_argument("--out", default="build", help="folder for GDS and schematics")
    parser.add_argument("--png", help="folder for layout pictures")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    paths = sizing.cells(args.design)
    if args.cells:
        paths = [path for path in paths if path.stem in args.cells]
        missing = set(args.cells) - {path.stem for path in paths}
        if missing:
            parser.error(f"no sizing file for {', '.join(sorted(missing))}")
    if not paths:
        parser.error(f"no sizing files in {args.design}")
    # A block places its cells' GDS, so it is built after them
    paths = sorted(paths, key=lambda path: sizing.read(path)["kind"] == "block")
    for path in paths:
        cell, gds, netlist = build_cell(path, args.out)
        if args.png and gds:
            export.write_png(gds, Path(args.png) / f"{cell}.png")
        print(f"{cell}: {gds or 'no layout generator yet'} {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
