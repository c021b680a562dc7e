import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Path, Pin, Rect

from piers.tech import gds
from piers.tech.gds import WriterError


@pytest.fixture
def source():
    """An L-shaped cell, so every transform gives a different bounding box of its foot."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ell")
    metal1 = layout.layer(8, 0)
    cell.shapes(metal1).insert(db.Box(0, 0, 1000, 200))
    cell.shapes(metal1).insert(db.Box(0, 0, 200, 600))
    cell.shapes(layout.layer(10, 0)).insert(db.Box(800, 0, 1000, 200))  # foot marker on Metal2
    return layout


def write(design, tmp_path, sources=()):
    path = tmp_path / f"{design.name}.gds"
    gds.write(design, path, sources=list(sources))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(design.name)


def shapes(layout, cell, number, datatype):
    """Shapes of a layer under cell, as (shape, box or text in top-cell coordinates)."""
    index = layout.find_layer(number, datatype)
    assert index is not None, f"layer {number}/{datatype} missing"
    found = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        found.append((shape.text_string if shape.is_text() else None,
                      item.trans() * (shape.text_pos if shape.is_text() else shape.bbox())))
    return found


def test_coordinates_in_nm(tmp_path):
    design = Design(name="scale")
    design.append(Rect(xy=np.array([[0, 0], [1000, 500]]), layer=["Metal1", "drawing"]))
    layout, cell = write(design, tmp_path)
    assert layout.dbu == pytest.approx(0.001)
    ((_, box),) = shapes(layout, cell, 8, 0)
    assert box.to_dtype(layout.dbu) == db.DBox(0, 0, 1.0, 0.5)


def test_rect_extensions(tmp_path):
    design = Design(name="extended")
    design.append(Rect(xy=np.array([[0, 0], [0, 1000]]), layer=["Metal2", "drawing"], hextension=100, vextension=50))
    layout, cell = write(design, tmp_path)
    ((_, box),) = shapes(layout, cell, 10, 0)
    assert box == db.Box(-100, -50, 100, 1050)


@pytest.mark.parametrize("transform, foot", [
    ("R0", db.Box(800, 0, 1000, 200)),
    ("MX", db.Box(800, -200, 1000, 0)),
    ("MY", db.Box(-1000, 0, -800, 200)),
    ("R180", db.Box(-1000, -200, -800, 0)),
])
def test_transforms(tmp_path, source, transform, foot):
    design = Design(name=f"turned_{transform}")
    design.append(Instance(xy=np.array([0, 0]), libname="test", cellname="ell", transform=transform))
    layout, cell = write(design, tmp_path, [source])
    ((_, box),) = shapes(layout, cell, 10, 0)
    assert box == foot


def test_instance_offset(tmp_path, source):
    design = Design(name="moved")
    design.append(Instance(xy=np.array([5000, -2000]), libname="test", cellname="ell", transform="MY"))
    layout, cell = write(design, tmp_path, [source])
    ((_, box),) = shapes(layout, cell, 10, 0)
    assert box == db.Box(4000, -2000, 4200, -1800)


def test_array(tmp_path, source):
    design = Design(name="arrayed")
    design.append(Instance(xy=np.array([0, 0]), libname="test", cellname="ell", shape=[3, 2], pitch=[1500, 2000]))
    layout, cell = write(design, tmp_path, [source])
    (instance,) = list(cell.each_inst())
    # GDS may store the two array vectors in either order
    assert sorted([(instance.na, instance.a), (instance.nb, instance.b)], key=str) == \
        sorted([(3, db.Vector(1500, 0)), (2, db.Vector(0, 2000))], key=str)
    feet = sorted((box.left, box.bottom) for _, box in shapes(layout, cell, 10, 0))
    assert feet == [(800, 0), (800, 2000), (2300, 0), (2300, 2000), (3800, 0), (3800, 2000)]


def test_pin_and_label(tmp_path):
    design = Design(name="labelled")
    design.append(Pin(xy=np.array([[0, 0], [1200, 600]]), layer=["Metal3", "pin"], netname="B0", name="B0"))
    layout, cell = write(design, tmp_path)
    ((_, box),) = shapes(layout, cell, 30, 2)
    assert box == db.Box(0, 0, 1200, 600)
    ((text, position),) = shapes(layout, cell, 30, 25)
    assert text == "B0"
    assert box.contains(position)


def test_referenced_cell_copied(tmp_path, source):
    design = Design(name="holder")
    design.append(Instance(xy=np.array([0, 0]), libname="test", cellname="ell"))
    layout, _ = write(design, tmp_path, [source])
    assert layout.cell("ell") is not None
    assert not layout.cell("ell").bbox().empty()


# GARBLED DESIGNS
def test_unknown_layer(tmp_path):
    design = Design(name="bad_layer")
    design.append(Rect(xy=np.array([[0, 0], [100, 100]]), layer=["Metal9", "drawing"]))
    with pytest.raises(WriterError, match="Metal9.drawing is not in the kit's layer table"):
        write(design, tmp_path)


def test_off_grid_rect(tmp_path):
    design = Design(name="off_grid")
    design.append(Rect(xy=np.array([[0, 0], [103, 100]]), layer=["Metal1", "drawing"]))
    with pytest.raises(WriterError, match="off the 5 nm manufacturing grid"):
        write(design, tmp_path)


def test_garbled_corners(tmp_path):
    design = Design(name="three_numbers")
    rect = Rect(xy=np.array([[0, 0], [100, 100]]), layer=["Metal1", "drawing"])
    rect.xy = np.array([0, 100, 200])
    design.append(rect)
    with pytest.raises(WriterError, match="two corners"):
        write(design, tmp_path)


def test_missing_referenced_cell(tmp_path, source):
    design = Design(name="orphan")
    design.append(Instance(xy=np.array([0, 0]), libname="test", cellname="nowhere"))
    with pytest.raises(WriterError, match="'nowhere' is in none of the source layouts"):
        write(design, tmp_path, [source])


def test_unknown_transform(tmp_path, source):
    design = Design(name="twisted")
    instance = Instance(xy=np.array([0, 0]), libname="test", cellname="ell")
    instance.transform = "R45"
    design.append(instance)
    with pytest.raises(WriterError, match="transform 'R45'"):
        write(design, tmp_path, [source])


def test_nameless_design(tmp_path):
    design = Design(name="")
    with pytest.raises(WriterError, match="no name"):
        gds.write(design, tmp_path / "x.gds")


def test_path_not_dropped(tmp_path):
    design = Design(name="pathed")
    design.append(Path(xy=np.array([[0, 0], [1000, 0]]), layer=["Metal1", "drawing"], width=200))
    with pytest.raises(WriterError, match="paths are not written"):
        write(design, tmp_path)
