"""Via cells drawn with klayout.db, one cut with its landing pads."""

import klayout.db as db

from .layers import layer

# name: (cut layer, cut size, [(metal, pad size)]) in nm
VIAS = {
    "via1": ("Via1", 190, [("Metal1", 290), ("Metal2", 290)]),
    "via2": ("Via2", 190, [("Metal2", 290), ("Metal3", 290)]),
    "via3": ("Via3", 190, [("Metal3", 290), ("Metal4", 290)]),
    "via4": ("Via4", 190, [("Metal4", 290), ("Metal5", 290)]),
    "topvia1": ("TopVia1", 420, [("Metal5", 620), ("TopMetal1", 1640)]),
    "vmim": ("Vmim", 420, []),
}


def _square(size):
    half = size // 2
    return db.Box(-half, -half, half, half)


def draw_vias(layout):
    """Add every via cell to layout, centred on its origin, and return {name: cell}."""
    cells = {}
    for name, (cut, size, pads) in VIAS.items():
        cell = layout.cell(name) or layout.create_cell(name)
        if cell.bbox().empty():
            cell.shapes(layout.layer(*layer(cut))).insert(_square(size))
            for metal, pad in pads:
                cell.shapes(layout.layer(*layer(metal))).insert(_square(pad))
        cells[name] = cell
    return cells


def via_bbox(name):
    size = max([VIAS[name][1]] + [pad for _, pad in VIAS[name][2]])
    return [[-size // 2, -size // 2], [size // 2, size // 2]]
