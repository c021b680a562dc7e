"""MOS templates from the kit's nmos and pmos PCells, with a poly gate contact and Metal1 pins."""

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .grid import MANUFACTURING_GRID, nm
from .layers import TechError, layer

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# RULES (nm)
ACTIV_WIDTH = 150  # Act.a
GATE_LENGTH = 130  # Gat.a
CONT_SIZE = 160  # Cnt.a
POLY_CONT_ENCLOSURE = 70  # Cnt.d
METAL1_CONT_ENDCAP = 50  # M1.c1
METAL1_AREA = 90000  # nm2, M1.d
METAL1_WIDE_SPACE = 220  # M1.e, so a joined gate strap may be wide
# The PCell gives a finger under 0.3 um a dog-bone contact pad and halves the difference, so such a
# finger must be a multiple of 10 nm or the PCell draws it without contacts.
DOGBONE_WIDTH = 300
DOGBONE_STEP = 10


class MosError(TechError, ValueError):
    """A MOS template cannot be drawn cleanly at these parameters."""


def _length(value):
    return f"{value / 1000:g}u"


def check_size(model, w, l, ng):
    """Return (finger width, gate length) in nm, or raise MosError."""
    if model not in MODELS:
        raise MosError(f"model must be one of {', '.join(MODELS)}, not {model!r}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise MosError(f"ng must be a positive integer, not {ng!r}")
    try:
        finger, length = nm(w), nm(l)
    except (TypeError, ValueError) as error:
        raise MosError(f"{model}: {error}") from error
    if length < GATE_LENGTH:
        raise MosError(f"{model}: l = {l} um is under the {GATE_LENGTH / 1000} um gate length of Gat.a")
    if finger < ACTIV_WIDTH:
        raise MosError(f"{model}: finger width {w} um is under the {ACTIV_WIDTH / 1000} um of Act.a")
    if finger < DOGBONE_WIDTH and finger % DOGBONE_STEP:
        raise MosError(f"{model}: finger width {w} um is under {DOGBONE_WIDTH / 1000} um and no multiple of "
                       f"{DOGBONE_STEP} nm, which the PCell draws without contacts")
    return finger, length


def _boxes(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*layer(name, purpose))
    if index is None:
        return []
    return sorted({(box.left, box.bottom, box.right, box.top): box
                   for box in (shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text())}.values(),
                  key=lambda box: (box.left, box.bottom))


def _snap_down(value):
    return value // MANUFACTURING_GRID * MANUFACTURING_GRID


def _gate_contact(layout, cell):
    """Draw a poly bar with one contact a finger below the active area and a Metal1 strap over it."""
    activ = db.Region(cell.shapes(layout.find_layer(*layer("Activ")))).bbox()
    gates = [box for box in _boxes(layout, cell, "GatPoly") if box.bottom < activ.bottom]
    columns = _boxes(layout, cell, "Metal1")
    metal_bottom = min(box.bottom for box in columns)

    strap_top = metal_bottom - METAL1_WIDE_SPACE
    cont_top = strap_top - METAL1_CONT_ENDCAP
    cont_bottom = cont_top - CONT_SIZE
    cuts = []
    for gate in gates:
        left = _snap_down((gate.left + gate.right) // 2) - CONT_SIZE // 2
        cuts.append(db.Box(left, cont_bottom, left + CONT_SIZE, cont_top))

    poly = db.Region()
    poly.insert(db.Box(min(gates[0].left, cuts[0].left - POLY_CONT_ENCLOSURE), cont_bottom - POLY_CONT_ENCLOSURE,
                       max(gates[-1].right, cuts[-1].right + POLY_CONT_ENCLOSURE), cont_top + POLY_CONT_ENCLOSURE))
    for gate in gates:
        poly.insert(db.Box(gate.left, cont_bottom, gate.right, gate.bottom))
    strap = db.Box(cuts[0].left - METAL1_CONT_ENDCAP, cont_bottom - METAL1_CONT_ENDCAP,
                   cuts[-1].right + METAL1_CONT_ENDCAP, strap_top)
    if strap.area() < METAL1_AREA:
        # a lone finger's strap grows away from the device to reach M1.d
        height = -(-METAL1_AREA // strap.width() // MANUFACTURING_GRID) * MANUFACTURING_GRID
        strap = db.Box(strap.left, strap.top - height, strap.right, strap.top)

    # short columns grow away from the gate strap to reach M1.d
    column_height = -(-METAL1_AREA // columns[0].width() // MANUFACTURING_GRID) * MANUFACTURING_GRID
    for column in columns:
        if column.area() < METAL1_AREA:
            cell.shapes(layout.layer(*layer("Metal1"))).insert(
                db.Box(column.left, column.bottom, column.right, column.bottom + column_height))

    cell.shapes(layout.layer(*layer("GatPoly"))).insert(poly.merged())
    for cut in cuts:
        cell.shapes(layout.layer(*layer("Cont"))).insert(cut)
    cell.shapes(layout.layer(*layer("Metal1"))).insert(strap)
    cell.shapes(layout.layer(*layer("Metal1", "pin"))).insert(strap)
    return strap, columns


def mos_cell(tech, model, w, l, ng):
    """Static cell of one MOS template in the bridge layout, with its pins as {name: box}."""
    finger, length = check_size(model, w, l, ng)
    pcell = MODELS[model]
    name = f"{model}_w{_length(finger * ng)}_l{_length(length)}_ng{ng}".replace(".", "p")
    layout = tech.bridge.layout
    cell = layout.cell(name)
    if cell is None:
        source = tech.bridge.cell(pcell, {"model": model, "w": _length(finger * ng), "l": _length(length), "ng": str(ng)})
        cell = layout.create_cell(name)
        cell.copy_shapes(source)
        _gate_contact(layout, cell)
    gate = min(_boxes(layout, cell, "Metal1", "pin"), key=lambda box: box.bottom)
    metal = db.Region(cell.shapes(layout.find_layer(*layer("Metal1")))).merged()
    columns = sorted((polygon.bbox() for polygon in metal.each() if polygon.bbox().bottom > gate.top),
                     key=lambda box: box.left)
    if len(columns) != ng + 1:
        raise MosError(f"{model} at w = {w} um, ng = {ng}: the PCell drew {len(columns)} source and drain "
                       f"columns, {ng + 1} were expected")
    pins = {"G": gate}
    for index, box in enumerate(columns):
        pins[f"S{index // 2}" if index % 2 == 0 else f"D{index // 2}"] = box
    return cell, pins


def mos_template(model="sg13_lv_nmos", w=1.0, l=0.13, ng=1, tech=None):
    """laygo2 template of an sg13_lv_nmos or sg13_lv_pmos at finger width w and gate length l (um).

    Pins are G, the Metal1 gate strap below the active area, and S0, D0, S1, ... on the Metal1 source
    and drain columns from left to right. The schematic's w is the total width, w x ng.
    """
    from . import LIBNAME, technology

    tech = tech or technology()
    cell, boxes = mos_cell(tech, model, w, l, ng)
    box = cell.bbox()
    pins = {name: Pin(xy=[[b.left, b.bottom], [b.right, b.top]], layer=["Metal1", "pin"], netname=name)
            for name, b in boxes.items()}
    return NativeInstanceTemplate(libname=LIBNAME, cellname=cell.name,
                                  bbox=np.array([[box.left, box.bottom], [box.right, box.top]]), pins=pins)
