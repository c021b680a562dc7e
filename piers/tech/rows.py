"""Rows of kit standard cells on the site grid, routed on Metal2 pin stubs, Metal3 tracks and Metal4 trunks.

Every row is 3.78 um tall and holds nine Metal3 tracks at 0.42 um, on one grid across all rows. A pin is
reached by a Via1 inside its Metal1 shape and a Metal2 stub up or down to its net's track. A net in
several rows, or with a port on the top or bottom edge, gets a Metal4 trunk on the 0.48 um grid.
"""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, RoutingGrid

from . import draw
from .layers import TechError

SITE = 480
ROW = 3780
TRACKS = 9
TRACK_PITCH = 420
TRACK_OFFSET = 210
TRUNK_PITCH = 480
TRUNK_OFFSET = 240
SPINE_OFFSET = 1890  # Metal5 spine of an upper net, from the row's bottom

# RULES (nm)
WIRE = 200  # Mn.a
SPACE = 210  # Mn.b
END = 145  # a wire runs past its last via by the cut half and the 0.05 um end enclosure
LENGTH = 720  # 0.2 um wide, the least length for the 0.144 um2 of Mn.d
PAD_LONG = 290  # Via1 Metal1 pad, long side
PAD_SHORT = 210  # Via1 Metal1 pad, short side (V1.c)
PIN_LENGTH = 500  # pin shape at a port, from the edge

ORIENTS = ("R0", "MX", "MY", "R180")


class RouteError(TechError, ValueError):
    """The rows cannot be placed or routed as asked."""


@dataclass
class Placed:
    name: str
    cell: str
    view: object
    row: int
    x: int
    transform: str

    def boxes(self, terminal, rows):
        """Metal1 shapes of a terminal in block coordinates."""
        if terminal not in self.view.pins:
            raise RouteError(f"{self.cell} ({self.name}) has no pin {terminal}")
        found = [_transform(box, self.view.width, self.x, rows.bottom(self.row), self.transform)
                 for layer, box in self.view.pins[terminal] if layer == "Metal1"]
        if not found:
            raise RouteError(f"{self.name}.{terminal} has no Metal1 shape")
        return found


@dataclass
class Access:
    net: str
    terminal: str
    x: int
    y: int
    vertical: bool  # orientation of the Metal1 pad, long side along y
    choices: list = field(default_factory=list)  # other (x, y, vertical) that fit the pin


@dataclass
class Stub:
    net: str
    x: int
    low: int
    high: int


class Rows:
    """Row bottoms and orientations, from the bottom row up. A flipped row has VDD at its bottom."""

    def __init__(self, flipped):
        self.flipped = list(flipped)

    def bottom(self, row):
        return row * ROW

    def __len__(self):
        return len(self.flipped)


def _transform(box, width, x, bottom, transform):
    x0, y0, x1, y1 = box
    if transform in ("MY", "R180"):
        x0, x1 = width - x1, width - x0
    if transform in ("MX", "R180"):
        y0, y1 = ROW - y1, ROW - y0
    return (x + x0, bottom + y0, x + x1, bottom + y1)


def track_y(row, track):
    return row * ROW + TRACK_OFFSET + TRACK_PITCH * track


def trunk_x(index):
    return TRUNK_OFFSET + TRUNK_PITCH * index


def _fits(box):
    """Via1 centres that fit inside a Metal1 box: (x range, y range, vertical) for each pad orientation."""
    x0, y0, x1, y1 = box
    found = []
    for vertical in (True, False):
        half_x = (PAD_SHORT if vertical else PAD_LONG) // 2
        half_y = (PAD_LONG if vertical else PAD_SHORT) // 2
        if x1 - x0 >= 2 * half_x and y1 - y0 >= 2 * half_y:
            found.append(((x0 + half_x, x1 - half_x), (y0 + half_y, y1 - half_y), vertical))
    return found


