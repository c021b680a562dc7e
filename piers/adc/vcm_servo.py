"""VCM servo: the ladder's end diodes, the chain source and sink, the servo amplifier and its capacitors."""

import numpy as np
from laygo2.object.database import Design

from piers import tech as sg13
from piers.primitives.guard_ring import CONTENT_CLEARANCE, draw_guard_ring, ring_bounds
from piers.tech.draw import Drawing

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# SCHEMATIC SIZES
# name: (model, finger width um, l um, ng, gate, source, drain)
DEVICES = {
    "XMPB": (PMOS, 16.0, 8.0, 1, "VSS", "LB", "VSS"),
    "XMPT": (PMOS, 16.0, 8.0, 1, "LT", "VDD", "LT"),
    "XMPS": (PMOS, 8.0, 4.0, 1, "LT", "VDD", "GN"),
    "XMAT": (PMOS, 1.0, 4.0, 1, "LT", "VDD", "T"),
    "XMNS": (NMOS, 8.0, 4.0, 1, "NS", "VSS", "GP"),
    "XMA3": (NMOS, 0.5, 5.0, 1, "DA", "VSS", "DA"),
    "XMA4": (NMOS, 0.5, 5.0, 1, "DA", "VSS", "NS"),
    "XMA1": (PMOS, 4.0, 4.0, 1, "VCM", "T", "DA"),
    "XMA2": (PMOS, 4.0, 4.0, 1, "VCMT", "T", "NS"),
}
# Rows from the left: (ring kind, ring net, devices). The lower row is mirrored so that its gates face
# the channel between the rows, as those of the upper row do. The amplifier's pair stands in a VDD
# ring of its own, with its bodies on VDD.
LOWER = (("ptap", "VSS", ("XMNS", "XMA3", "XMA4")), ("ntap", "VDD", ("XMA1", "XMA2")))
UPPER = (("ntap", "LB", ("XMPB",)), ("ntap", "VDD", ("XMPT", "XMPS", "XMAT")))
# name: (top plate, bottom plate, w um, l um). XCC lies over the lower row and reaches down over the
# buffer; XCP and XCN lie over the upper row, left and right of the GP landing.
CAPACITORS = {
    "XCC": ("NS", "GP", 31.4, 33.3),
    "XCP": ("GP", "VSS", 17.3, 19.6),
    "XCN": ("GN", "VSS", 11.3, 19.6),
}
# Channel tracks from the bottom up: nets of the lower row first, then T and VDD, which both rows reach
TRACKS = ("VCM", "VCMT", "DA", "NS", "GP", "T", "VDD", "VSS", "GN", "LT")
# Metal4 pins: on the bottom edge over the buffer's GP and GN pins and its VCM track, on the top edge for
# the ladder. The lane over the buffer's SMPT pin stays free of Metal4.
BOTTOM_PINS = {"GP": 18735, "GN": 37265, "VCM": 33000}
TOP_PINS = {"LB": 1000, "VCMT": 3000, "LT": 5000}
SMPT_LANE = (10290, 11490)
PORTS = ("GN", "GP", "VCM", "VCMT", "LT", "LB", "VDD", "VSS")

# RULES (nm)
LEFT, RIGHT = -1650, 38015  # the buffer's edges
PAD = 290
TRACK = 290
TRACK_PITCH = 500  # M3.b with the 290 nm track
DEVICE_GAP = 1000
WELL_GAP = 2000  # NW.b1 between NWells of different nets, and from an NWell to the ptap ring
CHANNEL_MARGIN = 600
STRAP_HEIGHT = 800
STRAP_GAP = 500
PIN_WIDTH = 500
PIN_HEIGHT = 1000
STACK_PAD = 500  # a via pad this tall has the 0.144 um2 of Mn.d
LANDING = 1640  # TopVia1 landing on Metal5 and TopMetal1
PLATE_SPACE = 1000  # Metal5 of plates of different nets
SKIRT = 600  # the cmim PCell's Metal5 past its MIM
TOP_SPACE = 1640  # TM1.b
PLATE_BELOW = 19820  # plates may reach this far below the cell, to the buffer's bottom edge
PLATE_X = (500, 33180)  # clear of the buffer's supply drops on Metal5
# TopMetal1 landings of the top plates (x, y): NS right of XCC below its track, GN right of XCN above
# its track, GP between XCP and XCN over its pin line
NS_LANDING = (35000, 2500)
GN_LANDING = (35000, 7500)
GP_LANDING = (18735, 10000)
VSS_TIES = (7000, 25000)  # Metal4 from the bottom plates of XCP and XCN down to the VSS track
GP_TIE_Y = -9000  # Via4 from the bottom plate of XCC onto the GP pin line


