"""Bottom-plate switches of the DAC banks with their NAND and NOR drivers and the sampling buffers."""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design

from piers import tech as sg13
from piers.primitives.banks import bank_names, unit_counts
from piers.primitives.guard_ring import CONTENT_CLEARANCE, NWELL_ENCLOSURE, PSD_ENCLOSURE, RING_WIDTH, draw_guard_ring
from piers.tech.draw import Drawing
from piers.tech.gds import TRANSFORMS

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
BITS = 10

# SCHEMATIC SIZES (um)
LENGTH = 0.13
NMOS_UNIT = 0.15  # switch width a capacitor unit
PMOS_UNIT = 0.3
UNITS_PER_FINGER = 16
NAND_WIDTH = 1.0
NOR_NMOS_WIDTH = 0.5
NOR_PMOS_WIDTH = 2.0
BUFFER_NMOS_WIDTH = 2.0
BUFFER_PMOS_WIDTH = 4.0

# RULES (nm)
WIRE = 200  # Mn.a
PIN_WIRE = 300  # port tracks
PAD = 290  # the via cells' pads
PATCH = 500  # a pad-wide stub of Mn.d area
METAL_AREA = 144000  # nm2, Mn.d
DEVICE_GAP = 290  # Act.b with room for a lane between drains
SLOT_PITCH = 1050  # logic devices, via pads of neighbours stay Mn.b apart
SLICE_GAP = 700
# The source strap keeps Mn.b from the gate via of a multi-finger device, whose strap is only 0.26 um tall.
STRAP_LOW = 160  # source strap, from the gate side of the active area
STRAP_HIGH = 670  # drain strap
COLUMN_REACH = STRAP_HIGH + PAD // 2
LOGIC_STRAP = 420  # logic drain straps, from the gate side
BAR = 160  # Metal1 bar joining two series devices
CHANNEL = 2900  # gate strap to gate strap across a channel with two rings
RING_SPAN_P = PSD_ENCLOSURE + RING_WIDTH + PSD_ENCLOSURE
RING_SPAN_N = RING_WIDTH + NWELL_ENCLOSURE
STRAP_VIA_PITCH = 4000
WIDE_BANK = 8  # fingers from which a bank has three drain lanes
UNIT_PITCH = 1100  # single-finger switches side by side
TRACK_PITCH = 500
PG_COLUMN = 150  # NAND output column from the slice's left edge
LANE_PITCH = 510  # two via pads Mn.b apart

SUPPLY_SOURCES = {"N1", "N2", "P1", "P2", "NB", "NC", "ND", "PA", "PB", "PC"}  # by role, XNB9 is NB


class SwitchError(ValueError):
    """The switch cell cannot be drawn as asked."""


