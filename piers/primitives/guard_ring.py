"""Guard rings of tap diffusion around a box: ptap outside NWell, ntap inside NWell."""

import numpy as np
from laygo2.object.database import Design

from piers import tech as sg13
from piers.tech import draw

KINDS = {"ptap": "VSS", "ntap": "VDD"}

CONT_SIZE = 160  # Cnt.a
CONT_PITCH = 360  # Cnt.b with margin
ACTIV_CONT_ENCLOSURE = 70  # Cnt.c
RING_WIDTH = ACTIV_CONT_ENCLOSURE + CONT_SIZE + ACTIV_CONT_ENCLOSURE
PSD_ENCLOSURE = 30  # pSD.c1
NWELL_ENCLOSURE = 240  # NW.e
CORNER_CLEARANCE = 110  # a side contact stays Cnt.b from the corner contacts
SIDE_MIN = 2 * CORNER_CLEARANCE + CONT_SIZE  # one contact a side beyond the corners
PSD_HOLE_AREA = 250000  # nm2, pSD.l
ACTIV_HOLE_AREA = 150000  # nm2, Act.e
# Contents keep this much from the box on every layer: an NFET gate stays pSD.j from the ring's pSD,
# which also covers Gat.d to the ring's Activ and M1.e to its Metal1.
CONTENT_CLEARANCE = 300  # pSD.j
PROBE = {"ptap": "sg13_lv_nmos", "ntap": "sg13_lv_pmos"}
PROBE_SIZE = {"w": 1.0, "l": 0.13, "ng": 1}


class RingError(ValueError):
    """The ring cannot be drawn cleanly around this box."""


