"""StrongARM comparator: the input pair generator's row and ring, a tail switch, the latch and an SR latch."""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from piers import tech as sg13
from piers.primitives.diff_pair import diff_pair
from piers.primitives.guard_ring import (CONTENT_CLEARANCE, NWELL_ENCLOSURE, PSD_ENCLOSURE, RING_WIDTH,
                                         draw_guard_ring, ring_bounds)
from piers.tech.draw import Drawing
from piers.tech.gds import TRANSFORMS

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# SCHEMATIC SIZES (um)
LATCH_LENGTH = 0.13
TAIL_LENGTH = 0.5
CROSS_WIDTH = 2.0
SWITCH_WIDTH = 1.0
PULL_DOWN_WIDTH = 0.5

# RULES (nm)
WIRE = 200  # Mn.a
METAL1_WIDTH = 160  # M1.a
METAL2_PATCH = 500  # a pad-wide stub of Mn.d area, 0.144 um2
PAD = 290  # the via cells' pads
SPACE = 210  # Mn.b
ACTIV_SPACE = 210  # Act.b
RING_GAP = 310  # pSD.b, between two ptap rings
TRACK_PITCH = PAD + SPACE
LANE_CLEARANCE = PAD // 2 + SPACE + WIRE // 2  # a lane passes a pad of another net
PTAP_SPAN = PSD_ENCLOSURE + RING_WIDTH + PSD_ENCLOSURE  # ring box to the ring's pSD edge
NTAP_SPAN = RING_WIDTH + NWELL_ENCLOSURE  # ring box to the ring's NWell edge

# Left half, from the axis outward. The right half is its mirror image, and each device is
# (model, width, source, gate, drain).
DEVICES = {
    "M3": (NMOS, CROSS_WIDTH, "P", "LP", "LN"),
    "M12": (NMOS, PULL_DOWN_WIDTH, "VSS", "LN", "S"),
    "M21": (NMOS, PULL_DOWN_WIDTH, "VSS", "S", "OUTN"),
    "M22": (NMOS, PULL_DOWN_WIDTH, "VSS", "OUTP", "OUTN"),
    "M5": (PMOS, CROSS_WIDTH, "VDD", "LP", "LN"),
    "M7": (PMOS, SWITCH_WIDTH, "VDD", "CLK", "P"),
    "M9": (PMOS, SWITCH_WIDTH, "VDD", "CLK", "LN"),
    "M11": (PMOS, SWITCH_WIDTH, "VDD", "LN", "S"),
    "M19": (PMOS, SWITCH_WIDTH, "VDD", "S", "N2"),
    "M20": (PMOS, SWITCH_WIDTH, "N2", "OUTP", "OUTN"),
}
MIRROR_DEVICES = {"M3": "M4", "M12": "M14", "M21": "M17", "M22": "M18", "M5": "M6", "M7": "M8", "M9": "M10",
                  "M11": "M13", "M19": "M15", "M20": "M16"}
ORIGINALS = {value: key for key, value in MIRROR_DEVICES.items()}
MIRROR_NETS = {"P": "Q", "LN": "LP", "S": "R", "OUTN": "OUTP", "N2": "N1"}
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})

# Bays from the axis outward: the lane on the axis side, then the NMOS and the PMOS in the bay's two
# slots. A drain shared by the rows sits in the same slot in both, so one straight stub joins them.
BAYS = (
    ("P", ("M3", None), ("M5", "M7")),
    ("LN", (None, "M12"), ("M9", "M11")),
    ("S", ("M22", "M21"), ("M19", "M20")),
)
OUTER_LANE = "OUTN"

# Tracks from the bottom up. A net shares its track with its mirror when both stay in their own half.
# LN and LP swap their distance from the rows between the gate channels, as do OUTP and OUTN.
GATE_TRACKS_NMOS = ("S", "OUTP", "LN", "LP", "OUTN")
DRAIN_TRACKS = ("P", "LN", "S", "OUTN")
GATE_TRACKS_PMOS = ("OUTP", "LN", "LP", "OUTN", "S", "CLK")
CHANNELS = {"gate_nmos": GATE_TRACKS_NMOS, "drain": DRAIN_TRACKS, "gate_pmos": GATE_TRACKS_PMOS}
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
PROBES = ("P", "Q", "LP", "LN", "TAIL")


