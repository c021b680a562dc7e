"""Binary common-centroid array of cap_cmim units with a ring of dummy units tied to VSS."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from piers import tech as sg13
from piers.tech import draw
from piers.primitives.banks import bank_names, unit_counts

MAX_BITS = 10
MIM_WIDTH_MIN = 1140  # MIM.a
MIM_AREA_MIN = 1.3  # um2, MIM.f
METAL5_SKIRT = 600  # MIM.c
PLATE_SPACE = 240  # M5.e between wide Metal5 plates
PLATE_WIDEST = 10000  # M5.f asks 0.6 um between plates wider than this
TM1_SPACE = 1640  # TM1.b
SHEET_OVERHANG = 840  # TOP sheet past the outer MIM edges: the Metal5 skirt and the plate space
VMIM_SIZE = 420
VMIM_PITCH = 1260  # as the PCell draws them
MIM_VMIM_ENCLOSURE = 360  # MIM.d, held for Vmim as for TopVia1
TM1_VMIM_ENCLOSURE = 420  # TV1.d, held for Vmim as for TopVia1
# The dummy TopMetal1 ring starts this far inside a dummy MIM, so a dummy grows outward to this size
# when the unit is too small to hold a Vmim under the ring.
RING_INTO_DUMMY = SHEET_OVERHANG + TM1_SPACE - 2 * METAL5_SKIRT - PLATE_SPACE
DUMMY_MIM_MIN = RING_INTO_DUMMY + TM1_VMIM_ENCLOSURE + VMIM_SIZE + MIM_VMIM_ENCLOSURE
FRAME_WIDTH = 2000
SLOT_FIRST = 450
SLOT_PITCH = 520
SLOT_MARGIN = 605  # last slot centre to the plate edge: half a pad, Mn.b and the shield's reach under the plate
TRACK_WIDTH = 300
VIA_OFFSETS = (-300, 300)  # two via stacks a unit, about the plate centre
METAL4_SPACE = 210  # M4.b
SHIELD_UNDER = 375  # vertical shield strip reach under the plate left of a gap
SHIELD_PAST = 75  # and under the plate right of it
SHIELD_ROW = 600  # horizontal shield strip reach under the plates below and above a gap
DUMMY_TIE = 300  # Via4 from a dummy plate down to the shield, below the plate's top edge
FRAME_TIE = 1000  # outer vertical shield strips reach under the frame
PAD_WIDTH = 290  # Metal4 bar under the via stacks of a unit
METAL4_BAR = 500  # shortest bar at that width for M4.d (0.144 um2)
BUS_PITCH = 1000
BUS_WIDTH = 600
BUS_GAP = 700  # frame edge to first bus centre
EXIT_WIDTH = 2000  # TopMetal1 strap of TOP through the dummy ring
EXIT_REACH = 3000  # strap past the outer frame edge
EXIT_SITES = 2  # dummies left out under the strap, at the middle of the top row


class ArrayError(ValueError):
    """The array parameters break a rule or cannot be built."""


def _ruler_bank(position, top):
    return top - ((position & -position).bit_length() - 1)


def placement(bits):
    """Bank of every active unit as {(column, row): net}, point-symmetric about the array centre.

    Banks that fill whole columns take symmetric column pairs, the largest nearest the centre on every
    second pair. The two centre columns hold the smaller banks as point-symmetric pairs, smallest at the
    centre, with B0 and BT on the two units next to it.
    """
    if not isinstance(bits, int) or isinstance(bits, bool) or not 1 <= bits <= MAX_BITS:
        raise ArrayError(f"bits must be an integer from 1 to {MAX_BITS}, not {bits!r}")
    rows = 2 ** (bits // 2)
    columns = 2 ** ((bits + 1) // 2)
    half = columns // 2
    grid = {}
    pairs = half - 1
    for position in range(1, pairs + 1):
        bank = _ruler_bank(position, bits - 1)
        for column in (half - 1 - position, half + position):
            for row in range(rows):
                grid[column, row] = f"B{bank}"
    left, right = half - 1, half
    order = sorted(range(rows), key=lambda row: (-abs(2 * row - (rows - 1)), row))
    centre_banks = [k for k in range(bits - 1, -1, -1) if 2 ** k < 2 * rows]
    queue = []
    for k in centre_banks:
        queue += [f"B{k}"] * (2 ** (k - 1) if k else 0)
    for row, net in zip(order, queue):
        grid[left, row] = net
        grid[right, rows - 1 - row] = net
    last = order[len(queue)]
    grid[left, last] = "B0"
    grid[right, rows - 1 - last] = "BT"
    if len(grid) != rows * columns:
        raise ArrayError(f"placement left {rows * columns - len(grid)} units empty")
    return grid, columns, rows


def _length(value):
    return f"{value / 1000:g}u"


def _cut_centres(low, high, side):
    """Vmim centres along one side of a MIM, packed from its outer edge, or centred where side is 0."""
    first = low + MIM_VMIM_ENCLOSURE + VMIM_SIZE // 2
    last = high - MIM_VMIM_ENCLOSURE - VMIM_SIZE // 2
    if last < first:
        return []
    count = (last - first) // VMIM_PITCH + 1
    if side < 0:
        return [first + k * VMIM_PITCH for k in range(count)]
    if side > 0:
        return [last - k * VMIM_PITCH for k in range(count)]
    slack = last - first - (count - 1) * VMIM_PITCH
    return [first + slack // 10 * 5 + k * VMIM_PITCH for k in range(count)]


def _placement_grid(pitch):
    return PlacementGrid(name="placement_unit",
                         vgrid=OneDimGrid(name="unit_x", scope=[0, pitch], elements=[0]),
                         hgrid=OneDimGrid(name="unit_y", scope=[0, pitch], elements=[0]))


def _via_offsets(plate):
    """Two via stacks a unit where their Metal4 bar clears the shield rows, else one at the centre."""
    bar_to_row = plate // 10 * 5 - max(VIA_OFFSETS) - PAD_WIDTH // 2 - SHIELD_ROW
    return VIA_OFFSETS if bar_to_row >= METAL4_SPACE else (0,)


def _array_grid(tech, pitch, plate, slots, offsets):
    # Metal3 bit lines on slots of each column, via stacks about each plate centre
    centre = plate // 10 * 5  # on the 5 nm grid when the plate is an odd multiple of it
    via = tech.via_template("via3")
    stacks = len(offsets)
    return RoutingGrid(
        name="routing_unit",
        vgrid=OneDimGrid(name="slot_x", scope=[0, pitch], elements=[SLOT_FIRST + SLOT_PITCH * k for k in range(slots)]),
        hgrid=OneDimGrid(name="via_y", scope=[0, pitch], elements=[centre + offset for offset in offsets]),
        vwidth=CM([TRACK_WIDTH] * slots), hwidth=CM([TRACK_WIDTH] * stacks),
        vextension=CM([TRACK_WIDTH // 2] * slots), hextension=CM([TRACK_WIDTH // 2] * stacks),
        vlayer=CM([["Metal3", "drawing"]] * slots, dtype=object), hlayer=CM([["Metal4", "drawing"]] * stacks, dtype=object),
        pin_vlayer=CM([["Metal3", "pin"]] * slots, dtype=object), pin_hlayer=CM([["Metal4", "pin"]] * stacks, dtype=object),
        viamap=CMA(elements=[[via] * stacks] * slots, dtype=object), primary_grid="vertical",
        xcolor=CM([None] * slots, dtype=object), ycolor=CM([None] * stacks, dtype=object),
        vextension0=CM([TRACK_WIDTH // 2] * slots), hextension0=CM([TRACK_WIDTH // 2] * stacks),
    )


def _vtrack(design, x, y0, y1, net):
    half = TRACK_WIDTH // 2
    return draw.rect(design, [[x - half, min(y0, y1) - half], [x + half, max(y0, y1) + half]], "Metal3", net)


def cc_cap_array(bits=10, unit_um=2.6, dummy_ring=True, top_exit=False, name=None, tech=None):
    """Generate the array as a laygo2 Design; returns (design, facts).

    With top_exit the two middle dummies of the top row are left out, and a TopMetal1 strap of TOP runs
    over their sites and the frame to EXIT_REACH past the outer frame edge, through a cut in the dummy
    TopMetal1 ring, so a parent cell can reach the top plates from above.

    Bit lines run on Metal3 under a Metal4 VSS shield that covers every gap between the Metal5 plates,
    because a bit line seen by the TOP sheet through a gap adds a coupling that does not scale with the
    bank's unit count. Below DUMMY_MIM_MIN the dummies grow outward only, so every active unit keeps the
    surroundings of an inner one.
    """
    grid_map, columns, rows = placement(bits)
    if not isinstance(dummy_ring, bool):
        raise ArrayError(f"dummy_ring must be True or False, not {dummy_ring!r}")
    if not isinstance(top_exit, bool):
        raise ArrayError(f"top_exit must be True or False, not {top_exit!r}")
    if top_exit and not dummy_ring:
        raise ArrayError("top_exit needs the dummy ring, whose TopMetal1 the strap passes")
    unit = sg13.nm(unit_um)
    if unit < MIM_WIDTH_MIN:
        raise ArrayError(f"unit {unit_um} um is narrower than MIM.a ({MIM_WIDTH_MIN / 1000} um)")
    if (unit / 1000) ** 2 < MIM_AREA_MIN:
        raise ArrayError(f"unit {unit_um} um has {(unit / 1000) ** 2:.4f} um2, under MIM.f ({MIM_AREA_MIN} um2)")
    if unit + 2 * METAL5_SKIRT > PLATE_WIDEST:
        raise ArrayError(f"unit {unit_um} um makes Metal5 plates wider than {PLATE_WIDEST / 1000:g} um, which M5.f "
                         f"spaces 0.6 um apart; the array spaces them {PLATE_SPACE / 1000:g} um (largest unit "
                         f"{(PLATE_WIDEST - 2 * METAL5_SKIRT) / 1000:g} um)")
    tech = tech or sg13.technology()
    plate = unit + 2 * METAL5_SKIRT
    pitch = plate + PLATE_SPACE
    nets_by_column = {}
    for (column, row), net in grid_map.items():
        nets_by_column.setdefault(column, set()).add(net)
    order = bank_names(bits)
    widest = max(len(nets) for nets in nets_by_column.values())
    slots = (plate - SLOT_FIRST - SLOT_MARGIN) // SLOT_PITCH + 1
    if widest > slots:
        raise ArrayError(f"unit {unit_um} um leaves {slots} bit-line slots under a column, {widest} are needed at {bits} bits")
    if name is None:
        name = f"cc_cap_array_{bits}b"

    design = Design(name=name, libname=sg13.LIBNAME)
    placement_grid = _placement_grid(pitch)
    offsets = _via_offsets(plate)
    routing = _array_grid(tech, pitch, plate, slots, offsets)
    unit_template = tech.pcell_template("cmim", {"w": _length(unit), "l": _length(unit)},
                                        shift=(METAL5_SKIRT, METAL5_SKIRT))
    ring = 1 if dummy_ring else 0
    sites_x, sites_y = columns + 2 * ring, rows + 2 * ring
    grow = max(0, DUMMY_MIM_MIN - unit) if dummy_ring else 0

    exit_sites = {(sites_x // 2 - 1 + k, sites_y - 1) for k in range(EXIT_SITES)} if top_exit else set()

    def side(site, sites):
        return -1 if site == 0 else 1 if site == sites - 1 else 0

    def dummy_mim(site_x, site_y):
        side_x, side_y = side(site_x, sites_x), side(site_y, sites_y)
        x0 = site_x * pitch + METAL5_SKIRT - (grow if side_x < 0 else 0)
        y0 = site_y * pitch + METAL5_SKIRT - (grow if side_y < 0 else 0)
        return (x0, y0, x0 + unit + (grow if side_x else 0), y0 + unit + (grow if side_y else 0)), (side_x, side_y)

    # Dummies lose the PCell's TopMetal1 and Vmim, because the TOP sheet must cover the skirts of the
    # outer active units as it covers the inner ones, which leaves the VSS TopMetal1 only the outer part
    # of each dummy.
    def dummy_template(site_x, site_y):
        (x0, y0, x1, y1), _ = dummy_mim(site_x, site_y)
        return tech.pcell_template("cmim", {"w": _length(x1 - x0), "l": _length(y1 - y0)},
                                   shift=(x0 - site_x * pitch, y0 - site_y * pitch),
                                   drop=[("TopMetal1", "drawing"), ("Vmim", "drawing")])

    def place(cellname, x, y):
        instance = tech.via_template(cellname).generate()
        instance.xy = np.array([x, y])
        design.append(instance)

    # UNITS
    for site_x in range(sites_x):
        for site_y in range(sites_y):
            net = grid_map.get((site_x - ring, site_y - ring), "VSS")
            if (site_x, site_y) in exit_sites:
                continue
            template = dummy_template(site_x, site_y) if net == "VSS" else unit_template
            design.place(inst=template.generate(name=f"C_{site_x}_{site_y}_{net}"), grid=placement_grid, mn=[site_x, site_y])

    def via_y(site_y, k):
        return int(routing[0, len(offsets) * site_y + k][1])

    def slot_x(site_x, slot):
        return int(routing[slots * site_x + slot, 0][0])

    plates = [-grow, -grow, sites_x * pitch - PLATE_SPACE + grow, sites_y * pitch - PLATE_SPACE + grow]
    frame_inner = [plates[0] - PLATE_SPACE, plates[1] - PLATE_SPACE, plates[2] + PLATE_SPACE, plates[3] + PLATE_SPACE]
    frame_outer = [frame_inner[0] - FRAME_WIDTH, frame_inner[1] - FRAME_WIDTH, frame_inner[2] + FRAME_WIDTH, frame_inner[3] + FRAME_WIDTH]
    bus_y = {net: frame_outer[1] - BUS_GAP - BUS_PITCH * index for index, net in enumerate(order)}
    bus_left, bus_right = frame_outer[0], frame_outer[2]

    # BIT LINES
    for column in range(columns):
        present = [net for net in order if net in nets_by_column[column]]
        for slot, net in enumerate(present):
            x = slot_x(column + ring, slot)
            units = [row for row in range(rows) if grid_map[column, row] == net]
            for row in units:
                for k in range(len(offsets)):
                    place("via3", x, via_y(row + ring, k))
                    place("via4", x, via_y(row + ring, k))
                low, high = via_y(row + ring, 0), via_y(row + ring, len(offsets) - 1)
                reach = max(PAD_WIDTH // 2, METAL4_BAR // 2 - (high - low) // 2)
                draw.rect(design, [[x - PAD_WIDTH // 2, low - reach], [x + PAD_WIDTH // 2, high + reach]], "Metal4", net)
            _vtrack(design, x, bus_y[net], via_y(max(units) + ring, len(offsets) - 1), net)
            place("via2", x, bus_y[net])

    # BUSES AND PORTS
    for net in order:
        y = bus_y[net]
        draw.rect(design, [[bus_left, y - BUS_WIDTH // 2], [bus_right, y + BUS_WIDTH // 2]], "Metal2", net)
        draw.pin(design, net, [[bus_left, y - BUS_WIDTH // 2], [bus_left + 2 * BUS_WIDTH, y + BUS_WIDTH // 2]], "Metal2")

    # SHIELD
    def gap(i, sites, axis):
        if i == 0:
            return frame_inner[axis], plates[axis]
        if i == sites:
            return plates[axis + 2], frame_inner[axis + 2]
        return i * pitch - PLATE_SPACE, i * pitch

    low, high = frame_inner[1] - SHIELD_ROW, frame_inner[3] + SHIELD_ROW
    left, right = frame_inner[0] - FRAME_TIE, frame_inner[2] + FRAME_TIE
    for i in range(sites_x + 1):
        gap_left, gap_right = gap(i, sites_x, 0)
        strip_left = left if i == 0 else gap_left - SHIELD_UNDER
        strip_right = right if i == sites_x else gap_right + SHIELD_PAST
        draw.rect(design, [[strip_left, low], [strip_right, high]], "Metal4", "VSS")
    for j in range(sites_y + 1):
        gap_low, gap_high = gap(j, sites_y, 1)
        draw.rect(design, [[left, gap_low - SHIELD_ROW], [right, gap_high + SHIELD_ROW]], "Metal4", "VSS")

    # TOP PLATE SHEET
    first = ring * pitch + METAL5_SKIRT
    last_x = (columns - 1 + ring) * pitch + METAL5_SKIRT + unit
    last_y = (rows - 1 + ring) * pitch + METAL5_SKIRT + unit
    sheet = [[first - SHEET_OVERHANG, first - SHEET_OVERHANG], [last_x + SHEET_OVERHANG, last_y + SHEET_OVERHANG]]
    draw.rect(design, sheet, "TopMetal1", "TOP")
    draw.pin(design, "TOP", sheet, "TopMetal1")

    if not dummy_ring:
        draw.pin(design, "VSS", [[left, low], [left + 2 * BUS_WIDTH, low + 2 * BUS_WIDTH]], "Metal4")
    else:
        dummies = [(site_x, site_y) for site_x in range(sites_x) for site_y in range(sites_y)
                   if (site_x - ring, site_y - ring) not in grid_map and (site_x, site_y) not in exit_sites]

        # dummy bottom plates down to the shield
        for site_x, site_y in dummies:
            (mx0, _, mx1, my1), _ = dummy_mim(site_x, site_y)
            place("via4", (mx0 + mx1) // 10 * 5, my1 + METAL5_SKIRT - DUMMY_TIE)

        # Metal5 frame, tied to the shield all round
        x0, y0, x1, y1 = frame_inner
        X0, Y0, X1, Y1 = frame_outer
        for box in ([[X0, Y0], [X1, y0]], [[X0, y1], [X1, Y1]], [[X0, y0], [x0, y1]], [[x1, y0], [X1, y1]]):
            draw.rect(design, box, "Metal5", "VSS")
        for site_x in range(sites_x):
            place("via4", site_x * pitch + plate // 10 * 5, y0 - SHIELD_ROW // 2)
            place("via4", site_x * pitch + plate // 10 * 5, y1 + SHIELD_ROW // 2)
        for site_y in range(sites_y):
            place("via4", x0 - FRAME_TIE // 2, site_y * pitch + plate // 10 * 5)
            place("via4", x1 + FRAME_TIE // 2, site_y * pitch + plate // 10 * 5)

        # dummy top plates: a TopMetal1 ring over the dummies and the frame, TopVia1 down to the frame
        hole = [sheet[0][0] - TM1_SPACE, sheet[0][1] - TM1_SPACE, sheet[1][0] + TM1_SPACE, sheet[1][1] + TM1_SPACE]
        top_pieces = [[[X0, hole[3]], [X1, Y1]]]
        exit_box = None
        if top_exit:
            centre = (X0 + X1) // 10 * 5
            exit_box = [[centre - EXIT_WIDTH // 2, sheet[1][1] - EXIT_WIDTH], [centre + EXIT_WIDTH // 2, Y1 + EXIT_REACH]]
            cut = EXIT_WIDTH // 2 + TM1_SPACE
            top_pieces = [[[X0, hole[3]], [centre - cut, Y1]], [[centre + cut, hole[3]], [X1, Y1]]]
        for box in ([[X0, Y0], [X1, hole[1]]], *top_pieces,
                    [[X0, hole[1]], [hole[0], hole[3]]], [[hole[2], hole[1]], [X1, hole[3]]]):
            draw.rect(design, box, "TopMetal1", "VSS")
        if exit_box:
            draw.rect(design, exit_box, "TopMetal1", "TOP")
        reach = VMIM_SIZE // 2 + TM1_VMIM_ENCLOSURE
        for site_x, site_y in dummies:
            (mx0, my0, mx1, my1), (side_x, side_y) = dummy_mim(site_x, site_y)
            cuts = [(cx, cy) for cx in _cut_centres(mx0, mx1, side_x) for cy in _cut_centres(my0, my1, side_y)
                    if not (hole[0] - reach < cx < hole[2] + reach and hole[1] - reach < cy < hole[3] + reach)]
            if not cuts:
                raise ArrayError(f"dummy {site_x},{site_y} of a {unit_um} um array has no room for a Vmim under the ring")
            for cx, cy in cuts:
                place("vmim", cx, cy)
        middle_x, middle_y = (X0 + X1) // 10 * 5, (Y0 + Y1) // 10 * 5
        frame_x = (X0 + FRAME_WIDTH // 2, X1 - FRAME_WIDTH // 2)
        frame_y = (Y0 + FRAME_WIDTH // 2, Y1 - FRAME_WIDTH // 2)
        ties = [(middle_x, y) for y in frame_y] + [(x, middle_y) for x in frame_x] + [(x, y) for x in frame_x for y in frame_y]
        for x, y in ties:
            if top_exit and (x, y) == (middle_x, frame_y[1]):
                continue
            place("topvia1", x, y)
        draw.pin(design, "VSS", [[X0, Y0], [X0 + FRAME_WIDTH, Y0 + FRAME_WIDTH]], "Metal5")

    facts = {"bits": bits, "columns": columns, "rows": rows, "pitch": pitch, "unit": unit, "placement": grid_map,
             "counts": unit_counts(bits), "dummy_ring": dummy_ring, "slots": slots, "dummy_grow": grow,
             "via_stacks": len(offsets), "top_exit": exit_box if dummy_ring else None,
             "dummies": (sites_x * sites_y - rows * columns - len(exit_sites)) if dummy_ring else 0}
    return design, facts
