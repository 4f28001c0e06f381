from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2.object.physical as lphys

from pumpgen.layout import technology as tech

TRANSFORMS = {
    "R0": np.array([[1, 0], [0, 1]]),
    "R90": np.array([[0, -1], [1, 0]]),
    "R180": np.array([[-1, 0], [0, -1]]),
    "R270": np.array([[0, 1], [-1, 0]]),
    "MX": np.array([[1, 0], [0, -1]]),
    "MY": np.array([[-1, 0], [0, 1]]),
}


class ExportError(Exception):
    """A design object that the exporter can't write."""


def _matrix(transform):
    if transform not in TRANSFORMS:
        raise ExportError(f"unknown transform {transform!r}")
    return TRANSFORMS[transform]


def _box(points):
    low, high = np.min(points, axis=0), np.max(points, axis=0)
    return kdb.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


def _layer(layout, layer):
    name, purpose = layer[0], layer[1]
    number, datatype = tech.gds_layer(name, purpose)
    return layout.layer(number, datatype)


def _rect_points(rect):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    grow = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    return xy + grow


def _place(points, offset, matrix):
    return offset + points @ matrix.T


def _emit(layout, cell, obj, offset, matrix, top):
    if isinstance(obj, lphys.Rect):
        box = _box(_place(_rect_points(obj), offset, matrix))
        if box.width() <= 0 or box.height() <= 0:
            raise ExportError(f"rect on {obj.layer} has no area: {obj.xy.tolist()}")
        cell.shapes(_layer(layout, obj.layer)).insert(box)
    elif isinstance(obj, lphys.Pin):
        if not top:
            return
        points = _place(np.asarray(obj.xy), offset, matrix)
        box = _box(points)
        if not obj.netname:
            raise ExportError(f"pin {obj.name} has no net name")
        metal = obj.layer[0]
        cell.shapes(_layer(layout, [metal, "pin"])).insert(box)
        cell.shapes(_layer(layout, [metal, "label"])).insert(kdb.Text(obj.netname, kdb.Trans(box.center())))
    elif isinstance(obj, lphys.Text):
        point = _place(np.asarray(obj.xy).reshape(1, 2), offset, matrix)[0]
        cell.shapes(_layer(layout, obj.layer)).insert(kdb.Text(obj.text, kdb.Trans(int(point[0]), int(point[1]))))
    elif isinstance(obj, lphys.VirtualInstance):
        if obj.shape is not None and tuple(np.asarray(obj.shape).tolist()) != (1, 1):
            raise ExportError(f"arrayed instance {obj.name} is not supported; place each element")
        inner = matrix @ _matrix(obj.transform)
        origin = _place(np.asarray(obj.xy).reshape(1, 2), offset, matrix)[0]
        for element in obj.native_elements.values():
            _emit(layout, cell, element, origin, inner, top=False)
    elif isinstance(obj, lphys.Instance):
        raise ExportError(f"instance {obj.name} of {obj.cellname} has no drawing here; use a virtual instance")
    else:
        raise ExportError(f"can't export {type(obj).__name__}")


def to_layout(design, cellname=None):
    """One flat cell holding every shape of the design, with its pins labelled on their metals."""
    layout = kdb.Layout()
    layout.dbu = 0.001 * tech.NM
    cell = layout.create_cell(cellname or design.cellname)
    for _, obj in design.items():
        _emit(layout, cell, obj, np.array([0, 0]), TRANSFORMS["R0"], top=True)
    return layout


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


def write_png(gds, path, width=900, height=700):
    """A picture of the top cell with the kit's layer colours; a long cell gets a wider, flatter picture."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.width() > 3 * box.height():
        width, height = 1600, max(240, int(1600 * box.height() / box.width() * 1.6))
    view.load_layer_props(str(tech.kit_file("libs.tech/klayout/tech/sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
    return path
