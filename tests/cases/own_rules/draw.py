import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "rules"))
import own_rules  # noqa: E402

DBU = 0.001


def ring(key, left, bottom, right, top, width):
    return [
        (key, (left, bottom, right, bottom + width)),
        (key, (left, top - width, right, top)),
        (key, (left, bottom + width, left + width, top - width)),
        (key, (right - width, bottom + width, right, top - width)),
    ]


def write(path, shapes, top="case", others=()):
    """Boxes as (layer key, (left, bottom, right, top)) in um, in the given order, in one top cell."""
    layers = own_rules.kit_layers()
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for key, box in shapes:
        cell.shapes(layout.layer(*layers[key])).insert(db.DBox(*box))
    for name in others:
        layout.create_cell(name)
    layout.write(str(path))
    return path