def bank_sizes():
    """{bank: (nmos finger um, pmos finger um, fingers)} of the three-way switches, B9 to B0."""
    sizes = {}
    for bank, units in unit_counts(BITS).items():
        if bank == "BT":
            continue
        fingers = max(1, units // UNITS_PER_FINGER)
        sizes[bank] = (round(units * NMOS_UNIT / fingers, 4), round(units * PMOS_UNIT / fingers, 4), fingers)
    return sizes


def _box(xy):
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _mid(a, b):
    return (a + b) // 10 * 5


class _Drawing(Drawing):
    def vertical(self, x, y0, y1, layer, net=None, width=WIRE):
        low, high = min(y0, y1) - PAD // 2, max(y0, y1) + PAD // 2
        if high - low < METAL_AREA // width:
            high = low + -(-METAL_AREA // width // 5) * 5
        self.rect(x - width // 2, low, x + width // 2, high, layer, net)

    def horizontal(self, y, x0, x1, layer, net=None, width=WIRE):
        low, high = min(x0, x1) - PAD // 2, max(x0, x1) + PAD // 2
        if high - low < METAL_AREA // width:
            high = low + -(-METAL_AREA // width // 5) * 5
        self.rect(low, y - width // 2, high, y + width // 2, layer, net)

    def stack(self, x, y, bottom, top, net=None, across=False):
        """A via stack whose pads between two vias are stubs of Mn.d area, along y or, when across is set,
        along x, as on a gate strap."""
        super().stack(x, y, bottom, top, (PATCH, PAD) if across else (PAD, PATCH), net)


class _Row:
    """One row of MOS templates; the base transform faces the gate strap to the row's channel."""

    def __init__(self, design, base, mirrored, y):
        self.design, self.base, self.mirrored, self.y = design, base, mirrored, y
        self.devices = {}

    def place(self, name, template, x, mirror=False):
        """Place template with its active area from x, S0 on the left (or on the right when mirrored)."""
        pins = template.pins()
        width = max(_box(pin.xy)[2] for key, pin in pins.items() if key != "G") + 70
        instance = template.generate(name=name, transform=self.mirrored if mirror else self.base)
        instance.xy = np.array([x + width if mirror else x, self.y])
        self.design.append(instance)
        self.devices[name] = instance
        return instance


def _columns(instance, prefix):
    return [_box(pin.xy) for key, pin in instance.pins.items() if key.startswith(prefix)]


def _centre_x(box):
    x0, _, x1, _ = _box(box) if np.ndim(box) == 2 else box
    return _mid(x0, x1)


def _templates(tech):
    templates = {}

    def get(model, w, ng=1):
        key = (model, w, ng)
        if key not in templates:
            templates[key] = sg13.mos_template(model=model, w=w, l=LENGTH, ng=ng, tech=tech)
        return templates[key]

    return get


def _extent(templates):
    """Reach of templates beyond the row line: (on the S/D side, on the gate side)."""
    far = max(int(t.bbox()[1][1]) for t in templates)
    near = max(-int(t.bbox()[0][1]) for t in templates)
    return far, near


def bit_switches(name="bit_switches", tech=None):
    """Generate the switch cell as a laygo2 Design; returns (design, facts).

    From the bottom up the cell holds the NMOS logic row, the PMOS logic row, the PMOS switch row
    and the NMOS switch row, each in its own ring. Every bank is a slice of all four rows.
    """
    if not isinstance(name, str) or not name:
        raise SwitchError(f"name must be a non-empty string, not {name!r}")
    tech = tech or sg13.technology()
    design = Design(name=name, libname=sg13.LIBNAME)
    draw = _Drawing(design, tech)
    get = _templates(tech)
    sizes = bank_sizes()
    banks = [bank for bank in bank_names(BITS) if bank != "BT"]

    # TEMPLATES
    nand_n, nand_p = get(NMOS, NAND_WIDTH), get(PMOS, NAND_WIDTH)
    nor_n, nor_p = get(NMOS, NOR_NMOS_WIDTH), get(PMOS, NOR_PMOS_WIDTH)
    buffer_n, buffer_p = get(NMOS, BUFFER_NMOS_WIDTH), get(PMOS, BUFFER_PMOS_WIDTH)
    unit_n, unit_p = get(NMOS, NMOS_UNIT), get(PMOS, PMOS_UNIT)
    switch_n = {bank: get(NMOS, wn, ng) for bank, (wn, _, ng) in sizes.items()}
    switch_p = {bank: get(PMOS, wp, ng) for bank, (_, wp, ng) in sizes.items()}

    # ROW HEIGHTS
    logic_n = _extent([nand_n, nor_n, buffer_n])
    logic_p = _extent([nand_p, nor_p, buffer_p])
    upper_p = _extent(list(switch_p.values()) + [unit_p])
    upper_n = _extent(list(switch_n.values()) + [unit_n])

    y_logic_n = RING_SPAN_P + CONTENT_CLEARANCE + logic_n[0]
    y_logic_p = y_logic_n + CHANNEL
    ntap_low_top = y_logic_p + logic_p[0] + CONTENT_CLEARANCE + RING_SPAN_N
    y_switch_p = ntap_low_top + RING_SPAN_N + CONTENT_CLEARANCE + upper_p[0]
    y_switch_n = y_switch_p + CHANNEL
    top = y_switch_n + upper_n[0] + CONTENT_CLEARANCE + RING_SPAN_P

    gate_reach = -_mid(*_box(nand_n.pins()["G"].xy)[1::2])
    gate_logic_n, gate_logic_p = y_logic_n + gate_reach, y_logic_p - gate_reach
    tracks_logic = {net: gate_logic_n + 555 + k * TRACK_PITCH for k, net in enumerate(("BIT", "SBN", "SB"))}
    tracks_switch = {"SBN": y_switch_p + 1095, "SB": y_switch_p + 1795}
    # NG jogs below PG: the PG lane leaves the logic left of every NG lane, so the two never run side by side
    jogs = {"NG": ntap_low_top - 300, "PG": ntap_low_top + 300}

    rows = {
        "logic_n": _Row(design, "MX", "R180", y_logic_n),
        "logic_p": _Row(design, "R0", "MY", y_logic_p),
        "switch_p": _Row(design, "MX", "R180", y_switch_p),
        "switch_n": _Row(design, "R0", "MY", y_switch_n),
    }
    ln, lp, sp, sn = rows["logic_n"], rows["logic_p"], rows["switch_p"], rows["switch_n"]

    x_ring = NWELL_ENCLOSURE + RING_WIDTH
    x = x_ring + CONTENT_CLEARANCE
    gate_stubs = []  # (x, net, track in the logic channel)
    lanes = {}
    bottom_pins, top_pins = {}, {}

    # CONTROL SLICE
    # SMPB rises on the left, the two inverters follow, and the BT switch sits beside them in the
    # switch rows, where VIN also rises.
    smpb_x = x + 300
    slot_a, slot_b = x + 700, x + 700 + SLOT_PITCH
    n1 = ln.place("XN1", buffer_n, slot_a)
    p1 = lp.place("XP1", buffer_p, slot_a)
    n2 = ln.place("XN2", buffer_n, slot_b, mirror=True)
    p2 = lp.place("XP2", buffer_p, slot_b, mirror=True)
    sbn_x = _centre_x(n1.pins["D0"].xy)
    sb_x = _centre_x(n2.pins["D0"].xy)
    gate_stubs += [(_centre_x(n1.pins["G"].xy), "SMPB", "BIT"), (_centre_x(n2.pins["G"].xy), "SBN", "SBN")]
    smpb_track = (smpb_x, _centre_x(n1.pins["G"].xy))

    bt_x = x + 2600
    nvt = sn.place("XNVT", unit_n, bt_x)
    nst = sn.place("XNST", unit_n, bt_x + UNIT_PITCH, mirror=True)
    pvt = sp.place("XPVT", unit_p, bt_x)
    bt_lane = _mid(_centre_x(nvt.pins["D0"].xy), _centre_x(nst.pins["D0"].xy))
    vin_x = _centre_x(nvt.pins["S0"].xy)
    switch_gates = [(nvt, "SB"), (nst, "SBN"), (pvt, "SBN")]
    bank_straps = {"BT": {"n": [nvt, nst], "p": [pvt], "lane": bt_lane, "extra": []}}
    x = bt_x + 2 * UNIT_PITCH + SLICE_GAP

    # BANK SLICES
    logic = {}
    for bank in banks:
        tn, tp, ng = switch_n[bank], switch_p[bank], sizes[bank][2]
        k = bank[1:]
        width = max(_box(pin.xy)[2] for key, pin in tn.pins().items() if key != "G") + 70
        # A narrow pair moves left until the PS gate sits over the NAND output column.
        gate_offset = _centre_x(tp.pins()["G"].xy)
        shift = PG_COLUMN - gate_offset if gate_offset - PG_COLUMN < LANE_PITCH else 0
        left = x + shift
        nv = sn.place(f"XNV{k}", tn, left)
        ns = sn.place(f"XNS{k}", tn, left + width + DEVICE_GAP, mirror=True)
        ps = sp.place(f"XPS{k}", tp, left)
        pv = sp.place(f"XPV{k}", tp, left + width + DEVICE_GAP, mirror=True)
        drains = sorted(_centre_x(box) for box in _columns(nv, "D") + _columns(ns, "D"))
        inner = [d for d in drains if d <= left + width][-1], [d for d in drains if d > left + width][0]
        lane = _mid(*inner)
        # wide banks get more drain lanes, at the quarter points clear of the gate lanes
        extra = [] if ng < WIDE_BANK else [left + width // 20 * 5, left + width + DEVICE_GAP + 3 * width // 20 * 5]
        bank_straps[bank] = {"n": [nv, ns], "p": [ps, pv], "lane": lane, "extra": extra}
        switch_gates += [(nv, "SB"), (pv, "SBN")]
        lanes[bank] = {"PG": _box(ps.pins["G"].xy), "NG": _box(ns.pins["G"].xy)}

        # NAND and NOR, four slots of paired NMOS and PMOS
        slots = [x + i * SLOT_PITCH for i in range(4)]
        devices = {
            "NA": ln.place(f"XNA{k}", nand_n, slots[0], mirror=True),
            "PA": lp.place(f"XPA{k}", nand_p, slots[0], mirror=True),
            "NB": ln.place(f"XNB{k}", nand_n, slots[1], mirror=True),
            "PB": lp.place(f"XPB{k}", nand_p, slots[1]),
            "ND": ln.place(f"XND{k}", nor_n, slots[2], mirror=True),
            "PD": lp.place(f"XPD{k}", nor_p, slots[2], mirror=True),
            "NC": ln.place(f"XNC{k}", nor_n, slots[3]),
            "PC": lp.place(f"XPC{k}", nor_p, slots[3], mirror=True),
        }
        logic[bank] = devices
        for key, net in (("NA", f"BIT{k}"), ("NB", "SBN"), ("ND", "SB"), ("NC", f"BIT{k}")):
            gate_stubs.append((_centre_x(devices[key].pins["G"].xy), net, "BIT" if net.startswith("BIT") else net))
        bottom_pins[f"BIT{k}"] = _centre_x(devices["NB"].pins["D0"].xy)
        x += max(shift + 2 * width + DEVICE_GAP, slots[3] - x + 810) + SLICE_GAP

    x_end = x - SLICE_GAP + CONTENT_CLEARANCE

    # RINGS
    def row_box(row, far, near, up):
        y = row.y
        if up:  # S/D side up
            return [[x_ring, y - near - CONTENT_CLEARANCE], [x_end, y + far + CONTENT_CLEARANCE]]
        return [[x_ring, y - far - CONTENT_CLEARANCE], [x_end, y + near + CONTENT_CLEARANCE]]

    ring_boxes = {
        "logic_n": (row_box(ln, *logic_n, False), "ptap"),
        "logic_p": (row_box(lp, *logic_p, True), "ntap"),
        "switch_p": (row_box(sp, *upper_p, False), "ntap"),
        "switch_n": (row_box(sn, *upper_n, True), "ptap"),
    }
    rings = {key: draw_guard_ring(design, box, kind) for key, (box, kind) in ring_boxes.items()}

    def side(ring, where):
        inner, outer = rings[ring]["inner"], rings[ring]["outer"]
        return {"bottom": _mid(outer[1], inner[1]), "top": _mid(inner[3], outer[3])}[where]

    vss_low, vss_high = side("logic_n", "bottom"), side("switch_n", "top")
    vdd_low, vdd_high = side("logic_p", "top"), side("switch_p", "bottom")

    # one pSD over each PMOS row, as the implants of neighbours would stand closer than pSD.b
    for row in (lp, sp):
        implants = [_placed_layer(tech, instance, "pSD") for instance in row.devices.values()]
        draw.rect(min(b[0] for b in implants), min(b[1] for b in implants),
                  max(b[2] for b in implants), max(b[3] for b in implants), "pSD")

    # SUPPLY COLUMNS
    def to_ring(column, y, net):
        draw.rect(column[0], min(y, column[1]), column[2], max(y, column[3]), "Metal1", net)

    for instance in ln.devices.values():
        for column in _sources(instance):
            to_ring(column, vss_low, "VSS")
    for instance in lp.devices.values():
        for column in _sources(instance):
            to_ring(column, vdd_low, "VDD")

    # SWITCH ROWS
    # Source strap (VIN) near the gate, drain strap (B) above it, both on Metal2 across the columns.
    for row, sign in ((sn, 1), (sp, -1)):
        vin_y = row.y + sign * STRAP_LOW
        b_y = row.y + sign * STRAP_HIGH
        vin_columns = []
        for device, instance in row.devices.items():
            role = device[1:3]
            for column in _columns(instance, "S") + _columns(instance, "D"):
                reach = row.y + sign * COLUMN_REACH
                if (sign > 0 and column[3] < reach) or (sign < 0 and column[1] > reach):
                    draw.rect(column[0], min(column[1], reach), column[2], max(column[3], reach), "Metal1")
            for column in _columns(instance, "S"):
                if role in ("NS", "PS"):
                    net = "VSS" if role == "NS" else "VDD"
                    to_ring(column, vss_high if role == "NS" else vdd_high, net)
                else:
                    vin_columns.append(_centre_x(column))
                    draw.via("via1", _centre_x(column), vin_y)
        draw.horizontal(vin_y, min(vin_columns), max(vin_columns), "Metal2", "VIN", width=PAD)
        for bank, straps in bank_straps.items():
            xs = [straps["lane"]] + straps["extra"]
            for instance in straps["n" if row is sn else "p"]:
                for column in _columns(instance, "D"):
                    draw.via("via1", _centre_x(column), b_y)
                    xs.append(_centre_x(column))
            draw.horizontal(b_y, min(xs), max(xs), "Metal2", bank, width=PAD)

    # B lanes: Metal4 from the PMOS drain strap to the NMOS one, Metal3 from there to the top edge
    b_low, b_high = y_switch_p - STRAP_HIGH, y_switch_n + STRAP_HIGH
    for bank, straps in bank_straps.items():
        lane = straps["lane"]
        draw.stack(lane, b_low, "Metal2", "Metal4", bank)
        draw.via("via2", lane, b_high)
        draw.via("via3", lane, b_high)
        draw.vertical(lane, b_low, b_high, "Metal4", bank)
        draw.rect(lane - PIN_WIRE // 2, b_high - PAD // 2, lane + PIN_WIRE // 2, top, "Metal3", bank)
        top_pins[bank] = lane
        for extra in straps["extra"]:
            draw.stack(extra, b_low, "Metal2", "Metal4", bank)
            draw.stack(extra, b_high, "Metal2", "Metal4", bank)
            draw.vertical(extra, b_low, b_high, "Metal4", bank)

    # switch gates on SB and SBN in the switch channel
    for instance, net in switch_gates:
        gate = _box(instance.pins["G"].xy)
        gx, gy = _centre_x(gate), _mid(gate[1], gate[3])
        draw.via("via1", gx, gy)
        draw.via("via2", gx, tracks_switch[net])
        draw.vertical(gx, gy, tracks_switch[net], "Metal2", net)

    # VIN rises in the control slice from the bottom edge
    vin_join = vss_low + 700
    draw.rect(vin_x - PIN_WIRE // 2, 0, vin_x + PIN_WIRE // 2, vin_join + PAD // 2, "Metal3", "VIN")
    draw.via("via3", vin_x, vin_join)
    draw.stack(vin_x, y_switch_p - STRAP_LOW, "Metal2", "Metal4", "VIN")
    draw.stack(vin_x, y_switch_n + STRAP_LOW, "Metal2", "Metal4", "VIN")
    draw.vertical(vin_x, vin_join, y_switch_n + STRAP_LOW, "Metal4", "VIN")
    bottom_pins["VIN"] = vin_x

    # LOGIC ROWS
    for bank, devices in logic.items():
        k = bank[1:]
        n_y, p_y = y_logic_n - LOGIC_STRAP, y_logic_p + LOGIC_STRAP
        # NX joins NA and NB, PY joins PD and PC, at the far ends of their columns
        for left, right, net, row_y, sign in (("NA", "NB", f"NX{k}", y_logic_n, -1), ("PD", "PC", f"PY{k}", y_logic_p, 1)):
            a = _columns(devices[left], "S")[0]
            b = _columns(devices[right], "D")[0]
            if sign < 0:
                end = min(a[1], b[1])
                draw.rect(a[0], end, b[2], end + BAR, "Metal1", net)
            else:
                end = max(a[3], b[3])
                draw.rect(a[0], end - BAR, b[2], end, "Metal1", net)
        pg_n = _centre_x(_columns(devices["NA"], "D")[0])
        pg_p = [_centre_x(_columns(devices[key], "D")[0]) for key in ("PA", "PB")]
        ng_n = [_centre_x(_columns(devices[key], "D")[0]) for key in ("ND", "NC")]
        ng_p = _centre_x(_columns(devices["PD"], "D")[0])
        for xs, y in ((pg_p, p_y), (ng_n, n_y)):
            for column_x in xs:
                draw.via("via1", column_x, y)
            draw.horizontal(y, min(xs), max(xs), "Metal2")
        draw.stack(pg_n, n_y, "Metal1", "Metal4", f"PG{k}")
        draw.stack(pg_n, p_y, "Metal2", "Metal4", f"PG{k}")
        draw.stack(ng_p, n_y, "Metal2", "Metal4", f"NG{k}")
        draw.stack(ng_p, p_y, "Metal1", "Metal4", f"NG{k}")
        if ng_p != ng_n[0]:
            raise SwitchError(f"{bank}: the NOR outputs of the two logic rows are not aligned")
        # PG and NG jog in the channel between the PMOS rings to the gate of PS and NS
        for net, low_x in (("PG", pg_n), ("NG", ng_p)):
            gate, jog = lanes[bank][net], jogs[net]
            # the lane stays straight when it already crosses the gate strap
            if gate[0] + PAD // 2 <= low_x <= gate[2] - PAD // 2:
                high_x = low_x
            else:
                high_x = _centre_x(gate)
            if 0 < abs(high_x - low_x) < LANE_PITCH:
                raise SwitchError(f"{bank}: the {net} jog is {abs(high_x - low_x)} nm long, under {LANE_PITCH} nm")
            draw.vertical(low_x, n_y, jog, "Metal4", f"{net}{k}")
            draw.via("via3", low_x, jog)
            draw.horizontal(jog, low_x, high_x, "Metal3", f"{net}{k}", width=PAD)
            draw.via("via3", high_x, jog)
            gate_y = _mid(gate[1], gate[3])
            draw.stack(high_x, gate_y, "Metal1", "Metal4", f"{net}{k}", across=True)
            draw.vertical(high_x, jog, gate_y, "Metal4", f"{net}{k}")

        # BIT rises from the bottom edge to the lowest logic track
        bit_x = bottom_pins[f"BIT{k}"]
        draw.rect(bit_x - PIN_WIRE // 2, 0, bit_x + PIN_WIRE // 2, tracks_logic["BIT"] + WIRE // 2, "Metal3", f"BIT{k}")

    # buffer outputs: Metal4 lanes from the NMOS drain to both channels
    for lane_x, net in ((sbn_x, "SBN"), (sb_x, "SB")):
        draw.stack(lane_x, y_logic_n - LOGIC_STRAP, "Metal1", "Metal4", net)
        draw.stack(lane_x, y_logic_p + LOGIC_STRAP, "Metal1", "Metal4", net)
        draw.via("via3", lane_x, tracks_logic[net])
        draw.via("via3", lane_x, tracks_switch[net])
        draw.vertical(lane_x, y_logic_n - LOGIC_STRAP, tracks_switch[net], "Metal4", net)
    draw.rect(smpb_x - PIN_WIRE // 2, 0, smpb_x + PIN_WIRE // 2, tracks_logic["BIT"] + WIRE // 2, "Metal3", "SMPB")
    draw.horizontal(tracks_logic["BIT"], smpb_track[0], smpb_track[1], "Metal3", "SMPB")
    bottom_pins["SMPB"] = smpb_x

    # logic gates: one Metal2 stub joins the NMOS and PMOS gate of a slot
    bit_spans = {}
    for gx, net, track in gate_stubs:
        draw.via("via1", gx, gate_logic_n)
        draw.via("via1", gx, gate_logic_p)
        draw.vertical(gx, gate_logic_n, gate_logic_p, "Metal2", net)
        draw.via("via2", gx, tracks_logic[track])
        if net.startswith("BIT"):
            bit_spans.setdefault(net, []).append(gx)
    for net, xs in bit_spans.items():
        xs = xs + [bottom_pins[net]]
        draw.horizontal(tracks_logic["BIT"], min(xs), max(xs), "Metal3", net)
    for net in ("SBN", "SB"):
        draw.horizontal(tracks_logic[net], x_ring + CONTENT_CLEARANCE, x_end - CONTENT_CLEARANCE, "Metal3", net)
        draw.horizontal(tracks_switch[net], x_ring + CONTENT_CLEARANCE, x_end - CONTENT_CLEARANCE, "Metal3", net)

    # SUPPLY STRAPS
    right = x_end + RING_WIDTH + NWELL_ENCLOSURE
    for y, net in ((vss_low, "VSS"), (vss_high, "VSS"), (vdd_low, "VDD"), (vdd_high, "VDD")):
        draw.rect(0, y - PAD // 2, right, y + PAD // 2, "Metal2", net)
        for via_x in range(x_ring - RING_WIDTH // 2, x_end + RING_WIDTH // 2 + 1, STRAP_VIA_PITCH):
            draw.via("via1", _mid(via_x, via_x), y)
        draw.via("via1", x_end + RING_WIDTH // 2, y)
    for ring_x in (x_ring - RING_WIDTH // 2, x_end + RING_WIDTH // 2):
        draw.rect(ring_x - RING_WIDTH // 2, vdd_low, ring_x + RING_WIDTH // 2, vdd_high, "Metal1", "VDD")
        draw.stack(ring_x, vss_low, "Metal2", "Metal4", "VSS", across=True)
        draw.stack(ring_x, vss_high, "Metal2", "Metal4", "VSS", across=True)
        draw.vertical(ring_x, vss_low, vss_high, "Metal4", "VSS")

    # PORTS
    for net, pin_x in top_pins.items():
        draw.pin(net, (pin_x - PIN_WIRE // 2, top - 1000, pin_x + PIN_WIRE // 2, top), "Metal3")
    for net, pin_x in bottom_pins.items():
        draw.pin(net, (pin_x - PIN_WIRE // 2, 0, pin_x + PIN_WIRE // 2, 1000), "Metal3")
    for net, ring, where in (("VSS", "logic_n", "bottom"), ("VDD", "logic_p", "top")):
        inner, outer = rings[ring]["inner"], rings[ring]["outer"]
        y0, y1 = (outer[1], inner[1]) if where == "bottom" else (inner[3], outer[3])
        draw.pin(net, (outer[0], y0, outer[2], y1), "Metal1")

    bound = (0, 0, right, top)
    facts = {"bound": bound, "top_pins": top_pins, "bottom_pins": bottom_pins,
             "straps": {"VSS": ("Metal2", [vss_low, vss_high]), "VDD": ("Metal2", [vdd_low, vdd_high])},
             "rings": rings, "rows": {key: row.y for key, row in rows.items()}}
    return design, facts


def _placed_layer(tech, instance, name):
    """Bounding box of one layer of a placed template, in the cell's coordinates."""
    layout = tech.bridge.layout
    box = db.Region(layout.cell(instance.cellname).shapes(layout.find_layer(*sg13.layer(name)))).bbox()
    turns, mirrored = TRANSFORMS[instance.transform]
    placed = db.Trans(turns, mirrored, *(int(value) for value in instance.xy)) * box
    return placed.left, placed.bottom, placed.right, placed.top


def _sources(instance):
    """Source columns of a logic device that sit on its row's supply."""
    return _columns(instance, "S") if instance.name[1:3] in SUPPLY_SOURCES else []
