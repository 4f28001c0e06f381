import laygo2.object.database as ldb
import laygo2.object.physical as lphys

from pumpgen.layout import devices
from pumpgen.layout import technology as tech
from pumpgen.layout.devices import rect
from pumpgen.layout.technology import RuleError


def cap_array(cell, unit_nm, gap_nm, columns, rows, rules=None):
    """Equal cap_cmim units in rows and columns, one Metal5 plate under them all and one TopMetal1 plate over them."""
    name = cell
    side, gap = unit_nm, gap_nm
    d = tech.dims(rules)
    tech.need(gap, "MIM.b", "space between MIM units", minimum=d["MIM.b"])
    devices.mim_plan(side, d)
    if columns < 1 or rows < 1:
        raise RuleError(f"{name}: an array needs one unit at least")
    design = ldb.Design(name=name, libname="pumpgen")
    shapes = []
    for i in range(columns):
        for j in range(rows):
            shapes += devices.mim_shapes(side, i * (side + gap), j * (side + gap), d)
    width, height = columns * side + (columns - 1) * gap, rows * side + (rows - 1) * gap
    bottom = d["MIM.c"]
    shapes.append(rect("Metal5", -bottom, -bottom, width + bottom, height + bottom))
    top = d["TV1.d"] - d["MIM.d"]
    shapes.append(rect("TopMetal1", -top, -top, width + top, height + top))
    for shape in shapes:
        design.append(shape)
    design.append(lphys.Pin(xy=[[0, 0], [width, height]], layer=["TopMetal1", "pin"], netname="TOP"))
    design.append(lphys.Pin(xy=[[-bottom, -bottom], [0, height]], layer=["Metal5", "pin"], netname="BOT"))
    return design
