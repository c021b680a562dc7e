"""Binary common-centroid array of cap_cmim units with a ring of dummy units tied to VSS."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect

from piers import tech as sg13

MAX_BITS = 10
MIM_WIDTH_MIN = 1140  # MIM.a
MIM_AREA_MIN = 1.3  # um2, MIM.f
METAL5_SKIRT = 600  # MIM.c
PLATE_SPACE = 240  # Mn.e between wide Metal5 plates
TM1_SPACE = 1640  # TM1.b
SHEET_OVERHANG = 840  # TOP sheet past the outer MIM edges: the Metal5 skirt and the plate space
VMIM_OFFSETS = (460, 1720)  # the PCell's Vmim cuts from the MIM corner, 420 nm square
VMIM_SIZE = 420
VMIM_COVER = 100
FRAME_WIDTH = 2000
SLOT_FIRST = 450
SLOT_PITCH = 520
SLOT_MARGIN = 605  # last slot centre to the plate edge: half a pad, Mn.b and the shield's reach under the plate
TRACK_WIDTH = 300
VIA_OFFSETS = (-300, 300)  # two via stacks a unit, about the plate centre
SHIELD_UNDER = 375  # vertical shield strip reach under the plate left of a gap
SHIELD_PAST = 75  # and under the plate right of it
SHIELD_ROW = 600  # horizontal shield strip reach under the plates below and above a gap
DUMMY_TIE = 300  # Via4 from a dummy plate down to the shield, below the plate's top edge
FRAME_TIE = 1000  # outer vertical shield strips reach under the frame
PAD_WIDTH = 290  # Metal4 bar under each via stack, long enough for M4.d
BUS_PITCH = 1000
BUS_WIDTH = 600
BUS_GAP = 700  # frame edge to first bus centre


class ArrayError(ValueError):
    """The array parameters break a rule or cannot be built."""


def bank_names(bits):
    return [f"B{k}" for k in range(bits - 1, -1, -1)] + ["BT"]


def unit_counts(bits):
    counts = {f"B{k}": 2 ** k for k in range(bits)}
    counts["BT"] = 1
    return counts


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


def _placement_grid(pitch):
    return PlacementGrid(name="placement_unit",
                         vgrid=OneDimGrid(name="unit_x", scope=[0, pitch], elements=[0]),
                         hgrid=OneDimGrid(name="unit_y", scope=[0, pitch], elements=[0]))


def _array_grid(tech, pitch, plate, slots):
    # Metal3 bit lines on slots of each column, via stacks about each plate centre
    centre = plate // 2
    via = tech.via_template("via3")
    return RoutingGrid(
        name="routing_unit",
        vgrid=OneDimGrid(name="slot_x", scope=[0, pitch], elements=[SLOT_FIRST + SLOT_PITCH * k for k in range(slots)]),
        hgrid=OneDimGrid(name="via_y", scope=[0, pitch], elements=[centre + offset for offset in VIA_OFFSETS]),
        vwidth=CM([TRACK_WIDTH] * slots), hwidth=CM([TRACK_WIDTH] * 2),
        vextension=CM([TRACK_WIDTH // 2] * slots), hextension=CM([TRACK_WIDTH // 2] * 2),
        vlayer=CM([["Metal3", "drawing"]] * slots, dtype=object), hlayer=CM([["Metal4", "drawing"]] * 2, dtype=object),
        pin_vlayer=CM([["Metal3", "pin"]] * slots, dtype=object), pin_hlayer=CM([["Metal4", "pin"]] * 2, dtype=object),
        viamap=CMA(elements=[[via] * 2] * slots, dtype=object), primary_grid="vertical",
        xcolor=CM([None] * slots, dtype=object), ycolor=CM([None] * 2, dtype=object),
        vextension0=CM([TRACK_WIDTH // 2] * slots), hextension0=CM([TRACK_WIDTH // 2] * 2),
    )


def _rect(design, box, layer, net=None):
    (x0, y0), (x1, y1) = box
    rect = Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"], netname=net)
    design.append(rect)
    return rect


def _vtrack(design, x, y0, y1, net):
    half = TRACK_WIDTH // 2
    return _rect(design, [[x - half, min(y0, y1) - half], [x + half, max(y0, y1) + half]], "Metal3", net)


def _pin(design, name, box, layer):
    design.append(Pin(xy=np.array(box), layer=[layer, "pin"], netname=name, name=name))


def cc_cap_array(bits=10, unit_um=2.6, dummy_ring=True, name=None, tech=None):
    """Generate the array as a laygo2 Design; returns (design, facts).

    Bit lines run on Metal3 under a Metal4 VSS shield that covers every gap between the Metal5 plates,
    because a bit line seen by the TOP sheet through a gap adds a coupling that does not scale with the
    bank's unit count.
    """
    grid_map, columns, rows = placement(bits)
    if not isinstance(dummy_ring, bool):
        raise ArrayError(f"dummy_ring must be True or False, not {dummy_ring!r}")
    unit = sg13.nm(unit_um)
    if unit < MIM_WIDTH_MIN:
        raise ArrayError(f"unit {unit_um} um is narrower than MIM.a ({MIM_WIDTH_MIN / 1000} um)")
    if (unit / 1000) ** 2 < MIM_AREA_MIN:
        raise ArrayError(f"unit {unit_um} um has {(unit / 1000) ** 2:.4f} um2, under MIM.f ({MIM_AREA_MIN} um2)")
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
    routing = _array_grid(tech, pitch, plate, slots)
    params = {"w": f"{unit_um}u", "l": f"{unit_um}u"}
    unit_template = tech.pcell_template("cmim", params, shift=(METAL5_SKIRT, METAL5_SKIRT))
    # Dummies lose the PCell's TopMetal1 and Vmim, because the TOP sheet must cover the skirts of the
    # outer active units as it covers the inner ones, which leaves the VSS TopMetal1 only the outer part
    # of each dummy.
    dummy_template = tech.pcell_template("cmim", params, shift=(METAL5_SKIRT, METAL5_SKIRT),
                                         drop=[("TopMetal1", "drawing"), ("Vmim", "drawing")])
    ring = 1 if dummy_ring else 0
    sites_x, sites_y = columns + 2 * ring, rows + 2 * ring

    def place(cellname, x, y):
        instance = tech.via_template(cellname).generate()
        instance.xy = np.array([x, y])
        design.append(instance)

    # UNITS
    for site_x in range(sites_x):
        for site_y in range(sites_y):
            net = grid_map.get((site_x - ring, site_y - ring), "VSS")
            template = dummy_template if net == "VSS" else unit_template
            design.place(inst=template.generate(name=f"C_{site_x}_{site_y}_{net}"), grid=placement_grid, mn=[site_x, site_y])

    def via_y(site_y, k):
        return int(routing[0, 2 * site_y + k][1])

    def slot_x(site_x, slot):
        return int(routing[slots * site_x + slot, 0][0])

    extent_x, extent_y = (sites_x - 1) * pitch + plate, (sites_y - 1) * pitch + plate
    frame_inner = [-PLATE_SPACE, -PLATE_SPACE, extent_x + PLATE_SPACE, extent_y + PLATE_SPACE]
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
                for k in range(len(VIA_OFFSETS)):
                    place("via3", x, via_y(row + ring, k))
                    place("via4", x, via_y(row + ring, k))
                bar_low, bar_high = via_y(row + ring, 0) - PAD_WIDTH // 2, via_y(row + ring, len(VIA_OFFSETS) - 1) + PAD_WIDTH // 2
                _rect(design, [[x - PAD_WIDTH // 2, bar_low], [x + PAD_WIDTH // 2, bar_high]], "Metal4", net)
            _vtrack(design, x, bus_y[net], via_y(max(units) + ring, len(VIA_OFFSETS) - 1), net)
            place("via2", x, bus_y[net])

    # BUSES AND PORTS
    for net in order:
        y = bus_y[net]
        _rect(design, [[bus_left, y - BUS_WIDTH // 2], [bus_right, y + BUS_WIDTH // 2]], "Metal2", net)
        _pin(design, net, [[bus_left, y - BUS_WIDTH // 2], [bus_left + 2 * BUS_WIDTH, y + BUS_WIDTH // 2]], "Metal2")

    # SHIELD
    low, high = -PLATE_SPACE - SHIELD_ROW, sites_y * pitch + SHIELD_ROW
    left, right = -PLATE_SPACE - FRAME_TIE, sites_x * pitch + FRAME_TIE
    for i in range(sites_x + 1):
        strip_left = left if i == 0 else i * pitch - PLATE_SPACE - SHIELD_UNDER
        strip_right = right if i == sites_x else i * pitch + SHIELD_PAST
        _rect(design, [[strip_left, low], [strip_right, high]], "Metal4", "VSS")
    for j in range(sites_y + 1):
        _rect(design, [[left, j * pitch - PLATE_SPACE - SHIELD_ROW], [right, j * pitch + SHIELD_ROW]], "Metal4", "VSS")

    # TOP PLATE SHEET
    first = ring * pitch + METAL5_SKIRT
    last_x = (columns - 1 + ring) * pitch + METAL5_SKIRT + unit
    last_y = (rows - 1 + ring) * pitch + METAL5_SKIRT + unit
    sheet = [[first - SHEET_OVERHANG, first - SHEET_OVERHANG], [last_x + SHEET_OVERHANG, last_y + SHEET_OVERHANG]]
    _rect(design, sheet, "TopMetal1", "TOP")
    _pin(design, "TOP", sheet, "TopMetal1")

    if not dummy_ring:
        _pin(design, "VSS", [[left, low], [left + 2 * BUS_WIDTH, low + 2 * BUS_WIDTH]], "Metal4")
    else:
        # dummy bottom plates down to the shield
        for site_x in range(sites_x):
            for site_y in range(sites_y):
                if (site_x - ring, site_y - ring) not in grid_map:
                    place("via4", site_x * pitch + plate // 2, site_y * pitch + plate - DUMMY_TIE)

        # Metal5 frame, tied to the shield all round
        x0, y0, x1, y1 = frame_inner
        X0, Y0, X1, Y1 = frame_outer
        for box in ([[X0, Y0], [X1, y0]], [[X0, y1], [X1, Y1]], [[X0, y0], [x0, y1]], [[x1, y0], [X1, y1]]):
            _rect(design, box, "Metal5", "VSS")
        for site_x in range(sites_x):
            place("via4", site_x * pitch + plate // 2, -PLATE_SPACE - SHIELD_ROW // 2)
            place("via4", site_x * pitch + plate // 2, sites_y * pitch + SHIELD_ROW // 2)
        for site_y in range(sites_y):
            place("via4", -PLATE_SPACE - FRAME_TIE // 2, site_y * pitch + plate // 2)
            place("via4", sites_x * pitch + FRAME_TIE // 2, site_y * pitch + plate // 2)

        # dummy top plates: a TopMetal1 ring over the dummies and the frame, TopVia1 down to the frame
        hole = [sheet[0][0] - TM1_SPACE, sheet[0][1] - TM1_SPACE, sheet[1][0] + TM1_SPACE, sheet[1][1] + TM1_SPACE]
        for box in ([[X0, Y0], [X1, hole[1]]], [[X0, hole[3]], [X1, Y1]],
                    [[X0, hole[1]], [hole[0], hole[3]]], [[hole[2], hole[1]], [X1, hole[3]]]):
            _rect(design, box, "TopMetal1", "VSS")
        reach = VMIM_SIZE // 2 + VMIM_COVER
        for site_x in range(sites_x):
            for site_y in range(sites_y):
                if (site_x - ring, site_y - ring) in grid_map:
                    continue
                for dx in VMIM_OFFSETS:
                    for dy in VMIM_OFFSETS:
                        cx = site_x * pitch + METAL5_SKIRT + dx + VMIM_SIZE // 2
                        cy = site_y * pitch + METAL5_SKIRT + dy + VMIM_SIZE // 2
                        if not (hole[0] - reach < cx < hole[2] + reach and hole[1] - reach < cy < hole[3] + reach):
                            place("vmim", cx, cy)
        middle_x, middle_y = (X0 + X1) // 10 * 5, (Y0 + Y1) // 10 * 5
        side_x = (X0 + FRAME_WIDTH // 2, X1 - FRAME_WIDTH // 2)
        side_y = (Y0 + FRAME_WIDTH // 2, Y1 - FRAME_WIDTH // 2)
        for x, y in [(middle_x, y) for y in side_y] + [(x, middle_y) for x in side_x] + [(x, y) for x in side_x for y in side_y]:
            place("topvia1", x, y)
        _pin(design, "VSS", [[X0, Y0], [X0 + FRAME_WIDTH, Y0 + FRAME_WIDTH]], "Metal5")

    facts = {"bits": bits, "columns": columns, "rows": rows, "pitch": pitch, "unit": unit, "placement": grid_map,
             "counts": unit_counts(bits), "dummy_ring": dummy_ring, "slots": slots}
    return design, facts
