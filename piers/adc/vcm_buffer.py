"""VCM buffer: class-AB source follower, switch control inverters and the top-plate and hold switches."""

import numpy as np
from laygo2.object.database import Design

from piers import tech as sg13
from piers.primitives.guard_ring import (CONTENT_CLEARANCE, NWELL_ENCLOSURE, PSD_ENCLOSURE, RING_WIDTH,
                                         draw_guard_ring, ring_bounds)
from piers.tech.draw import Drawing

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# SCHEMATIC SIZES
# name: (model, finger width um, l um, ng, gate, source, drain)
DEVICES = {
    "XNH": (NMOS, 1.5, 0.13, 1, "ST", "VCM", "HOLD"),
    "XNT": (NMOS, 1.5, 0.13, 1, "ST", "VCM", "TOP"),
    "XN2": (NMOS, 2.0, 0.13, 1, "STN", "VSS", "ST"),
    "XN1": (NMOS, 1.0, 0.13, 1, "SMPT", "VSS", "STN"),
    "XMN1": (NMOS, 1.0, 1.0, 1, "GN", "M", "GN"),
    "XMN2": (NMOS, 1.0, 1.0, 5, "GN", "VCM", "VDD"),
    "XPH": (PMOS, 4.0, 0.5, 2, "STN", "VCM", "HOLD"),
    "XPT": (PMOS, 4.0, 0.5, 2, "STN", "VCM", "TOP"),
    "XP2": (PMOS, 4.0, 0.13, 1, "STN", "VDD", "ST"),
    "XP1": (PMOS, 2.0, 0.13, 1, "SMPT", "VDD", "STN"),
    "XMP1": (PMOS, 5.0, 1.0, 2, "GP", "M", "GP"),
    "XMP2": (PMOS, 5.0, 1.0, 10, "GP", "VCM", "VSS"),
}
# Each PMOS stands over the NMOS in the same column, so the drains they share meet on one Metal2 stub.
COLUMNS = (("XNH", "XPH"), ("XNT", "XPT"), ("XN2", "XP2"), ("XN1", "XP1"), ("XMN1", "XMP1"), ("XMN2", "XMP2"))
NMOS_OF = {pmos: nmos for nmos, pmos in COLUMNS}
# PMOS rings and their bodies. MP1 and MP2 each have an NWell of their own.
WELLS = {"VDD": ("XPH", "XPT", "XP2", "XP1"), "M": ("XMP1",), "VCM": ("XMP2",)}
RING_ORDER = ("VDD", "M", "VCM")
# Gates of one net side by side share a Metal1 bar at their straps, with one via in the gap that the
# bar names or beside the device on the named side.
GATE_BARS = (
    (("XNH", "XNT"), ("gap", "XNH", "XNT")),
    (("XN2",), ("gap", "XNT", "XN2")),
    (("XN1",), ("gap", "XN2", "XN1")),
    (("XMN1", "XMN2"), ("right", "XMN1")),
    (("XPH", "XPT", "XP2"), ("gap", "XPT", "XP2")),
    (("XP1",), ("gap", "XP2", "XP1")),
    (("XMP1",), ("right", "XMP1")),
    (("XMP2",), ("left", "XMP2")),
)

# Channel tracks from the bottom up, with their height. A net that leaves a row upward takes a higher
# track than one that leaves the row below at the same x, so that the two stubs never overlap.
TRACKS = (("TOP", 1000), ("VCM", 500), ("ST", 290), ("STN", 290), ("SMPT", 290), ("M", 290), ("GN", 290),
          ("GP", 290), ("VDD", 290))
PORTS = ("TOP", "HOLD", "SMPT", "GN", "GP", "VCM", "VDD", "VSS")

# RULES (nm)
PAD = 290  # via cell pads
METAL_SPACE = 210  # M2.b, M3.b
WIDE_SPACE = 250  # M3.e next to the wide TOP and VCM tracks, with margin
DEVICE_GAP = 1000  # Activ to Activ in a ring, room for a gate via halfway
GATE_VIA_REACH = 650  # gate via beside a device's outer column
GATE_BAR = 260  # height of the strap of a multi-finger device
WELL_GAP = 2000  # NW.b1 (1.8 um) between NWells of different nets
MN2_SHIFT = 690  # half the MP2 column pitch, so MN2 stubs fall between those of MP2
CHANNEL_MARGIN = 300
STRAP_HEIGHT = 800
PIN_WIDTH = 500
TOP_WIDTH = 1000  # TOP carries the charge of the whole array
TRUNK_SPACE = 2000  # TOP trunk to HOLD trunk
EDGE_MARGIN = 500
VIA_PITCH = 410  # V1.b, V2.b with the 190 nm cut
RING_VIA_PITCH = 1000


