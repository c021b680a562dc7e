"""NMOS differential pair in one row, with dummies at both ends, inside a ptap guard ring."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid

from piers import tech as sg13
from piers.tech import draw
from piers.primitives.guard_ring import PSD_ENCLOSURE, RING_WIDTH, draw_guard_ring, ring_box

MODEL = "sg13_lv_nmos"
PATTERNS = ("ABAB", "ABBA")  # interdigitated, common-centroid

ISLAND_GAP = 210  # Act.b, between a dummy island and the pair
VIA_PAD = 290  # the via1 cell's pads
METAL2_SPACE = 210  # M2.b
STRAP_WIDTH = VIA_PAD
STRAPS = 3  # D1, S, D2 across every column
FINGER_MIN = STRAPS * VIA_PAD + (STRAPS - 1) * METAL2_SPACE
LATCHUP_REACH = 20000  # LU.b, from any N+Activ to the ring
TIE_OVERLAP = 50  # dummy tie into its columns


class PairError(ValueError):
    """The pair cannot be drawn cleanly at these parameters."""


def units(fingers, pattern):
    """Device of every two-finger unit from left to right, as a string of A and B."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise PairError(f"fingers per device must be an even integer of at least 2, not {fingers!r}")
    if pattern not in PATTERNS:
        raise PairError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    count = fingers // 2
    if pattern == "ABBA" and count % 2:
        raise PairError(f"a common-centroid row needs a multiple of 4 fingers per device, not {fingers}")
    return (pattern * count)[:2 * count]


def _span(boxes):
    boxes = np.array(boxes).reshape(-1, 2, 2)
    return np.array([boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)])


def diff_pair(w=4.0, l=0.5, fingers=8, dummies=2, pattern="ABAB", name="diff_pair", tech=None):
    """Generate the pair as a laygo2 Design; returns (design, facts).

    w is the width of one finger in um, so each device has a total width of w x fingers. Each device is
    built of two-finger units that share their source columns. Units of device A face their gate strap
    down and those of B face it up, so G1 and G2 are joined by one Metal1 strap each below and above
    the row. D1, S and D2 run on Metal2 across the row. The dummies are separate islands with every
    terminal on the ring, so they are shorted devices that LVS drops.
    """
    sequence = units(fingers, pattern)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise PairError(f"dummies per end must be a positive integer, not {dummies!r}")
    finger, _ = sg13.check_size(MODEL, w, l, 2)
    if finger < FINGER_MIN:
        raise PairError(f"finger width {w} um is under {FINGER_MIN / 1000:g} um, the room for the three "
                        f"Metal2 straps across a column")
    tech = tech or sg13.technology()
    unit = sg13.mos_template(model=MODEL, w=w, l=l, ng=2, tech=tech)
    dummy = sg13.mos_template(model=MODEL, w=w, l=l, ng=dummies, tech=tech)
    unit_pins = unit.pins()
    column_pitch = int(unit_pins["D0"].xy[0][0] - unit_pins["S0"].xy[0][0])
    height = finger  # the Activ of a finger wider than 0.3 um runs from 0 to w

    design = Design(name=name, libname=sg13.LIBNAME)

    # PLACEMENT
    row = PlacementGrid(name="pair_row",
                        vgrid=OneDimGrid(name="pair_x", scope=[0, 2 * column_pitch], elements=[0]),
                        hgrid=OneDimGrid(name="pair_y", scope=[0, height], elements=[0]))
    placed = []
    for index, device in enumerate(sequence):
        instance = unit.generate(name=f"M{device}{index}", transform="R0" if device == "A" else "MX")
        design.place(inst=instance, grid=row, mn=[index, 0 if device == "A" else 1])
        placed.append(instance)
    (dx0, _), (dx1, _) = dummy.bbox()
    left = dummy.generate(name="DL")
    left.xy = np.array([-ISLAND_GAP - int(dx1), 0])
    right = dummy.generate(name="DR")
    right.xy = np.array([(len(sequence) - 1) * 2 * column_pitch + int(unit.bbox()[1][0]) + ISLAND_GAP - int(dx0), 0])
    design.append(left)
    design.append(right)

    # GATES
    gate_straps = {}
    for device, net in (("A", "G1"), ("B", "G2")):
        straps = [instance.pins["G"].xy for instance, kind in zip(placed, sequence) if kind == device]
        gate_straps[net] = _span(straps)
        draw.rect(design, gate_straps[net], "Metal1", net)

    # SOURCE AND DRAIN STRAPS
    columns = []
    for index, (instance, device) in enumerate(zip(placed, sequence)):
        pins = instance.pins
        if index == 0:
            columns.append((pins["S0"].xy, "S"))
        columns += [(pins["D0"].xy, "D1" if device == "A" else "D2"), (pins["S1"].xy, "S")]
    track = {"D1": VIA_PAD // 2, "S": height // 10 * 5, "D2": height - VIA_PAD // 2}
    x_first = int(columns[0][0][0][0] + columns[0][0][1][0]) // 2
    x_last = int(columns[-1][0][0][0] + columns[-1][0][1][0]) // 2
    metal2 = {}
    for net, y in track.items():
        metal2[net] = [[x_first - VIA_PAD // 2, y - STRAP_WIDTH // 2], [x_last + VIA_PAD // 2, y + STRAP_WIDTH // 2]]
        draw.rect(design, metal2[net], "Metal2", net)
    via = tech.via_template("via1")
    for xy, net in columns:
        instance = via.generate()
        instance.xy = np.array([int(xy[0][0] + xy[1][0]) // 2, track[net]])
        design.append(instance)

    # RING
    contents = _span([left.bbox, right.bbox] + [instance.bbox for instance in placed] + list(gate_straps.values()))
    box = ring_box(contents, "ptap")
    reach = min(box[1][0] - box[0][0], box[1][1] - box[0][1]) // 2
    if reach > LATCHUP_REACH:
        raise PairError(f"the pair is {reach / 500:g} um across, so its middle is over {LATCHUP_REACH / 1000:g} um "
                        f"from the ring (LU.b)")
    draw_guard_ring(design, box, "ptap")

    # DUMMY TIES
    # Each dummy's gate strap is joined to its columns under the row and to the ring's Metal1 beside it.
    ring_metal = (box[0][0] - PSD_ENCLOSURE - RING_WIDTH // 2, box[1][0] + PSD_ENCLOSURE + RING_WIDTH // 2)
    ties = {}
    for instance, ring_x in ((left, ring_metal[0]), (right, ring_metal[1])):
        pins = instance.pins
        strap = pins["G"].xy
        columns_x = [pins[key].xy[:, 0] for key in pins if key != "G"]
        bottom = int(min(pins[key].xy[0][1] for key in pins if key != "G"))
        x0, x1 = min(min(x) for x in columns_x), max(max(x) for x in columns_x)
        ties[instance.name] = [[min(x0, ring_x), strap[0][1]], [max(x1, ring_x), bottom + TIE_OVERLAP]]
        draw.rect(design, ties[instance.name], "Metal1", "VSS")

    # PORTS
    for net in ("G1", "G2"):
        draw.pin(design, net, gate_straps[net], "Metal1")
    for net, box_xy in metal2.items():
        draw.pin(design, net, box_xy, "Metal2")
    draw.pin(design, "VSS", ties["DL"], "Metal1")

    facts = {"w": finger, "l": sg13.nm(l), "fingers": fingers, "dummies": dummies, "pattern": pattern,
             "sequence": sequence, "column_pitch": column_pitch, "ring_box": box}
    return design, facts