def _wire_grid(name, metal, xs, ys):
    """A routing grid of one metal whose columns are xs and rows are ys; wires end where they are drawn."""
    span = max(xs + ys) + 1
    layer = CM([[metal, "drawing"]], dtype=object)
    pin = CM([[metal, "pin"]], dtype=object)
    return RoutingGrid(
        name=name, vgrid=OneDimGrid(name=f"{name}_x", scope=[0, span], elements=xs),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, span], elements=ys),
        vwidth=CM([WIRE]), hwidth=CM([WIRE]), vextension=CM([0]), hextension=CM([0]),
        vlayer=layer, hlayer=layer, pin_vlayer=pin, pin_hlayer=pin,
        viamap=CMA(elements=[[None] * len(ys)] * len(xs), dtype=object), primary_grid="horizontal",
        xcolor=CM([None] * len(xs), dtype=object), ycolor=CM([None] * len(ys), dtype=object),
        vextension0=CM([0]), hextension0=CM([0]))


def _snap(value):
    return int(round(value / 5.0)) * 5


def _clamp(value, low, high):
    return max(low, min(high, value))


class Block:
    """A block of standard-cell rows: place cells, name nets and ports, then route into a laygo2 Design."""

    def __init__(self, tech, name, flipped, width):
        if not isinstance(name, str) or not name:
            raise RouteError(f"a block needs a name, not {name!r}")
        if width <= 0 or width % SITE:
            raise RouteError(f"block width {width} nm is not a positive whole number of {SITE} nm sites")
        self.tech, self.name, self.rows, self.width = tech, name, Rows(flipped), width
        self.cells = {}
        self.nets = {}  # net: [(instance, terminal)]
        self.ports = {}  # net: [(side, row or None)]
        self.trunks = {}  # net: fixed trunk index
        self.tracks = {}  # (net, row): fixed track
        self.exits = {}  # net: (row, side, track, trunk index)
        self.blocked = set()  # trunk indices that other blocks use
        self.upper = set()  # nets that run on Metal5 spines, each pin reached by its own stack
        self.used_sites = {row: [] for row in range(len(self.rows))}
        self.track_of = {}  # after routing, (net, row): track
        self.segments_of = {}  # after routing, net: [(row, track, low, high)]
        self.trunk_index = {}  # after routing, net: trunk index

    @property
    def height(self):
        return ROW * len(self.rows)

    def place(self, name, cell, row, site, mirror=False):
        """Place a kit cell with its site box from site number `site`; mirror reverses it left to right."""
        if name in self.cells:
            raise RouteError(f"instance {name} is placed twice")
        if not 0 <= row < len(self.rows):
            raise RouteError(f"row {row} is not one of the {len(self.rows)} rows")
        view = self.tech.stdcells.view(cell)
        if view.height != ROW or view.width % SITE:
            raise RouteError(f"{cell} is not a {ROW} nm row cell on the {SITE} nm site")
        x = site * SITE
        if x < 0 or x + view.width > self.width:
            raise RouteError(f"{name} ({cell}) at site {site} leaves the block")
        for start, stop, other in self.used_sites[row]:
            if x < stop and start < x + view.width:
                raise RouteError(f"{name} overlaps {other} in row {row}")
        self.used_sites[row].append((x, x + view.width, name))
        flipped = self.rows.flipped[row]
        transform = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}[flipped, mirror]
        self.cells[name] = Placed(name, cell, view, row, x, transform)
        return x + view.width

    def fill(self, cells=("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")):
        """Fill every gap of every row with the widest fill cells that fit."""
        widths = [(self.tech.stdcells.view(cell).width, cell) for cell in cells]
        count = 0
        for row, used in self.used_sites.items():
            edges = sorted((start, stop) for start, stop, _ in used)
            gaps, cursor = [], 0
            for start, stop in edges:
                if start > cursor:
                    gaps.append((cursor, start))
                cursor = max(cursor, stop)
            if cursor < self.width:
                gaps.append((cursor, self.width))
            for start, stop in gaps:
                x = start
                for width, cell in sorted(widths, reverse=True):
                    while stop - x >= width:
                        self.place(f"FILL{row}_{count}", cell, row, x // SITE)
                        count += 1
                        x += width
                if x != stop:
                    raise RouteError(f"a gap of {stop - x} nm in row {row} takes no fill cell")

    def connect(self, net, *terminals):
        for terminal in terminals:
            instance, _, pin = terminal.partition(".")
            if instance not in self.cells:
                raise RouteError(f"net {net}: no instance {instance}")
            self.nets.setdefault(net, []).append((instance, pin))

    def port(self, net, side, row=None):
        """A pin of net on an edge: left or right on Metal3 in a row, top or bottom on Metal4."""
        if side not in ("left", "right", "top", "bottom"):
            raise RouteError(f"port side {side!r} is not left, right, top or bottom")
        if side in ("left", "right") and row is None:
            raise RouteError(f"port {net} on the {side} edge needs a row")
        self.ports.setdefault(net, []).append((side, row))

    def fix_trunk(self, net, index):
        self.trunks[net] = index

    def fix_track(self, net, row, track):
        if not 0 <= track < TRACKS:
            raise RouteError(f"track {track} is not one of the {TRACKS} tracks of a row")
        self.tracks[net, row] = track

    def exit(self, net, row, side, track, index):
        """Leave net on another track at the left or right edge, through a Metal4 jog at trunk index."""
        if side not in ("left", "right"):
            raise RouteError(f"an exit leaves on the left or right edge, not {side!r}")
        self.fix_track(f"{net}:exit", row, track)
        self.exits[net] = (row, side, track, index)

    def spine(self, net):
        """Run net on a Metal5 spine in each of its rows; a low-capacitance path for a clock."""
        self.upper.add(net)

    def block(self, *indices):
        """Keep trunk indices free of this block's Metal4, for wires of the level above."""
        self.blocked.update(indices)

    # PIN ACCESS
    def _access(self, net, instance, terminal):
        placed = self.cells[instance]
        options = []
        for box in placed.boxes(terminal, self.rows):
            for (xl, xh), (yl, yh), vertical in _fits(box):
                options.append((xl, xh, yl, yh, vertical, box))
        if not options:
            raise RouteError(f"{instance}.{terminal} ({placed.cell}) has no Metal1 shape that holds a Via1")
        choices = []
        for xl, xh, yl, yh, vertical, _ in options:
            low_x, high_x, low_y, high_y = -(-xl // 5) * 5, xh // 5 * 5, -(-yl // 5) * 5, yh // 5 * 5
            if low_x > high_x or low_y > high_y:
                continue
            for x in (_snap((xl + xh) / 2), low_x, high_x):
                for y in (_snap((yl + yh) / 2), low_y, high_y):
                    choice = (_clamp(x, low_x, high_x), _clamp(y, low_y, high_y), vertical)
                    if choice not in choices:
                        choices.append(choice)
        if not choices:
            raise RouteError(f"{instance}.{terminal} ({placed.cell}) has no Via1 place on the 5 nm grid")
        x, y, vertical = choices[0]
        return Access(net, f"{instance}.{terminal}", x, y, vertical, choices)

    # ROUTING
    def route(self, design=None):
        """Route every net and return the laygo2 Design with the cells, wires, vias and port pins."""
        design = design or Design(name=self.name, libname="piers")
        for name, placed in self.cells.items():
            template = self.tech.stdcell_template(placed.cell)
            instance = template.generate(name=name, transform=placed.transform)
            bottom = self.rows.bottom(placed.row)
            origin_x = placed.x + (placed.view.width if placed.transform in ("MY", "R180") else 0)
            origin_y = bottom + (ROW if placed.transform in ("MX", "R180") else 0)
            instance.xy = np.array([origin_x, origin_y])
            design.append(instance)

        accesses = {net: [self._access(net, instance, pin) for instance, pin in terminals]
                    for net, terminals in self.nets.items()}
        rows_of = {net: sorted({self.cells[a.terminal.split(".")[0]].row for a in found}) for net, found in accesses.items()}
        for net, ports in self.ports.items():
            if net not in accesses:
                raise RouteError(f"port {net} has no pin in the block")
            for side, row in ports:
                if row is not None and row not in rows_of[net]:
                    rows_of[net] = sorted(set(rows_of[net]) | {row})

        self._rows_of = rows_of
        trunks = self._trunks(accesses, rows_of)
        segments, stubs, vias = self._tracks(accesses, rows_of, trunks)
        self.trunk_index = {net: index for net, (index, _, _) in trunks.items()}
        for (row, track), items in sorted(segments.items()):
            for low, high, net in items:
                self.segments_of.setdefault(net, []).append((row, track, low, high))
        self._emit(design, accesses, segments, stubs, vias, trunks)
        return design

    def _needs_trunk(self, net, rows):
        sides = {side for side, _ in self.ports.get(net, [])}
        return len(rows) > 1 or bool(sides & {"top", "bottom"})

    def _trunks(self, accesses, rows_of):
        """Metal4 trunk index and its y span for every net in more than one row or with a top or bottom port."""
        taken = [(index, track_y(row, 0) - TRACK_PITCH, track_y(row, TRACKS - 1) + TRACK_PITCH)
                 for row, _, _, index in self.exits.values()]
        trunks = {}
        order = sorted((net for net in accesses if self._needs_trunk(net, rows_of[net])),
                       key=lambda net: (net not in self.trunks, net))
        limit = (self.width - TRUNK_OFFSET) // TRUNK_PITCH
        for net in order:
            rows = rows_of[net]
            low = min(track_y(row, 0) for row in rows) - TRACK_PITCH
            high = max(track_y(row, TRACKS - 1) for row in rows) + TRACK_PITCH
            sides = {side for side, _ in self.ports.get(net, [])}
            if "bottom" in sides:
                low = 0
            if "top" in sides:
                high = self.height
            xs = sorted(a.x for a in accesses[net])
            centre = xs[len(xs) // 2]
            if net in self.trunks:
                candidates = [self.trunks[net]]
            else:
                start = _clamp(int(round((centre - TRUNK_OFFSET) / TRUNK_PITCH)), 0, limit)
                candidates = sorted(range(0, limit + 1), key=lambda index: (abs(index - start), index))
            for index in candidates:
                if index in self.blocked and net not in self.trunks:
                    continue
                if all(index != other or high + SPACE <= other_low or other_high + SPACE <= low
                       for other, other_low, other_high in taken):
                    taken.append((index, low, high))
                    trunks[net] = (index, low, high)
                    break
            else:
                raise RouteError(f"no Metal4 trunk is free for net {net}")
        return trunks

    def _tracks(self, accesses, rows_of, trunks):
        """Assign each net a Metal3 track in each of its rows, with Metal2 stubs that keep their spacing."""
        segments = {}  # (row, track): [(low, high, net)]
        stubs = []
        vias = []  # (kind, x, y)
        self.landings = []  # (net, row, x, track y) of the pin stacks of upper nets
        self._fixed = {}  # (net, row): x of trunks, exits and edges that the net's wire must reach
        for net, (row, side, track, index) in self.exits.items():
            x = trunk_x(index)
            low, high = (0, x + END) if side == "left" else (x - END, self.width)
            segments.setdefault((row, track), []).append((low, high, net))
            vias.append(("via3_s", x, track_y(row, track)))
        for net in self.upper & set(trunks):
            for row in rows_of[net]:
                vias.append(("via4_s", trunk_x(trunks[net][0]), row * ROW + SPINE_OFFSET))
        self._columns = {}  # (pin item, row): trunk column of an upper net's stack
        for row in range(len(self.rows)):
            items = []
            columns_here = set()
            for net, found in accesses.items():
                if row not in rows_of[net]:
                    continue
                here = [a for a in found if self.cells[a.terminal.split(".")[0]].row == row]
                if net in self.upper:
                    for index, access in enumerate(here):
                        name = f"{net}@{index}"
                        column = self._landing_column(row, access.x, trunks, columns_here)
                        columns_here.add(column)
                        self._fixed[name, row] = [trunk_x(column)]
                        self._columns[name, row] = column
                        items.append((min(access.x, trunk_x(column)), max(access.x, trunk_x(column)), name, [access]))
                    continue
                xs = [a.x for a in here]
                if net in trunks:
                    xs.append(trunk_x(trunks[net][0]))
                if net in self.exits and self.exits[net][0] == row:
                    xs.append(trunk_x(self.exits[net][3]))
                edges = [side for side, port_row in self.ports.get(net, []) if port_row == row
                         and not (net in self.exits and self.exits[net][1] == side)]
                if "left" in edges:
                    xs.append(0)
                if "right" in edges:
                    xs.append(self.width)
                if len(xs) < 2 and not edges:
                    if len(here) == 1 and net not in trunks:
                        raise RouteError(f"net {net} has a lone pin {here[0].terminal}")
                self._fixed[net, row] = [x for x in xs[len(here):]]
                items.append((min(xs), max(xs), net, here))
            items.sort(key=lambda item: (item[0], item[1], item[2]))
            self._pins_here = [access for _, _, _, here in items for access in here]
            self._assign_row(row, items, segments, stubs)
            for low, high, net, here in items:
                y = track_y(row, self.track_of[net, row])
                for access in here:
                    vias.append(("via2_s", access.x, y))
                if "@" in net:
                    spine = row * ROW + SPINE_OFFSET
                    x = trunk_x(self._columns[net, row])
                    vias += [("via3_s", x, y), ("via4_s", x, spine)]
                    self.landings.append((net.split("@")[0], row, x, y))
                    continue
                if net in trunks:
                    vias.append(("via3_s", trunk_x(trunks[net][0]), y))
                if net in self.exits and self.exits[net][0] == row:
                    vias.append(("via3_s", trunk_x(self.exits[net][3]), y))
        return segments, stubs, vias

    def _landing_column(self, row, x, trunks, taken):
        """The trunk column nearest x that is free over the whole row, for the stack of an upper net's pin."""
        low, high = row * ROW, (row + 1) * ROW
        busy = set(self.blocked) | set(taken)
        busy |= {index for index, trunk_low, trunk_high in trunks.values() if trunk_low < high and low < trunk_high}
        busy |= {index for row_here, _, _, index in self.exits.values() if row_here == row}
        limit = (self.width - TRUNK_OFFSET) // TRUNK_PITCH
        start = _clamp(int(round((x - TRUNK_OFFSET) / TRUNK_PITCH)), 0, limit)
        for index in sorted(range(limit + 1), key=lambda index: (abs(index - start), index)):
            if not busy & {index - 1, index, index + 1}:
                return index
        raise RouteError(f"row {row}: no free column for a Metal5 stack near x = {x} nm")

    def _assign_row(self, row, items, segments, stubs, rips=4):
        """Place the nets of a row in order; a net that finds no track rips up the nets whose stubs block it."""
        pending = list(items)
        placed = {}  # net: (track, extent, stubs)
        ripped = {}
        while pending:
            item = pending.pop(0)
            low, high, net, here = item
            result = self._place_net(row, low, high, net, here, segments, stubs)
            if result is not None:
                track, extent, new_stubs = result
                segments.setdefault((row, track), []).append((extent[0], extent[1], net))
                stubs.extend(new_stubs)
                placed[net] = (track, extent, new_stubs, item)
                self.track_of[net, row] = track
                continue
            blockers = sorted(self._blockers(row, low, high, net, here, segments, stubs) & set(placed))
            ripped[net] = ripped.get(net, 0) + 1
            if not blockers or ripped[net] > rips:
                extent = self._extent(low, high)
                busy = {track: sorted(other for other_low, other_high, other in segments.get((row, track), [])
                                      if extent[0] < other_high + SPACE and other_low < extent[1] + SPACE)
                        for track in range(TRACKS)}
                raise RouteError(f"row {row}: no Metal3 track takes net {net} ({low} to {high} nm); "
                                 f"tracks in its way: {busy}; stubs in its way: {blockers}")
            requeue = [item]
            for other in blockers:
                track, extent, other_stubs, other_item = placed.pop(other)
                segments[row, track].remove((extent[0], extent[1], other))
                for stub in other_stubs:
                    stubs.remove(stub)
                del self.track_of[other, row]
                requeue.append(other_item)
            pending = requeue + pending

    def _blockers(self, row, low, high, net, here, segments, stubs):
        """Nets whose stubs keep net off the tracks where its wire would fit."""
        extent = self._extent(low, high)
        found = set()
        tracks = [self.tracks[net, row]] if (net, row) in self.tracks else range(TRACKS)
        for track in tracks:
            taken = segments.get((row, track), [])
            if any(extent[0] < other_high + SPACE and other_low < extent[1] + SPACE for other_low, other_high, _ in taken):
                continue
            y = track_y(row, track)
            for access in here:
                for x, pin_y, vertical in [(access.x, access.y, access.vertical)] + access.choices:
                    other = self._clash(self._stub(Access(net, access.terminal, x, pin_y, vertical), y), stubs)
                    if other is not None:
                        found.add(other.net)
        return found

    def _extent(self, low, high):
        left, right = low - END, high + END
        if right - left < LENGTH:
            grow = LENGTH - (right - left)
            left, right = left - grow // 10 * 5, right + grow - grow // 10 * 5
        return max(left, 0), min(right, self.width)

    def _stub(self, access, y):
        low, high = min(access.y, y) - END, max(access.y, y) + END
        if high - low < LENGTH:
            grow = LENGTH - (high - low)
            if y >= access.y:
                high += grow
            else:
                low -= grow
        return Stub(access.net, access.x, low, high)

    @staticmethod
    def _clash(stub, others):
        for other in others:
            if other.net == stub.net:
                continue
            if abs(other.x - stub.x) < WIRE + SPACE and stub.low < other.high + SPACE and other.low < stub.high + SPACE:
                return other
        return None

    def _net_extent(self, row, net, here):
        xs = [a.x for a in here] + self._fixed.get((net, row), [])
        extent = self._extent(min(xs), max(xs))
        edges = {side for side, port_row in self.ports.get(net, []) if port_row == row}
        if net in self.exits:
            edges -= {self.exits[net][1]}
        if "left" in edges:
            extent = (0, extent[1])
        if "right" in edges:
            extent = (extent[0], self.width)
        return extent

    @staticmethod
    def _free(extent, taken):
        return not any(extent[0] < other_high + SPACE and other_low < extent[1] + SPACE
                       for other_low, other_high, _ in taken)

    def _place_net(self, row, low, high, net, here, segments, stubs):
        extent = self._net_extent(row, net, here)
        mean = np.mean([a.y for a in here]) if here else track_y(row, TRACKS // 2)
        order = sorted(range(TRACKS), key=lambda track: (abs(track_y(row, track) - mean), track))
        if (net, row) in self.tracks:
            order = [self.tracks[net, row]]
        for track in order:
            taken = segments.get((row, track), [])
            if not self._free(extent, taken):
                continue
            y = track_y(row, track)
            placed = self._stubs_for(here, y, stubs)
            if placed is None:
                continue
            # the chosen Via1 places may have moved the wire's ends
            final = self._net_extent(row, net, here)
            if self._free(final, taken):
                return track, final, placed
        return None

    def _shuts_out(self, stub):
        """True when the stub covers every Via1 place of a pin of another net in the row."""
        for other in getattr(self, "_pins_here", []):
            if other.net == stub.net:
                continue
            pads = [Stub(other.net, x, y - END, y + END) for x, y, _ in [(other.x, other.y, other.vertical)] + other.choices]
            if all(self._clash(pad, [stub]) is not None for pad in pads):
                return True
        return False

    def _stubs_for(self, here, y, stubs):
        """Stubs of a net's pins to track y; a pin that clashes tries its other access points."""
        chosen = []
        for access in here:
            for x, pin_y, vertical in [(access.x, access.y, access.vertical)] + access.choices:
                trial = Access(access.net, access.terminal, x, pin_y, vertical, access.choices)
                stub = self._stub(trial, y)
                if self._clash(stub, stubs + chosen) is None and not self._shuts_out(stub):
                    access.x, access.y, access.vertical = x, pin_y, vertical
                    chosen.append(stub)
                    break
            else:
                return None
        return chosen

    # DRAWING
    def _emit(self, design, accesses, segments, stubs, vias, trunks):
        tech = self.tech
        via = draw.Drawing(design, tech).via

        for found in accesses.values():
            for access in found:
                via("via1_v" if access.vertical else "via1_h", access.x, access.y)
        for name, x, y in vias:
            via(name, x, y)

        # wires on laygo2 routing grids whose columns and rows are the ends of the wires
        wires = [("Metal2", stub.x, stub.low, stub.x, stub.high, stub.net) for stub in stubs]
        for (row, track), items in sorted(segments.items()):
            y = track_y(row, track)
            wires += [("Metal3", low, y, high, y, net) for low, high, net in items]
        for net, (index, _, _) in sorted(trunks.items()):
            if net in self.upper:
                ys = [row * ROW + SPINE_OFFSET for row in self._rows_of[net]]
            else:
                ys = [track_y(row, self.track_of[net, row]) for row in range(len(self.rows)) if (net, row) in self.track_of]
            sides = {side for side, _ in self.ports.get(net, [])}
            low = 0 if "bottom" in sides else min(ys) - END
            high = self.height if "top" in sides else max(ys) + END
            if high - low < LENGTH:
                high = low + LENGTH
            wires += [("Metal4", trunk_x(index), low, trunk_x(index), high, net)]
        pieces = []
        for net, row, x, y in self.landings:
            spine = row * ROW + SPINE_OFFSET
            low, high = min(y, spine) - END, max(y, spine) + END
            if high - low < LENGTH:
                low, high = (low, low + LENGTH) if y >= spine else (high - LENGTH, high)
            pieces.append(Stub(net, x, low, high))
            wires.append(("Metal4", x, low, x, high, net))
        for net in sorted(self.upper):
            for row in range(len(self.rows)):
                xs = [x for name, landing_row, x, _ in self.landings if name == net and landing_row == row]
                if net in trunks and row in [landing[1] for landing in self.landings if landing[0] == net]:
                    xs.append(trunk_x(trunks[net][0]))
                edges = {side for side, port_row in self.ports.get(net, []) if port_row == row}
                if not xs and not edges:
                    continue
                low, high = self._extent(min(xs, default=self.width), max(xs, default=0))
                if "left" in edges:
                    low = 0
                if "right" in edges:
                    high = self.width
                spine = row * ROW + SPINE_OFFSET
                wires.append(("Metal5", low, spine, high, spine, net))
        metal4 = pieces + [Stub(net, x0, y0, y1) for metal, x0, y0, _, y1, net in wires if metal == "Metal4"
                           and (net, x0) in {(name, trunk_x(index)) for name, (index, _, _) in trunks.items()}]
        metal4 += [Stub("(kept free)", trunk_x(index), 0, self.height) for index in self.blocked]
        for piece in pieces:
            other = self._clash(piece, [item for item in metal4 if item is not piece])
            if other is not None:
                raise RouteError(f"the Metal4 stack of {piece.net} at x = {piece.x} nm meets {other.net} at x = {other.x} nm")
        for net, (row, side, track, index) in sorted(self.exits.items()):
            ends = sorted((track_y(row, track), track_y(row, self.track_of[net, row])))
            wires += [("Metal4", trunk_x(index), ends[0] - END, trunk_x(index), max(ends[1] + END, ends[0] - END + LENGTH), net)]
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            mine = [wire for wire in wires if wire[0] == metal]
            if not mine:
                continue
            xs = sorted({x for _, x0, _, x1, _, _ in mine for x in (x0, x1)})
            ys = sorted({y for _, _, y0, _, y1, _ in mine for y in (y0, y1)})
            grid = _wire_grid(f"{self.name}_{metal}", metal, xs, ys)
            for _, x0, y0, x1, y1, net in mine:
                wire = grid.route(mn=[[xs.index(x0), ys.index(y0)], [xs.index(x1), ys.index(y1)]])
                wire.netname = net
                design.append(wire)

        # ports
        for net, ports in self.ports.items():
            for side, row in ports:
                if side in ("left", "right") and net in self.upper:
                    y = row * ROW + SPINE_OFFSET
                    x0, x1 = (0, PIN_LENGTH) if side == "left" else (self.width - PIN_LENGTH, self.width)
                    draw.pin(design, f"{net}_{side}_{row}", (x0, y - WIRE // 2, x1, y + WIRE // 2), "Metal5", net)
                elif side in ("left", "right"):
                    if net in self.exits and self.exits[net][:2] == (row, side):
                        track = self.exits[net][2]
                    else:
                        track = self.track_of[net, row]
                    y = track_y(row, track)
                    x0, x1 = (0, PIN_LENGTH) if side == "left" else (self.width - PIN_LENGTH, self.width)
                    draw.pin(design, f"{net}_{side}_{row}", (x0, y - WIRE // 2, x1, y + WIRE // 2), "Metal3", net)
                else:
                    x = trunk_x(trunks[net][0])
                    y0, y1 = (0, PIN_LENGTH) if side == "bottom" else (self.height - PIN_LENGTH, self.height)
                    draw.pin(design, f"{net}_{side}", (x - WIRE // 2, y0, x + WIRE // 2, y1), "Metal4", net)
        return design