class ComparatorError(ValueError):
    """The comparator cannot be drawn cleanly at these parameters."""


def _mirror_net(net):
    return MIRROR_NETS.get(net, net)


def track_index(channel, net):
    tracks = CHANNELS[channel]
    for name in (net, _mirror_net(net)):
        if name in tracks:
            return tracks.index(name)
    return None


class _Drawing(Drawing):
    def vertical(self, x, y0, y1, layer, net=None):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(x - WIRE // 2, low - PAD // 2, x + WIRE // 2, high + PAD // 2, layer, net)

    def horizontal(self, y, x0, x1, layer, net=None):
        low, high = min(x0, x1), max(x0, x1)
        self.rect(low - PAD // 2, y - WIRE // 2, high + PAD // 2, y + WIRE // 2, layer, net)


def _box(xy):
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _centre(xy):
    x0, y0, x1, y1 = _box(xy)
    return (x0 + x1) // 2, (y0 + y1) // 2


def _layer_box(tech, cellname, name):
    layout = tech.bridge.layout
    box = db.Region(layout.cell(cellname).shapes(layout.find_layer(*sg13.layer(name)))).bbox()
    return box.left, box.bottom, box.right, box.top


def _placed_box(instance, box):
    """box, in the template's coordinates, where instance puts it."""
    turns, mirrored = TRANSFORMS[instance.transform]
    trans = db.Trans(turns, mirrored, *(int(value) for value in instance.xy))
    placed = trans * db.Box(*box)
    return placed.left, placed.bottom, placed.right, placed.top


def _absorb(design, other, prefix):
    """Copy the shapes and instances of other into design, leaving its pins out."""
    for rect in other.rects.values():
        design.append(Rect(xy=np.array(rect.xy), layer=list(rect.layer), netname=rect.netname))
    for key, instance in list(other.instances.items()):
        instance.name = f"{prefix}{key}"
        design.append(instance)


def _check_tail(tail_w):
    if isinstance(tail_w, bool) or not isinstance(tail_w, (int, float)):
        raise ComparatorError(f"tail_w must be a number in um, not {tail_w!r}")
    sg13.check_size(NMOS, tail_w, TAIL_LENGTH, 1)


def strongarm(fingers=8, w=4.0, l=0.5, tail_w=1.0, name="strongarm", tech=None):
    """Generate the comparator as a laygo2 Design; returns (design, facts).

    fingers, w and l size each device of the input pair (diff_pair's parameters, w a finger), and
    tail_w is the width of the single-finger tail switch. The latch sizes are those of the schematic.
    From the bottom up, the cell holds the tail switch in its own ptap ring, the pair in the ring that
    diff_pair draws, the latch NMOS row in a ptap ring and the PMOS row, upside down, in an ntap ring.
    The latch rows and their wiring are mirror symmetric about the pair's centre column.
    """
    _check_tail(tail_w)
    tech = tech or sg13.technology()
    pair, pair_facts = diff_pair(w=w, l=l, fingers=fingers, name=f"{name}_pair", tech=tech)
    design = Design(name=name, libname=sg13.LIBNAME)
    draw = _Drawing(design, tech)
    _absorb(design, pair, "pair_")

    pair_pins = {key: _box(pin.xy) for key, pin in pair.pins.items()}
    axis = (pair_pins["S"][0] + pair_pins["S"][2]) // 2

    def mirror(x):
        return 2 * axis - x

    pair_ring = ring_bounds(pair_facts["ring_box"], "ptap")
    pair_bound = pair_ring["bound"]

    # TEMPLATES
    tail = sg13.mos_template(model=NMOS, w=tail_w, l=TAIL_LENGTH, ng=1, tech=tech)
    templates = {key: sg13.mos_template(model=model, w=width, l=LATCH_LENGTH, ng=1, tech=tech)
                 for key, (model, width, *_) in DEVICES.items()}
    probe = templates["M12"].pins()
    source_x, drain_x = _centre(probe["S0"].xy)[0], _centre(probe["D0"].xy)[0]
    (activ_left, _), (activ_right, _) = templates["M12"].bbox()
    slot_pitch = int(activ_right - activ_left) + ACTIV_SPACE
    bay_reach = slot_pitch + drain_x + LANE_CLEARANCE  # bay origin to the lane on its axis side

    # TAIL
    (tail_x0, tail_y0), (tail_x1, tail_y1) = tail.bbox().tolist()
    tail_x = axis - _centre(tail.pins()["D0"].xy)[0]
    tail_box_top = pair_bound[1] - RING_GAP - PTAP_SPAN
    tail_y = tail_box_top - CONTENT_CLEARANCE - tail_y1
    tail_device = tail.generate(name="M0")
    tail_device.xy = np.array([tail_x, tail_y])
    design.append(tail_device)
    tail_half = max(axis - (tail_x + tail_x0), tail_x + tail_x1 - axis) + CONTENT_CLEARANCE
    tail_box = [[axis - tail_half, tail_y + tail_y0 - CONTENT_CLEARANCE], [axis + tail_half, tail_box_top]]
    tail_ring = draw_guard_ring(design, tail_box, "ptap")

    # PAIR TAPS
    # P and Q rise over the pair on Metal3, both across the whole row so that each crosses the other's
    # drain strap once. TAIL rises between them from the tail switch.
    tap_x = {"P": axis - LANE_CLEARANCE, "Q": axis + LANE_CLEARANCE}
    strap_y = {net: _centre(pair.pins[key].xy)[1] for net, key in (("P", "D1"), ("Q", "D2"), ("TAIL", "S"))}
    lowest = min(strap_y["P"], strap_y["Q"])
    pair_top = max(pair_pins["D1"][3], pair_pins["D2"][3])
    turn_y = pair_top + SPACE + PAD // 2
    for net, x in tap_x.items():
        draw.via("via2", x, strap_y[net])
        draw.via("via2", x, turn_y)
        draw.vertical(x, lowest, turn_y, "Metal3", net)

    drain_top = _box(tail_device.pins["D0"].xy)[3] - PAD // 2
    draw.via("via1", axis, drain_top)
    draw.via("via2", axis, drain_top)
    draw.rect(axis - PAD // 2, drain_top - PAD // 2, axis + PAD // 2, drain_top - PAD // 2 + METAL2_PATCH,
              "Metal2", "TAIL")
    draw.via("via2", axis, strap_y["TAIL"])
    tail_column = (axis - WIRE // 2, drain_top - PAD // 2, axis + WIRE // 2, pair_top)
    draw.rect(*tail_column, "Metal3", "TAIL")

    source = _box(tail_device.pins["S0"].xy)
    draw.rect(source[0], source[1], source[2], tail_box_top + PSD_ENCLOSURE + RING_WIDTH // 2, "Metal1", "VSS")
    tail_gate = _centre(tail_device.pins["G"].xy)
    tail_clock_y = tail_gate[1] - TRACK_PITCH
    draw.via("via1", *tail_gate)
    draw.via("via2", tail_gate[0], tail_clock_y)
    draw.vertical(tail_gate[0], tail_clock_y, tail_gate[1], "Metal2", "CLK")

    # ROWS
    gate_nmos_y = [turn_y + TRACK_PITCH * (k + 1) for k in range(len(GATE_TRACKS_NMOS))]
    nmos_bottom = min(int(templates[key].bbox()[0][1]) for key in DEVICES if DEVICES[key][0] == NMOS)
    nmos_top = max(int(templates[key].bbox()[1][1]) for key in DEVICES if DEVICES[key][0] == NMOS)
    gate_offset = _centre(probe["G"].xy)[1]
    row_nmos = max(gate_nmos_y[-1] + TRACK_PITCH - gate_offset,
                   pair_bound[3] + RING_GAP + PTAP_SPAN + CONTENT_CLEARANCE - nmos_bottom)
    nmos_box_y = (row_nmos + nmos_bottom - CONTENT_CLEARANCE, row_nmos + nmos_top + CONTENT_CLEARANCE)
    drain_y = [nmos_box_y[1] + PTAP_SPAN + TRACK_PITCH * k + TRACK_PITCH // 2 for k in range(len(DRAIN_TRACKS))]
    pmos_box_bottom = nmos_box_y[1] + PTAP_SPAN + TRACK_PITCH * len(DRAIN_TRACKS) + NTAP_SPAN
    # the PMOS row is mirrored at the x axis, so its templates' tops face down
    pmos_reach = max(int(templates[key].bbox()[1][1]) for key in DEVICES if DEVICES[key][0] == PMOS)
    pmos_gate_reach = max(-int(templates[key].bbox()[0][1]) for key in DEVICES if DEVICES[key][0] == PMOS)
    row_pmos = pmos_box_bottom + CONTENT_CLEARANCE + pmos_reach
    pmos_box_y = (pmos_box_bottom, row_pmos + pmos_gate_reach + CONTENT_CLEARANCE)
    gate_pmos_y = [row_pmos - gate_offset + TRACK_PITCH * (k + 1) for k in range(len(GATE_TRACKS_PMOS))]
    track_y = {"gate_nmos": gate_nmos_y, "drain": drain_y, "gate_pmos": gate_pmos_y}
    channel_bottom, channel_top = gate_nmos_y[0], gate_pmos_y[-1]

    placed = {}
    lanes = []
    # M7's drain and the P lane both land on the P track, so their pads stand a track pitch apart.
    origin = axis - LANE_CLEARANCE - bay_reach - (TRACK_PITCH - LANE_CLEARANCE)
    for lane, nmos_slots, pmos_slots in BAYS:
        lanes.append((lane, axis - LANE_CLEARANCE if lane == "P" else origin + bay_reach))
        for row, slots in ((row_nmos, nmos_slots), (row_pmos, pmos_slots)):
            for slot, key in enumerate(slots):
                if key is None:
                    continue
                x = origin + slot * slot_pitch
                flip = DEVICES[key][0] == PMOS
                for device, xy, transform in ((key, x, "MX" if flip else "R0"),
                                              (MIRROR_DEVICES[key], mirror(x), "R180" if flip else "MY")):
                    instance = templates[key].generate(name=device, transform=transform)
                    instance.xy = np.array([xy, row])
                    design.append(instance)
                    placed[device] = instance
        origin -= bay_reach + LANE_CLEARANCE - source_x
    lanes.append((OUTER_LANE, origin + bay_reach))
    lanes += [(_mirror_net(net), mirror(x)) for net, x in lanes]

    # RINGS
    device_boxes = [_box(instance.bbox) for instance in placed.values()]
    latch_x = (min(min(box[0] for box in device_boxes) - CONTENT_CLEARANCE, pair_facts["ring_box"][0][0]),
               max(max(box[2] for box in device_boxes) + CONTENT_CLEARANCE, pair_facts["ring_box"][1][0]))
    if axis - latch_x[0] != latch_x[1] - axis:
        raise ComparatorError("the latch rings are not centred on the pair's axis")
    nmos_ring = draw_guard_ring(design, [[latch_x[0], nmos_box_y[0]], [latch_x[1], nmos_box_y[1]]], "ptap")
    pmos_ring = draw_guard_ring(design, [[latch_x[0], pmos_box_y[0]], [latch_x[1], pmos_box_y[1]]], "ntap")

    # The PMOS implants of neighbouring bays would stand closer than pSD.b, so one pSD covers the row.
    implants = [_placed_box(instance, _layer_box(tech, instance.cellname, "pSD"))
                for instance in placed.values() if instance.cellname.startswith(PMOS)]
    draw.rect(min(box[0] for box in implants), min(box[1] for box in implants),
              max(box[2] for box in implants), max(box[3] for box in implants), "pSD")

    # VSS BRIDGES
    # The three ptap rings are joined by Metal1 on both sides, so VSS is one piece of metal.
    for lower, upper, sides in ((tail_ring, pair_ring, tail_ring), (pair_ring, nmos_ring, pair_ring)):
        for x0 in (sides["outer"][0], sides["outer"][2] - RING_WIDTH):
            draw.rect(x0, lower["outer"][3] - RING_WIDTH, x0 + RING_WIDTH, upper["outer"][1] + RING_WIDTH,
                      "Metal1", "VSS")

    # TERMINALS
    connections = {}

    def connect(channel, net, x):
        index = track_index(channel, net)
        if index is None:
            return None
        y = track_y[channel][index]
        draw.via("via2", x, y)
        connections.setdefault((channel, index, net), []).append(x)
        return y

    bars = {}
    for device, instance in placed.items():
        key = ORIGINALS.get(device, device)
        model, _, source_net, gate_net, drain_net = DEVICES[key]
        if key != device:
            source_net, gate_net, drain_net = (_mirror_net(net) for net in (source_net, gate_net, drain_net))
        is_pmos = model == PMOS

        gate = _centre(instance.pins["G"].xy)
        draw.via("via1", *gate)
        if is_pmos:
            connect("gate_pmos", gate_net, gate[0])
            draw.vertical(gate[0], gate[1], channel_top, "Metal2", gate_net)
        else:
            connect("gate_nmos", gate_net, gate[0])
            draw.vertical(gate[0], channel_bottom, gate[1], "Metal2", gate_net)

        for pin, net in (("S0", source_net), ("D0", drain_net)):
            column = _box(instance.pins[pin].xy)
            x = (column[0] + column[2]) // 2
            if net == "VSS":
                ring_middle = nmos_box_y[1] + PSD_ENCLOSURE + RING_WIDTH // 2
                draw.rect(column[0], column[3], column[2], ring_middle, "Metal1", net)
            elif net == "VDD":
                draw.rect(column[0], pmos_box_y[0] - RING_WIDTH // 2, column[2], column[1], "Metal1", net)
            elif net in ("N1", "N2"):
                bars.setdefault(net, []).append(column)
            else:
                end = column[1] + PAD // 2 if is_pmos else column[3] - PAD // 2
                draw.via("via1", x, end)
                draw.vertical(x, end, connect("drain", net, x), "Metal2", net)

    # The series node of each NOR joins its two PMOS columns at their drain-side ends.
    for net, columns in bars.items():
        bottom = min(column[1] for column in columns)
        draw.rect(min(column[0] for column in columns), bottom, max(column[2] for column in columns),
                  bottom + METAL1_WIDTH, "Metal1", net)

    # LANES
    for net, x in lanes:
        if net in ("P", "Q"):
            draw.vertical(x, turn_y, connect("drain", net, x), "Metal2", net)
            continue
        for channel in CHANNELS:
            connect(channel, net, x)
        draw.vertical(x, channel_bottom, channel_top, "Metal2", net)

    # CLOCK
    edge = max(axis - min(pair_bound[0], nmos_ring["bound"][0], pmos_ring["bound"][0]),
               max(pair_bound[2], nmos_ring["bound"][2], pmos_ring["bound"][2]) - axis) + TRACK_PITCH
    clock_y = connect("gate_pmos", "CLK", axis - edge)
    connect("gate_pmos", "CLK", axis + edge)
    tail_clock = [tail_gate[0]]
    for x in (axis - edge, axis + edge):
        draw.via("via2", x, tail_clock_y)
        draw.vertical(x, tail_clock_y, clock_y, "Metal2", "CLK")
        tail_clock.append(x)
    draw.horizontal(tail_clock_y, min(tail_clock), max(tail_clock), "Metal3", "CLK")

    # TRACKS
    track_boxes = {}
    for (channel, index, net), xs in connections.items():
        y = track_y[channel][index]
        draw.horizontal(y, min(xs), max(xs), "Metal3", net)
        track_boxes[channel, net] = [[min(xs) - PAD // 2, y - WIRE // 2], [max(xs) + PAD // 2, y + WIRE // 2]]

    # LABELS
    draw.pin("INP", pair.pins["G1"].xy, "Metal1")
    draw.pin("INN", pair.pins["G2"].xy, "Metal1")
    draw.pin("CLK", track_boxes["gate_pmos", "CLK"], "Metal3")
    for net in ("OUTP", "OUTN", "P", "Q", "LP", "LN"):
        draw.pin(net, track_boxes["drain", net], "Metal3")
    draw.pin("TAIL", [tail_column[:2], tail_column[2:]], "Metal3")
    for net, ring in (("VSS", nmos_ring), ("VDD", pmos_ring)):
        outer, inner = ring["outer"], ring["inner"]
        draw.pin(net, [[outer[0], outer[1]], [outer[2], inner[1]]], "Metal1")

    bound = (axis - edge - PAD // 2, min(tail_ring["bound"][1], tail_clock_y - PAD // 2),
             axis + edge + PAD // 2, max(pmos_ring["bound"][3], channel_top + PAD // 2))
    facts = {"axis": axis, "pair": pair_facts, "tail_w": sg13.nm(tail_w), "bound": bound,
             "rings": {"tail": tail_ring, "pair": pair_ring, "nmos": nmos_ring, "pmos": pmos_ring},
             "lanes": lanes}
    return design, facts
