import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from piers.build import PAIRS, RINGS
from piers.primitives.diff_pair import FINGER_MIN, PairError, diff_pair, units
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("kwargs, message", [
    ({"fingers": 3}, "even integer"),
    ({"fingers": 6, "pattern": "ABBA"}, "multiple of 4 fingers"),
    ({"pattern": "AABB"}, "pattern must be one of"),
    ({"dummies": 0}, "dummies per end must be a positive integer"),
    ({"w": 1.0}, "room for the three Metal2 straps"),
    ({"w": 0.255}, "no multiple of 10 nm"),
    ({"l": 0.1}, "Gat.a"),
    ({"w": 45.0, "fingers": 32}, "LU.b"),
])
def test_refused_parameters(kwargs, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(**kwargs)


@pytest.mark.parametrize("fingers, pattern, sequence", [
    (8, "ABAB", "ABABABAB"),
    (8, "ABBA", "ABBAABBA"),
    (2, "ABAB", "AB"),
])
def test_unit_sequence(fingers, pattern, sequence):
    assert units(fingers, pattern) == sequence


def test_common_centroid():
    sequence = units(12, "ABBA")
    centroids = [np.mean([k for k, device in enumerate(sequence) if device == name]) for name in "AB"]
    assert centroids[0] == centroids[1]


def _layout(tmp_path, tech, **kwargs):
    design, facts = diff_pair(name="pair_test", **kwargs)
    path = tmp_path / "pair_test.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("pair_test"), facts


def _labels(layout, cell, metal):
    index = layout.find_layer(*layer(metal, "text"))
    return {shape.text_string for shape in cell.shapes(index).each()} if index is not None else set()


def test_ports(tmp_path, tech):
    layout, top, _ = _layout(tmp_path, tech)
    assert _labels(layout, top, "Metal1") == {"G1", "G2", "VSS"}
    assert _labels(layout, top, "Metal2") == {"D1", "D2", "S"}


@pytest.mark.parametrize("kwargs", [{}, {"w": FINGER_MIN / 1000, "l": 0.13, "fingers": 4, "pattern": "ABBA", "dummies": 1}])
def test_ring_closes_around_every_device(tmp_path, tech, kwargs):
    layout, top, facts = _layout(tmp_path, tech, **kwargs)
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("Activ")))).merged()
    implant = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("pSD")))).merged()
    gates = db.Region(top.begin_shapes_rec(layout.find_layer(*layer("GatPoly")))) & activ
    ring = activ.interacting(implant)
    assert ring.count() == 1 and ring.holes().count() == 1
    assert (gates - ring.holes()).is_empty()
    assert gates.count() == 2 * facts["fingers"] + 2 * facts["dummies"]


def test_sweep_lists_match_signoff():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = {cell["name"] for cell in config["cell"]}
    assert set(PAIRS) | set(RINGS) <= cells
    assert {name for name in cells if name.startswith(("diff_pair", "guard_ring"))} == set(PAIRS) | set(RINGS)


def test_pair_refusals_are_pair_errors():
    with pytest.raises(PairError):
        diff_pair(dummies=-1)
