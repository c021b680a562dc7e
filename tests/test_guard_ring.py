import klayout.db as db
import pytest
from laygo2.object.database import Design

from piers.primitives.guard_ring import RingError, contacts, draw_guard_ring, guard_ring, ring_box
from piers.tech import gds, layer


def _layout(tmp_path, tech, design):
    path = tmp_path / f"{design.name}.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(design.name)


def _region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _is_loop(region, box):
    """One closed loop whose single hole contains box."""
    holes = region.holes()
    return region.count() == 1 and holes.count() == 1 and (db.Region(db.Box(*box)) - holes).is_empty()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("width, height", [(5.0, 5.0), (0.5, 0.5), (30.0, 2.5)])
def test_ring_is_closed(tmp_path, tech, kind, width, height):
    design = Design(name=f"ring_{kind}", libname="piers")
    box = [[0, 0], [int(width * 1000), int(height * 1000)]]
    draw_guard_ring(design, box, kind)
    layout, top = _layout(tmp_path, tech, design)
    box_flat = (0, 0, box[1][0], box[1][1])
    activ, metal, cont = (_region(layout, top, name) for name in ("Activ", "Metal1", "Cont"))
    assert _is_loop(activ, box_flat)
    assert _is_loop(metal, box_flat)
    assert (metal - activ).is_empty()
    implant = _region(layout, top, "pSD")
    if kind == "ptap":
        assert _is_loop(implant, box_flat)
        assert (activ - implant).is_empty()
    else:
        assert implant.is_empty()
        assert (activ - _region(layout, top, "NWell")).is_empty()
    assert (cont - activ).is_empty() and (cont - metal).is_empty()
    x1, y1 = box[1]
    sides = [db.Box(-1000, -1000, x1 + 1000, 0), db.Box(-1000, y1, x1 + 1000, y1 + 1000),
             db.Box(-1000, 0, 0, y1), db.Box(x1, 0, x1 + 1000, y1)]
    for side in sides:
        assert not (cont & db.Region(side)).is_empty()
    for ring_layer in (activ, metal, cont, implant):
        assert (ring_layer & db.Region(db.Box(*box_flat))).is_empty()


def test_contacts_keep_their_space():
    cuts = db.Region([db.Box(*cut) for cut in contacts([[0, 0], [2000, 1000]])])
    assert cuts.space_check(180).is_empty()
    assert all(cut[2] - cut[0] == 160 for cut in contacts([[0, 0], [2000, 1000]]))


@pytest.mark.parametrize("kwargs, message", [
    ({"kind": "deep"}, "ring kind must be one of"),
    ({"width": 1.0, "height": 5.0}, "cannot hold the probe transistor"),
    ({"width": 5.0013}, "manufacturing grid"),
])
def test_refused_cells(kwargs, message):
    with pytest.raises(ValueError, match=message):
        guard_ring(**kwargs)


@pytest.mark.parametrize("box, kind, message", [
    ([[0, 0], [375, 5000]], "ptap", "too small"),
    ([[0, 0], [400, 600]], "ptap", "pSD.l"),
])
def test_refused_boxes(box, kind, message):
    with pytest.raises(RingError, match=message):
        draw_guard_ring(Design(name="x", libname="piers"), box, kind)


def test_ring_box_adds_clearance():
    assert ring_box([[0, 0], [1000, 2000]]) == [[-300, -300], [1300, 2300]]


@pytest.mark.parametrize("kind, tie", [("ptap", "VSS"), ("ntap", "VDD")])
def test_cell_ports(tmp_path, tech, kind, tie):
    design, facts = guard_ring(kind=kind, name=f"ports_{kind}")
    layout, top = _layout(tmp_path, tech, design)
    labels = {shape.text_string for shape in top.shapes(layout.find_layer(*layer("Metal1", "text"))).each()}
    assert labels == {"D", "G", "S", tie}
    assert facts["net"] == tie
