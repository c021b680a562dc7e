import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from piers.tech.grid import MANUFACTURING_GRID
from piers.tech.layers import KIT, TechError, kit_root, layer

PAIR = "diff_pair"
MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}
NPN_MODEL = "npn13g2"
# emitter window drawn by the npn13G2 PCell
NPN_EMITTER_WIDTH = 70e-9
NPN_EMITTER_LENGTH = 900e-9
# the ring a device needs
RING_TYPE = {"nmos": "ptap", "npn": "ptap", "pmos": "ntap"}
LAYERS = ("Activ", "GatPoly", "NWell", "pSD", "Cont", "Metal1", "EmWind")
SIZE_TOLERANCE = 1.0  # nm
STANDARD_CELL_PREFIX = "sg13g2_"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
NAME = re.compile(r"^[a-z_][a-z0-9_.]*$")
ELEMENT = re.compile(r"^[a-z][^\s=]*$")
IGNORED_CARDS = {".end", ".global", ".option", ".options", ".model", ".temp", ".lib", ".endl", ".title"}

OK, FAILED, CANNOT_RUN = 0, 1, 2


class GuardRingError(RuntimeError):
    """The check cannot run on the inputs it was given."""


# SCHEMATIC

@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    params: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    master: str
    params: dict
    where: str


@dataclass
class Device:
    path: str
    model: str
    kind: str
    w: float  # total width in m, over all fingers
    l: float
    ng: int
    m: int

    @property
    def fingers(self):
        return self.ng * self.m

    @property
    def finger_width(self):
        return self.w / self.ng


def value(text, scope, where):
    """A SPICE number such as 4u or 1meg, or the name of a parameter in scope."""
    token = text.strip().lower()
    if len(token) > 1 and token[0] + token[-1] in ("{}", "''"):
        token = token[1:-1].strip()
    match = NUMBER.match(token)
    if match:
        return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if NAME.match(token):
        if scope is None:
            return None
        if token not in scope:
            raise GuardRingError(f"{where}: parameter {token!r} is not defined")
        return scope[token]
    raise GuardRingError(f"{where}: cannot read {text!r} as a number or a parameter name "
                         "(expressions are not supported)")


def _assignments(tokens, scope, where):
    params = {}
    for token in tokens:
        key, _, text = token.partition("=")
        params[key] = value(text, scope, where)
    return params


def _split(tokens, where):
    """Names and then name=value assignments, as two lists."""
    tokens = [token for token in tokens if token != "params:"]
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    names, assignments = tokens[:first], tokens[first:]
    for token in assignments:
        key, _, text = token.partition("=")
        if not NAME.match(key) or not text or "=" in text:
            raise GuardRingError(f"{where}: cannot parse {token!r} as name=value")
    return names, assignments


