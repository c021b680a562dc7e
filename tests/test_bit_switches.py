import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from piers.adc.bit_switches import SwitchError, bit_switches
from piers.build import CELLS
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "bit_switches.spice"
BANKS = [f"B{k}" for k in range(10)] + ["BT"]
BOTTOM = ["VIN", "SMPB"] + [f"BIT{k}" for k in range(10)]
ARRAY_WIDTH = 141000  # nm, the capacitor array above


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    design, facts = bit_switches()
    path = tmp_path_factory.mktemp("bit_switches") / "bit_switches.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return design, facts, layout, layout.cell("bit_switches")


def _schematic_devices():
    devices = Counter()
    for line in NETLIST.read_text().splitlines():
        if not line.upper().startswith("X"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        model = next(field for field in fields if field.startswith("sg13_"))
        width = round(float(params["w"].rstrip("u")) * 1000)
        length = round(float(params["l"].rstrip("u")) * 1000)
        name = f"{model}_w{width / 1000:g}u_l{length / 1000:g}u_ng{params['ng']}".replace(".", "p")
        devices[name] += 1
    return devices


def _pins(design):
    boxes = {}
    for pin in design.pins.values():
        (x0, y0), (x1, y1) = pin.xy.tolist()
        boxes[pin.netname] = (pin.layer[0], (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return boxes


def test_every_schematic_device_is_drawn_at_its_size(built):
    design, *_ = built
    drawn = Counter(instance.cellname for instance in design.instances.values()
                    if instance.cellname.startswith("sg13_"))
    expected = _schematic_devices()
    assert sum(expected.values()) == 127
    assert drawn == expected


def test_bank_pins_reach_the_top_edge(built):
    design, facts, _, top = built
    bound = facts["bound"]
    assert (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top) == bound
    assert bound[2] <= ARRAY_WIDTH
    pins = _pins(design)
    xs = []
    for net in BANKS:
        metal, (x0, y0, x1, y1) = pins[net]
        assert metal == "Metal3" and y1 == bound[3] and x1 - x0 >= 300
        xs.append((x0 + x1) / 2)
    xs.sort()
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 1000


def test_control_pins_reach_the_bottom_edge(built):
    design, facts, *_ = built
    pins = _pins(design)
    xs = []
    for net in BOTTOM:
        metal, (x0, y0, x1, y1) = pins[net]
        assert metal == "Metal3" and y0 == facts["bound"][1] == 0
        xs.append((x0 + x1) / 2)
    xs.sort()
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 1000


def test_supplies_have_ring_pins_and_edge_straps(built):
    design, facts, layout, top = built
    pins = _pins(design)
    assert pins["VDD"][0] == pins["VSS"][0] == "Metal1"
    metal2 = db.Region(top.shapes(layout.find_layer(*layer("Metal2"))))
    bound = facts["bound"]
    for net, (metal, heights) in facts["straps"].items():
        assert metal == "Metal2"
        for y in heights:
            edge_to_edge = db.Region(db.Box(bound[0], y - 100, bound[2], y + 100))
            assert (edge_to_edge - metal2).is_empty(), f"{net} strap at y = {y} nm"


def test_labels_name_every_port(built):
    _, _, layout, top = built
    ports = re.search(r"\.subckt bit_switches (.*?)\n\*", NETLIST.read_text(), re.S).group(1).replace("+", " ").split()
    labels = set()
    for metal in ("Metal1", "Metal3"):
        index = layout.find_layer(*layer(metal, "text"))
        labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(ports)


def test_refuses_an_empty_name():
    with pytest.raises(SwitchError, match="non-empty string"):
        bit_switches(name="")


def test_cell_is_built_and_signed_off():
    assert "bit_switches" in CELLS
    config = tomllib.loads((ROOT / "signoff" / "sar_adc.toml").read_text())
    cell, = [cell for cell in config["cell"] if cell["name"] == "bit_switches"]
    assert cell["layout"] == "build/gds/bit_switches.gds"
    assert cell["schematic"] == "netlists/bit_switches.spice"
