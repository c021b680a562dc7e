import numpy as np
from laygo2.object.physical import Pin, Rect

from .layers import TechError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIA_ABOVE = {"Metal1": "via1", "Metal2": "via2", "Metal3": "via3", "Metal4": "via4", "Metal5": "topvia1"}


class DrawError(TechError):
    """A shape or via stack that cannot be drawn as asked."""


def box(xy):
    """(x0, y0, x1, y1) with x0 <= x1 and y0 <= y1, from that form or from [[x0, y0], [x1, y1]]."""
    values = np.asarray(xy).reshape(-1).tolist()
    if len(values) != 4:
        raise DrawError(f"a box needs two corners, got {xy!r}")
    x0, y0, x1, y1 = values
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def rect(design, xy, layer, net=None):
    x0, y0, x1, y1 = box(xy)
    shape = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=net)
    design.append(shape)
    return shape


def pin(design, name, xy, layer, net=None):
    """A pin shape on the layer's pin purpose; its label carries net, or name when net is not given."""
    x0, y0, x1, y1 = box(xy)
    design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net or name, name=name))


class Drawing:
    """Rectangles, pins, vias and via stacks into one laygo2 Design, with the via templates of tech."""

    def __init__(self, design, tech):
        self.design = design
        self.tech = tech
        self.vias = {}

    def rect(self, x0, y0, x1, y1, layer, net=None):
        bounds = box((x0, y0, x1, y1))
        rect(self.design, bounds, layer, net)
        return bounds

    def pin(self, name, xy, layer, net=None):
        pin(self.design, name, xy, layer, net)

    def via(self, name, x, y):
        if name not in self.vias:
            self.vias[name] = self.tech.via_template(name)
        instance = self.vias[name].generate()
        instance.xy = np.array([x, y])
        self.design.append(instance)

    def stack(self, x, y, bottom, top, pad, net=None):
        """Vias from metal bottom up to metal top at (x, y), with a pad of pad = (width, height) on each
        metal between them."""
        if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
            raise DrawError(f"no via stack from {bottom} up to {top}")
        width, height = pad
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            self.via(VIA_ABOVE[METALS[index]], x, y)
            if index > low:
                self.rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2, METALS[index], net)
