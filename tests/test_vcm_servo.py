import re
from pathlib import Path

import klayout.db as db
import pytest

from piers.adc import vcm_servo as servo
from piers.adc.vcm_buffer import vcm_buffer
from piers.build import CELLS
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"^(\w+)=([0-9.]+)u?$")


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    design, facts = servo.vcm_servo()
    path = tmp_path_factory.mktemp("vcm_servo") / "vcm_servo.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("vcm_servo"), facts


def _schematic():
    devices, capacitors, ports = {}, {}, None
    for line in (ROOT / "netlists" / "vcm_servo.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vcm_servo"]:
            ports = tuple(words[2:])
        elif words and words[0].startswith("X"):
            params = dict(SIZE.match(word).groups() for word in words[words.index(next(
                word for word in words if word.startswith(("sg13_", "cap_")))) + 1:])
            if "cap_cmim" in words:
                capacitors[words[0]] = (words[1], words[2], float(params["w"]), float(params["l"]))
            else:
                model = words[5]
                devices[words[0]] = (model, float(params["w"]), float(params["l"]), int(params["ng"]),
                                     words[2], words[3], words[1])
    return devices, capacitors, ports


def test_generator_tables_follow_the_schematic():
    devices, capacitors, ports = _schematic()
    drawn = {key: (model, w * ng, l, ng, gate, source, drain)
             for key, (model, w, l, ng, gate, source, drain) in servo.DEVICES.items()}
    assert drawn == devices
    assert servo.CAPACITORS == capacitors
    assert set(ports) == set(servo.PORTS)


def test_cell_is_listed_and_as_wide_as_the_buffer(built):
    _, _, facts = built
    _, buffer_facts = vcm_buffer()
    assert "vcm_servo" in CELLS
    assert (facts["bound"][0], facts["bound"][2]) == (buffer_facts["bound"][0], buffer_facts["bound"][2])


def test_ports_are_labelled_on_their_edges(built):
    layout, top, facts = built
    labels = {}
    for metal in ("Metal2", "Metal4"):
        index = layout.find_layer(*layer(metal, "text"))
        for text in top.shapes(index).each():
            labels[text.text_string] = metal
    assert labels == {net: facts["pins"][net][0] for net in servo.PORTS}
    left, bottom, right, top_y = facts["bound"]
    for net, x in servo.BOTTOM_PINS.items():
        box = facts["pins"][net][1]
        assert box[1] == bottom and box[0] < x < box[2]
    for net, x in servo.TOP_PINS.items():
        box = facts["pins"][net][1]
        assert box[3] == top_y and box[0] < x < box[2]


def test_smpt_lane_holds_no_metal4(built):
    layout, top, _ = built
    metal4 = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Metal4"))))
    lane = db.Region(db.Box(servo.SMPT_LANE[0], -10 ** 6, servo.SMPT_LANE[1], 10 ** 6))
    assert (metal4 & lane).is_empty()
    assert not metal4.is_empty()


def test_row_past_the_buffer_edge_is_refused(monkeypatch):
    monkeypatch.setitem(servo.DEVICES, "XMPS", (servo.PMOS, 8.0, 8.0, 1, "LT", "VDD", "GN"))
    with pytest.raises(servo.ServoError, match="past the buffer's right edge"):
        servo.vcm_servo()


def test_pin_in_the_smpt_lane_is_refused(monkeypatch):
    monkeypatch.setitem(servo.TOP_PINS, "LT", 10800)
    with pytest.raises(servo.ServoError, match="SMPT lane"):
        servo.vcm_servo()


def test_plate_past_its_landing_is_refused(monkeypatch):
    monkeypatch.setitem(servo.CAPACITORS, "XCN", ("GN", "VSS", 13.0, 19.6))
    with pytest.raises(servo.ServoError, match="XCN"):
        servo.vcm_servo()
