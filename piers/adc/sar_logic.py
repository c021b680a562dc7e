"""SAR logic: ten bit slices and a control row of kit standard cells, placed and routed on laygo2 grids."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Text

from piers import tech as sg13
from piers.tech import draw
from piers.tech import rows as stdrows
from piers.tech.rows import ROW, SITE, TRACKS, Block, RouteError, track_y, trunk_x

BITS = 10
PORTS = ("CLK", "START", "OUTP", "SMPT", "SMPB", *(f"BIT{k}" for k in range(BITS - 1, -1, -1)), "CLKC",
         *(f"D{k}" for k in range(BITS - 1, -1, -1)), "EOC", "VDD", "VSS")
PROBES = (*(f"R{k}" for k in range(BITS - 1, -1, -1)), "G0", "G1", "G2", "G3", "DONE", "TIEH", "SMPT_N", "G1_N")

# FLOORPLAN (sites of 0.48 um)
SLICE_SITES = 71
SLICES_PER_ROW = 5
LEFT_MARGIN = 4  # supply straps
RIGHT_MARGIN = 5  # the chain from slice 5 down to slice 4
WIDTH_SITES = LEFT_MARGIN + SLICES_PER_ROW * SLICE_SITES + RIGHT_MARGIN
CHAIN_TRACK = 4  # slice track of the token chain at both slice edges
BIT_TRUNK, JOG_TRUNK, D_TRUNK = 65, 68, 69  # slice trunk indices; mirrored, a slice takes 70 - index
GLOBALS = ("CLK", "OUTP_N", "SMPT_N", "G1_N", "EOC")
# trunks on the block's 0.48 um grid: SMPB lands on the TIN wire of slice 9, R0 leaves slice 0's exit
CHAIN_TRUNKS = {"SMPB": LEFT_MARGIN + 6, "R0": LEFT_MARGIN}
RIGHT_CHAIN_TRUNK = WIDTH_SITES - 3
TO_SLICES = ("CLK", "OUTP_N", "SMPT_N", "G1_N", "EOC", "START")  # control nets that leave through the bottom of the control rows
VSS_STRAP_X, VDD_STRAP_X, STRAP_WIDTH = 450, 1250, 300

# slice cells: (instance, cell, site)
SLICE_CELLS = (("XCD", "sg13g2_a21o_1", 0), ("XCK", "sg13g2_o21ai_1", 7), ("XR", "sg13g2_dfrbpq_1", 12),
               ("XC", "sg13g2_dfrbpq_1", 39), ("XD", "sg13g2_and2_1", 66))
SLICE_NETS = {
    "TIN": ("XR.D", "XCD.B1", "XCK.A1"),
    "R": ("XR.Q", "XCK.A2", "XCD.A1"),
    "OUTP_N": ("XCD.A2",),
    "CD": ("XCD.X", "XC.D"),
    "GCLK": ("XCK.Y", "XR.CLK", "XC.CLK"),
    "CLK": ("XCK.B1",),
    "SMPT_N": ("XR.RESET_B",),
    "G1_N": ("XC.RESET_B",),
    "BIT": ("XC.Q", "XD.A"),
    "EOC": ("XD.B",),
    "D": ("XD.X",),
}

# control cells by row, from the row on the slices up: (instance, cell, site)
CONTROL_CELLS = (
    (("XCKD", "sg13g2_nand2_1", 4), ("XDONE", "sg13g2_dfrbpq_1", 8), ("XCONV", "sg13g2_nor3_1", 35),
     ("XCLKC", "sg13g2_and2_1", 40), ("XSMPB", "sg13g2_dfrbpq_1", 45), ("XBX", "sg13g2_xor2_1", 72),
     ("XCKB", "sg13g2_nand2_1", 80), ("XSMPT", "sg13g2_dfrbp_1", 84)),
    (("XENE", "sg13g2_or2_1", 46), ("XCKE", "sg13g2_and2_1", 51), ("XEOC", "sg13g2_dfrbpq_1", 56),
     ("XENT", "sg13g2_or2_1", 83), ("XCKT", "sg13g2_and2_1", 88), ("XSMPTD", "sg13g2_a21o_1", 93),
     ("XENG", "sg13g2_or2_1", 130), ("XGANY", "sg13g2_or4_1", 140), ("XCKG", "sg13g2_nand2_1", 153)),
    (("XTIE", "sg13g2_tiehi", 4), ("XS1", "sg13g2_dfrbpq_1", 8), ("XSX", "sg13g2_xor2_1", 35),
     ("XREQ", "sg13g2_nor2b_1", 43), ("XS2", "sg13g2_dfrbpq_1", 48), ("XG0", "sg13g2_dfrbp_1", 75),
     ("XG1", "sg13g2_dfrbp_1", 104), ("XG2", "sg13g2_dfrbpq_1", 133), ("XG3", "sg13g2_dfrbpq_1", 160),
     ("XOUTN", "sg13g2_inv_1", 190)),
)
CONTROL_NETS = {
    "TIEH": ("XTIE.L_HI", "XS1.RESET_B", "XS2.RESET_B", "XG0.RESET_B", "XG1.RESET_B", "XG2.RESET_B",
             "XG3.RESET_B", "XSMPT.RESET_B", "XSMPB.RESET_B", "XEOC.RESET_B", "XDONE.D"),
    "START": ("XS1.D",),
    "CLK": ("XS1.CLK", "XCKG.A", "XCKT.A", "XCKB.A", "XCLKC.A", "XCKD.A", "XCKE.A"),
    "S1": ("XS1.Q", "XSX.A", "XREQ.B_N", "XS2.D", "XSMPTD.A2"),
    "S2": ("XS2.Q", "XSX.B", "XREQ.A"),
    "REQ": ("XREQ.Y", "XG0.D"),
    "SX": ("XSX.X", "XENG.A"),
    "G0": ("XG0.Q", "XG1.D", "XGANY.A", "XENE.B", "XCONV.C"),
    "G0_N": ("XG0.Q_N", "XEOC.D"),
    "G1": ("XG1.Q", "XG2.D", "XGANY.B"),
    "G1_N": ("XG1.Q_N",),
    "G2": ("XG2.Q", "XG3.D", "XGANY.C"),
    "G3": ("XG3.Q", "XGANY.D"),
    "GANY": ("XGANY.X", "XENG.B", "XSMPTD.B1", "XENT.B"),
    "ENG": ("XENG.X", "XCKG.B"),
    "GCLKG": ("XCKG.Y", "XS2.CLK", "XG0.CLK", "XG1.CLK", "XG2.CLK", "XG3.CLK"),
    "SMPTD": ("XSMPTD.X", "XSMPT.D"),
    "ENT": ("XENT.X", "XCKT.B"),
    "GCLKT": ("XCKT.X", "XSMPT.CLK"),
    "SMPT": ("XSMPT.Q", "XSMPTD.A1", "XBX.A", "XSMPB.D"),
    "SMPT_N": ("XSMPT.Q_N", "XDONE.RESET_B"),
    "BX": ("XBX.X", "XCKB.B"),
    "GCLKB": ("XCKB.Y", "XSMPB.CLK"),
    "SMPB": ("XSMPB.Q", "XENT.A", "XBX.B", "XCONV.A"),
    "CONV": ("XCONV.Y", "XCLKC.B"),
    "CLKC": ("XCLKC.X",),
    "R0": ("XCKD.B",),
    "GCLKD": ("XCKD.Y", "XDONE.CLK"),
    "DONE": ("XDONE.Q", "XCONV.B", "XENE.A"),
    "ENE": ("XENE.X", "XCKE.B"),
    "GCLKE": ("XCKE.X", "XEOC.CLK"),
    "EOC": ("XEOC.Q",),
    "OUTP": ("XOUTN.A",),
    "OUTP_N": ("XOUTN.Y",),
}
CONTROL_TOP = ("SMPT", "SMPB", "CLKC", "OUTP")


class LogicError(RouteError):
    """The SAR logic cannot be drawn as it stands."""


def _slice_x(position):
    return (LEFT_MARGIN + position * SLICE_SITES) * SITE


def slice_trunks(mirrored):
    """Metal4 trunk indices that a slice uses, on its own grid."""
    found = (BIT_TRUNK, JOG_TRUNK, D_TRUNK)
    return tuple(SLICE_SITES - 1 - index for index in found) if mirrored else found


def bit_slice(tech, name):
    """One bit slice: token flop, code flop, their gated clock, the code's set-or-decide gate and the D gate."""
    block = Block(tech, name, [False], SLICE_SITES * SITE)
    for instance, cell, site in SLICE_CELLS:
        block.place(instance, cell, 0, site)
    for net, terminals in SLICE_NETS.items():
        block.connect(net, *terminals)
    block.port("TIN", "left", 0)
    block.fix_track("TIN", 0, CHAIN_TRACK)
    block.port("R", "right", 0)
    block.exit("R", 0, "right", CHAIN_TRACK, JOG_TRUNK)
    for net in GLOBALS:
        block.port(net, "left", 0)
        block.port(net, "right", 0)
    block.spine("CLK")
    for net, index in (("BIT", BIT_TRUNK), ("D", D_TRUNK)):
        block.port(net, "top")
        block.port(net, "bottom")
        block.fix_trunk(net, index)
    design = block.route()
    return design, block


