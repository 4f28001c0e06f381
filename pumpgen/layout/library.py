from functools import lru_cache

import laygo2.object.database as ldb

from pumpgen.layout import devices, rings, technology


@lru_cache(maxsize=None)
def templates():
    """Every device and ring template, made once from the technology."""
    found = {kind: devices.mos_template(kind) for kind in devices.ALL_KINDS}
    found.update({f"ring_{kind}": rings.guard_ring_template(kind) for kind in ("ntap", "ptap")})
    return found


def grids():
    return technology.grids()


def begin(cell, rules=None):
    """A new design for a cell, with the routing grids, the rule values and the well margin that its rules give."""
    d = technology.dims(rules)
    return ldb.Design(name=cell, libname="pumpgen"), grids(), d, rings.well_margins(d)