class ServoError(ValueError):
    """The VCM servo cannot be drawn cleanly as placed."""


def _box(xy):
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _centre(box):
    return (box[0] + box[2]) // 10 * 5, (box[1] + box[3]) // 10 * 5


class _Drawing(Drawing):
    def vertical(self, x, y0, y1, layer, net=None, width=PAD):
        self.rect(x - width // 2, min(y0, y1) - PAD // 2, x + width // 2, max(y0, y1) + PAD // 2, layer, net)

    def horizontal(self, y, x0, x1, layer, net=None, width=TRACK):
        self.rect(min(x0, x1) - PAD // 2, y - width // 2, max(x0, x1) + PAD // 2, y + width // 2, layer, net)


def _place_row(design, templates, rings, y, mirrored):
    """Place the devices of one row from LEFT, ring after ring; returns ({key: instance}, [ring boxes])."""
    placed, boxes = {}, []
    cursor = LEFT
    for kind, net, keys in rings:
        probe = ring_bounds([[0, 0], [10000, 10000]], kind)
        margin = probe["inner"][0] - probe["bound"][0] + CONTENT_CLEARANCE  # bound to contents
        x = cursor + margin
        first = x
        low, high = [], []
        for key in keys:
            template = templates[key]
            (bx0, by0), (bx1, by1) = np.asarray(template.bbox(), dtype=int).tolist()
            instance = template.generate(name=key, transform="MX" if mirrored else "R0")
            instance.xy = np.array([x - bx0, y])
            design.append(instance)
            placed[key] = instance
            low.append(y - by1 if mirrored else y + by0)
            high.append(y - by0 if mirrored else y + by1)
            x += bx1 - bx0 + DEVICE_GAP
        x -= DEVICE_GAP
        box = [[first, min(low)], [x, max(high)]]
        box = [[box[0][0] - CONTENT_CLEARANCE, box[0][1] - CONTENT_CLEARANCE],
               [box[1][0] + CONTENT_CLEARANCE, box[1][1] + CONTENT_CLEARANCE]]
        boxes.append((kind, net, box))
        cursor = ring_bounds(box, kind)["bound"][2] + WELL_GAP
    if cursor - WELL_GAP > RIGHT:
        raise ServoError(f"a row reaches {cursor - WELL_GAP} nm, past the buffer's right edge at {RIGHT} nm")
    return placed, boxes


def vcm_servo(name="vcm_servo", tech=None):
    """Generate the VCM servo as a laygo2 Design; returns (design, facts).

    The cell is as wide as vcm_buffer and stands over it. The lower row holds the NMOS of the chain sink
    and the amplifier's load in a ptap ring and the amplifier's input pair in an NWell of its own (T).
    The upper row holds the lower ladder diode (LB) and the upper ladder diode with its two mirrors
    (VDD). One channel of Metal3 tracks between them joins the two rows; the capacitors lie above on
    Metal5 and TopMetal1, and the ports are Metal4 pins on the bottom and top edges.
    """
    tech = tech or sg13.technology()
    templates = {key: sg13.mos_template(model=model, w=w, l=l, ng=ng, tech=tech)
                 for key, (model, w, l, ng, *_) in DEVICES.items()}
    design = Design(name=name, libname=sg13.LIBNAME)
    draw = _Drawing(design, tech)

    # ROWS
    # The lower row is placed mirrored at y = 0, its active areas below 0 and its gate straps above.
    lower, lower_rings = _place_row(design, templates, LOWER, 0, mirrored=True)
    lower_top = max(ring_bounds(box, kind)["bound"][3] for kind, _, box in lower_rings)
    channel_bottom = lower_top + CHANNEL_MARGIN
    track_y = {net: channel_bottom + TRACK // 2 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + TRACK // 2 + CHANNEL_MARGIN
    gate_reach = max(-int(templates[key].bbox()[0][1]) for _, _, keys in UPPER for key in keys)
    probe = ring_bounds([[0, 0], [10000, 10000]], "ntap")
    upper_y = channel_top + (probe["inner"][1] - probe["bound"][1]) + CONTENT_CLEARANCE + gate_reach
    upper, upper_rings = _place_row(design, templates, UPPER, upper_y, mirrored=False)
    placed = {**lower, **upper}

    # RINGS
    # A ring is named by the row and its net, as both rows hold a VDD ring.
    rings = {}
    for row, found in (("lower", lower_rings), ("upper", upper_rings)):
        for kind, net, box in found:
            rings[row, net] = draw_guard_ring(design, box, kind, net)
    ring_of = {key: (row, net) for row, spec in (("lower", LOWER), ("upper", UPPER))
               for _, net, keys in spec for key in keys}
    upper_keys = {key for _, _, keys in UPPER for key in keys}

    def side_middle(ring, top):
        inner, outer = rings[ring]["inner"], rings[ring]["outer"]
        return (inner[3] + outer[3]) // 2 if top else (inner[1] + outer[1]) // 2

    # GATES, SOURCES AND DRAINS
    terminals = []
    for key, instance in placed.items():
        _, _, _, _, gate, source, drain = DEVICES[key]
        is_upper = key in upper_keys
        gx, gy = _centre(_box(instance.pins["G"].xy))
        draw.via("via1", gx, gy)
        terminals.append((gate, gx, gy))
        for pin, shape in instance.pins.items():
            if pin == "G":
                continue
            column = _box(shape.xy)
            net = source if pin.startswith("S") else drain
            column_x = (column[0] + column[2]) // 2
            if net == ring_of[key][1]:
                # the far end of the column joins its own ring on Metal1
                if is_upper:
                    draw.rect(column[0], column[3], column[2], side_middle(ring_of[key], top=True), "Metal1", net)
                else:
                    draw.rect(column[0], side_middle(ring_of[key], top=False), column[2], column[1], "Metal1", net)
                continue
            end_y = column[1] + PAD // 2 if is_upper else column[3] - PAD // 2
            draw.via("via1", column_x, end_y)
            terminals.append((net, column_x, end_y))

    # rings that reach the channel from their near side: VSS, and VDD of both rows
    for ring in (("lower", "VSS"), ("lower", "VDD"), ("upper", "VDD")):
        inner = rings[ring]["inner"]
        x = inner[0] + 1000 if ring[1] == "VSS" else (inner[0] + inner[2]) // 10 * 5
        y = side_middle(ring, top=ring[0] == "lower")
        draw.via("via1", x, y)
        terminals.append((ring[1], x, y))

    # STUBS AND TRACKS
    by_net = {}
    for net, x, y in terminals:
        by_net.setdefault(net, []).append((x, y))
    spans = {}
    for net, points in by_net.items():
        if net not in track_y:
            raise ServoError(f"{net} has no channel track")
        y = track_y[net]
        for x, ty in points:
            draw.vertical(x, ty, y, "Metal2", net)
            draw.via("via2", x, y)
        spans[net] = [min(x for x, _ in points), max(x for x, _ in points)]
    pin_x = {**BOTTOM_PINS, **TOP_PINS}
    reach = {"NS": NS_LANDING[0], "GN": GN_LANDING[0], "VSS": max(VSS_TIES)}
    for net, x in reach.items():
        spans[net] = [min(spans[net][0], x, min(VSS_TIES) if net == "VSS" else x), max(spans[net][1], x)]
    for net, x in pin_x.items():
        if SMPT_LANE[0] - PAD // 2 < x < SMPT_LANE[1] + PAD // 2:
            raise ServoError(f"the {net} pin at x = {x} nm lies in the SMPT lane")
        if net in track_y:
            spans.setdefault(net, [x, x])
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    for net, (x0, x1) in spans.items():
        draw.horizontal(track_y[net], x0, x1, "Metal3", net)

    # EDGES AND SUPPLY STRAPS
    all_rings = [rings[net]["bound"] for net in rings]
    bottom = min(bound[1] for bound in all_rings) - STRAP_GAP - STRAP_HEIGHT
    top = max(bound[3] for bound in all_rings) + STRAP_GAP + STRAP_HEIGHT
    vss_strap = draw.rect(LEFT, bottom, RIGHT, bottom + STRAP_HEIGHT, "Metal2", "VSS")
    vdd_strap = draw.rect(LEFT, top - STRAP_HEIGHT, RIGHT, top, "Metal2", "VDD")
    for net, strap in (("VSS", vss_strap), ("VDD", vdd_strap)):
        ring = ("lower", "VSS") if net == "VSS" else ("upper", "VDD")
        outer, inner = rings[ring]["outer"], rings[ring]["inner"]
        ring_y = (outer[1] + inner[1]) // 2 if net == "VSS" else (outer[3] + inner[3]) // 2
        strap_y = (strap[1] + strap[3]) // 2
        for x in range(outer[0] + 1000, outer[2] - 500, 2000):
            draw.via("via1", x, ring_y)
            draw.vertical(x, ring_y, strap_y, "Metal2", net)

    # PINS
    pins = {}
    for net, x in BOTTOM_PINS.items():
        y = track_y[net]
        draw.via("via3", x, y)
        box = draw.rect(x - PIN_WIDTH // 2, bottom, x + PIN_WIDTH // 2, y + PAD // 2, "Metal4", net)
        pins[net] = ("Metal4", (box[0], bottom, box[2], bottom + PIN_HEIGHT))
    lb_x = TOP_PINS["LB"]
    lb_y = side_middle(("upper", "LB"), top=True)
    draw.stack(lb_x, lb_y, "Metal1", "Metal4", (PAD, STACK_PAD))
    for net, x in TOP_PINS.items():
        y = lb_y if net == "LB" else track_y[net]
        if net != "LB":
            draw.via("via3", x, y)
        box = draw.rect(x - PIN_WIDTH // 2, y - PAD // 2, x + PIN_WIDTH // 2, top, "Metal4", net)
        pins[net] = ("Metal4", (box[0], top - PIN_HEIGHT, box[2], top))
    # CAPACITORS
    plates = {}
    corners = {"XCC": (PLATE_X[0], bottom - PLATE_BELOW)}
    for key, (_, _, w, l) in CAPACITORS.items():
        template = tech.pcell_template("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
        (px0, py0), (px1, py1) = np.asarray(template.bbox(), dtype=int).tolist()
        if key == "XCP":
            corners[key] = (LEFT, plates["XCC"][3] + PLATE_SPACE)
        elif key == "XCN":
            # the PCell's TopMetal1 reaches 30 nm short of its MIM, so TM1.b to the GP landing sets the gap
            corners[key] = (GP_LANDING[0] + LANDING // 2 + TOP_SPACE - SKIRT + 30, plates["XCC"][3] + PLATE_SPACE)
        x0, y0 = corners[key]
        instance = template.generate(name=key)
        instance.xy = np.array([x0 - px0, y0 - py0])
        design.append(instance)
        plates[key] = (x0, y0, x0 + px1 - px0, y0 + py1 - py0)
    limits = {"XCC": (PLATE_X[1], top),
              "XCP": (GP_LANDING[0] - LANDING // 2 - PLATE_SPACE, top),
              "XCN": (GN_LANDING[0] - LANDING // 2 - PLATE_SPACE, top)}
    for key, (right, high) in limits.items():
        if plates[key][2] > right or plates[key][3] > high:
            raise ServoError(f"{key} ({plates[key]}) reaches past x = {right} nm or y = {high} nm")
    if plates["XCC"][3] < NS_LANDING[1] - LANDING // 2 + SKIRT + 600:
        raise ServoError("XCC ends below its NS landing")

    # bottom plates: XCC onto the GP pin line, XCP and XCN down to the VSS track
    draw.via("via4", BOTTOM_PINS["GP"], GP_TIE_Y)
    for x in VSS_TIES:
        y = plates["XCP"][1] + SKIRT
        draw.via("via4", x, y)
        draw.vertical(x, track_y["VSS"], y, "Metal4", "VSS")
        draw.via("via3", x, track_y["VSS"])

    # top plates: a TopMetal1 strap to a landing, then TopVia1, Via4 and Metal4 down to the track
    for key, net, (lx, ly) in (("XCC", "NS", NS_LANDING), ("XCN", "GN", GN_LANDING), ("XCP", "GP", GP_LANDING)):
        inner = plates[key][2] - SKIRT - 1000
        draw.rect(inner, ly - LANDING // 2, lx + LANDING // 2, ly + LANDING // 2, "TopMetal1", net)
        draw.rect(lx - LANDING // 2, ly - LANDING // 2, lx + LANDING // 2, ly + LANDING // 2, "Metal5", net)
        draw.via("topvia1", lx, ly)
        draw.via("via4", lx, ly)
        draw.rect(lx - PAD // 2, min(ly, track_y[net]) - STACK_PAD // 2, lx + PAD // 2,
                  max(ly, track_y[net]) + STACK_PAD // 2, "Metal4", net)
        draw.via("via3", lx, track_y[net])

    pins["VSS"] = ("Metal2", vss_strap)
    pins["VDD"] = ("Metal2", vdd_strap)
    for net, (layer, box) in pins.items():
        draw.pin(net, box, layer)

    facts = {"bound": (LEFT, bottom, RIGHT, top), "pins": pins, "straps": {"VSS": vss_strap, "VDD": vdd_strap},
             "rings": rings, "tracks": track_y}
    return design, facts
