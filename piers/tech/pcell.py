"""Bridge from the kit's SG13_dev PCells to static cells with a bounding box and pins."""

import re
import sys
import tempfile

import klayout.db as db

from .layers import KIT, TechError, klayout_tech, layer

LIBRARY = "SG13_dev"
LENGTH = re.compile(r"^\d+(\.\d+)?(e-?\d+)?[umnp]?$")
LENGTH_PARAMETERS = {"w", "l", "b", "ps", "le", "we"}

# terminal layers by PCell
TERMINALS = {
    "cmim": {"PLUS": ("TopMetal1", "drawing"), "MINUS": ("Metal5", "drawing")},
    "nmos": {"SD": ("Metal1", "drawing"), "G": ("GatPoly", "drawing")},
    "pmos": {"SD": ("Metal1", "drawing"), "G": ("GatPoly", "drawing")},
    "ptap1": {"TIE": ("Metal1", "pin")},
    "ntap1": {"TIE": ("Metal1", "pin")},
    "rppd": {"ENDS": ("Metal1", "pin")},
    "npn13G2": {"CB": ("Metal1", "pin"), "E": ("Metal2", "pin")},
}


def _load_kit(kit):
    tech = klayout_tech(kit) / "python"
    for path in (tech, tech / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit's library writes its preprocessed modules under fixed names in the temporary folder and
    # deletes them after the import, so two builds that start together delete each other's files. Each
    # process loads it from a folder of its own.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="piers-pycell-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except ImportError as error:
            raise TechError(f"the kit's PCell library does not load: {error}") from error
        finally:
            tempfile.tempdir = previous
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise TechError(f"PCell library {LIBRARY} is not registered")
    return library


def _check_parameters(library, name, params):
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise TechError(f"{LIBRARY} has no PCell named {name!r}")
    kinds = {parameter.name: parameter.type for parameter in declaration.get_parameters()}
    for key, value in params.items():
        if key not in kinds:
            raise TechError(f"PCell {name} has no parameter {key!r} (it has {', '.join(sorted(kinds))})")
        if kinds[key] == db.PCellParameterDeclaration.TypeInt:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise TechError(f"PCell {name}: {key} must be a positive integer, not {value!r}")
        elif kinds[key] == db.PCellParameterDeclaration.TypeString:
            if not isinstance(value, str):
                raise TechError(f"PCell {name}: {key} must be a string such as '2u' or '2', not {value!r}")
            if key in LENGTH_PARAMETERS and not LENGTH.match(value):
                raise TechError(f"PCell {name}: {key} must be a length string such as '2u', not {value!r}")


def cell_name(name, params):
    parts = [name] + [f"{key}{str(value).replace('.', 'p')}" for key, value in sorted(params.items())]
    return re.sub(r"[^A-Za-z0-9_]", "_", "_".join(parts))


class PCellBridge:
    """Static copies of PCells, kept in one layout that the GDS writer copies from."""

    def __init__(self, kit=KIT):
        self.library = _load_kit(kit)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.kit = kit

    def cell(self, name, params, shift=(0, 0)):
        """The static cell of PCell name at params, moved by shift (nm); made once."""
        _check_parameters(self.library, name, params)
        static_name = cell_name(name, params) + ("" if tuple(shift) == (0, 0) else f"_at{shift[0]}_{shift[1]}".replace("-", "m"))
        existing = self.layout.cell(static_name)
        if existing is not None:
            return existing
        proxy = self.layout.create_cell(name, LIBRARY, dict(params))
        if proxy is None:
            raise TechError(f"{LIBRARY} did not draw PCell {name} with {params}")
        static = self.layout.create_cell(static_name)
        static.copy_tree(proxy)
        static.flatten(-1, True)
        self.layout.delete_cell(proxy.cell_index())
        if static.bbox().empty():
            raise TechError(f"PCell {name} with {params} drew nothing")
        if tuple(shift) != (0, 0):
            static.transform(db.Trans(int(shift[0]), int(shift[1])))
        return static

    def without(self, cell, layers):
        """A copy of a static cell with the shapes of layers removed, such as a MIM unit without its own TopMetal1."""
        name = cell.name + "_no_" + "_".join(f"{layer_name}" for layer_name, _ in layers)
        existing = self.layout.cell(name)
        if existing is not None:
            return existing
        copy = self.layout.create_cell(name)
        copy.copy_shapes(cell)
        for layer_name, purpose in layers:
            index = self.layout.find_layer(*layer(layer_name, purpose, self.kit))
            if index is not None:
                copy.shapes(index).clear()
        return copy

    def boxes(self, cell, name, purpose):
        index = self.layout.find_layer(*layer(name, purpose, self.kit))
        if index is None:
            return []
        # the PCells draw some terminal shapes twice
        return sorted({(box.left, box.bottom, box.right, box.top): box
                       for box in (shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text())}.values(),
                      key=lambda box: (box.left, box.bottom))

    def pins(self, name, cell):
        """Terminal shapes of a static PCell copy, as {terminal: (layer name, box)}."""
        found = {}
        terminals = TERMINALS.get(name, {})
        for key, (layer_name, purpose) in terminals.items():
            boxes = sorted(self.boxes(cell, layer_name, purpose), key=lambda box: (box.left, box.bottom))
            if key == "SD":
                for index, box in enumerate(boxes):
                    found[f"S{index // 2}" if index % 2 == 0 else f"D{index // 2}"] = (layer_name, box)
            elif key == "G":
                for index, box in enumerate(boxes):
                    found[f"G{index}"] = (layer_name, box)
            elif key == "ENDS":
                boxes.sort(key=lambda box: (box.bottom, box.left))
                for index, box in enumerate(boxes):
                    found[("PLUS", "MINUS")[index] if len(boxes) == 2 else f"T{index}"] = (layer_name, box)
            elif key == "CB":
                texts = self._texts(cell)
                for box in boxes:
                    label = next((text for text, point in texts if box.contains(point) and text in ("C", "B")), None)
                    if label is None:
                        raise TechError(f"PCell {name}: a Metal1 terminal has no C or B label")
                    found[label] = (layer_name, box)
            elif boxes:
                whole = boxes[0]
                for box in boxes[1:]:
                    whole = whole + box
                found[key] = (layer_name, whole)
        return found

    def _texts(self, cell):
        found = []
        for index in self.layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, shape.text_pos))
        return found
