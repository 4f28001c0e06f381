import klayout.db as kdb
import laygo2.object.database as ldb
import laygo2.object.physical as lphys
import numpy as np
import pytest

from pumpgen.layout import devices, export
from pumpgen.layout import technology as tech
from pumpgen.layout.export import ExportError


def boxes(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    shapes = layout.top_cell().shapes(index)
    return sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                  for shape in shapes.each() if shape.is_box())


def texts(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    shapes = layout.top_cell().shapes(index)
    return sorted((shape.text_string, shape.text_pos.x, shape.text_pos.y) for shape in shapes.each() if shape.is_text())


def populated(layout):
    cell = layout.top_cell()
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): cell.shapes(index).size()
            for index in layout.layer_indexes() if cell.shapes(index).size()}


def single(name, element, xy, transform="R0"):
    instance = devices._virtual(name, name, [element], [500, 1000], {}, transform, {})
    instance.xy = np.array(xy)
    return instance


def design_of(*objects, name="probe"):
    design = ldb.Design(name=name, libname="pumpgen")
    for obj in objects:
        design.append(obj)
    return design


@pytest.fixture
def probe():
    design = ldb.Design(name="probe", libname="pumpgen")
    design.append(devices.rect("Metal1", 0, 0, 1000, 220))
    design.append(lphys.Pin(xy=[[0, 0], [1000, 220]], layer=["Metal1", "pin"], netname="A"))
    design.place(inst=tech.via_template("Via1").generate(name="via"), grid=tech.grids()["placement"], mn=[4, 1])
    return design


# SHAPES AND LAYERS
def test_cell_name(probe):
    assert export.to_layout(probe).top_cell().name == "probe"
    assert export.to_layout(probe, "renamed").top_cell().name == "renamed"
    assert export.to_layout(probe).dbu == pytest.approx(0.001)


def test_kit_layer_numbers(probe):
    layout = export.to_layout(probe)
    assert populated(layout) == {(8, 0): 2, (8, 2): 1, (8, 25): 1, (19, 0): 1, (10, 0): 1}


def test_rect_and_via(probe):
    layout = export.to_layout(probe)
    expected = {}
    for shape in tech.via_rects("Via1", 2000, 500):
        (x0, y0), (x1, y1) = shape.xy.tolist()
        expected[shape.layer[0]] = (x0, y0, x1, y1)
    assert boxes(layout, 8, 0) == sorted([(0, 0, 1000, 220), expected["Metal1"]])
    assert boxes(layout, 19, 0) == [expected["Via1"]]
    assert boxes(layout, 10, 0) == [expected["Metal2"]]


def test_pin_shape_and_label(probe):
    layout = export.to_layout(probe)
    assert boxes(layout, 8, 2) == [(0, 0, 1000, 220)]
    assert texts(layout, 8, 25) == [("A", 500, 110)]


def test_pin_on_upper_metal():
    pin = lphys.Pin(xy=[[0, 0], [1640, 3280]], layer=["TopMetal1", "pin"], netname="TOP")
    layout = export.to_layout(design_of(pin))
    assert boxes(layout, 126, 2) == [(0, 0, 1640, 3280)]
    assert texts(layout, 126, 25) == [("TOP", 820, 1640)]


def test_inner_pins_not_labelled():
    inner = lphys.Pin(xy=[[0, 0], [200, 200]], layer=["Metal2", "pin"], netname="D")
    instance = single("inner", inner, [1000, 0])
    assert populated(export.to_layout(design_of(instance))) == {}


def test_pin_without_net():
    pin = lphys.Pin(xy=[[0, 0], [200, 200]], layer=["Metal2", "pin"], netname=None)
    with pytest.raises(ExportError, match="net name"):
        export.to_layout(design_of(pin))


def test_rect_extensions():
    wire = lphys.Rect(xy=[[0, 0], [0, 1000]], layer=["Metal3", "drawing"], hextension=100, vextension=150)
    assert boxes(export.to_layout(design_of(wire)), 30, 0) == [(-100, -150, 100, 1150)]


