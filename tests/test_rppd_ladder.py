import re
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from piers.build import LADDERS
from piers.primitives import rppd_ladder as ladder
from piers.primitives.rppd_ladder import LadderError, centroids, check_unit, placement, rppd_ladder, sections
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_UNIT = {"w": 0.5, "l": 60.0, "bends": 7, "space": 0.18}


@pytest.mark.parametrize("kwargs, message", [
    ({"taps": (0, 6)}, "tap 0 is out of range"),
    ({"taps": (2, 12)}, "tap 12 is out of range"),
    ({"taps": (6, 2, 10)}, "not in rising order"),
    ({"taps": (2, 2, 10)}, "repeat a node"),
    ({"taps": (2.0,)}, "taps must be integers"),
    ({"taps": 2}, "sequence of node numbers"),
    ({"units": 0, "taps": ()}, "units must be an integer of at least 1"),
    ({"units": True, "taps": ()}, "units must be an integer"),
    ({"units": 8, "taps": (1, 3, 5, 7)}, "cannot be placed common-centroid"),
    ({"units": 6, "taps": (3,)}, "cannot be placed common-centroid"),
    ({"units": 9, "taps": (1, 4)}, "cannot be placed common-centroid"),
    ({"dummies": 0}, "dummies per end"),
    ({"w": 0.495}, "Rppd.a"),
    ({"w": 0.505}, "multiple of 10 nm"),
    ({"w": 0.5003}, "manufacturing grid"),
    ({"l": 0.495, "bends": 1}, "replaces without a word"),
    ({"space": 0.175}, "outside the PCell"),
    ({"space": 10.0, "bends": 1}, "outside the PCell"),
    ({"bends": 101}, "over the PCell's 100"),
    ({"bends": -1}, "bends must be an integer"),
    ({"bends": 6}, "b must be odd"),
    ({"bends": 6, "space": 0.7}, "even b .6. with ps of 0.4 um or more broken"),
    ({"space": 0.365}, "notches"),
    ({"space": 0.685}, "notches"),
    ({"space": 0.665, "bends": 1}, "notches"),
    ({"w": 2.0, "l": 1.1, "bends": 3}, "shortens each of the 4 stripes by 1.105 um"),
])
def test_refused_parameters(kwargs, message):
    with pytest.raises(LadderError, match=message):
        rppd_ladder(**kwargs)


@pytest.mark.parametrize("kwargs", [
    {"space": 0.36},
    {"space": 0.69},
    {"space": 0.67, "bends": 1},
    {"w": 2.0, "l": 1.105, "bends": 3},
    {"l": 0.5, "bends": 1},
])
def test_unit_limits_just_inside(kwargs):
    check_unit(**{**DEFAULT_UNIT, **kwargs})


def test_refusals_are_value_errors():
    with pytest.raises(ValueError):
        rppd_ladder(taps=(3, 1))


def test_broken_pcell_is_refused(tech):
    # ps = 0.5 um with three bends stops the PCell half-way; check_unit refuses it before the bridge
    template = tech.pcell_template("rppd", {"w": "0.5u", "l": "2u", "b": "3", "ps": "0.5u"})
    with pytest.raises(LadderError, match="stopped before its label"):
        ladder._check_drawn(tech, template)


@pytest.mark.parametrize("units, taps, counts", [
    (12, (2, 6, 10), [2, 4, 4, 2]),
    (9, (1, 3, 5, 7), [1, 2, 2, 2, 2]),
    (5, (), [5]),
])
def test_sections(units, taps, counts):
    assert sections(units, taps) == counts


@pytest.mark.parametrize("units, taps", [
    (12, (2, 6, 10)), (4, (2,)), (9, (1, 3, 5, 7)), (16, (4, 8, 12)), (7, (3,)), (1, ()), (10, (4,)),
])
def test_every_section_is_centred(units, taps):
    order = placement(units, taps)
    assert sorted(order) == list(range(1, units + 1))
    assert centroids(units, taps) == pytest.approx([(units - 1) / 2] * len(sections(units, taps)))


def test_sections_are_mirror_pairs():
    order = placement(12, (2, 6, 10))
    bounds = np.cumsum([0, 2, 4, 4, 2])
    section = [int(np.searchsorted(bounds, unit) - 1) for unit in order]
    assert section == section[::-1]
    assert order == [7, 3, 11, 1, 8, 4, 5, 9, 2, 12, 6, 10]