def _logical_lines(path, seen):
    """Lines of path with continuations joined and includes expanded, as (where, text)."""
    if path in seen:
        raise GuardRingError(f"{path}: included twice")
    seen.add(path)
    try:
        raw = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GuardRingError(f"schematic {path} cannot be read: {error}") from error

    lines = []
    for number, text in enumerate(raw, 1):
        where = f"{path}:{number}"
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise GuardRingError(f"{where}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((where, stripped))

    expanded = []
    for where, text in lines:
        tokens = text.split()
        if tokens[0].lower() in (".include", ".inc"):
            if len(tokens) != 2:
                raise GuardRingError(f"{where}: .include takes one file name")
            expanded.extend(_logical_lines((path.parent / tokens[1].strip("'\"")).resolve(), seen))
        else:
            expanded.append((where, text))
    return expanded


def read_schematic(path):
    """Subcircuits of a SPICE file, as {lower-case name: Subckt}."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"schematic {path} is missing")

    subckts = {}
    globals_ = {}
    current = None
    for where, text in _logical_lines(path.resolve(), set()):
        # spaces around = are legal SPICE
        tokens = re.sub(r"\s*=\s*", "=", text).lower().split()
        card = tokens[0]

        if card == ".subckt":
            if current is not None:
                raise GuardRingError(f"{where}: nested .subckt inside {current.name}")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise GuardRingError(f"{where}: .subckt without a name")
            ports, assignments = _split(tokens[2:], where)
            current = Subckt(tokens[1], ports, _assignments(assignments, globals_, where))
            current.params = dict(current.defaults)
            if current.name in subckts:
                raise GuardRingError(f"{where}: subcircuit {current.name} is defined twice")
            subckts[current.name] = current
        elif card == ".ends":
            if current is None:
                raise GuardRingError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise GuardRingError(f"{where}: .ends {tokens[1]} closes {current.name}")
            current = None
        elif card == ".param":
            names, assignments = _split(tokens[1:], where)
            if names or not assignments:
                raise GuardRingError(f"{where}: .param takes name=value pairs only")
            if current is None:
                globals_.update(_assignments(assignments, globals_, where))
            else:
                # Numbers only, because an instance can override the defaults a name would refer to.
                try:
                    current.params.update(_assignments(assignments, {}, where))
                except GuardRingError as error:
                    raise GuardRingError(f"{where}: .param inside a subcircuit takes numbers only") from error
        elif card in IGNORED_CARDS:
            continue
        elif card.startswith("."):
            raise GuardRingError(f"{where}: unknown control line {tokens[0]}")
        elif not ELEMENT.match(card):
            raise GuardRingError(f"{where}: cannot parse line {text!r}")
        elif current is None:
            continue
        elif card[0] in "xmq":
            words, assignments = _split(tokens[1:], where)
            if len(words) < 2:
                raise GuardRingError(f"{where}: instance {card} needs nodes and a master")
            master = words[-1]
            if not NAME.match(master):
                raise GuardRingError(f"{where}: {master!r} is not a subcircuit or device name")
            params = {}
            for token in assignments:
                key, _, text_value = token.partition("=")
                value(text_value, None, where)
                params[key] = text_value
            current.instances.append(Instance(card, master, params, where))
        elif len(tokens) < 3:
            raise GuardRingError(f"{where}: cannot parse line {text!r}")

    if current is not None:
        raise GuardRingError(f"{path}: subcircuit {current.name} has no .ends")
    for subckt in subckts.values():
        subckt.params = {**globals_, **subckt.params}
    return subckts


def kit_devices(kit=KIT):
    """Device names of the kit's Netgen setup, in lower case."""
    path = kit_root(kit) / "libs.tech" / "netgen" / f"{kit}_setup.tcl"
    try:
        names = re.findall(r"^\s*lappend\s+devices\s+(\S+)", path.read_text(), re.M)
    except OSError as error:
        raise TechError(f"the kit's Netgen setup cannot be read: {error}") from error
    if not names:
        raise TechError(f"no devices listed in {path}")
    return {name.lower() for name in names}


def _integer(number, name, where):
    if number != int(number) or number < 1:
        raise GuardRingError(f"{where}: {name} must be a positive whole number, not {number:g}")
    return int(number)


def _leaf(instance, path, scope, in_pair):
    if instance.master != NPN_MODEL and not (instance.master in MOS_MODELS and in_pair):
        return None
    where = instance.where
    params = {key: value(text, scope, where) for key, text in instance.params.items()}
    m = _integer(params.get("m", 1), "m", where)
    if instance.master == NPN_MODEL:
        emitters = _integer(params.get("nx", 1), "Nx", where)
        width = params.get("we", NPN_EMITTER_WIDTH)
        return Device(path, instance.master, "npn", width * emitters, params.get("le", NPN_EMITTER_LENGTH), emitters, m)
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise GuardRingError(f"{where}: {instance.master} needs {' and '.join(missing)}")
    ng = _integer(params.get("ng", 1), "ng", where)
    return Device(path, instance.master, MOS_MODELS[instance.master], params["w"], params["l"], ng, m)


def _expand(subckts, subckt, scope, prefix, in_pair, kit_names, stack, devices):
    for instance in subckt.instances:
        path = f"{prefix}{instance.name}"
        child = subckts.get(instance.master)
        if child is None:
            if instance.master not in kit_names and not instance.master.startswith(STANDARD_CELL_PREFIX):
                raise GuardRingError(f"{instance.where}: subcircuit {instance.master} is not defined "
                                     "and is not a device of the kit")
            device = _leaf(instance, path, scope, in_pair)
            if device is not None:
                devices.append(device)
            continue

        if child.name in stack:
            raise GuardRingError(f"{instance.where}: subcircuit {child.name} instantiates itself")
        overrides = {key: value(text, scope, instance.where) for key, text in instance.params.items()}
        if overrides.pop("m", 1) != 1:
            raise GuardRingError(f"{instance.where}: m must be 1 on an instance of {child.name}")
        unknown = sorted(set(overrides) - set(child.defaults))
        if unknown:
            raise GuardRingError(f"{instance.where}: {child.name} has no parameter {', '.join(unknown)}")
        child_scope = {**child.params, **overrides}
        _expand(subckts, child, child_scope, f"{path}.", in_pair or is_pair(child.name), kit_names,
                stack + [child.name], devices)


def is_pair(name):
    """diff_pair and its sized variants (diff_pair_w2_l1_nf4_cc) are differential pairs."""
    return name == PAIR or name.startswith(PAIR + "_")


def schematic_devices(path, cell, kit=KIT):
    """Devices under cell that need a guard ring: every npn13G2 and every MOS device inside a diff_pair."""
    subckts = read_schematic(path)
    top = subckts.get(cell.lower())
    if top is None:
        raise GuardRingError(f"schematic {path} has no subcircuit {cell}")
    devices = []
    _expand(subckts, top, dict(top.params), "", is_pair(top.name), kit_devices(kit), [top.name], devices)
    return devices


# LAYOUT

@dataclass
class Finger:
    kind: str  # nmos, pmos, npn or irregular
    width: float  # nm
    length: float  # nm
    centre: tuple  # um
    guarded: bool


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"layout {path} cannot be read: {error}") from error
    top = next((cell for cell in layout.top_cells() if cell.name == cell_name), None)
    if top is None:
        raise GuardRingError(f"layout {path} has no top cell named {cell_name}")
    return layout, top


