"""The kit's sg13g2_stdcell cells as laygo2 templates: the GDS cell by name, the size and Metal1 pins from the LEF."""

import re
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .layers import KIT, TechError, kit_root

LIBRARY = "sg13g2_stdcell"
SUPPLIES = ("VDD", "VSS")


@dataclass
class CellView:
    """Size and pin shapes of one standard cell, in nm from its site origin."""

    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)  # name: [(layer, (x0, y0, x1, y1))]
    obstructions: list = field(default_factory=list)  # [(layer, box)]


def _nm(text, what):
    try:
        value = float(text) * 1000
    except ValueError as error:
        raise TechError(f"LEF {what}: {text!r} is not a number") from error
    number = int(round(value))
    if abs(value - number) > 1e-6:
        raise TechError(f"LEF {what}: {text} um is not a whole number of nm")
    return number


def read_lef(text):
    """Cell views of every MACRO in a LEF text; rectangles only, as the kit's cell LEF has."""
    views = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise TechError(f"LEF macro {name} has no SIZE")
        view = CellView(name, _nm(size.group(1), f"{name} width"), _nm(size.group(2), f"{name} height"))
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            view.pins[pin.group(1)] = _rectangles(pin.group(2), f"{name}/{pin.group(1)}")
        obstruction = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
        if obstruction:
            view.obstructions = _rectangles(obstruction.group(1), f"{name}/OBS")
        views[name] = view
    if not views:
        raise TechError("the LEF holds no MACRO")
    return views


def _rectangles(body, what):
    found, current = [], None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER":
            current = words[1]
        elif words[0] == "RECT":
            if current is None or len(words) != 5:
                raise TechError(f"LEF {what}: unreadable line {line.strip()!r}")
            x0, y0, x1, y1 = (_nm(word, what) for word in words[1:])
            found.append((current, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    return found


class StdCells:
    """The kit's standard-cell library: views from the LEF and the cells' layout from the GDS."""

    def __init__(self, kit=KIT):
        root = kit_root(kit) / "libs.ref" / LIBRARY
        lef, gds = root / "lef" / f"{LIBRARY}.lef", root / "gds" / f"{LIBRARY}.gds"
        for path in (lef, gds):
            if not path.is_file():
                raise TechError(f"standard-cell file missing: {path}")
        self.views = read_lef(lef.read_text())
        self.layout = db.Layout()
        self.layout.read(str(gds))
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise TechError(f"{gds} has a database unit of {self.layout.dbu} um, not 1 nm")

    def view(self, name):
        if name not in self.views:
            raise TechError(f"{LIBRARY} has no cell {name!r}")
        if self.layout.cell(name) is None:
            raise TechError(f"{LIBRARY} GDS has no cell {name!r}")
        return self.views[name]

    def template(self, name, libname):
        """A template of the cell with its site box as bounding box and one pin a terminal (its largest Metal1 shape)."""
        view = self.view(name)
        pins = {}
        for terminal, shapes in view.pins.items():
            metal = [box for layer, box in shapes if layer == "Metal1"]
            if not metal:
                raise TechError(f"{name}/{terminal} has no Metal1 shape in the LEF")
            x0, y0, x1, y1 = max(metal, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
            pins[terminal] = Pin(xy=[[x0, y0], [x1, y1]], layer=["Metal1", "pin"], netname=terminal)
        return NativeInstanceTemplate(libname=libname, cellname=name,
                                      bbox=np.array([[0, 0], [view.width, view.height]]), pins=pins)
