import klayout.db as db
import pytest

from piers.tech import MosError, layer, mos_template
from piers.tech.mos import mos_cell


@pytest.mark.parametrize("kwargs, message", [
    ({"w": 0.255}, "no multiple of 10 nm"),
    ({"w": 0.1}, "Act.a"),
    ({"l": 0.12}, "Gat.a"),
    ({"w": 1.0013}, "manufacturing grid"),
    ({"ng": 0}, "positive integer"),
    ({"ng": 2.0}, "positive integer"),
    ({"model": "sg13_hv_nmos"}, "model must be one of"),
])
def test_refused_sizes(kwargs, message):
    with pytest.raises(MosError, match=message):
        mos_template(**kwargs)


def test_dogbone_trap_is_real(tech):
    # the PCell itself, without the check, draws no contact in such a finger
    cell = tech.bridge.cell("nmos", {"model": "sg13_lv_nmos", "w": "0.255u", "l": "0.13u", "ng": "1"})
    index = tech.bridge.layout.find_layer(*layer("Cont"))
    assert index is None or cell.shapes(index).is_empty()


@pytest.mark.parametrize("model, ng", [("sg13_lv_nmos", 1), ("sg13_lv_nmos", 4), ("sg13_lv_pmos", 3)])
def test_pins(model, ng):
    pins = mos_template(model=model, w=2.0, l=0.5, ng=ng).pins()
    expected = {"G"} | {f"S{k}" for k in range(ng // 2 + 1)} | {f"D{k}" for k in range((ng + 1) // 2)}
    assert set(pins) == expected
    assert all(str(pin.layer[0]) == "Metal1" for pin in pins.values())
    columns = sorted((pin for name, pin in pins.items() if name != "G"), key=lambda pin: pin.xy[0][0])
    assert [pin.netname[0] for pin in columns] == ["S", "D"] * (ng // 2) + ["S", "D"][:ng % 2 + 1]
    assert pins["G"].xy[1][1] < min(pin.xy[0][1] for pin in columns)


def test_gate_strap_joins_every_finger(tech):
    cell, pins = mos_cell(tech, "sg13_lv_nmos", 1.0, 0.13, 5)
    layout = tech.bridge.layout
    poly = db.Region(cell.shapes(layout.find_layer(*layer("GatPoly")))).merged()
    assert poly.count() == 1
    cuts = db.Region(cell.shapes(layout.find_layer(*layer("Cont"))))
    strap = db.Region(pins["G"])
    assert cuts.interacting(strap).count() == 5
