import pytest

from piers.tech import TechError
from piers.tech.layers import kit_root, layer, layer_table
from piers.tech.pcell import PCellBridge


def test_layer_table_from_kit():
    assert layer("Metal5") == (67, 0)
    assert layer("Metal1", "text") == (8, 25)
    assert layer("TopMetal1", "pin") == (126, 2)
    assert len(layer_table()) > 100


def test_unknown_layer():
    with pytest.raises(TechError, match="not in the kit's layer table"):
        layer("Metal9")


def test_cmim_bounding_box(tech):
    box = tech.bridge.cell("cmim", {"w": "2.6u", "l": "2.6u"}).bbox()
    assert (box.width(), box.height()) == (3800, 3800)


def test_cmim_template_pins(tech):
    template = tech.pcell_template("cmim", {"w": "2.6u", "l": "2.6u"}, shift=(600, 600))
    pins = template.pins()
    assert set(pins) == {"PLUS", "MINUS"}
    assert pins["MINUS"].xy.tolist() == [[0, 0], [3800, 3800]]
    assert str(pins["PLUS"].layer[0]) == "TopMetal1"


@pytest.mark.parametrize("name, params, terminals", [
    ("nmos", {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": "2"}, {"S0", "D0", "S1", "G0", "G1"}),
    ("pmos", {"model": "sg13_lv_pmos", "w": "1u", "l": "0.13u", "ng": "1"}, {"S0", "D0", "G0"}),
    ("ptap1", {"w": "0.5u", "l": "0.5u"}, {"TIE"}),
    ("ntap1", {"w": "1u", "l": "1u"}, {"TIE"}),
    ("rppd", {"w": "0.5u", "l": "2u"}, {"PLUS", "MINUS"}),
    ("npn13G2", {"Nx": 1, "Ny": 1}, {"C", "B", "E"}),
])
def test_static_cells_with_pins(tech, name, params, terminals):
    cell = tech.bridge.cell(name, params)
    assert not cell.bbox().empty()
    assert set(tech.bridge.pins(name, cell)) == terminals


def test_unknown_pcell(tech):
    with pytest.raises(TechError, match="no PCell named 'nosuchdevice'"):
        tech.bridge.cell("nosuchdevice", {})


@pytest.mark.parametrize("params, message", [
    ({"w": "banana", "l": "2.6u"}, "length string"),
    ({"w": 2.6, "l": "2.6u"}, "must be a string"),
    ({"width": "2.6u"}, "has no parameter 'width'"),
])
def test_bad_cmim_parameter(tech, params, message):
    with pytest.raises(TechError, match=message):
        tech.bridge.cell("cmim", params)


def test_finger_count_must_be_string(tech):
    with pytest.raises(TechError, match="must be a string"):
        tech.bridge.cell("nmos", {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": 2})


def test_npn_count_must_be_integer(tech):
    with pytest.raises(TechError, match="positive integer"):
        tech.bridge.cell("npn13G2", {"Nx": "1", "Ny": 1})


def test_wrong_kit():
    with pytest.raises(TechError, match="kit 'nokit' is not supported"):
        kit_root("nokit")
    with pytest.raises(TechError, match="nokit"):
        PCellBridge("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        kit_root()


def test_shifted_cell_names(tech):
    # a negative shift is written with m, so that names keep to letters, digits and underscores
    cell = tech.bridge.cell("cmim", {"w": "2.24u", "l": "1.145u"}, shift=(-495, 600))
    assert cell.name == "cmim_l1p145u_w2p24u_atm495_600"
    box = cell.bbox()
    assert (box.left, box.bottom) == (-495 - 600, 0)