class BufferError(ValueError):
    """The VCM buffer cannot be drawn cleanly as placed."""


class _Drawing(Drawing):
    """Drawing that keeps the Metal2 and Metal3 shapes with their nets for a spacing check."""

    def __init__(self, design, tech):
        super().__init__(design, tech)
        self.shapes = {"Metal2": [], "Metal3": []}

    def rect(self, x0, y0, x1, y1, layer, net=None):
        box = super().rect(x0, y0, x1, y1, layer, net)
        if layer in self.shapes:
            self.shapes[layer].append((box, net))
        return box

    def via(self, name, x, y, net=None):
        super().via(name, x, y)
        half = PAD // 2
        for layer in (("Metal2",) if name == "via1" else ("Metal2", "Metal3")):
            self.shapes[layer].append(((x - half, y - half, x + half, y + half), net))

    def vertical(self, x, y0, y1, layer, net, width=PAD):
        low, high = min(y0, y1), max(y0, y1)
        return self.rect(x - width // 2, low - PAD // 2, x + width // 2, high + PAD // 2, layer, net)

    def check_spacing(self):
        """Raise when two shapes of different nets on Metal2 or Metal3 stand closer than M2.b or M3.b."""
        for layer, shapes in self.shapes.items():
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if net_a == net_b:
                        continue
                    if (a[0] < b[2] + METAL_SPACE and b[0] < a[2] + METAL_SPACE
                            and a[1] < b[3] + METAL_SPACE and b[1] < a[3] + METAL_SPACE):
                        raise BufferError(f"{layer}: {net_a} at {a} and {net_b} at {b} are closer than "
                                          f"{METAL_SPACE} nm")


def _box(xy):
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _activ_width(template):
    # the outer columns stand as far inside the Activ on both sides
    pins = template.pins()
    return int(max(pin.xy[1][0] for key, pin in pins.items() if key != "G")) + \
        int(min(pin.xy[0][0] for key, pin in pins.items() if key != "G"))


def _columns(instance):
    """Source and drain columns of a placed device from left to right, as (pin, box)."""
    return sorted(((key, _box(pin.xy)) for key, pin in instance.pins.items() if key != "G"),
                  key=lambda item: item[1][0])


def _nmos_offset(templates, nmos, pmos):
    """How far the NMOS stands right of the PMOS in its column."""
    if nmos == "XMN2":
        return MN2_SHIFT
    if DEVICES[nmos][6] != DEVICES[pmos][6]:
        return 0
    # a drain the two share is one straight stub, also when their gate lengths differ
    centres = [sum(_box(templates[key].pins()["D0"].xy)[::2]) // 2 for key in (pmos, nmos)]
    return centres[0] - centres[1]


def _groups(values, reach):
    """Sorted values split where two neighbours stand reach or more apart."""
    groups = []
    for value in values:
        if groups and value - groups[-1][-1] < reach:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def _side_via_reach(key, side):
    """How far a gate via placed beside key on side reaches past its Activ, or 0."""
    for _, (where, *keys) in GATE_BARS:
        if where == side and keys[0] == key:
            return GATE_VIA_REACH + PAD // 2
    return 0


def vcm_buffer(name="vcm_buffer", tech=None):
    """Generate the VCM buffer as a laygo2 Design; returns (design, facts).

    The NMOS row is placed upside down in one ptap ring with its gates facing the channel above it. The
    PMOS row stands over the channel with its gates facing down, in three ntap rings: VDD for the
    switches and inverters, M for MP1 and VCM for MP2. Every source and drain that does not end on its
    own ring reaches a Metal3 track of the channel on a Metal2 stub.
    """
    tech = tech or sg13.technology()
    templates = {key: sg13.mos_template(model=model, w=w, l=l, ng=ng, tech=tech)
                 for key, (model, w, l, ng, *_) in DEVICES.items()}
    widths = {key: _activ_width(template) for key, template in templates.items()}
    design = Design(name=name, libname=sg13.LIBNAME)
    draw = _Drawing(design, tech)

    # PLACEMENT
    # Columns from the left, each as wide as the wider of its two devices. The rings of the PMOS row
    # stand WELL_GAP apart, NWell to NWell.
    offsets = {nmos: _nmos_offset(templates, nmos, pmos) for nmos, pmos in COLUMNS}
    x = {}
    column_span = {}
    cursor = 0
    ring_span = {}
    well_edge = None
    for net in RING_ORDER:
        members = WELLS[net]
        first = members[0]
        reach_left = max(-int(templates[first].bbox()[0][0]), _side_via_reach(first, "left"))
        if well_edge is not None:
            cursor = well_edge + WELL_GAP + NWELL_ENCLOSURE + RING_WIDTH + CONTENT_CLEARANCE + reach_left
        for key in members:
            nmos = NMOS_OF[key]
            shift = offsets[nmos]
            x[key] = cursor - min(shift, 0)
            x[nmos] = x[key] + shift
            column_span[key] = column_span[nmos] = (min(x[key], x[nmos]),
                                                    max(x[key] + widths[key], x[nmos] + widths[nmos]))
            cursor = column_span[key][1] + DEVICE_GAP
        last = members[-1]
        reach_right = max(int(templates[last].bbox()[1][0]) - widths[last], _side_via_reach(last, "right"))
        ring_span[net] = (x[first] - reach_left - CONTENT_CLEARANCE,
                          x[last] + widths[last] + reach_right + CONTENT_CLEARANCE)
        well_edge = ring_span[net][1] + RING_WIDTH + NWELL_ENCLOSURE

    # ROWS
    nmos_keys = [key for key in DEVICES if DEVICES[key][0] == NMOS]
    pmos_keys = [key for key in DEVICES if DEVICES[key][0] == PMOS]
    gate_reach = max(-int(templates[key].bbox()[0][1]) for key in DEVICES)
    nmos_depth = max(int(templates[key].bbox()[1][1]) for key in nmos_keys)
    pmos_height = max(int(templates[key].bbox()[1][1]) for key in pmos_keys)
    row_nmos = 0
    ptap_top = row_nmos + gate_reach + CONTENT_CLEARANCE
    ptap_bottom = row_nmos - nmos_depth - CONTENT_CLEARANCE
    channel_bottom = ptap_top + PSD_ENCLOSURE + RING_WIDTH + PSD_ENCLOSURE + CHANNEL_MARGIN
    track_y = {}
    track_height = dict(TRACKS)
    edge = channel_bottom
    for index, (net, height) in enumerate(TRACKS):
        if index:
            edge += WIDE_SPACE if max(height, TRACKS[index - 1][1]) > PAD else METAL_SPACE
        track_y[net] = edge + height // 2
        edge += height
    channel_top = edge
    row_pmos = channel_top + CHANNEL_MARGIN + NWELL_ENCLOSURE + RING_WIDTH + CONTENT_CLEARANCE + gate_reach
    ntap_box_y = (row_pmos - gate_reach - CONTENT_CLEARANCE, row_pmos + pmos_height + CONTENT_CLEARANCE)

    placed = {}
    for key in DEVICES:
        is_pmos = DEVICES[key][0] == PMOS
        instance = templates[key].generate(name=key, transform="R0" if is_pmos else "MX")
        instance.xy = np.array([x[key], row_pmos if is_pmos else row_nmos])
        design.append(instance)
        placed[key] = instance

    # RINGS
    ptap_box = [[ring_span["VDD"][0], ptap_bottom], [ring_span["VCM"][1], ptap_top]]
    for key in nmos_keys:
        x0, _, x1, _ = _box(placed[key].bbox)
        if x0 - CONTENT_CLEARANCE < ptap_box[0][0] or x1 + CONTENT_CLEARANCE > ptap_box[1][0]:
            raise BufferError(f"{key} reaches past the ptap ring")
    rings = {"VSS": draw_guard_ring(design, ptap_box, "ptap", "VSS")}
    for net in RING_ORDER:
        box = [[ring_span[net][0], ntap_box_y[0]], [ring_span[net][1], ntap_box_y[1]]]
        rings[net] = draw_guard_ring(design, box, "ntap", net)
    ring_of = {key: net for net, members in WELLS.items() for key in members}
    ring_of.update({key: "VSS" for key in nmos_keys})

    def side_middle(net, top):
        inner, outer = rings[net]["inner"], rings[net]["outer"]
        return (inner[3] + outer[3]) // 2 if top else (inner[1] + outer[1]) // 2

    # GATES
    gate_vias = []
    for members, (where, *keys) in GATE_BARS:
        net = DEVICES[members[0]][4]
        if where == "gap":
            via_x = (column_span[keys[0]][1] + column_span[keys[1]][0]) // 2
        elif where == "left":
            via_x = x[keys[0]] - GATE_VIA_REACH
        else:
            via_x = x[keys[0]] + widths[keys[0]] + GATE_VIA_REACH
        # A lone finger's strap is taller and grows away from the row, and a narrow finger's strap starts
        # closer to it, so the bar keeps to the row side of the strap that stands furthest from the row.
        straps = [_box(placed[key].pins["G"].xy) for key in members]
        if DEVICES[members[0]][0] == PMOS:
            high = min(strap[3] for strap in straps)
            low = high - GATE_BAR
        else:
            low = max(strap[1] for strap in straps)
            high = low + GATE_BAR
        left_end, right_end = straps[0][0], straps[-1][2]
        draw.rect(min(left_end, via_x - PAD // 2), low, max(right_end, via_x + PAD // 2), high, "Metal1", net)
        via_y = (low + high) // 2
        draw.via("via1", via_x, via_y, net)
        gate_vias.append((net, via_x, via_y))

    # SOURCES AND DRAINS
    terminals = list(gate_vias)
    ptap_landing = side_middle("VSS", top=True)
    for key, instance in placed.items():
        model, _, _, _, _, source, drain = DEVICES[key]
        is_pmos = model == PMOS
        ring = ring_of[key]
        for pin, column in _columns(instance):
            net = source if pin.startswith("S") else drain
            column_x = (column[0] + column[2]) // 2
            if net == ring:
                # the far end of the column joins its own ring on Metal1
                end = side_middle(ring, top=is_pmos)
                if is_pmos:
                    draw.rect(column[0], column[3], column[2], end, "Metal1", net)
                else:
                    draw.rect(column[0], end, column[2], column[1], "Metal1", net)
                if net not in track_y or (key == "XMP1" and pin != "S0"):
                    continue
            end_y = column[1] + PAD // 2 if is_pmos else column[3] - PAD // 2
            draw.via("via1", column_x, end_y, net)
            if net == "VSS":
                draw.via("via1", column_x, ptap_landing, net)
                draw.vertical(column_x, end_y, ptap_landing, "Metal2", net)
                continue
            terminals.append((net, column_x, end_y))

    # LANES
    lane_top = ntap_box_y[1] - WIDE_SPACE - PAD // 2
    gaps = [(rings[a]["bound"][2] + rings[b]["bound"][0]) // 2 for a, b in zip(RING_ORDER, RING_ORDER[1:])]
    lane_x = {"SMPT": gaps[0], "GP": gaps[1],
              "GN": rings["VCM"]["bound"][2] + EDGE_MARGIN + PAD // 2}
    for net, lx in lane_x.items():
        terminals.append((net, lx, lane_top))

    # STUBS AND TRACKS
    by_net = {}
    for net, tx, ty in terminals:
        by_net.setdefault(net, []).append((tx, ty))
    hold_x = by_net["HOLD"][0][0]
    top_xs = [tx for tx, _ in by_net["TOP"]]
    # the TOP trunk stands over the TOP drains unless that brings it within TRUNK_SPACE of HOLD
    top_x = max((min(top_xs) + max(top_xs)) // 2, hold_x + PIN_WIDTH // 2 + TRUNK_SPACE + TOP_WIDTH // 2)
    top_x = top_x // 5 * 5
    trunk_span = {"TOP": (top_x - TOP_WIDTH // 2, top_x + TOP_WIDTH // 2)}
    track_boxes = {}
    for net, points in by_net.items():
        y = track_y[net] if net != "HOLD" else track_y["TOP"]
        for tx, ty in points:
            draw.vertical(tx, ty, y, "Metal2", net)
        xs = sorted({tx for tx, _ in points})
        if net == "HOLD":
            continue
        height = track_height[net]
        cuts = [y] if height < 2 * VIA_PITCH else [y - VIA_PITCH // 2, y + VIA_PITCH // 2]
        # Stubs of one net that stand closer than a pad and a space are bridged on Metal2 and share one
        # cut, because their pads would leave a notch under M2.b and their cuts would break V2.b.
        groups = _groups(xs, PAD + METAL_SPACE)
        for group in groups:
            if len(group) > 1:
                draw.rect(group[0] - PAD // 2, cuts[0] - PAD // 2, group[-1] + PAD // 2, cuts[-1] + PAD // 2,
                          "Metal2", net)
        if len(groups) == 1 and net not in lane_x and net not in trunk_span:
            continue
        for group in groups:
            for cy in cuts:
                draw.via("via2", group[0], cy, net)
        x0, x1 = xs[0] - PAD // 2, xs[-1] + PAD // 2
        if net in trunk_span:
            x0, x1 = min(x0, trunk_span[net][0]), max(x1, trunk_span[net][1])
        track_boxes[net] = draw.rect(x0, y - height // 2, x1, y + height // 2, "Metal3", net)

    # EDGES
    left = min(rings[net]["bound"][0] for net in rings) - EDGE_MARGIN
    right = lane_x["GN"] + PIN_WIDTH // 2 + EDGE_MARGIN
    bottom = rings["VSS"]["outer"][1] + RING_WIDTH - STRAP_HEIGHT
    top = ntap_box_y[1] + STRAP_HEIGHT

    # SUPPLY STRAPS
    vss_strap = draw.rect(left, bottom, right, rings["VSS"]["inner"][1], "Metal2", "VSS")
    vdd_strap = draw.rect(left, ntap_box_y[1], right, top, "Metal2", "VDD")
    for net, strap_y in (("VSS", side_middle("VSS", top=False)), ("VDD", side_middle("VDD", top=True))):
        outer = rings[net]["outer"]
        count = (outer[2] - outer[0] - PAD) // RING_VIA_PITCH + 1
        start = (outer[0] + outer[2]) // 10 * 5 - (count - 1) * RING_VIA_PITCH // 2
        for k in range(count):
            draw.via("via1", start + k * RING_VIA_PITCH, strap_y, net)

    # PORT WIRES
    top_trunk = draw.rect(top_x - TOP_WIDTH // 2, bottom, top_x + TOP_WIDTH // 2, track_boxes["TOP"][3],
                          "Metal3", "TOP")
    hold_y = track_y["TOP"]
    draw.via("via2", hold_x, hold_y, "HOLD")
    hold_trunk = draw.rect(hold_x - PIN_WIDTH // 2, bottom, hold_x + PIN_WIDTH // 2, hold_y + PAD // 2,
                           "Metal3", "HOLD")
    vcm = track_boxes["VCM"]
    vcm_wire = draw.rect(vcm[0], vcm[1], right, vcm[3], "Metal3", "VCM")
    top_pins = {}
    for net, lx in lane_x.items():
        draw.via("via2", lx, lane_top, net)
        top_pins[net] = draw.rect(lx - PIN_WIDTH // 2, lane_top - PAD // 2, lx + PIN_WIDTH // 2, top, "Metal3", net)
    draw.check_spacing()

    # LABELS
    pins = {"TOP": ("Metal3", top_trunk), "HOLD": ("Metal3", hold_trunk),
            "VCM": ("Metal3", (right - PIN_WIDTH * 2, vcm_wire[1], right, vcm_wire[3]))}
    pins.update({net: ("Metal3", box) for net, box in top_pins.items()})
    for net, ring in (("VSS", rings["VSS"]), ("VDD", rings["VDD"])):
        outer, inner = ring["outer"], ring["inner"]
        pins[net] = ("Metal1", (outer[0], outer[1], outer[2], inner[1]))
    for net, (layer, box) in pins.items():
        draw.pin(net, box, layer)
    straps = {"VSS": vss_strap, "VDD": vdd_strap}

    facts = {"bound": (left, bottom, right, top), "pins": pins, "straps": straps, "rings": rings,
             "placed": {key: _box(instance.bbox) for key, instance in placed.items()},
             "tracks": track_y, "lanes": lane_x}
    return design, facts