def control_rows(tech, name, blocked):
    """Sampling head, START edge, SMPT and SMPB, end of conversion and the comparator clock in three rows."""
    block = Block(tech, name, [False, True, False], WIDTH_SITES * SITE)
    for row, cells in enumerate(CONTROL_CELLS):
        for instance, cell, site in cells:
            block.place(instance, cell, row, site)
    block.fill()
    for net, terminals in CONTROL_NETS.items():
        block.connect(net, *terminals)
    for net in TO_SLICES:
        block.port(net, "bottom")
    for net, index in CHAIN_TRUNKS.items():
        block.port(net, "bottom")
        block.fix_trunk(net, index)
    for net in CONTROL_TOP:
        block.port(net, "top")
    block.spine("CLK")
    block.block(*blocked)
    design = block.route()
    return design, block


def sar_logic(name="sar_logic", tech=None):
    """Generate the SAR logic as a laygo2 Design; returns (design, facts)."""
    if not isinstance(name, str) or not name:
        raise LogicError(f"name must be a non-empty string, not {name!r}")
    tech = tech or sg13.technology()

    # SLICE AND CONTROL TEMPLATES
    slice_design, slice_block = bit_slice(tech, f"{name}_slice")
    slice_template = tech.design_template(slice_design, pins={})
    # Metal4 columns of the slice rows; the control rows keep them free, so every wire between the
    # control rows and the slice rows or the edges runs straight
    slice_columns = set()
    for position in range(SLICES_PER_ROW):
        base = LEFT_MARGIN + position * SLICE_SITES
        slice_columns.update(base + index for index in slice_trunks(False) + slice_trunks(True))
    margins = set(range(LEFT_MARGIN + 1)) | set(range(LEFT_MARGIN + SLICES_PER_ROW * SLICE_SITES - 1, WIDTH_SITES))
    blocked = slice_columns | margins
    control_design, control_block = control_rows(tech, f"{name}_control", blocked)
    control_template = tech.design_template(control_design, pins={})

    design = Design(name=name, libname=sg13.LIBNAME)
    width, height = WIDTH_SITES * SITE, 5 * ROW
    wires = []  # (metal, x0, y0, x1, y1, net)
    vias = []  # (name, x, y)

    # SLICES
    # Row 1 runs slices 9 to 5 left to right, flipped to share its rails; row 0 runs 4 to 0 right to left.
    slices = {}
    for bit in range(BITS):
        row = 1 if bit >= SLICES_PER_ROW else 0
        position = BITS - 1 - bit if row else bit
        x = _slice_x(position)
        instance = slice_template.generate(name=f"X{bit}", transform="MX" if row else "MY")
        instance.xy = np.array([x, 2 * ROW] if row else [x + SLICE_SITES * SITE, 0])
        design.append(instance)
        slices[bit] = (row, position, x)
    _fill_margins(tech, design)

    control = control_template.generate(name="XCTL", transform="R0")
    control.xy = np.array([0, 2 * ROW])
    design.append(control)

    def slice_y(row, track):
        """A slice track in block coordinates."""
        return 2 * ROW - track_y(0, track) if row else track_y(0, track)

    def track_of(net):
        return slice_block.track_of[net, 0]

    # GLOBAL NETS
    # Each control net that the slices share drops from the control rows on its own column and lands on its
    # track in both slice rows; CLK and EOC go on to the bottom edge.
    columns = {net: control_block.trunk_index[net] for net in TO_SLICES}
    for net in GLOBALS:
        x = trunk_x(columns[net])
        if net == "CLK":
            ys = [2 * ROW - stdrows.SPINE_OFFSET, stdrows.SPINE_OFFSET]
            vias += [("via4_s", x, y) for y in ys]
        else:
            ys = [slice_y(row, track_of(net)) for row in (0, 1)]
            vias += [("via3_s", x, y) for y in ys]
        top = 2 * ROW
        bottom = 0 if net in ("CLK", "EOC") else min(ys) - stdrows.END
        wires.append(("Metal4", x, bottom, x, top, net))
    x = trunk_x(columns["START"])
    wires.append(("Metal4", x, 0, x, 2 * ROW, "START"))

    # token chain: SMPB into slice 9, slice 5 down to slice 4, slice 0 back to the control row
    chain = {1: slice_y(1, CHAIN_TRACK), 0: slice_y(0, CHAIN_TRACK)}
    for net, row in (("SMPB", 1), ("R0", 0)):
        x = trunk_x(CHAIN_TRUNKS[net])
        wires.append(("Metal4", x, chain[row] - stdrows.END, x, 2 * ROW, net))
        vias.append(("via3_s", x, chain[row]))
    right = (LEFT_MARGIN + SLICES_PER_ROW * SLICE_SITES) * SITE
    x = trunk_x(RIGHT_CHAIN_TRUNK)
    for y in chain.values():
        wires.append(("Metal3", right, y, x + stdrows.END, y, "R5"))
        vias.append(("via3_s", x, y))
    wires.append(("Metal4", x, chain[0] - stdrows.END, x, chain[1] + stdrows.END, "R5"))

    # BIT up to the top edge, D down to the bottom edge, through the other rows
    for bit, (row, position, x) in slices.items():
        mirrored = row == 0
        bit_x = x + trunk_x(SLICE_SITES - 1 - BIT_TRUNK if mirrored else BIT_TRUNK)
        d_x = x + trunk_x(SLICE_SITES - 1 - D_TRUNK if mirrored else D_TRUNK)
        wires.append(("Metal4", bit_x, (row + 1) * ROW, bit_x, height, f"BIT{bit}"))
        if row:
            wires.append(("Metal4", d_x, 0, d_x, ROW, f"D{bit}"))
        _pin(design, f"BIT{bit}", "Metal4", bit_x - stdrows.WIRE // 2, height - stdrows.PIN_LENGTH,
             bit_x + stdrows.WIRE // 2, height)
        _pin(design, f"D{bit}", "Metal4", d_x - stdrows.WIRE // 2, 0, d_x + stdrows.WIRE // 2, stdrows.PIN_LENGTH)

    _draw(design, wires, vias, tech, name)

    # PINS AND LABELS
    for net in ("CLK", "START", "EOC"):
        x = trunk_x(columns[net])
        _pin(design, net, "Metal4", x - stdrows.WIRE // 2, 0, x + stdrows.WIRE // 2, stdrows.PIN_LENGTH)
    for net in CONTROL_TOP:
        index = control_block.trunk_index[net]
        x = trunk_x(index)
        _pin(design, net, "Metal4", x - stdrows.WIRE // 2, height - stdrows.PIN_LENGTH, x + stdrows.WIRE // 2, height)
    _pin(design, "VSS", "Metal1", 0, -220, width, 220)
    _pin(design, "VDD", "Metal1", 0, ROW - 220, width, ROW + 220)
    _supplies(design, tech, width)

    # probes for the restart bench: tokens on the chain, head and flags inside the control row
    for bit, (row, position, x) in slices.items():
        exit_x = x + trunk_x(SLICE_SITES - 1 - JOG_TRUNK if row == 0 else JOG_TRUNK)
        end = x if row == 0 else x + SLICE_SITES * SITE
        _label(design, f"R{bit}", "Metal3", (exit_x + end) // 10 * 5, chain[row])
    for net in ("G0", "G1", "G2", "G3", "DONE", "TIEH", "SMPT_N", "G1_N"):
        row, track, low, high = control_block.segments_of[net][0]
        _label(design, net, "Metal3", (low + high) // 10 * 5, 2 * ROW + track_y(row, track))

    facts = {"width_um": width / 1000, "height_um": height / 1000, "slices": BITS,
             "control_cells": sum(len(cells) for cells in CONTROL_CELLS), "slice_tracks": dict(slice_block.track_of)}
    return design, facts


def _fill_margins(tech, design):
    """Fill cells in the margins of the two slice rows, so the rails and wells run the full width."""
    widths = [(tech.stdcells.view(cell).width, cell) for cell in ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2",
                                                                  "sg13g2_fill_1")]
    spans = [(0, LEFT_MARGIN * SITE), ((LEFT_MARGIN + SLICES_PER_ROW * SLICE_SITES) * SITE, WIDTH_SITES * SITE)]
    count = 0
    for row in (0, 1):
        for start, stop in spans:
            x = start
            for width, cell in sorted(widths, reverse=True):
                while stop - x >= width:
                    instance = tech.stdcell_template(cell).generate(name=f"XFILL{count}", transform="MX" if row else "R0")
                    instance.xy = np.array([x, 2 * ROW if row else 0])
                    design.append(instance)
                    count += 1
                    x += width


def _supplies(design, tech, width):
    """Metal2 straps at the left edge join the VSS rails and the VDD rails of the four rows."""
    via = tech.via_template("via1")
    for x, rails, net in ((VSS_STRAP_X, (0, 2 * ROW, 4 * ROW), "VSS"), (VDD_STRAP_X, (ROW, 3 * ROW, 5 * ROW), "VDD")):
        draw.rect(design, (x - STRAP_WIDTH // 2, rails[0] - 145, x + STRAP_WIDTH // 2, rails[-1] + 145), "Metal2", net)
        for y in rails:
            instance = via.generate()
            instance.xy = np.array([x, y])
            design.append(instance)


def _draw(design, wires, vias, tech, name):
    templates = {}
    for kind, x, y in vias:
        if kind not in templates:
            templates[kind] = tech.via_template(kind)
        instance = templates[kind].generate()
        instance.xy = np.array([x, y])
        design.append(instance)
    for metal in ("Metal3", "Metal4"):
        mine = [wire for wire in wires if wire[0] == metal]
        xs = sorted({x for _, x0, _, x1, _, _ in mine for x in (x0, x1)})
        ys = sorted({y for _, _, y0, _, y1, _ in mine for y in (y0, y1)})
        grid = stdrows._wire_grid(f"{name}_{metal}", metal, xs, ys)
        for _, x0, y0, x1, y1, net in mine:
            wire = grid.route(mn=[[xs.index(min(x0, x1)), ys.index(min(y0, y1))],
                                  [xs.index(max(x0, x1)), ys.index(max(y0, y1))]])
            wire.netname = net
            design.append(wire)


def _pin(design, net, metal, x0, y0, x1, y1):
    draw.pin(design, f"{net}_{metal}", (x0, y0, x1, y1), metal, net)


def _label(design, net, metal, x, y):
    design.append(Text(xy=np.array([x, y]), layer=[metal, "text"], text=net, name=f"label_{net}"))
