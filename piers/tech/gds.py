"""Writer from a laygo2 Design to GDS through klayout.db, in nm on the kit's layers."""

import klayout.db as db
import numpy as np

from .grid import on_grid
from .layers import TechError, layer

# laygo2 transform: (quarter turns, mirror at the x axis first)
TRANSFORMS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
    "MXY": (1, True),
}


class WriterError(TechError):
    """The design cannot be written as it stands."""


def _point(xy, what):
    try:
        x, y = (on_grid(value, what) for value in np.asarray(xy, dtype=float).reshape(2))
    except (TypeError, ValueError) as error:
        raise WriterError(str(error) if what in str(error) else f"{what}: {error}") from error
    return x, y


def _box(xy, what):
    try:
        corners = np.asarray(xy, dtype=float).reshape(2, 2)
    except (TypeError, ValueError) as error:
        raise WriterError(f"{what}: expected two corners, got {xy!r}") from error
    (x0, y0), (x1, y1) = (_point(corner, what) for corner in corners)
    if x0 == x1 or y0 == y1:
        raise WriterError(f"{what}: empty box {xy!r}")
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _layer_index(layout, name, what):
    if not isinstance(name, (list, tuple, np.ndarray)) or len(name) != 2:
        raise WriterError(f"{what}: layer must be [name, purpose], got {name!r}")
    try:
        return layout.layer(*layer(str(name[0]), str(name[1])))
    except TechError as error:
        raise WriterError(f"{what}: {error}") from error


def _rect_box(rect, what):
    try:
        xy = np.asarray(rect.xy, dtype=float).reshape(2, 2)
    except (TypeError, ValueError) as error:
        raise WriterError(f"{what}: expected two corners, got {rect.xy!r}") from error
    lower, upper = np.min(xy, axis=0), np.max(xy, axis=0)
    grow = np.array([rect.hextension, rect.vextension], dtype=float)
    return np.array([lower - grow, upper + grow])


def _copy_cell(target, sources, name):
    existing = target.cell(name)
    if existing is not None:
        return existing
    for source in sources:
        if source is target:
            continue
        cell = source.cell(name)
        if cell is not None:
            copy = target.create_cell(name)
            for index in source.layer_indexes():
                shapes = cell.shapes(index)
                if not shapes.is_empty():
                    copy.shapes(target.layer(source.get_info(index))).insert(shapes)
            for instance in cell.each_inst():
                child = _copy_cell(target, [source], source.cell(instance.cell_index).name)
                array = instance.cell_inst.dup()
                array.cell_index = child.cell_index()
                copy.insert(array)
            return copy
    raise WriterError(f"referenced cell {name!r} is in none of the source layouts")


def write(design, path, sources=(), top=None):
    """Write design as the top cell of a new GDS at path; referenced cells are copied from sources."""
    layout = db.Layout()
    layout.dbu = 0.001
    build(design, layout, sources, top)
    layout.write(str(path))
    return layout


def build(design, layout, sources=(), top=None):
    """Add design to layout as a new cell and return the cell; referenced cells are copied from sources."""
    name = top or design.name
    if not name:
        raise WriterError("the design has no name")
    for kind in ("paths", "virtual_instances"):
        if getattr(design, kind, None):
            raise WriterError(f"{name}: {kind} are not written; draw them as rects or instances")
    cell = layout.create_cell(name)

    for key, rect in design.rects.items():
        what = f"{name}: rect {key}"
        cell.shapes(_layer_index(layout, rect.layer, what)).insert(_box(_rect_box(rect, what), what))

    for key, pin in design.pins.items():
        what = f"{name}: pin {key}"
        box = _box(pin.xy, what)
        metal = str(pin.layer[0])
        cell.shapes(_layer_index(layout, [metal, "pin"], what)).insert(box)
        cell.shapes(_layer_index(layout, [metal, "text"], what)).insert(db.Text(str(pin.netname or key), db.Trans(box.center())))

    for key, text in design.texts.items():
        what = f"{name}: text {key}"
        x, y = _point(text.xy, what)
        cell.shapes(_layer_index(layout, text.layer, what)).insert(db.Text(str(text.text), db.Trans(x, y)))

    for key, instance in design.instances.items():
        what = f"{name}: instance {key}"
        child = _copy_cell(layout, sources, instance.cellname)
        if instance.transform not in TRANSFORMS:
            raise WriterError(f"{what}: transform {instance.transform!r} is not one of {', '.join(TRANSFORMS)}")
        x, y = _point(instance.xy, what)
        turns, mirror = TRANSFORMS[instance.transform]
        trans = db.Trans(turns, mirror, x, y)
        columns, rows = (int(value) for value in (instance.shape if instance.shape is not None else (1, 1)))
        if columns < 1 or rows < 1:
            raise WriterError(f"{what}: array shape {instance.shape!r} is empty")
        if columns == 1 and rows == 1:
            cell.insert(db.CellInstArray(child.cell_index(), trans))
        else:
            pitch_x, pitch_y = _point(instance.pitch, what)
            cell.insert(db.CellInstArray(child.cell_index(), trans, db.Vector(pitch_x, 0), db.Vector(0, pitch_y), columns, rows))
    return cell
