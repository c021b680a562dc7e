import numpy as np
import pytest

from piers.tech import rows
from piers.tech.rows import Block, RouteError
from piers.tech.stdcell import read_lef

LEF = """
MACRO tiny_inv
  SIZE 1.44 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.4 0.6 1.9 ;
    END
  END A
  PIN Y
    PORT
      LAYER Metal1 ;
        RECT 0.9 0.6 1.2 3.1 ;
    END
  END Y
END tiny_inv
"""


def test_lef_views_read_size_and_pins():
    view = read_lef(LEF)["tiny_inv"]
    assert (view.width, view.height) == (1440, 3780)
    assert view.pins["A"] == [("Metal1", (200, 1400, 600, 1900))]


@pytest.mark.parametrize("text, match", [("", "no MACRO"),
                                         ("MACRO x\nEND x\n", "no SIZE"),
                                         (LEF.replace("RECT 0.2 1.4 0.6 1.9", "RECT 0.2 1.4 0.6"), "unreadable"),
                                         (LEF.replace("0.2 1.4", "0.2 1.4x"), "not a number")])
def test_garbled_lef_fails(text, match):
    with pytest.raises(Exception, match=match):
        read_lef(text)


def _chain(tech, cells=4):
    """Inverters in a row, each driving the next, with the ends on the left and right edges."""
    width = (cells * 3 + 2) * rows.SITE
    block = Block(tech, "chain", [False], width)
    for index in range(cells):
        block.place(f"X{index}", "sg13g2_inv_1", 0, 1 + 3 * index)
    block.fill()
    for index in range(cells - 1):
        block.connect(f"N{index}", f"X{index}.Y", f"X{index + 1}.A")
    block.connect("IN", "X0.A")
    block.connect("OUT", f"X{cells - 1}.Y")
    block.port("IN", "left", 0)
    block.port("OUT", "right", 0)
    return block


def test_a_chain_routes_with_one_track_a_net(tech):
    block = _chain(tech)
    design = block.route()
    assert set(net for net, _ in block.track_of) == {"IN", "OUT", "N0", "N1", "N2"}
    metal3 = [rect for rect in design.rects.values() if rect.layer[0] == "Metal3"]
    assert len(metal3) == 5
    pins = {pin.netname: pin.xy.tolist() for pin in design.pins.values()}
    assert pins["IN"][0][0] == 0 and pins["OUT"][1][0] == block.width


def test_wires_stay_on_the_manufacturing_grid(tech):
    design = _chain(tech).route()
    for rect in design.rects.values():
        xy = np.asarray(rect.xy, dtype=float)
        assert np.all(np.mod(xy, 5) == 0)


def test_overlapping_cells_are_refused(tech):
    block = Block(tech, "clash", [False], 20 * rows.SITE)
    block.place("A", "sg13g2_inv_1", 0, 0)
    with pytest.raises(RouteError, match="overlaps"):
        block.place("B", "sg13g2_inv_1", 0, 2)


@pytest.mark.parametrize("site", [-1, 18])
def test_a_cell_off_the_block_is_refused(tech, site):
    block = Block(tech, "edge", [False], 20 * rows.SITE)
    with pytest.raises(RouteError, match="leaves the block"):
        block.place("A", "sg13g2_inv_1", 0, site)


def test_a_width_off_the_site_grid_is_refused(tech):
    with pytest.raises(RouteError, match="sites"):
        Block(tech, "odd", [False], 1000)


def test_an_unknown_pin_is_refused(tech):
    block = Block(tech, "pins", [False], 20 * rows.SITE)
    block.place("A", "sg13g2_inv_1", 0, 0)
    block.connect("N", "A.Q")
    with pytest.raises(RouteError, match="no pin Q"):
        block.route()


def test_a_lone_pin_is_refused(tech):
    block = Block(tech, "lone", [False], 20 * rows.SITE)
    block.place("A", "sg13g2_inv_1", 0, 0)
    block.connect("N", "A.Y")
    with pytest.raises(RouteError, match="lone pin"):
        block.route()


def test_too_many_nets_over_one_place_fail_loudly(tech):
    """Ten nets that all span the same cells cannot share nine tracks."""
    block = Block(tech, "crowd", [False], 80 * rows.SITE)
    for index in range(20):
        block.place(f"X{index}", "sg13g2_inv_1", 0, 3 * index)
    for index in range(10):
        block.connect(f"N{index}", f"X{index}.Y", f"X{19 - index}.A")
    with pytest.raises(RouteError, match="no Metal3 track"):
        block.route()
