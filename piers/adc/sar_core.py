"""ADC core: the capacitor array with its top-plate exit, bank switches, VCM divider, servo and buffer, hold capacitor
and comparator."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from piers import tech as sg13
from piers.adc.bit_switches import bit_switches
from piers.adc.strongarm import strongarm
from piers.adc.vcm_buffer import vcm_buffer
from piers.adc.vcm_servo import vcm_servo
from piers.primitives.banks import bank_names
from piers.primitives.cc_cap_array import EXIT_REACH, cc_cap_array
from piers.primitives.guard_ring import ring_bounds
from piers.primitives.rppd_ladder import rppd_ladder
from piers.tech.draw import Drawing

BITS = 10
# Hold capacitor: cap_cmim plates (w, l in um) as large in all as the top plate. MIM.g limits one device
# to 5625 um2, so two plates lie over the ladder and one over the comparator.
HOLD_PLATES = ((47.5, 69.3), (47.5, 69.3))
HOLD_CORNER_UM = 29.6
PORTS = ("VIN", "VCMT", "SMPT", "SMPB", *(f"BIT{k}" for k in range(BITS - 1, -1, -1)), "CLKC", "OUTP", "OUTN",
         "VDD", "VSS")
PROBES = ("TOP", "HOLD", "VCM")

# FLOORPLAN (nm, array origin)
# Bank channel below the array: a Metal3 riser left of the array for each bank bus, a Metal2 track
# under the buses, and the switch cell's Metal3 pin rising to that track.
RISER_FIRST = -3000
RISER_PITCH = 700
BUS_EXTENSION = 300  # bus past its riser
CHANNEL_GAP = 1000  # lowest bus edge to the first channel track
CHANNEL_PITCH = 700
SWITCH_GAP = 1000  # last channel track to the top of the switch cell
# Top region: blocks stand on BLOCK_Y, above a channel with the supply rails and the TOP and HOLD tracks.
BLOCK_Y = 150000
EXIT_VIA_Y = 141300  # TOP via stack, on the exit strap past the frame
VSS_RAIL_Y = 144500  # Metal4
TOP_TRACK_Y = 146000  # Metal3
VDD_RAIL_Y = 147000  # Metal5
HOLD_TRACK_Y = 148000  # Metal2
RAIL_WIDTH = 1500
BLOCK_SPACE = 6000  # buffer to comparator, room for the HOLD, TOP and supply risers
HOLD_RISER_GAP = 1500  # buffer edge to the HOLD riser
TOP_RISER_GAP = 1500  # HOLD riser to the TOP riser
INP_VIA_X = 1500  # on the comparator's INP strap, comparator coordinates
INN_VIA_X = 3000
STRAP_Y = {"INP": -350, "INN": 4350}
LADDER_SPACE = 4000  # ladder to buffer
LB_TRACK_UP = 1300  # above the ladder's pins, Metal4
VCMT_TRACK_UP = 2050  # Metal4
LT_TRACK_UP = 2800  # Metal5
SERVO_GAP = 1000  # buffer's VDD strap to the servo's VSS strap
SERVO_VSS_INSET = 1000  # servo VSS drops inside the buffer's supply drops
HOLD_CAP_GAP = 6000  # comparator top to the hold plate over it
HOLD_CAP_X = 106000  # left Metal5 edge of the hold plate over the comparator
HOLD_VIA_X_GAP = 2400  # HOLD stack centre left of the plate's Metal5
PLATE_SPACE = 1000  # Metal5 of the hold plates to other Metal5, past the space of Mn.f
HOLD_STRAP_DOWN = 3000  # TopMetal1 strap of the plates, below their top MIM edge
HOLD_STRAP_WIDTH = 2000
TRUNK_VSS_X = -31000  # Metal4
TRUNK_VDD_X = -34000  # Metal5
TRUNK_WIDTH = 2000
ARRAY_TIE_Y = 60000  # Metal4 from the VSS trunk to the array's shield
ARRAY_SHIELD_X = -500
WIDE = 1000  # TOP wiring
TRACK = 300
PAD = 290
LANDING = 1640  # Metal4 and Metal5 pads of the TOP and HOLD stacks
STACK_PAD = 500  # a via pad this tall has the 0.144 um2 of Mn.d
CUT = 190
BAR = 200  # Metal2 over the comparator's 0.26 um gate straps, clear of the Metal2 straps 0.22 um away
BAR_REACH = 615  # the bar's length past the Via1 cut centre, for Mn.d
VIA2_STEP = 400  # Via2 beside the Via1 cut on the bar


class CoreError(ValueError):
    """The core cannot be drawn as it stands."""


def _box(xy):
    values = np.asarray(xy, dtype=int).reshape(-1).tolist()
    if len(values) != 4:
        raise CoreError(f"expected a box, got {xy!r}")
    x0, y0, x1, y1 = values
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _centre(xy):
    x0, y0, x1, y1 = _box(xy)
    return (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5


class _Core(Drawing):
    def __init__(self, name, tech):
        super().__init__(Design(name=name, libname=sg13.LIBNAME), tech)

    def vertical(self, x, y0, y1, layer, width=TRACK, net=None):
        self.rect(x - width // 2, min(y0, y1) - PAD // 2, x + width // 2, max(y0, y1) + PAD // 2, layer, net)

    def horizontal(self, y, x0, x1, layer, width=TRACK, net=None):
        self.rect(min(x0, x1) - PAD // 2, y - width // 2, max(x0, x1) + PAD // 2, y + width // 2, layer, net)

    def stack(self, x, y, low, high):
        """A via stack with a pad of Mn.d area on each metal between its vias."""
        super().stack(x, y, low, high, (PAD, STACK_PAD))

    def absorb(self, other, dx, dy, prefix):
        """Copy the shapes and instances of other, moved by (dx, dy); its pins are returned, not copied."""
        shift = np.array([dx, dy])
        for rect in other.rects.values():
            copy = Rect(xy=np.asarray(rect.xy) + shift, layer=list(rect.layer), netname=rect.netname,
                        hextension=rect.hextension, vextension=rect.vextension)
            self.design.append(copy)
        for key, instance in list(other.instances.items()):
            instance.name = f"{prefix}{key}"
            instance.xy = np.asarray(instance.xy) + shift
            self.design.append(instance)
        return {key: _box(np.asarray(pin.xy) + shift) for key, pin in other.pins.items()}


def sar_core(name="sar_core", tech=None):
    """Generate the ADC core as a laygo2 Design; returns (design, facts).

    The array sits at the origin with its bank buses below it and its TOP strap leaving upward. The
    bank switches stand under the buses, and a channel of Metal2 tracks joins each switch to its bus
    through a riser left of the array. The VCM buffer, the comparator and one hold plate stand over
    the array, the VCM servo on the buffer, and the ladder left of the buffer under the two other hold
    plates. VSS runs on Metal4 and VDD on Metal5, in trunks left of everything and in rails under the
    top blocks.
    """
    tech = tech or sg13.technology()
    core = _Core(name, tech)
    banks = bank_names(BITS)

    # ARRAY
    array, array_facts = cc_cap_array(bits=BITS, top_exit=True, name=f"{name}_dac", tech=tech)
    array_pins = core.absorb(array, 0, 0, "dac_")
    exit_x = _centre(array_facts["top_exit"])[0]
    exit_top = _box(array_facts["top_exit"])[3]
    if not exit_top - EXIT_REACH < EXIT_VIA_Y - LANDING // 2 < EXIT_VIA_Y + LANDING // 2 <= exit_top:
        raise CoreError(f"the TOP via stack at y = {EXIT_VIA_Y} nm is not on the exit strap between the frame "
                        f"({exit_top - EXIT_REACH} nm) and its end ({exit_top} nm)")
    array_left = min(box[0] for box in array_pins.values())

    # BANK SWITCHES
    switches, switch_facts = bit_switches(name=f"{name}_switches", tech=tech)
    sx0, _, sx1, sy1 = switch_facts["bound"]
    bus = {bank: _box(array_pins[bank]) for bank in banks}
    lowest_bus = min(box[1] for box in bus.values())
    track_y = {bank: lowest_bus - CHANNEL_GAP - CHANNEL_PITCH * index for index, bank in enumerate(banks)}
    switch_top = min(track_y.values()) - SWITCH_GAP
    switch_dx = exit_x - (sx0 + sx1) // 10 * 5
    switch_dy = switch_top - sy1
    switch_pins = core.absorb(switches, switch_dx, switch_dy, "sw_")
    for index, bank in enumerate(banks):
        riser = RISER_FIRST - RISER_PITCH * index
        bus_y = (bus[bank][1] + bus[bank][3]) // 2
        core.rect(riser - BUS_EXTENSION, bus[bank][1], array_left, bus[bank][3], "Metal2", bank)
        core.via("via2", riser, bus_y)
        core.vertical(riser, track_y[bank], bus_y, "Metal3", net=bank)
        core.via("via2", riser, track_y[bank])
        pin_x = _centre(switch_pins[bank])[0]
        core.horizontal(track_y[bank], riser, pin_x, "Metal2", net=bank)
        core.via("via2", pin_x, track_y[bank])
        core.vertical(pin_x, switch_pins[bank][3] - PAD // 2, track_y[bank], "Metal3", net=bank)

    # TOP PLATE EXIT
    core.via("topvia1", exit_x, EXIT_VIA_Y)
    core.rect(exit_x - LANDING // 2, EXIT_VIA_Y - LANDING // 2, exit_x + LANDING // 2, EXIT_VIA_Y + LANDING // 2, "Metal5", "TOP")
    core.via("via4", exit_x, EXIT_VIA_Y)
    core.rect(exit_x - LANDING // 2, EXIT_VIA_Y - LANDING // 2, exit_x + LANDING // 2, EXIT_VIA_Y + LANDING // 2, "Metal4", "TOP")
    core.via("via3", exit_x, EXIT_VIA_Y)

    # VCM BUFFER
    buffer, buffer_facts = vcm_buffer(name=f"{name}_buffer", tech=tech)
    bx0, by0, bx1, by1 = buffer_facts["bound"]
    buffer_reference = {key: _box(pin.xy) for key, pin in buffer.pins.items()}
    buffer_dx = exit_x - _centre(buffer_reference["TOP"])[0]
    buffer_dy = BLOCK_Y - by0
    buffer_pins = core.absorb(buffer, buffer_dx, buffer_dy, "buf_")
    buffer_box = (bx0 + buffer_dx, by0 + buffer_dy, bx1 + buffer_dx, by1 + buffer_dy)
    top_pin = buffer_pins["TOP"]
    core.vertical(exit_x, EXIT_VIA_Y, top_pin[1] + PAD, "Metal3", width=WIDE, net="TOP")

    # VCM SERVO
    servo, servo_facts = vcm_servo(name=f"{name}_servo", tech=tech)
    vx0, vy0, vx1, vy1 = _box(servo_facts["bound"])
    if (vx0, vx1) != (bx0, bx1):
        raise CoreError(f"the servo spans x = {vx0} to {vx1} nm, not the buffer's {bx0} to {bx1} nm")
    servo_dx = buffer_dx
    servo_dy = buffer_box[3] + SERVO_GAP - vy0
    core.absorb(servo, servo_dx, servo_dy, "srv_")
    servo_box = (vx0 + servo_dx, vy0 + servo_dy, vx1 + servo_dx, vy1 + servo_dy)
    servo_shift = (servo_dx, servo_dy, servo_dx, servo_dy)
    servo_pins = {net: _box(np.add(_box(xy), servo_shift)) for net, (_, xy) in servo_facts["pins"].items()}

    # GP and GN across the gap
    for net in ("GP", "GN"):
        x = _centre(buffer_pins[net])[0]
        if x != _centre(servo_pins[net])[0]:
            raise CoreError(f"the servo's {net} pin at x = {_centre(servo_pins[net])[0]} nm is not over the "
                            f"buffer's at x = {x} nm")
        pin_y = buffer_pins[net][3] - PAD // 2
        core.via("via3", x, pin_y)
        core.vertical(x, pin_y, _centre(servo_pins[net])[1], "Metal4", net=net)

    # VCM from the buffer's channel track
    vcm_x = _centre(servo_pins["VCM"])[0]
    vcm_y = buffer_facts["tracks"]["VCM"] + buffer_dy
    local_x, local_y = vcm_x - buffer_dx, vcm_y - buffer_dy
    vcm_wires = [_box(rect.xy) for rect in buffer.rects.values() if rect.layer[0] == "Metal3" and rect.netname == "VCM"]
    if not any(x0 + PAD // 2 <= local_x <= x1 - PAD // 2 and y0 < local_y < y1 for x0, y0, x1, y1 in vcm_wires):
        raise CoreError(f"the servo's VCM pin at x = {vcm_x} nm is not over the buffer's VCM track")
    core.via("via3", vcm_x, vcm_y)
    core.vertical(vcm_x, vcm_y, _centre(servo_pins["VCM"])[1], "Metal4", net="VCM")

    # COMPARATOR
    comparator, comparator_facts = strongarm(name=f"{name}_comparator", tech=tech)
    cx0, cy0, cx1, cy1 = comparator_facts["bound"]
    comparator_dx = buffer_box[2] + BLOCK_SPACE - cx0
    comparator_dy = BLOCK_Y - cy0
    comparator_pins = core.absorb(comparator, comparator_dx, comparator_dy, "cmp_")
    comparator_box = (cx0 + comparator_dx, cy0 + comparator_dy, cx1 + comparator_dx, cy1 + comparator_dy)
    hold_x = buffer_box[2] + HOLD_RISER_GAP
    top_x = hold_x + TOP_RISER_GAP
    vss_x = top_x + TOP_RISER_GAP
    vdd_x = vss_x + (comparator_box[0] - vss_x) // 10 * 5

    # Comparator inputs. A via cell's pads would overhang the 0.26 um gate straps and come too close to
    # the pair's Metal2 straps, so the cuts are drawn on a narrow Metal2 bar, Via2 beside Via1.
    inputs = {}
    for port, via_x in (("INP", INP_VIA_X), ("INN", INN_VIA_X)):
        x, y = via_x + comparator_dx, STRAP_Y[port] + comparator_dy
        strap = comparator_pins[port]
        if not (strap[0] + PAD <= x <= strap[2] - PAD and strap[1] < y < strap[3]):
            raise CoreError(f"the {port} via at ({x}, {y}) is off the comparator's gate strap {strap}")
        core.rect(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2, "Via1")
        core.rect(x - PAD // 2, y - BAR // 2, x + BAR_REACH, y + BAR // 2, "Metal2", {"INP": "TOP", "INN": "HOLD"}[port])
        core.rect(x + VIA2_STEP - CUT // 2, y - CUT // 2, x + VIA2_STEP + CUT // 2, y + CUT // 2, "Via2")
        inputs[port] = (x + VIA2_STEP, y)

    # TOP to the buffer and the comparator
    core.horizontal(TOP_TRACK_Y, exit_x, top_x, "Metal3", width=WIDE // 2, net="TOP")
    core.vertical(top_x, TOP_TRACK_Y, inputs["INP"][1], "Metal3", width=WIDE // 2, net="TOP")
    core.horizontal(inputs["INP"][1], top_x, inputs["INP"][0], "Metal3", width=WIDE // 2, net="TOP")

    # HOLD to the buffer, the comparator and the hold capacitor
    hold_pin_x = _centre(buffer_pins["HOLD"])[0]
    core.horizontal(HOLD_TRACK_Y, hold_pin_x, hold_x, "Metal2", net="HOLD")
    core.via("via2", hold_pin_x, HOLD_TRACK_Y)
    core.vertical(hold_pin_x, HOLD_TRACK_Y, buffer_pins["HOLD"][1] + PAD, "Metal3", width=buffer_pins["HOLD"][2] - buffer_pins["HOLD"][0], net="HOLD")
    core.via("via2", hold_x, HOLD_TRACK_Y)
    core.vertical(hold_x, HOLD_TRACK_Y, inputs["INN"][1], "Metal3", net="HOLD")
    core.horizontal(inputs["INN"][1], hold_x, inputs["INN"][0], "Metal3", net="HOLD")

    # HOLD CAPACITOR
    capacitor = tech.pcell_template("cmim", {"w": f"{HOLD_CORNER_UM:g}u", "l": f"{HOLD_CORNER_UM:g}u"})
    (kx0, ky0), (kx1, ky1) = np.asarray(capacitor.bbox(), dtype=int).tolist()
    cap_y = comparator_box[3] + HOLD_CAP_GAP
    instance = capacitor.generate(name="CH")
    cap_dx, cap_dy = HOLD_CAP_X - kx0, cap_y - ky0
    instance.xy = np.array([cap_dx, cap_dy])
    core.design.append(instance)
    cap_box = (kx0 + cap_dx, ky0 + cap_dy, kx1 + cap_dx, ky1 + cap_dy)
    hold_via_y = (cap_box[1] + cap_box[3]) // 10 * 5
    hold_via_x = cap_box[0] - HOLD_VIA_X_GAP
    if hold_via_x - LANDING // 2 < servo_box[2]:
        raise CoreError(f"the servo's right edge at x = {servo_box[2]} nm runs into the HOLD stack at "
                        f"x = {hold_via_x} nm")
    core.rect(hold_via_x - LANDING // 2, hold_via_y - LANDING // 2, cap_box[0] + LANDING + 1000, hold_via_y + LANDING // 2,
              "TopMetal1", "HOLD")
    core.via("topvia1", hold_via_x, hold_via_y)
    core.rect(hold_via_x - LANDING // 2, hold_via_y - LANDING // 2, hold_via_x + LANDING // 2, hold_via_y + LANDING // 2,
              "Metal5", "HOLD")
    core.via("via4", hold_via_x, hold_via_y)
    core.rect(hold_via_x - LANDING // 2, hold_via_y - LANDING // 2, hold_via_x + LANDING // 2, hold_via_y + LANDING // 2,
              "Metal4", "HOLD")
    core.via("via3", hold_via_x, hold_via_y)
    core.vertical(hold_x, inputs["INN"][1], hold_via_y, "Metal3", net="HOLD")
    core.horizontal(hold_via_y, hold_x, hold_via_x, "Metal3", net="HOLD")
    cap_tie_x = cap_box[2] - 300
    cap_tie_y = cap_box[1] + 1500

    # LADDER
    ladder, ladder_facts = rppd_ladder(name=f"{name}_divider", tech=tech)
    lbx0, lby0, lbx1, _ = ladder_facts["bounds"]
    ladder_ring = ring_bounds(ladder_facts["ring_box"], "ptap")
    ladder_dx = buffer_box[0] - LADDER_SPACE - lbx1
    ladder_dy = BLOCK_Y - lby0
    ladder_pins = core.absorb(ladder, ladder_dx, ladder_dy, "div_")
    ladder_top = max(box[3] for key, box in ladder_pins.items() if key.startswith("N"))
    taps = {"LB": "N0", "VCMT": "N6", "LT": "N12"}

    # Ladder ends and midpoint up to the servo's top pins. A track crosses the drops of the pins left of
    # its own, so the pins must stand in the order of the tracks, the lowest track leftmost.
    tracks = (("LB", LB_TRACK_UP, "Metal4"), ("VCMT", VCMT_TRACK_UP, "Metal4"), ("LT", LT_TRACK_UP, "Metal5"))
    targets = [_centre(servo_pins[net])[0] for net, _, _ in tracks]
    if targets != sorted(targets):
        raise CoreError(f"the servo's top pins stand at x = {targets} nm, not in the order LB, VCMT, LT from "
                        f"the left")
    for net, track_up, top_layer in tracks:
        x = _centre(ladder_pins[taps[net]])[0]
        y = ladder_top + track_up
        core.vertical(x, ladder_top - PAD // 2, y, "Metal2", width=200, net=net)
        core.stack(x, y, "Metal2", top_layer)
        target = _centre(servo_pins[net])[0]
        core.horizontal(y, x, target, top_layer, net=net)
        if top_layer == "Metal5":
            core.via("via4", target, y)
        core.vertical(target, _centre(servo_pins[net])[1], y, "Metal4", net=net)
    lt_y = ladder_top + LT_TRACK_UP
    top_edge = lt_y + STACK_PAD // 2

    # SMPT up the servo's free Metal4 lane to the top edge
    smpt_x = _centre(buffer_pins["SMPT"])[0]
    smpt_y = buffer_pins["SMPT"][3] - PAD // 2
    core.via("via3", smpt_x, smpt_y)
    core.rect(smpt_x - TRACK // 2, smpt_y - PAD // 2, smpt_x + TRACK // 2, top_edge, "Metal4", "SMPT")

    # SUPPLY RAILS AND TRUNKS
    right = max(cap_box[2], comparator_box[2]) + 2000
    core.rect(TRUNK_VSS_X - TRUNK_WIDTH // 2, VSS_RAIL_Y - RAIL_WIDTH // 2, right, VSS_RAIL_Y + RAIL_WIDTH // 2, "Metal4", "VSS")
    core.rect(TRUNK_VDD_X - TRUNK_WIDTH // 2, VDD_RAIL_Y - RAIL_WIDTH // 2, right, VDD_RAIL_Y + RAIL_WIDTH // 2, "Metal5", "VDD")
    switch_vss = switch_dy + switch_facts["straps"]["VSS"][1][0]
    switch_vdd = switch_dy + switch_facts["straps"]["VDD"][1][0]
    switch_left = sx0 + switch_dx
    core.rect(TRUNK_VSS_X - TRUNK_WIDTH // 2, switch_vss - RAIL_WIDTH // 2, TRUNK_VSS_X + TRUNK_WIDTH // 2,
              VSS_RAIL_Y + RAIL_WIDTH // 2, "Metal4", "VSS")
    core.rect(TRUNK_VDD_X - TRUNK_WIDTH // 2, switch_vdd - RAIL_WIDTH // 2, TRUNK_VDD_X + TRUNK_WIDTH // 2,
              VDD_RAIL_Y + RAIL_WIDTH // 2, "Metal5", "VDD")
    for net, y, x, top_layer in (("VSS", switch_vss, TRUNK_VSS_X, "Metal4"), ("VDD", switch_vdd, TRUNK_VDD_X, "Metal5")):
        core.rect(x - PAD // 2, y - 145, switch_left + 500, y + 145, "Metal2", net)
        core.stack(x, y, "Metal2", top_layer)
    core.rect(TRUNK_VSS_X, ARRAY_TIE_Y - TRUNK_WIDTH // 2, ARRAY_SHIELD_X, ARRAY_TIE_Y + TRUNK_WIDTH // 2, "Metal4", "VSS")

    # buffer supplies: VSS strap at its bottom, VDD strap at its top
    for net, strap, drop_layer, rail_y in (("VSS", buffer_facts["straps"]["VSS"], "Metal4", VSS_RAIL_Y),
                                           ("VDD", buffer_facts["straps"]["VDD"], "Metal5", VDD_RAIL_Y)):
        y = (strap[1] + strap[3]) // 10 * 5 + buffer_dy
        for x in (buffer_box[0] + 1000, buffer_box[2] - 1500):
            core.stack(x, y, "Metal2", drop_layer)
            core.vertical(x, rail_y, y, drop_layer, net=net)

    # Servo supplies: VSS strap at its bottom, VDD strap at its top. VSS drops from the rail on Metal4,
    # inside the buffer's drops and clear of their stacks' Metal4 pads. VDD rises on Metal4 from the
    # buffer's VDD stacks rather than on Metal5 from the rail, because the servo's capacitor plates take
    # Metal5 over both cells.
    buffer_vdd = buffer_facts["straps"]["VDD"]
    buffer_vdd_y = (buffer_vdd[1] + buffer_vdd[3]) // 10 * 5 + buffer_dy
    servo_strap_y = {}
    for net, strap in servo_facts["straps"].items():
        strap = _box(strap)
        servo_strap_y[net] = (strap[1] + strap[3]) // 10 * 5 + servo_dy
    for x, inward in ((buffer_box[0] + 1000, 1), (buffer_box[2] - 1500, -1)):
        inner_x = x + inward * SERVO_VSS_INSET
        core.stack(inner_x, servo_strap_y["VSS"], "Metal2", "Metal4")
        core.vertical(inner_x, VSS_RAIL_Y, servo_strap_y["VSS"], "Metal4", net="VSS")
        core.stack(x, servo_strap_y["VDD"], "Metal2", "Metal4")
        core.vertical(x, buffer_vdd_y, servo_strap_y["VDD"], "Metal4", net="VDD")

    # comparator supplies: Metal1 from the left side of its rings to a stack beside it
    rings = comparator_facts["rings"]
    for net, ring, x, drop_layer, rail_y in (("VSS", rings["nmos"], vss_x, "Metal4", VSS_RAIL_Y),
                                             ("VDD", rings["pmos"], vdd_x, "Metal5", VDD_RAIL_Y)):
        outer = ring["outer"]
        y = (outer[1] + outer[3]) // 10 * 5 + comparator_dy
        core.rect(x - PAD // 2, y - 150, outer[0] + comparator_dx + 300, y + 150, "Metal1", net)
        core.stack(x, y, "Metal1", drop_layer)
        core.vertical(x, rail_y, y, drop_layer, net=net)

    # ladder ring to the VSS rail
    ring_y = (ladder_ring["outer"][1] + ladder_ring["inner"][1]) // 10 * 5 + ladder_dy
    for x in (ladder_dx + lbx0 + 2000, ladder_dx + lbx1 - 2000):
        core.stack(x, ring_y, "Metal1", "Metal4")
        core.vertical(x, VSS_RAIL_Y, ring_y, "Metal4", net="VSS")
    ring_stacks = (ladder_dx + lbx0 + 2000, ladder_dx + lbx1 - 2000)

    # HOLD PLATES OVER THE LADDER
    # Metal5 plates abut between the VDD rail and the LT track. The row ends PLATE_SPACE short of the
    # nearest Metal5 on its right, the servo's XCP plate, which starts at the servo's left edge, or the
    # buffer's VDD drop, and reaches left as far as the plates need. Each plate ties to VSS on a ladder
    # ring stack.
    plates = [tech.pcell_template("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}) for width, length in HOLD_PLATES]
    extents = [np.asarray(plate.bbox(), dtype=int).tolist() for plate in plates]
    plate_right = min(servo_box[0], buffer_box[0] + 1000 - TRACK // 2) - PLATE_SPACE
    plate_x = plate_right - sum(px1 - px0 for (px0, _), (px1, _) in extents)
    plate_bottom = VDD_RAIL_Y + RAIL_WIDTH // 2 + PLATE_SPACE
    plate_top_limit = lt_y - STACK_PAD // 2 - PLATE_SPACE
    plate_boxes = []
    for index, (plate, ((px0, py0), (px1, py1)), (width, length)) in enumerate(zip(plates, extents, HOLD_PLATES)):
        dx, dy = plate_x - px0, plate_bottom - py0
        box = (px0 + dx, py0 + dy, px1 + dx, py1 + dy)
        if box[3] > plate_top_limit:
            raise CoreError(f"hold plate {index + 1} ({width:g} um x {length:g} um) reaches past the LT track "
                            f"({plate_top_limit} nm)")
        instance = plate.generate(name=f"CH{index + 1}")
        instance.xy = np.array([dx, dy])
        core.design.append(instance)
        ties = [x for x in ring_stacks if box[0] + PAD < x < box[2] - PAD]
        if not ties:
            raise CoreError(f"hold plate {index + 1} lies over no ladder ring stack to tie it to VSS")
        core.via("via4", ties[0], ring_y)
        plate_boxes.append(box)
        plate_x = box[2]

    # TopMetal1 strap over the plates to the HOLD stack, then down to its landing
    if plate_boxes:
        strap_y = min(box[3] for box in plate_boxes) - 600 - HOLD_STRAP_DOWN
        core.rect(plate_boxes[0][0] + 2000, strap_y - HOLD_STRAP_WIDTH // 2, hold_via_x + LANDING // 2,
                  strap_y + HOLD_STRAP_WIDTH // 2, "TopMetal1", "HOLD")
        core.rect(hold_via_x - LANDING // 2, hold_via_y, hold_via_x + LANDING // 2, strap_y, "TopMetal1", "HOLD")

    # hold capacitor bottom plate to the VSS rail
    core.via("via4", cap_tie_x, cap_tie_y)
    core.vertical(cap_tie_x, VSS_RAIL_Y, cap_tie_y, "Metal4", net="VSS")

    # PORTS AND PROBES
    for port in ("VIN", "SMPB", *(f"BIT{k}" for k in range(BITS))):
        core.pin(port, switch_pins[port], "Metal3")
    core.pin("VCMT", ladder_pins[taps["VCMT"]], "Metal2")
    core.pin("SMPT", (smpt_x - TRACK // 2, top_edge - 1000, smpt_x + TRACK // 2, top_edge), "Metal4")
    core.pin("CLKC", comparator_pins["CLK"], "Metal3")
    core.pin("OUTP", comparator_pins["OUTP"], "Metal3")
    core.pin("OUTN", comparator_pins["OUTN"], "Metal3")
    core.pin("VSS", (TRUNK_VSS_X - TRUNK_WIDTH // 2, 0, TRUNK_VSS_X + TRUNK_WIDTH // 2, TRUNK_WIDTH), "Metal4")
    core.pin("VDD", (TRUNK_VDD_X - TRUNK_WIDTH // 2, 0, TRUNK_VDD_X + TRUNK_WIDTH // 2, TRUNK_WIDTH), "Metal5")
    core.pin("TOP", (exit_x - WIDE // 2, TOP_TRACK_Y + 1000, exit_x + WIDE // 2, TOP_TRACK_Y + 2000), "Metal3")
    core.pin("HOLD", (hold_x - TRACK // 2, HOLD_TRACK_Y + 1000, hold_x + TRACK // 2, HOLD_TRACK_Y + 2000), "Metal3")
    core.pin("VCM", buffer_pins["VCM"], "Metal3")

    facts = {"array": array_facts, "exit_x": exit_x, "switch_offset": (switch_dx, switch_dy),
             "buffer_box": buffer_box, "servo_box": servo_box, "comparator_box": comparator_box,
             "hold_box": cap_box, "hold_plates": plate_boxes,
             "ladder_offset": (ladder_dx, ladder_dy), "bank_tracks": track_y}
    return core.design, facts