def _check(box, kind):
    if kind not in KINDS:
        raise RingError(f"ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    (x0, y0), (x1, y1) = box
    for value in (x0, y0, x1, y1):
        sg13.on_grid(value, "ring box corner")
    width, height = x1 - x0, y1 - y0
    if min(width, height) < SIDE_MIN:
        raise RingError(f"box {width / 1000:g} um x {height / 1000:g} um is too small: each side must be at "
                        f"least {SIDE_MIN / 1000:g} um to hold a contact beyond the corners")
    hole = PSD_HOLE_AREA if kind == "ptap" else ACTIV_HOLE_AREA
    if width * height < hole:
        rule = "pSD.l" if kind == "ptap" else "Act.e"
        raise RingError(f"box {width / 1000:g} um x {height / 1000:g} um encloses less than {hole / 1e6:g} um2 ({rule})")
    return x0, y0, x1, y1


def ring_bounds(box, kind="ptap"):
    """Inner and outer edge of the ring's Activ and Metal1 loop, and the ring's outer bound, in nm."""
    x0, y0, x1, y1 = _check(box, kind)
    inset = PSD_ENCLOSURE if kind == "ptap" else 0
    inner = (x0 - inset, y0 - inset, x1 + inset, y1 + inset)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    edge = PSD_ENCLOSURE if kind == "ptap" else NWELL_ENCLOSURE
    bound = (outer[0] - edge, outer[1] - edge, outer[2] + edge, outer[3] + edge)
    return {"inner": inner, "outer": outer, "bound": bound}


def ring_box(contents, kind="ptap"):
    """The box a ring must enclose for contents with bounding box [[x0, y0], [x1, y1]] (nm) on every layer."""
    (x0, y0), (x1, y1) = np.asarray(contents, dtype=int).tolist()
    box = [[x0 - CONTENT_CLEARANCE, y0 - CONTENT_CLEARANCE], [x1 + CONTENT_CLEARANCE, y1 + CONTENT_CLEARANCE]]
    _check(box, kind)
    return box


def _loop(inner, outer):
    (a0, b0, a1, b1), (c0, d0, c1, d1) = inner, outer
    return [(c0, d0, c1, b0), (c0, b1, c1, d1), (c0, b0, a0, b1), (a1, b0, c1, b1)]


def _spread(low, high):
    """Lower edges of contacts spread over [low, high] at no less than CONT_PITCH."""
    room = high - low - CONT_SIZE
    count = room // CONT_PITCH + 1
    slack = room - (count - 1) * CONT_PITCH
    return [low + slack // 10 * 5 + k * CONT_PITCH for k in range(count)]


def contacts(box, kind="ptap"):
    bounds = ring_bounds(box, kind)
    (a0, b0, a1, b1), (c0, d0, c1, d1) = bounds["inner"], bounds["outer"]
    cuts = []
    for x in _spread(c0 + ACTIV_CONT_ENCLOSURE, c1 - ACTIV_CONT_ENCLOSURE):
        cuts += [(x, d0 + ACTIV_CONT_ENCLOSURE), (x, b1 + ACTIV_CONT_ENCLOSURE)]
    for y in _spread(b0 + CORNER_CLEARANCE, b1 - CORNER_CLEARANCE):
        cuts += [(c0 + ACTIV_CONT_ENCLOSURE, y), (a1 + ACTIV_CONT_ENCLOSURE, y)]
    return [(x, y, x + CONT_SIZE, y + CONT_SIZE) for x, y in cuts]


def draw_guard_ring(design, box, kind="ptap", net=None):
    """Draw a closed tap ring around box ([[x0, y0], [x1, y1]] in nm) into a laygo2 Design.

    A ptap ring is a loop of Activ under a pSD loop. An ntap ring is a loop of Activ without pSD in an
    NWell that also covers the box. Both carry a Metal1 loop over the Activ and contacts along every side.
    No ring layer enters the box.
    """
    net = net or KINDS.get(kind)
    bounds = ring_bounds(box, kind)
    for side in _loop(bounds["inner"], bounds["outer"]):
        draw.rect(design, side, "Activ", net)
        draw.rect(design, side, "Metal1", net)
    if kind == "ptap":
        for side in _loop(tuple(np.array(box).reshape(4)), bounds["bound"]):
            draw.rect(design, side, "pSD", net)
    else:
        draw.rect(design, bounds["bound"], "NWell", net)
    for cut in contacts(box, kind):
        draw.rect(design, cut, "Cont", net)
    return bounds


def guard_ring(width=5.0, height=5.0, kind="ptap", name=None, tech=None):
    """A ring around a box of width x height um that holds one probe transistor at its centre.

    LVS refuses a cell without a device, and a ring alone is a wire, so the probe (a 1 um / 0.13 um
    sg13_lv_nmos in a ptap ring, sg13_lv_pmos in an ntap ring) gives the cell a device whose body is
    the ring's net. Its D, G and S are labelled on its Metal1 pins.
    """
    tech = tech or sg13.technology()
    box = [[0, 0], [sg13.nm(width), sg13.nm(height)]]
    net = KINDS.get(kind)
    _check(box, kind)
    probe = sg13.mos_template(model=PROBE[kind], tech=tech, **PROBE_SIZE)
    (px0, py0), (px1, py1) = probe.bbox()
    need = (px1 - px0 + 2 * CONTENT_CLEARANCE, py1 - py0 + 2 * CONTENT_CLEARANCE)
    if box[1][0] < need[0] or box[1][1] < need[1]:
        raise RingError(f"box {width:g} um x {height:g} um cannot hold the probe transistor, which needs "
                        f"{need[0] / 1000:g} um x {need[1] / 1000:g} um")

    design = Design(name=name or f"guard_ring_{kind[0]}", libname=sg13.LIBNAME)
    bounds = draw_guard_ring(design, box, kind)
    device = probe.generate(name="M1")
    device.xy = np.array([(box[1][0] - px0 - px1) // 10 * 5, (box[1][1] - py0 - py1) // 10 * 5])
    design.append(device)

    # LABELS
    for pin, port in (("D0", "D"), ("G", "G"), ("S0", "S")):
        draw.pin(design, port, device.pins[pin].xy, "Metal1")
    bottom = _loop(bounds["inner"], bounds["outer"])[0]
    draw.pin(design, net, bottom, "Metal1")
    return design, {"box": box, "kind": kind, "net": net, **bounds}