def drawing_regions(layout, top, kit=KIT):
    """The check's drawing layers below top, flattened and merged."""
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layer(name, "drawing", kit))
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def tap_regions(regions):
    """ptap and ntap diffusion: ptap is Activ with pSD outside NWell, ntap is Activ in NWell without pSD."""
    activ, nwell, psd = regions["Activ"], regions["NWell"], regions["pSD"]
    return {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}


def _hole_contacted(hole, contacts):
    box = hole.bbox()
    sides = set()
    for contact in contacts.each():
        centre = contact.bbox().center()
        if box.bottom <= centre.y <= box.top:
            if centre.x < box.left:
                sides.add("left")
            elif centre.x > box.right:
                sides.add("right")
        if box.left <= centre.x <= box.right:
            if centre.y < box.bottom:
                sides.add("bottom")
            elif centre.y > box.top:
                sides.add("top")
    return len(sides) == 4


def rings(regions):
    """Closed loops of tap diffusion under Metal1, by ring type: polygons with a hole in (tap AND Metal1)."""
    found = {}
    for kind, tap in tap_regions(regions).items():
        found[kind] = [ring for ring in (tap & regions["Metal1"]).merged().each_merged() if ring.holes()]
    return found


def guarded_areas(regions):
    """Holes of the rings, by ring type, where Cont inside the ring sits on each of the four sides of the hole."""
    areas = {}
    for kind, loops in rings(regions).items():
        holes = db.Region()
        for ring in loops:
            contacts = regions["Cont"].inside(db.Region(ring))
            for index in range(ring.holes()):
                hole = db.Polygon(list(ring.each_point_hole(index)))
                if _hole_contacted(hole, contacts):
                    holes.insert(hole)
        areas[kind] = holes.merged()
    return areas


def _gate_size(gate, activ_edges):
    # The gate edges on the Activ boundary are the ends of the channel where the poly runs on, so
    # their length is l and the other side is the finger width.
    box = gate.bbox()
    if not gate.is_box():
        return None
    ends = [edge for edge in (db.Region(gate).edges() & activ_edges).each()]
    if len(ends) == 2 and all(edge.dy() == 0 for edge in ends) and all(edge.length() == box.width() for edge in ends):
        return box.height(), box.width()
    if len(ends) == 2 and all(edge.dx() == 0 for edge in ends) and all(edge.length() == box.height() for edge in ends):
        return box.width(), box.height()
    return None


