import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from piers.adc.strongarm import MIRROR_DEVICES, PORTS, PROBES, ComparatorError, strongarm
from piers.build import CELLS
from piers.checks import guard_rings
from piers.primitives.diff_pair import PairError
from piers.tech import MosError, gds, layer

ROOT = Path(__file__).resolve().parents[1]
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


def _write(tmp_path, tech, name="strongarm", **kwargs):
    design, facts = strongarm(name=name, **kwargs)
    path = tmp_path / f"{name}.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.cell(name), design, facts


def _labels(layout, cell):
    labels = set()
    for metal in METALS:
        index = layout.find_layer(*layer(metal, "text"))
        if index is not None:
            labels |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    return labels


@pytest.mark.parametrize("fingers", [8, 2])
def test_ports_and_inner_nets_are_labelled(tmp_path, tech, fingers):
    _, layout, top, _, _ = _write(tmp_path, tech, fingers=fingers)
    assert _labels(layout, top) == set(PORTS) | set(PROBES)


@pytest.mark.parametrize("kwargs, error, message", [
    ({"fingers": 3}, PairError, "even integer"),
    ({"w": 1.0}, PairError, "room for the three Metal2 straps"),
    ({"tail_w": 0.255}, MosError, "no multiple of 10 nm"),
    ({"tail_w": "1u"}, ComparatorError, "must be a number"),
])
def test_refused_parameters(kwargs, error, message):
    with pytest.raises(error, match=message):
        strongarm(**kwargs)
    assert issubclass(error, ValueError)


def test_pair_keeps_its_ring(tmp_path, tech):
    path, *_ = _write(tmp_path, tech)
    report = guard_rings.check(path, ROOT / "netlists" / "strongarm.spice", "strongarm")
    assert report.passed
    assert sum(group.needed for group in report.groups) == 16


def test_latch_mirrors_about_the_pair_axis(tmp_path, tech):
    *_, design, facts = _write(tmp_path, tech)
    axis = facts["axis"]
    for left, right in MIRROR_DEVICES.items():
        (x0, y0), (x1, y1) = design.instances[left].bbox.tolist()
        (u0, v0), (u1, v1) = design.instances[right].bbox.tolist()
        assert (2 * axis - x1, y0, 2 * axis - x0, y1) == (u0, v0, u1, v1)
    lanes = dict(facts["lanes"])
    for net, mirror in (("P", "Q"), ("LN", "LP"), ("S", "R"), ("OUTN", "OUTP")):
        assert lanes[net] + lanes[mirror] == 2 * axis


def test_cell_is_built_and_signed_off():
    assert "strongarm" in CELLS
    config = tomllib.loads((ROOT / "signoff" / "sar_adc.toml").read_text())
    cell, = [cell for cell in config["cell"] if cell["name"] == "strongarm"]
    assert cell["layout"] == "build/gds/strongarm.gds"
    assert cell["schematic"] == "netlists/strongarm.spice"
