"""Via cells drawn with klayout.db, one cut with its landing pads."""

import klayout.db as db

from .layers import layer

# name: (cut layer, cut size, [(metal, pad size or (width, height))]) in nm
VIAS = {
    "via1": ("Via1", 190, [("Metal1", 290), ("Metal2", 290)]),
    "via2": ("Via2", 190, [("Metal2", 290), ("Metal3", 290)]),
    "via3": ("Via3", 190, [("Metal3", 290), ("Metal4", 290)]),
    "via4": ("Via4", 190, [("Metal4", 290), ("Metal5", 290)]),
    "topvia1": ("TopVia1", 420, [("Metal5", 620), ("TopMetal1", 1640)]),
    "vmim": ("Vmim", 420, []),
    # Standard-cell routing: pads at the least enclosure (0.005 um, 0.05 um at the two ends of a wire),
    # so a pad is no wider than a 0.2 um wire on the 0.42 um track pitch.
    "via1_v": ("Via1", 190, [("Metal1", (210, 290)), ("Metal2", (200, 290))]),
    "via1_h": ("Via1", 190, [("Metal1", (290, 210)), ("Metal2", (200, 290))]),
    "via2_s": ("Via2", 190, [("Metal2", (200, 290)), ("Metal3", (290, 200))]),
    "via3_s": ("Via3", 190, [("Metal3", (290, 200)), ("Metal4", (200, 290))]),
    "via4_s": ("Via4", 190, [("Metal4", (200, 290)), ("Metal5", (290, 200))]),
}


def _pad(size):
    width, height = size if isinstance(size, tuple) else (size, size)
    return db.Box(-width // 2, -height // 2, width // 2, height // 2)


def draw_vias(layout):
    """Add every via cell to layout, centred on its origin, and return {name: cell}."""
    cells = {}
    for name, (cut, size, pads) in VIAS.items():
        cell = layout.cell(name) or layout.create_cell(name)
        if cell.bbox().empty():
            cell.shapes(layout.layer(*layer(cut))).insert(_pad(size))
            for metal, pad in pads:
                cell.shapes(layout.layer(*layer(metal))).insert(_pad(pad))
        cells[name] = cell
    return cells


def via_bbox(name):
    boxes = [_pad(VIAS[name][1])] + [_pad(pad) for _, pad in VIAS[name][2]]
    box = db.Box()
    for item in boxes:
        box += item
    return [[box.left, box.bottom], [box.right, box.top]]
