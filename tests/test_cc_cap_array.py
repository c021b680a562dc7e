import klayout.db as db
import numpy as np
import pytest

from piers.primitives.cc_cap_array import ArrayError, cc_cap_array, placement, unit_counts
from piers.tech import gds


@pytest.mark.parametrize("bits", [0, 11, -1, 2.0, True, "4"])
def test_bad_bit_count(bits):
    with pytest.raises(ArrayError, match="bits must be an integer from 1 to 10"):
        cc_cap_array(bits=bits)


@pytest.mark.parametrize("unit_um, message", [
    (1.14, "under MIM.f"),
    (1.0, "narrower than MIM.a"),
    (2.0, "leaves 5 bit-line slots under a column, 6 are needed at 10 bits"),
])
def test_bad_unit(unit_um, message):
    with pytest.raises(ArrayError, match=message):
        cc_cap_array(bits=10, unit_um=unit_um)


def test_off_grid_unit():
    with pytest.raises(ValueError, match="manufacturing grid"):
        cc_cap_array(bits=4, unit_um=2.6013)


def test_bad_ring_flag():
    with pytest.raises(ArrayError, match="dummy_ring must be True or False"):
        cc_cap_array(bits=4, dummy_ring="yes")


@pytest.mark.parametrize("bits", range(1, 11))
def test_placement_counts_and_centroids(bits):
    grid, columns, rows = placement(bits)
    assert columns * rows == 2 ** bits
    counts = unit_counts(bits)
    for net, count in counts.items():
        cells = [position for position, name in grid.items() if name == net]
        assert len(cells) == count, net
        if count > 1:
            centroid = np.mean(cells, axis=0)
            assert centroid == pytest.approx([(columns - 1) / 2, (rows - 1) / 2]), net


@pytest.mark.parametrize("bits", [4, 10])
def test_singles_next_to_centre(bits):
    grid, columns, rows = placement(bits)
    for net in ("B0", "BT"):
        (position,) = [position for position, name in grid.items() if name == net]
        assert abs(position[0] - (columns - 1) / 2) == 0.5
        assert abs(position[1] - (rows - 1) / 2) == 0.5


def test_four_bit_layout(tmp_path, tech):
    design, facts = cc_cap_array(bits=4, name="array_test")
    assert facts["pitch"] == 4040
    path = tmp_path / "array.gds"
    gds.write(design, path, sources=tech.sources)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("array_test")
    units = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("cmim")]
    assert len(units) == 36
    labels = set()
    for number, datatype in ((126, 25), (10, 25), (67, 25)):
        index = layout.find_layer(number, datatype)
        labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"TOP", "B3", "B2", "B1", "B0", "BT", "VSS"}


def test_pitch_follows_unit():
    _, facts = cc_cap_array(bits=4, unit_um=3.0)
    assert facts["pitch"] == 3000 + 1200 + 240


def test_without_ring(tmp_path, tech):
    design, facts = cc_cap_array(bits=2, dummy_ring=False, name="bare")
    gds.write(design, tmp_path / "bare.gds", sources=tech.sources)
    layout = db.Layout()
    layout.read(str(tmp_path / "bare.gds"))
    top = layout.cell("bare")
    units = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("cmim")]
    assert len(units) == 4
    index = layout.find_layer(50, 25)
    assert {shape.text_string for shape in top.shapes(index).each() if shape.is_text()} == {"VSS"}


def test_smallest_legal_unit():
    # 1.145 um gives 1.311 um2, just inside MIM.f
    _, facts = cc_cap_array(bits=1, unit_um=1.145)
    assert facts["unit"] == 1145