def test_odd_section_takes_the_centre():
    order = placement(9, (1, 3, 5, 7))
    assert order[4] == 1


def test_hand_unit_resistance():
    # 8 stripes of 60 um and 7 bends of 2 x 0.506 / 1.85 + 0.18 um over 0.512 um, and 70 ohm at each end
    squares = (8 * 60 + 7 * (2 * 0.506 / 1.85 + 0.18)) / 0.512
    assert ladder.unit_resistance() == pytest.approx(260 * squares + 140)
    assert ladder.unit_resistance() == pytest.approx(246474, abs=1)


def _layout(tmp_path, tech, name="ladder_test", **kwargs):
    design, facts = rppd_ladder(name=name, **kwargs)
    path = tmp_path / f"{name}.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name), facts


def _labels(layout, cell, metal):
    index = layout.find_layer(*layer(metal, "text"))
    if index is None:
        return {}
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


def test_ports(tmp_path, tech):
    layout, top, facts = _layout(tmp_path, tech)
    assert set(_labels(layout, top, "Metal1")) == {"VSS"}
    metal2 = _labels(layout, top, "Metal2")
    assert set(metal2) == {"N0", "N2", "N6", "N10", "N12"}
    assert facts["ports"] == ["N0", "N2", "N6", "N10", "N12", "VSS"]


def test_ports_reach_past_the_ring(tmp_path, tech):
    layout, top, facts = _layout(tmp_path, tech)
    ring = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Activ")))).bbox()
    pins = db.Region(top.shapes(layout.find_layer(*layer("Metal2", "pin"))))
    assert pins.count() == 5
    for pin in pins.each():
        assert pin.bbox().top > ring.top
    assert top.bbox().top == pins.bbox().top


def test_units_and_ring(tmp_path, tech):
    layout, top, facts = _layout(tmp_path, tech)
    bodies = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("PolyRes")))).merged()
    assert bodies.count() == facts["units"] + 2 * facts["dummies"]
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Activ")))).merged()
    assert activ.count() == 1 and activ.holes().count() == 1
    assert (bodies - activ.holes()).is_empty()
    width, height = facts["size_um"]
    assert (top.bbox().width() / 1000, top.bbox().height() / 1000) == pytest.approx((width, height))


def _schematic(name):
    text = (ROOT / "netlists" / f"{name}.spice").read_text()
    ports = re.search(rf"(?m)^\.subckt\s+{name}\s+(.*)$", text).group(1).split()
    devices = re.findall(r"(?m)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+w=(\S+)u\s+l=(\S+)u\s+b=(\d+)\s+ps=(\S+)u\s*$", text)
    return ports, devices


@pytest.mark.parametrize("name", LADDERS)
def test_sweep_builds_and_matches_its_schematic(tmp_path, tech, name):
    layout, top, facts = _layout(tmp_path, tech, name=name, **LADDERS[name])
    ports, devices = _schematic(name)
    assert ports == facts["ports"]
    assert set(_labels(layout, top, "Metal2")) == set(facts["ports"]) - {"VSS"}
    assert len(devices) == facts["units"] + 2 * facts["dummies"]
    chain = [(a, b) for a, b, bulk, *_ in devices if (a, b) != ("VSS", "VSS")]
    assert chain == [(f"N{k - 1}", f"N{k}") for k in range(1, facts["units"] + 1)]
    assert all(bulk == "VSS" for _, _, bulk, *_ in devices)
    sizes = {(float(w), float(l), int(b), float(ps)) for *_, w, l, b, ps in devices}
    assert sizes == {(facts["w"] / 1000, facts["l"] / 1000, facts["bends"], facts["ps"] / 1000)}


def test_sweep_lists_match_signoff():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = {cell["name"] for cell in config["cell"]}
    assert {name for name in cells if name.startswith("rppd_ladder")} == set(LADDERS)
    benches = {bench["cell"][0]: bench["command"] for bench in config["bench"] if "cell" in bench}
    for name, params in LADDERS.items():
        _, facts = rppd_ladder(name=name, **params)
        taps = ",".join(str(tap) for tap in facts["taps"])
        assert benches[name] == f"python3 -m piers.bench.ladder {name} {facts['units']} {taps}"
