import pytest

from piers.tech import OffGridError, load_grids, nm, on_grid


@pytest.mark.parametrize("value", [0, 5, -10, 4040, 2600.0])
def test_on_grid_accepts(value):
    assert on_grid(value) == int(value)


@pytest.mark.parametrize("value", [3, -2, 2.5, 1001, 4042])
def test_off_grid_rejected(value):
    with pytest.raises(OffGridError, match="manufacturing grid"):
        on_grid(value)


def test_microns_to_nm():
    assert nm(2.6) == 2600
    assert nm("0.24") == 240
    with pytest.raises(OffGridError):
        nm(0.0013)


def test_placement_grids():
    grids = load_grids()
    assert list(grids["placement_cap"][1, 1]) == [4040, 4040]
    assert list(grids["placement_site"][2, 1]) == [960, 3780]


def test_routing_grids_cover_metal2_to_metal5():
    grids = load_grids()
    layers = set()
    for name in ("routing_23", "routing_43", "routing_45"):
        grid = grids[name]
        layers |= {str(grid.vlayer[0][0]), str(grid.hlayer[0][0])}
    assert layers == {"Metal2", "Metal3", "Metal4", "Metal5"}
