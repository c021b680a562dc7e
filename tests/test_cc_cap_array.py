import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from piers.build import ARRAYS, CELLS
from piers.primitives.cc_cap_array import (DUMMY_MIM_MIN, MIM_VMIM_ENCLOSURE, TM1_VMIM_ENCLOSURE, ArrayError,
                                           _cut_centres, cc_cap_array, placement, unit_counts)
from piers.tech import gds, layer

ROOT = Path(__file__).resolve().parents[1]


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


def test_largest_unit():
    _, facts = cc_cap_array(bits=2, unit_um=8.8)
    assert facts["pitch"] == 8800 + 1200 + 240
    with pytest.raises(ArrayError, match="wider than 10 um, which M5.f spaces 0.6 um apart"):
        cc_cap_array(bits=2, unit_um=8.805)


@pytest.mark.parametrize("unit_um, grow", [(2.235, 5), (2.24, 0), (2.6, 0), (1.145, 1095)])
def test_dummies_grow_outward_below_the_limit(unit_um, grow):
    assert DUMMY_MIM_MIN == 2240
    _, facts = cc_cap_array(bits=2, unit_um=unit_um)
    assert facts["dummy_grow"] == grow
    assert facts["pitch"] == facts["unit"] + 1200 + 240


def test_bare_array_does_not_grow():
    _, facts = cc_cap_array(bits=2, unit_um=1.145, dummy_ring=False)
    assert facts["dummy_grow"] == 0


@pytest.mark.parametrize("unit_um, stacks", [(1.305, 1), (1.31, 2), (2.6, 2)])
def test_via_stacks_follow_the_plate(unit_um, stacks):
    _, facts = cc_cap_array(bits=2, unit_um=unit_um)
    assert facts["via_stacks"] == stacks


@pytest.mark.parametrize("low, high, side, centres", [
    (0, 1135, 0, []),  # one cut needs 0.36 + 0.42 + 0.36 um
    (0, 1140, 0, [570]),
    (0, 1145, 0, [570]),  # odd slack stays on the 5 nm grid
    (0, 3000, 0, [870, 2130]),
    (0, 3000, -1, [570, 1830]),
    (0, 3000, 1, [2430, 1170]),
    (1000, 3395, 0, [2195]),  # one grid step short of a second cut
    (1000, 3400, 0, [1570, 2830]),
])
def test_cut_centres(low, high, side, centres):
    assert _cut_centres(low, high, side) == centres


def _region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    assert index is not None, f"{name} missing"
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("bits, unit_um", [(1, 1.145), (3, 1.6), (3, 2.0), (2, 2.235), (2, 2.24), (4, 2.6), (2, 4.5)])
def test_every_mim_holds_a_vmim(tmp_path, tech, bits, unit_um):
    """Each MIM, active or dummy, holds a Vmim with MIM.d and TV1.d enclosures, which the kit's deck does not check for Vmim."""
    design, facts = cc_cap_array(bits=bits, unit_um=unit_um, name="vmim_test")
    gds.write(design, tmp_path / "vmim_test.gds", sources=tech.sources)
    layout = db.Layout()
    layout.read(str(tmp_path / "vmim_test.gds"))
    top = layout.cell("vmim_test")
    mim, vmim, metal = (_region(layout, top, name) for name in ("MIM", "Vmim", "TopMetal1"))
    assert mim.count() == (facts["columns"] + 2) * (facts["rows"] + 2)
    enclosed = vmim.inside(mim.sized(-MIM_VMIM_ENCLOSURE))
    assert mim.not_interacting(enclosed).is_empty()
    assert (vmim.sized(MIM_VMIM_ENCLOSURE) - mim).is_empty()
    assert (vmim.sized(TM1_VMIM_ENCLOSURE) - metal).is_empty()


def test_sweep_is_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = {cell["name"] for cell in config["cell"]}
    adc = tomllib.loads((ROOT / "signoff" / "sar_adc.toml").read_text())
    drawn = {cell["name"] for cell in adc["cell"] if cell["layout"]}
    assert cells | drawn == set(CELLS)
    assert not cells & drawn
    assert set(ARRAYS) <= cells
    for cell in config["cell"]:
        assert (ROOT / cell["schematic"]).is_file(), cell["name"]


def test_top_exit_needs_the_dummy_ring():
    with pytest.raises(ArrayError, match="dummy ring"):
        cc_cap_array(bits=4, dummy_ring=False, top_exit=True)
    with pytest.raises(ArrayError, match="top_exit"):
        cc_cap_array(bits=4, top_exit="yes")


def test_top_exit_strap_passes_the_ring_and_the_frame():
    design, facts = cc_cap_array(bits=4, top_exit=True, name="exit_test")
    (x0, y0), (x1, y1) = facts["top_exit"]
    straps = [rect for rect in design.rects.values() if rect.layer[0] == "TopMetal1" and rect.netname == "TOP"]
    assert len(straps) == 2
    frame_top = max(int(rect.xy[1][1]) for rect in design.rects.values() if rect.layer[0] == "Metal5")
    assert y1 > frame_top
    ring = [rect for rect in design.rects.values() if rect.layer[0] == "TopMetal1" and rect.netname == "VSS"]
    for rect in ring:
        (rx0, ry0), (rx1, ry1) = rect.xy.tolist()
        if ry1 > y0 and ry0 < y1:
            assert rx1 + 1640 <= x0 or rx0 - 1640 >= x1
    ties = [inst for inst in design.instances.values() if inst.cellname == "topvia1"]
    assert all(not (x0 <= inst.xy[0] <= x1 and inst.xy[1] > y0) for inst in ties)
    assert facts["dummies"] == cc_cap_array(bits=4)[1]["dummies"] - 2