def test_rect_without_area():
    flat = devices.rect("Metal1", 0, 0, 1000, 0)
    with pytest.raises(ExportError, match="no area"):
        export.to_layout(design_of(flat))


def test_text():
    label = lphys.Text(xy=[300, 400], layer=["Metal2", "label"], text="note")
    assert texts(export.to_layout(design_of(label)), 10, 25) == [("note", 300, 400)]


# TRANSFORMS
@pytest.mark.parametrize("transform, expected", [
    ("R0", (5100, 2000, 5300, 3000)),
    ("R90", (4000, 2100, 5000, 2300)),
    ("R180", (4700, 1000, 4900, 2000)),
    ("R270", (5000, 1700, 6000, 1900)),
    ("MX", (5100, 1000, 5300, 2000)),
    ("MY", (4700, 2000, 4900, 3000)),
])
def test_transformed_instance(transform, expected):
    instance = single("unit", devices.rect("Metal2", 100, 0, 300, 1000), [5000, 2000], transform)
    assert boxes(export.to_layout(design_of(instance)), 10, 0) == [expected]


def test_nested_instances():
    inner = single("inner", devices.rect("Metal2", 0, 0, 100, 200), [0, 500], "MX")
    outer = devices._virtual("outer", "outer", [inner], [1000, 1000], {}, "R90", {})
    outer.xy = np.array([1000, 0])
    assert boxes(export.to_layout(design_of(outer)), 10, 0) == [(500, 0, 700, 100)]


def test_mirrored_device():
    template = devices.mos_template("sg13_hv_pmos")
    params = {"w": 1000, "l": 500, "nf": 2}
    plain = template.generate(name="plain", params=params)
    mirrored = template.generate(name="mirrored", params=params, transform="MX")
    plain.xy = mirrored.xy = np.array([1000, 3000])
    straight = export.to_layout(design_of(plain))
    flipped = export.to_layout(design_of(mirrored))
    assert populated(straight) == populated(flipped)
    for number, datatype in populated(straight):
        mirror = sorted((x0, 6000 - y1, x1, 6000 - y0) for x0, y0, x1, y1 in boxes(straight, number, datatype))
        assert boxes(flipped, number, datatype) == mirror


def test_unsupported_transform():
    # laygo2 knows MXY (mirror about y = x), the exporter does not.
    instance = single("unit", devices.rect("Metal2", 100, 0, 300, 1000), [0, 0], "MXY")
    with pytest.raises(ExportError, match="MXY"):
        export.to_layout(design_of(instance))


# REFUSED OBJECTS
def test_plain_instance():
    instance = lphys.Instance(libname="sg13g2_pr", cellname="cmim", xy=[0, 0], name="C0")
    with pytest.raises(ExportError, match="virtual instance"):
        export.to_layout(design_of(instance))


def test_arrayed_instance():
    array = tech.via_template("Via1").generate(name="array", shape=np.array([2, 1]), pitch=np.array([500, 0]))
    with pytest.raises(ExportError, match="arrayed"):
        export.to_layout(design_of(array))


def test_array_of_one():
    unit = tech.via_template("Via1").generate(name="unit", shape=np.array([1, 1]), pitch=np.array([500, 0]))
    assert populated(export.to_layout(design_of(unit))) == {(8, 0): 1, (19, 0): 1, (10, 0): 1}


# GDS
def test_write_gds_round_trip(probe, tmp_path):
    layout = export.to_layout(probe)
    path = export.write_gds(layout, tmp_path / "gds" / "probe.gds")
    assert path.is_file()
    read = kdb.Layout()
    read.read(str(path))
    assert [cell.name for cell in read.top_cells()] == ["probe"]
    assert populated(read) == populated(layout)
    for number, datatype in populated(layout):
        assert boxes(read, number, datatype) == boxes(layout, number, datatype)
        assert texts(read, number, datatype) == texts(layout, number, datatype)
    assert sum(populated(read).values()) == 6
