"""Tapped series ladder of equal rppd units, common-centroid in one row inside a ptap guard ring."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid

from piers import tech as sg13
from piers.tech import draw
from piers.primitives.guard_ring import PSD_ENCLOSURE, RING_WIDTH, draw_guard_ring, ring_box

# UNIT LIMITS (nm)
WIDTH_MIN = 500  # Rppd.a, below it the PCell quietly draws 0.5 um
WIDTH_STEP = 10  # keeps the contact pads' centres on the grid
LENGTH_MIN = 500
SPACE_MIN = 180  # the PCell's smallest poly space
SPACE_MAX = 9990
BENDS_MAX = 100
# The PCell draws an even b broken from this poly space up.
BROKEN_SPACE = 400
# Between these poly spaces the PCell leaves pSD and EXTBlock notches under 0.31 um (pSD.b, EXTB.b)
# at the contact heads and bends. The upper end is 0.67 um for one bend and 0.69 um for more.
NOTCH_LOW = 360
NOTCH_HIGH = (670, 690)
# Under 0.4 um of poly space and with two bends or more, the PCell pulls the contacts out of the body
# and shortens each stripe by 2 (w + 0.2 um) / stripes, rounded down, plus 5 nm. A stripe that would
# come out negative is extracted with a negative l.
PULL_SPACE = 400
PULL_SALBLOCK = 200  # Sal.c

# LAYOUT (nm)
UNIT_SPACE = 420  # Sal.b, between the SalBlock of two units
RING_MARGIN = 100  # with ring_box's 300 nm, EXTB.c to the ring's pSD
VIA_PAD = 290
WIRE_WIDTH = 200
METAL_SPACE = 210  # M2.b, M3.b
TRACK_PITCH = 500  # a Via2 pad and M3.b to the next track
CHANNEL_GAP = 1000  # pad centre to the first track, so the shortest stub meets M2.d
PORT_REACH = 500  # Metal2 ports past the ring's outer edge

# KIT MODEL OF rppd
SHEET_RESISTANCE = 260.0  # ohm/sq at tt
KAPPA = 1.85  # a bend counts as 2 weff / kappa + ps of length
WIDTH_BIAS = 12  # nm, 6 in the subcircuit and 6 in res_rppd
END_RESISTIVITY = 35e-6  # ohm m over w, at each end


class LadderError(ValueError):
    """The ladder cannot be drawn cleanly at these parameters."""


def _count(value, what, least):
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < least:
        raise LadderError(f"{what} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _length(value):
    return f"{value / 1000:g}u"


def sections(units, taps):
    """Unit count of each section between N0, the taps and N<units>."""
    units = _count(units, "units", 1)
    try:
        taps = list(taps)
    except TypeError as error:
        raise LadderError(f"taps must be a sequence of node numbers, not {taps!r}") from error
    for tap in taps:
        if not isinstance(tap, (int, np.integer)) or isinstance(tap, bool):
            raise LadderError(f"taps must be integers, not {tap!r}")
        if not 0 < tap < units:
            raise LadderError(f"tap {tap} is out of range: a tap of {units} units lies between 1 and {units - 1}")
    if len(set(taps)) != len(taps):
        raise LadderError(f"taps {tuple(taps)} repeat a node")
    if taps != sorted(taps):
        raise LadderError(f"taps {tuple(taps)} are not in rising order")
    bounds = [0, *taps, units]
    return [high - low for low, high in zip(bounds, bounds[1:])]


def placement(units, taps):
    """Unit number at each position of the active row, from left to right.

    Unit k runs from N<k-1> to N<k>. Every section takes mirror pairs of positions about the row's
    centre, spread from the centre outward in proportion to its size, and an odd section takes the
    centre position as well.
    """
    counts = sections(units, taps)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) != units % 2:
        listing = ", ".join(str(count) for count in counts)
        centre = "one centre position" if units % 2 else "no centre position"
        raise LadderError(f"sections of {listing} units cannot be placed common-centroid: a row of {units} units "
                          f"has {centre}, so exactly {units % 2} section may hold an odd count")
    pairs = units // 2
    need = [count // 2 for count in counts]
    given = [0] * len(counts)
    slots = {index: [] for index in range(len(counts))}
    for step in range(pairs):
        open_sections = [index for index in range(len(counts)) if given[index] < need[index]]
        section = max(open_sections, key=lambda index: (need[index] * (step + 1) - given[index] * pairs, -index))
        given[section] += 1
        left = units // 2 - 1 - step
        slots[section] += [left, units - 1 - left]
    if odd:
        slots[odd[0]].append(units // 2)
    order = [0] * units
    first = 1
    for index, count in enumerate(counts):
        for offset, position in enumerate(sorted(slots[index])):
            order[position] = first + offset
        first += count
    return order


def centroids(units, taps):
    """Mean position of each section's units, in unit pitches from the row's left end."""
    order = placement(units, taps)
    counts = sections(units, taps)
    bounds = np.cumsum([0, *counts])
    return [float(np.mean([position for position, unit in enumerate(order) if low < unit <= high]))
            for low, high in zip(bounds, bounds[1:])]


def check_unit(w, l, bends, space):
    """Unit geometry in nm and bends, or raise LadderError for a size the PCell draws wrong."""
    try:
        width, length, gap = sg13.nm(w), sg13.nm(l), sg13.nm(space)
    except (TypeError, ValueError) as error:
        raise LadderError(f"rppd unit: {error}") from error
    if width < WIDTH_MIN or width % WIDTH_STEP:
        raise LadderError(f"rppd unit: w = {w} um must be at least {WIDTH_MIN / 1000:g} um (Rppd.a) and a "
                          f"multiple of {WIDTH_STEP} nm")
    if length < LENGTH_MIN:
        raise LadderError(f"rppd unit: l = {l} um is under the PCell's {LENGTH_MIN / 1000:g} um, which it "
                          f"replaces without a word")
    if not SPACE_MIN <= gap <= SPACE_MAX:
        raise LadderError(f"rppd unit: ps = {space} um is outside the PCell's {SPACE_MIN / 1000:g} um to "
                          f"{SPACE_MAX / 1000:g} um")
    bends = _count(bends, "bends", 0)
    if bends > BENDS_MAX:
        raise LadderError(f"rppd unit: {bends} bends is over the PCell's {BENDS_MAX}")
    if bends % 2 == 0 and gap >= BROKEN_SPACE:
        raise LadderError(f"rppd unit: the PCell draws an even b ({bends}) with ps of {BROKEN_SPACE / 1000:g} um "
                          f"or more broken")
    if bends % 2 == 0:
        raise LadderError(f"rppd unit: b must be odd so that both ends of a unit face the routing channel, "
                          f"not {bends}")
    high = NOTCH_HIGH[0] if bends == 1 else NOTCH_HIGH[1]
    if NOTCH_LOW < gap < high:
        raise LadderError(f"rppd unit: ps = {space} um lies between {NOTCH_LOW / 1000:g} um and {high / 1000:g} um, "
                          f"where the PCell leaves pSD and EXTBlock notches (pSD.b, EXTB.b)")
    stripes = bends + 1
    if gap < PULL_SPACE and stripes > 2:
        step = sg13.MANUFACTURING_GRID
        shortening = 2 * (width + PULL_SALBLOCK) // stripes // step * step + step
        if length < shortening:
            raise LadderError(f"rppd unit: with ps under {PULL_SPACE / 1000:g} um the PCell shortens each of the "
                              f"{stripes} stripes by {shortening / 1000:g} um, more than l = {l} um")
    return width, length, bends, gap


def unit_resistance(w=0.5, l=60.0, bends=7, space=0.18, sheet=SHEET_RESISTANCE):
    """Hand figure of one unit in ohm, from the sheet resistance and the squares of the kit's rppd."""
    width, length, bends, gap = check_unit(w, l, bends, space)
    bend = 2 * (width + WIDTH_BIAS / 2) / KAPPA + gap
    squares = ((bends + 1) * length + bends * bend) / (width + WIDTH_BIAS)
    return sheet * squares + 2 * END_RESISTIVITY / (width * 1e-9)


