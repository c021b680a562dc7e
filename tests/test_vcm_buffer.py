import re
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design

from piers.adc.vcm_buffer import COLUMNS, DEVICES, PORTS, BufferError, _Drawing, vcm_buffer
from piers.build import CELLS
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]
CELL_NAME = re.compile(r"^(sg13_lv_[np]mos)_w([0-9p]+)u_l([0-9p]+)u_ng(\d+)$")
NETLIST_SIZE = re.compile(r"^(\w+)=([0-9.]+)u?$")


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    design, facts = vcm_buffer()
    path = tmp_path_factory.mktemp("vcm_buffer") / "vcm_buffer.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("vcm_buffer"), design, facts


def _schematic_devices():
    devices = {}
    for line in (ROOT / "netlists" / "vcm_buffer.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_lv_"):
            params = dict(NETLIST_SIZE.match(word).groups() for word in words[6:])
            devices[words[0]] = (words[5], float(params["w"]), float(params["l"]), int(params["ng"]))
    return devices


def _pins(layout, cell):
    """{net: [(layer, box)]} of every label in the top cell, with the pin shape under it."""
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        texts = layout.find_layer(*layer(metal, "text"))
        shapes = layout.find_layer(*layer(metal, "pin"))
        if texts is None:
            continue
        for text in cell.shapes(texts).each():
            point = text.text.trans.disp.to_p()
            boxes = [shape.bbox() for shape in cell.shapes(shapes).each() if shape.bbox().contains(point)]
            found.setdefault(text.text_string, []).extend((metal, box) for box in boxes)
    return found


def _gap(a, b):
    return max(a.left - b.right, b.left - a.right)


def test_cell_is_built_and_signed_off(built):
    _, top, _, facts = built
    assert "vcm_buffer" in CELLS
    left, bottom, right, upper = facts["bound"]
    assert (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top) == (left, bottom, right, upper)
    assert right - left < 60000 and upper - bottom < 40000
    config = tomllib.loads((ROOT / "signoff" / "sar_adc.toml").read_text())
    cell, = [cell for cell in config["cell"] if cell["name"] == "vcm_buffer"]
    assert cell["layout"] == "build/gds/vcm_buffer.gds"
    assert cell["schematic"] == "netlists/vcm_buffer.spice"


def test_every_schematic_device_is_placed_at_its_size(built):
    *_, design, _ = built
    devices = _schematic_devices()
    assert len(devices) == 12
    placed = {key: instance for key, instance in design.instances.items() if instance.cellname.startswith("sg13_lv_")}
    assert set(placed) == set(devices)
    for key, (model, w, l, ng) in devices.items():
        name_model, width, length, fingers = CELL_NAME.match(placed[key].cellname).groups()
        assert (name_model, float(width.replace("p", ".")), float(length.replace("p", ".")), int(fingers)) \
            == (model, w, l, ng)


def test_shared_drains_stand_in_line(built):
    *_, design, _ = built
    shared = [(nmos, pmos) for nmos, pmos in COLUMNS if DEVICES[nmos][6] == DEVICES[pmos][6]]
    assert ("XNT", "XPT") in shared and ("XNH", "XPH") in shared
    for column in shared:
        centres = {sum(np.asarray(design.instances[key].pins["D0"].xy)[:, 0]) for key in column}
        assert len(centres) == 1, column


def test_ports_sit_on_their_edges(built):
    layout, top, _, facts = built
    pins = _pins(layout, top)
    assert set(pins) == set(PORTS)
    left, bottom, right, upper = facts["bound"]
    boxes = {}
    for net in ("TOP", "HOLD", "SMPT", "GN", "GP", "VCM"):
        (metal, box), = pins[net]
        assert metal == "Metal3"
        boxes[net] = box
    for net in ("TOP", "HOLD"):
        assert boxes[net].bottom == bottom and boxes[net].width() >= 500
    assert boxes["TOP"].width() >= 1000
    assert _gap(boxes["TOP"], boxes["HOLD"]) >= 2000
    for net in ("SMPT", "GN", "GP"):
        assert boxes[net].top == upper
    for a, b in (("SMPT", "GN"), ("SMPT", "GP"), ("GN", "GP")):
        assert _gap(boxes[a], boxes[b]) >= 1000
    vcm = boxes["VCM"]
    assert vcm.left == left or vcm.right == right or vcm.bottom == bottom or vcm.top == upper
    for net in ("VDD", "VSS"):
        assert "Metal1" in {metal for metal, _ in pins[net]}


def test_supply_straps_reach_both_sides(built):
    layout, top, _, facts = built
    left, _, right, _ = facts["bound"]
    metal2 = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Metal2"))))
    for net, (x0, y0, x1, y1) in facts["straps"].items():
        assert (x0, x1) == (left, right)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - metal2).is_empty()


def test_follower_pmos_have_wells_of_their_own(built):
    layout, top, _, facts = built
    wells = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("NWell")))).merged()
    gates = (db.Region(top.begin_shapes_rec(layout.find_layer(*layer("GatPoly"))))
             & db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Activ")))))
    for key in ("XMP1", "XMP2"):
        x0, y0, x1, y1 = facts["placed"][key]
        device = db.Box(x0, y0, x1, y1)
        well = db.Region([polygon for polygon in wells.each() if polygon.bbox().contains(device.center())])
        assert well.count() == 1
        assert not (gates & well).is_empty()
        assert ((gates & well) - db.Region(device)).is_empty()


def test_spacing_check_refuses_close_wires(tech):
    draw = _Drawing(Design(name="spacing"), tech)
    draw.rect(0, 0, 200, 1000, "Metal2", "A")
    draw.rect(400, 0, 600, 1000, "Metal2", "B")
    with pytest.raises(BufferError, match="closer than 210 nm"):
        draw.check_spacing()
