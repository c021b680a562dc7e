import pytest
from laygo2.object.database import Design

from piers import tech as sg13
from piers.tech import draw
from piers.tech.draw import DrawError, Drawing


def test_box_takes_either_form_and_orders_corners():
    assert draw.box((500, 300, 100, 900)) == (100, 300, 500, 900)
    assert draw.box([[500, 900], [100, 300]]) == (100, 300, 500, 900)


@pytest.mark.parametrize("xy", [(1, 2, 3), [[1, 2], [3, 4], [5, 6]], "box"])
def test_garbled_box_is_refused(xy):
    with pytest.raises(DrawError, match="two corners"):
        draw.box(xy)


def test_pin_labels_its_net_or_its_name():
    design = Design(name="pins")
    draw.pin(design, "VDD_left", (0, 0, 200, 400), "Metal3", "VDD")
    draw.pin(design, "OUT", [[200, 400], [0, 0]], "Metal2")
    pins = design.pins
    assert (pins["VDD_left"].netname, list(pins["VDD_left"].layer)) == ("VDD", ["Metal3", "pin"])
    assert pins["OUT"].netname == "OUT"
    assert pins["OUT"].xy.tolist() == [[0, 0], [200, 400]]


def test_stack_places_a_via_a_metal_and_a_pad_between():
    drawing = Drawing(Design(name="stack"), sg13.technology())
    drawing.stack(1000, 2000, "Metal1", "Metal4", (290, 500), "A")
    cells = sorted(instance.cellname for instance in drawing.design.instances.values())
    pads = sorted((str(rect.layer[0]), draw.box(rect.xy)) for rect in drawing.design.rects.values())
    assert cells == ["via1", "via2", "via3"]
    assert pads == [("Metal2", (855, 1750, 1145, 2250)), ("Metal3", (855, 1750, 1145, 2250))]


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal1"), ("Metal2", "Metal2"), ("Poly", "Metal2")])
def test_stack_that_does_not_rise_is_refused(bottom, top):
    with pytest.raises(DrawError, match="no via stack"):
        Drawing(Design(name="stack"), sg13.technology()).stack(0, 0, bottom, top, (290, 500))