def _check_drawn(tech, template):
    """Refuse a unit that the PCell stopped drawing half-way, which it only reports on the console."""
    cell = tech.bridge.layout.cell(template.cellname)
    label = tech.bridge.layout.find_layer(*sg13.layer("TEXT"))
    texts = [shape.text_string for shape in cell.shapes(label).each() if shape.is_text()] if label is not None else []
    if not any(text.startswith("rppd r=") for text in texts):
        raise LadderError(f"the rppd PCell stopped before its label in {template.cellname}")
    pads = [pin.xy for pin in template.pins().values()]
    if len(pads) != 2 or any(xy[1][1] > 0 for xy in pads):
        raise LadderError(f"the rppd PCell {template.cellname} did not draw two contact pads below its body")


def _tracks(spans):
    """Left-edge packing of {net: (x0, x1)} onto channel tracks; returns {net: track}."""
    ends = []
    found = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        for track, end in enumerate(ends):
            if x0 - end >= METAL_SPACE:
                break
        else:
            track = len(ends)
            ends.append(None)
        ends[track] = x1
        found[net] = track
    return found


def rppd_ladder(units=12, taps=(2, 6, 10), w=0.5, l=60.0, bends=7, space=0.18, dummies=1, name="rppd_ladder",
                tech=None):
    """Generate the ladder as a laygo2 Design; returns (design, facts).

    A unit is one rppd PCell of w x l um stripes joined by bends (b, odd) at a poly space of
    space um. Units are placed upside down in one row, so both contact pads face a channel above the
    row, where Metal2 stubs rise to one Metal3 track a node. N0, the taps and N<units> continue on
    Metal2 across the ring. The dummies at each end have both pads on the ring's Metal1.
    """
    counts = sections(units, taps)
    taps = tuple(int(node) for node in np.cumsum(counts[:-1]))
    order = placement(units, taps)
    dummies = _count(dummies, "dummies per end", 1)
    width, length, bends, gap = check_unit(w, l, bends, space)
    tech = tech or sg13.technology()
    unit = tech.pcell_template("rppd", {"w": _length(width), "l": _length(length), "b": str(bends), "ps": _length(gap)})
    (bx0, by0), (bx1, by1) = unit.bbox()
    pitch = int(bx1 - bx0) + UNIT_SPACE
    _check_drawn(tech, unit)

    design = Design(name=name, libname=sg13.LIBNAME)

    # PLACEMENT
    # Units face down (MX), so their pads sit just above y = 0 and the bodies hang below.
    row = PlacementGrid(name="ladder_row",
                        vgrid=OneDimGrid(name="ladder_x", scope=[0, pitch], elements=[0]),
                        hgrid=OneDimGrid(name="ladder_y", scope=[0, int(by1 - by0)], elements=[0]))
    slots = [0] * dummies + order + [0] * dummies
    placed = []
    for slot, number in enumerate(slots):
        instance = unit.generate(name=f"R{number}" if number else f"D{slot}", transform="MX")
        design.place(inst=instance, grid=row, mn=[slot, 0])
        placed.append(instance)

    # PAD ASSIGNMENT
    # Unit k's lower node takes the pad that faces unit k-1, or for k = 1 the pad away from unit 2.
    position = {number: slot for slot, number in enumerate(slots) if number}
    stubs = {}  # node: [(x, pad centre y)]
    for number in range(1, units + 1):
        slot = position[number]
        left, right = (((xy[0][0] + xy[1][0]) // 2, (xy[0][1] + xy[1][1]) // 2)
                       for xy in sorted((pin.xy for pin in placed[slot].pins.values()), key=lambda xy: xy[0][0]))
        if number > 1:
            lower_left = position[number - 1] < slot
        elif number < units:
            lower_left = position[number + 1] > slot
        else:
            lower_left = True
        lower, upper = (left, right) if lower_left else (right, left)
        stubs.setdefault(f"N{number - 1}", []).append(lower)
        stubs.setdefault(f"N{number}", []).append(upper)
    ports = [f"N{node}" for node in (0, *taps, units)]

    # CHANNEL
    first_track = max(int(y) for points in stubs.values() for _, y in points) + CHANNEL_GAP
    spans = {net: (int(min(x for x, _ in points)) - VIA_PAD // 2, int(max(x for x, _ in points)) + VIA_PAD // 2)
             for net, points in stubs.items() if len(points) > 1}
    tracks = _tracks(spans)
    track_y = {net: first_track + track * TRACK_PITCH for net, track in tracks.items()}
    channel_top = first_track + max([*tracks.values(), 0]) * TRACK_PITCH + VIA_PAD // 2
    for net, (x0, x1) in spans.items():
        draw.rect(design, [[x0, track_y[net] - WIRE_WIDTH // 2], [x1, track_y[net] + WIRE_WIDTH // 2]], "Metal3", net)

    # RING
    # laygo2's instance bbox drops the template's offset from its origin, so the row is measured here.
    row_x = (int(placed[0].xy[0] + bx0), int(placed[-1].xy[0] + bx1))
    contents = np.array([[row_x[0], int(-by1)], [row_x[1], max(int(-by0), channel_top)]])
    box = ring_box(contents + np.array([[-RING_MARGIN, -RING_MARGIN], [RING_MARGIN, RING_MARGIN]]), "ptap")
    bounds = draw_guard_ring(design, box, "ptap")
    port_top = bounds["bound"][3] + PORT_REACH

    # STUBS
    via1, via2 = tech.via_template("via1"), tech.via_template("via2")
    port_stubs = {}
    for net, points in stubs.items():
        for index, (x, y) in enumerate(sorted(points)):
            top = track_y.get(net, y)
            if net in ports and index == 0:
                top = port_top
                port_stubs[net] = x
            draw.rect(design, [[x - WIRE_WIDTH // 2, y - VIA_PAD // 2], [x + WIRE_WIDTH // 2, max(top, y + VIA_PAD // 2)]],
                  "Metal2", net)
            for template, via_y in ((via1, y), (via2, track_y.get(net))):
                if via_y is not None:
                    instance = template.generate()
                    instance.xy = np.array([x, via_y])
                    design.append(instance)

    # DUMMY TIES
    ring_metal = (box[0][0] - PSD_ENCLOSURE - RING_WIDTH // 2, box[1][0] + PSD_ENCLOSURE + RING_WIDTH // 2)
    for group, ring_x in ((placed[:dummies], ring_metal[0]), (placed[-dummies:], ring_metal[1])):
        pads = [xy for instance in group for xy in (pin.xy for pin in instance.pins.values())]
        x0 = min([ring_x] + [int(xy[0][0]) for xy in pads])
        x1 = max([ring_x] + [int(xy[1][0]) for xy in pads])
        draw.rect(design, [[x0, min(int(xy[0][1]) for xy in pads)], [x1, max(int(xy[1][1]) for xy in pads)]], "Metal1", "VSS")

    # PORTS
    outer_top = bounds["outer"][3]
    for net in ports:
        x = port_stubs[net]
        draw.pin(design, net, (x - WIRE_WIDTH // 2, outer_top, x + WIRE_WIDTH // 2, port_top), "Metal2")
    bottom = bounds["outer"][0], bounds["outer"][1], bounds["outer"][2], bounds["inner"][1]
    draw.pin(design, "VSS", bottom, "Metal1")

    unit_ohm = unit_resistance(w, l, bends, space)
    cell_box = (bounds["bound"][0], bounds["bound"][1], bounds["bound"][2], port_top)
    facts = {"units": units, "taps": taps, "ports": ports + ["VSS"], "sections": counts, "order": order,
             "dummies": dummies, "w": width, "l": length, "bends": bends, "ps": gap, "pitch": pitch,
             "centroids": centroids(units, taps), "unit_ohm": unit_ohm, "total_ohm": units * unit_ohm,
             "tracks": max([*tracks.values(), -1]) + 1, "ring_box": box, "bounds": cell_box,
             "size_um": ((cell_box[2] - cell_box[0]) / 1000, (cell_box[3] - cell_box[1]) / 1000)}
    return design, facts
