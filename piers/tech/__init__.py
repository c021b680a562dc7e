"""SG13G2 for laygo2: layer table, manufacturing grid, PCell bridge, grids, templates and the GDS writer."""

import functools

import klayout.db as db
import numpy as np
from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .grid import MANUFACTURING_GRID, OffGridError, nm, on_grid
from .layers import KIT, TechError, layer, layer_table
from .mos import MODELS, MosError, check_size, mos_template
from .pcell import PCellBridge
from .stdcell import StdCells
from .vias import draw_vias, via_bbox

# GRID CONSTANTS (nm)
CAP_PITCH = 4040  # cmim 2.6 um unit with 0.6 um Metal5 skirt and the 0.24 um Mn.e space
SITE_WIDTH = 480
SITE_HEIGHT = 3780
TRACK_VERTICAL = 480  # Metal2, Metal4
TRACK_HORIZONTAL = 420  # Metal3, Metal5
WIRE_WIDTH = 200
WIRE_EXTENSION = 145  # covers a 290 nm via pad at a wire end

LIBNAME = "piers"


class Technology:
    """One kit session: the PCell bridge, the via cells and the layouts the writer copies from."""

    def __init__(self, kit=KIT):
        layer_table(kit)
        self.kit = kit
        self.bridge = PCellBridge(kit)
        self.vias = db.Layout()
        self.vias.dbu = 0.001
        self.via_cells = draw_vias(self.vias)
        self._stdcells = None
        # cells that generators build from designs of their own, such as a bit slice placed ten times
        self.generated = db.Layout()
        self.generated.dbu = 0.001

    @property
    def stdcells(self):
        if self._stdcells is None:
            self._stdcells = StdCells(self.kit)
        return self._stdcells

    @property
    def sources(self):
        found = [self.bridge.layout, self.vias, self.generated]
        return found + ([self._stdcells.layout] if self._stdcells is not None else [])

    def stdcell_template(self, name):
        """A laygo2 template of a kit standard cell, placed by its site box."""
        return self.stdcells.template(name, LIBNAME)

    def design_template(self, design, pins=None):
        """Build design into the generated cells and return a template of it with its bounding box and pins.

        pins maps a pin name to (layer, box); by default the design's own pins are used.
        """
        from .gds import build
        previous = self.generated.cell(design.name)
        if previous is not None:  # a second build of the same cell in this process
            self.generated.delete_cell(previous.cell_index())
        cell = build(design, self.generated, self.sources)
        box = cell.bbox()
        if pins is None:
            pins = {key: (str(pin.layer[0]), _pin_box(pin.xy)) for key, pin in design.pins.items()}
        found = {name: Pin(xy=[[x0, y0], [x1, y1]], layer=[metal, "pin"], netname=name)
                 for name, (metal, (x0, y0, x1, y1)) in pins.items()}
        return NativeInstanceTemplate(libname=LIBNAME, cellname=design.name,
                                      bbox=np.array([[box.left, box.bottom], [box.right, box.top]]), pins=found)

    def pcell_template(self, name, params, shift=(0, 0), drop=()):
        """A laygo2 template of a static PCell copy, with its bounding box and terminal pins.

        drop names layers, as (name, purpose), that the copy leaves out for the generator to redraw.
        """
        cell = self.bridge.cell(name, params, shift)
        if drop:
            cell = self.bridge.without(cell, drop)
        box = cell.bbox()
        for value in (box.left, box.bottom, box.right, box.top):
            on_grid(value, f"PCell {name} bounding box")
        pins = {}
        for terminal, (metal, pin_box) in self.bridge.pins(name, cell).items():
            pins[terminal] = Pin(xy=[[pin_box.left, pin_box.bottom], [pin_box.right, pin_box.top]],
                                 layer=[metal, "pin"], netname=terminal)
        return NativeInstanceTemplate(libname=LIBNAME, cellname=cell.name,
                                      bbox=np.array([[box.left, box.bottom], [box.right, box.top]]), pins=pins)

    def via_template(self, name):
        return NativeInstanceTemplate(libname=LIBNAME, cellname=name, bbox=np.array(via_bbox(name)), pins={})


def _pin_box(xy):
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


@functools.lru_cache(maxsize=None)
def technology(kit=KIT):
    return Technology(kit)


def load_templates(kit=KIT):
    """Templates of fixed cells: the 2.6 um MIM unit, the taps and the vias."""
    tech = technology(kit)
    library = TemplateLibrary(name=LIBNAME)
    # the unit's origin is moved to its Metal5 corner, so the placement grid starts at 0
    library["cap_cmim_unit"] = tech.pcell_template("cmim", {"w": "2.6u", "l": "2.6u"}, shift=(600, 600))
    library["ptap1"] = tech.pcell_template("ptap1", {"w": "0.5u", "l": "0.5u"})
    library["ntap1"] = tech.pcell_template("ntap1", {"w": "1u", "l": "1u"})
    for name in tech.via_cells:
        library[name] = tech.via_template(name)
    return library


def _routing_grid(name, tech, vertical, horizontal, vpitch, hpitch, vias):
    vgrid = OneDimGrid(name=f"{name}_x", scope=[0, vpitch], elements=[0])
    hgrid = OneDimGrid(name=f"{name}_y", scope=[0, hpitch], elements=[0])
    via = tech.via_template(vias)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CM([WIRE_WIDTH]), hwidth=CM([WIRE_WIDTH]),
        vextension=CM([WIRE_EXTENSION]), hextension=CM([WIRE_EXTENSION]),
        vlayer=CM([[vertical, "drawing"]], dtype=object), hlayer=CM([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CM([[vertical, "pin"]], dtype=object), pin_hlayer=CM([[horizontal, "pin"]], dtype=object),
        viamap=CMA(elements=[[via]], dtype=object), primary_grid="horizontal",
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        vextension0=CM([WIRE_EXTENSION]), hextension0=CM([WIRE_EXTENSION]),
    )


def load_grids(templates=None, kit=KIT):
    """Placement grids (MIM unit, standard-cell site) and routing grids Metal2 to Metal5."""
    tech = technology(kit)
    grids = GridLibrary(name=LIBNAME)
    grids["placement_cap"] = PlacementGrid(
        name="placement_cap",
        vgrid=OneDimGrid(name="cap_x", scope=[0, CAP_PITCH], elements=[0]),
        hgrid=OneDimGrid(name="cap_y", scope=[0, CAP_PITCH], elements=[0]))
    grids["placement_site"] = PlacementGrid(
        name="placement_site",
        vgrid=OneDimGrid(name="site_x", scope=[0, SITE_WIDTH], elements=[0]),
        hgrid=OneDimGrid(name="site_y", scope=[0, SITE_HEIGHT], elements=[0]))
    grids["routing_23"] = _routing_grid("routing_23", tech, "Metal2", "Metal3", TRACK_VERTICAL, TRACK_HORIZONTAL, "via2")
    grids["routing_43"] = _routing_grid("routing_43", tech, "Metal4", "Metal3", TRACK_VERTICAL, TRACK_HORIZONTAL, "via3")
    grids["routing_45"] = _routing_grid("routing_45", tech, "Metal4", "Metal5", TRACK_VERTICAL, TRACK_HORIZONTAL, "via4")
    return grids


__all__ = ["CAP_PITCH", "KIT", "MANUFACTURING_GRID", "MODELS", "MosError", "OffGridError", "TechError", "Technology",
           "check_size", "layer", "load_grids", "load_templates", "mos_template", "nm", "on_grid", "technology"]