def layout_fingers(regions, scale):
    """Every MOS gate finger and npn13G2 emitter with its size in nm and whether its ring is there."""
    areas = guarded_areas(regions)
    activ_edges = regions["Activ"].edges()
    nwell = regions["NWell"]
    fingers = []

    gates = (regions["GatPoly"] & regions["Activ"]).merged()
    for gate in gates.each_merged():
        shape = db.Region(gate)
        centre = gate.bbox().center().to_dtype(scale / 1000)
        size = _gate_size(gate, activ_edges)
        if not (shape & nwell).is_empty():
            kind = "pmos" if shape.inside(nwell).count() else "irregular"
        else:
            kind = "nmos"
        if size is None:
            kind, size = "irregular", (0, 0)
        guarded = kind != "irregular" and bool(shape.inside(areas[RING_TYPE[kind]]).count())
        fingers.append(Finger(kind, size[0] * scale, size[1] * scale, (centre.x, centre.y), guarded))

    for emitter in regions["EmWind"].each_merged():
        box = emitter.bbox()
        centre = box.center().to_dtype(scale / 1000)
        guarded = bool(db.Region(emitter).inside(areas["ptap"]).count())
        fingers.append(Finger("npn", min(box.width(), box.height()) * scale, max(box.width(), box.height()) * scale,
                              (centre.x, centre.y), guarded))
    return fingers


# MATCHING

def drawn_size(metres):
    """A schematic length in nm, taken down to the manufacturing grid as the kit's PCells draw it."""
    return MANUFACTURING_GRID * math.floor(metres * 1e9 / MANUFACTURING_GRID + 1e-6)


@dataclass
class Group:
    kind: str
    width: int  # nm
    length: int  # nm
    needed: int
    devices: list
    guarded: int = 0
    drawn: int = 0
    unguarded: list = field(default_factory=list)

    @property
    def passed(self):
        return self.guarded >= self.needed

    def line(self):
        size = f"{self.kind} {self.width / 1000:g} x {self.length / 1000:g} um"
        text = f"{'ok' if self.passed else 'FAIL'} {size}: {self.needed} needed, {self.guarded} guarded, {self.drawn} drawn"
        if self.unguarded:
            text += "; unguarded at " + " ".join(f"({x:.3f}, {y:.3f})" for x, y in self.unguarded)
        return text


@dataclass
class Report:
    cell: str
    groups: list

    @property
    def passed(self):
        return all(group.passed for group in self.groups)

    def lines(self):
        needed = sum(group.needed for group in self.groups)
        guarded = sum(min(group.guarded, group.needed) for group in self.groups)
        verdict = "" if self.passed else "FAILED, "
        return [group.line() for group in self.groups] + [
            f"guard rings: {self.cell}: {verdict}{guarded} of {needed} fingers guarded"]


def match(devices, fingers, cell):
    grouped = defaultdict(list)
    for device in devices:
        grouped[(device.kind, drawn_size(device.finger_width), drawn_size(device.l))].append(device)
    groups = []
    for (kind, width, length), members in sorted(grouped.items()):
        group = Group(kind, width, length, sum(device.fingers for device in members), members)
        for finger in fingers:
            if (finger.kind == kind and abs(finger.width - width) <= SIZE_TOLERANCE
                    and abs(finger.length - length) <= SIZE_TOLERANCE):
                group.drawn += 1
                if finger.guarded:
                    group.guarded += 1
                else:
                    group.unguarded.append(finger.centre)
        groups.append(group)
    return Report(cell, groups)


def check(layout_path, schematic_path, cell, kit=KIT):
    """Report on the guard rings of cell; raises GuardRingError when the check cannot run."""
    try:
        devices = schematic_devices(schematic_path, cell, kit)
        if not devices:
            raise GuardRingError(f"no device of {cell} in {schematic_path} needs a guard ring "
                                 f"(no {PAIR} and no npn13G2 below it), so there is nothing to check")
        for name in LAYERS:
            layer(name, "drawing", kit)
        layout, top = read_layout(layout_path, cell)
        regions = drawing_regions(layout, top, kit)
    except TechError as error:
        raise GuardRingError(str(error)) from error
    return match(devices, layout_fingers(regions, layout.dbu * 1000), cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m piers.checks.guard_rings",
                                     description="Guard rings of a layout against the devices of its schematic.")
    parser.add_argument("layout")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        report = check(args.layout, args.schematic, args.cell)
    except GuardRingError as error:
        print(f"guard rings: {args.cell}: cannot check: {error}", file=sys.stderr)
        return CANNOT_RUN
    for line in report.lines():
        print(line)
    return OK if report.passed else FAILED


if __name__ == "__main__":
    sys.exit(main())
