Cells
=====

Every cell names its generator, its schematic and how its layout was drawn. A cell placed and routed with
laygo2 is a laygo2 ``Design`` of templates on placement and routing grids, written to GDS through
``klayout.db`` by ``piers/tech/gds.py``. A cell drawn with ``klayout.db`` is made of shapes directly.

Every generator draws its rectangles, pins, vias and via stacks through ``piers/tech/draw.py``, which
puts laygo2 ``Rect`` and ``Pin`` objects and via instances into the ``Design``. The switch, comparator,
buffer and core generators keep only their wire conventions (track widths and pad sizes), as methods
of a subclass of ``Drawing``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Schematic
     - Drawn with
   * - ``cc_cap_array_4b``
     - ``piers/primitives/cc_cap_array.py`` (``bits=4``)
     - ``netlists/cc_cap_array_4b.spice``
     - laygo2: units placed on the unit grid, via stacks on the array's routing grid, wires as laygo2
       rectangles
   * - ``cc_cap_array_10b``
     - ``piers/primitives/cc_cap_array.py`` (``bits=10``)
     - ``netlists/cc_cap_array_10b.spice``
     - laygo2, as above
   * - ``cc_cap_array_1b_u1p145`` to ``cc_cap_array_4b_bare``
     - ``piers/primitives/cc_cap_array.py``, ten sizes listed in ``piers/build.py`` and in
       ``doc/cc_cap_array.rst``
     - ``netlists/`` under the cell's name
     - laygo2, as above
   * - ``guard_ring_p``, ``guard_ring_n``
     - ``piers/primitives/guard_ring.py`` (``kind="ptap"`` or ``"ntap"``, 5 um x 5 um box)
     - ``netlists/`` under the cell's name
     - laygo2: the probe transistor is a template instance, the ring is drawn as laygo2 rectangles
       by ``draw_guard_ring``
   * - ``guard_ring_p_1p41x2p35`` to ``guard_ring_n_3p13x12``
     - ``piers/primitives/guard_ring.py``, four boxes listed in ``piers/build.py``
     - ``netlists/`` under the cell's name
     - laygo2, as above
   * - ``diff_pair``
     - ``piers/primitives/diff_pair.py`` (w = 4 um a finger, l = 0.5 um, 8 fingers a device, 2 dummies
       an end, interdigitated)
     - ``netlists/diff_pair.spice``
     - laygo2: two-finger units placed on the pair's row grid and dummies placed beside them, Via1
       instances on the columns, gate and Metal2 straps, dummy ties and the ring as laygo2 rectangles
   * - ``diff_pair_w1p29_l0p13_nf2`` to ``diff_pair_w8_l0p35_nf12_cc``
     - ``piers/primitives/diff_pair.py``, three sizes listed in ``piers/build.py`` (``_cc`` is
       common-centroid)
     - ``netlists/`` under the cell's name
     - laygo2, as above
   * - ``rppd_ladder``
     - ``piers/primitives/rppd_ladder.py`` (12 units of w = 0.5 um, eight 60 um stripes and 7 bends,
       taps at N2, N6 and N10, one dummy at each end)
     - ``netlists/rppd_ladder.spice``
     - laygo2: the units are ``rppd`` PCell templates placed face down on the ladder's row grid in
       common-centroid order. Via1 and Via2 are instances. The Metal2 stubs and ports, the Metal3
       node tracks, the dummy ties and the ring are laygo2 rectangles
   * - ``rppd_ladder_4u_w1_l20_b1`` to ``rppd_ladder_16u_l10_b15_d2``
     - ``piers/primitives/rppd_ladder.py``, three sizes listed in ``piers/build.py`` and in
       ``doc/rppd_ladder.rst``
     - ``netlists/`` under the cell's name
     - laygo2, as ``rppd_ladder``
   * - ``strongarm``
     - ``piers/adc/strongarm.py`` (pair of 8 fingers of 4 um / 0.5 um a device, tail 1 um / 0.5 um)
     - ``netlists/strongarm.spice``, with ``netlists/diff_pair.spice`` and
       ``netlists/strongarm_latch.spice`` by ``.include``
     - laygo2: the pair is the ``diff_pair`` generator's own design (row, dummies and ptap ring), and
       the tail and the 20 latch devices are MOS template instances placed in mirrored bays on each
       side of the pair's centre column. Via1 and Via2 are instances. The Metal2 stubs and lanes, the
       Metal3 tracks, the guard rings, the VSS bridges and the one pSD over the PMOS row are laygo2
       rectangles
   * - ``strongarm_nf4_t2``, ``strongarm_w2_l1_nf2``
     - ``piers/adc/strongarm.py``, the size sweep listed in ``piers/build.py`` (4 fingers with a 2 um tail,
       and 2 fingers of 2 um / 1 um)
     - ``netlists/`` under the cell's name, each with its own pair subcircuit and
       ``netlists/strongarm_latch.spice``
     - laygo2, as ``strongarm``
   * - ``vcm_buffer``
     - ``piers/adc/vcm_buffer.py`` (no parameters, ``doc/vcm_buffer.rst``)
     - ``netlists/vcm_buffer.spice``
     - laygo2: the 12 devices are MOS template instances placed in an NMOS row and a PMOS row, each
       PMOS over the NMOS of its column. Via1 and Via2 are instances. The gate bars, the Metal2
       stubs and lanes, the Metal3 channel tracks, the supply straps, the ptap ring and the three
       ntap rings (VDD, M and VCM) are laygo2 rectangles. Only its leaf cells (MOS templates and
       vias, below) are drawn with ``klayout.db``
   * - ``vcm_servo``
     - ``piers/adc/vcm_servo.py`` (no parameters, ``doc/vcm_buffer.rst``)
     - ``netlists/vcm_servo.spice``
     - laygo2: the 9 devices are MOS template instances in two rows, each row a line of rings (ptap
       VSS and ntap VDD below, ntap LB and ntap VDD above) with one channel of Metal3 tracks between
       them, and the three capacitors are ``cap_cmim`` PCell template instances over the rows and
       over the buffer below. Vias are instances. Stubs, tracks, straps, rings, the Metal4 pins and
       the TopMetal1 straps to the plates' landings are laygo2 rectangles. The cell is as wide as
       ``vcm_buffer`` and stands over it in ``sar_core``
   * - ``bit_switches``
     - ``piers/adc/bit_switches.py`` (no size parameters, ``doc/bit_switches.rst``)
     - ``netlists/bit_switches.spice``
     - laygo2: the 127 MOS templates are placed in four rows of bank slices, and Via1 to Via3 are
       instances. The Metal2 straps and gate stubs, the Metal3 tracks, jogs and port tracks, the
       Metal4 lanes, the four guard rings, the supply straps and one pSD over each PMOS row are
       laygo2 rectangles. Only the leaf cells below (MOS templates and vias) are drawn with
       ``klayout.db``
   * - ``sar_core``
     - ``piers/adc/sar_core.py`` (no parameters, ``doc/sar_core.rst``)
     - ``netlists/sar_core.spice``, with ``cc_cap_array_10b_exit.spice``, ``bit_switches.spice``,
       ``vcm_buffer.spice``, ``vcm_servo.spice``, ``rppd_ladder.spice`` and ``strongarm.spice`` by ``.include``
     - laygo2: the designs of ``cc_cap_array`` (with ``top_exit``), ``bit_switches``,
       ``vcm_buffer``, ``vcm_servo``, ``strongarm`` and ``rppd_ladder`` are copied in at fixed offsets, and the hold
       capacitor is three ``cap_cmim`` PCell template instances, two over the ladder and one over the
       comparator, joined on TopMetal1. Vias are instances. The bank channel, the
       TOP and HOLD routes, the bias taps, the supply rails and trunks are laygo2 rectangles, and the
       Via1 and Via2 cuts on the comparator's gate straps are drawn as rectangles on the cut layers.
       Nothing is placed on a laygo2 placement grid at this level
   * - ``sar_logic``
     - ``piers/adc/sar_logic.py`` (no parameters, ``doc/sar_logic.rst``)
     - ``netlists/sar_logic.spice``, with the bit slice as the subcircuit ``sar_logic_slice``
     - laygo2: the bit slice is a laygo2 design of five kit standard cells placed on the site grid
       and routed by ``piers/tech/rows.py``, written as the cell ``sar_logic_slice`` and placed ten
       times as a template. The 27 control cells and their fill are placed and routed the same way
       in three rows (cell ``sar_logic_control``). The pin stubs (Metal2), tracks (Metal3), trunks
       (Metal4) and the CLK spines (Metal5) are wires of laygo2 routing grids whose rows and columns
       are the track pitch and the pin positions, and every via is an instance. At the top level the
       fill cells of the margins are kit cells, and the wires that join the slices, the control rows
       and the edges are laygo2 wires. Only the Metal2 supply straps at the left edge are drawn as
       rectangles

A ring cell holds one probe transistor (1 um / 0.13 um, ``sg13_lv_nmos`` in a ptap ring and
``sg13_lv_pmos`` in an ntap ring) whose body is the ring's net, because LVS refuses a cell whose
schematic holds no device and a ring alone is a wire. The pair's dummies have every terminal on VSS,
so LVS drops them and the schematic holds the two devices only.

The comparator stacks four regions from the bottom up. The tail switch sits alone in a ptap ring
below the pair, and the pair keeps the ring that ``diff_pair`` draws. The latch NMOS row has its own
ptap ring, and the PMOS row is placed upside down in an ntap ring over one NWell. Metal1 bridges on
both sides join the three ptap rings, so VSS is one piece of metal, and each PMOS source on VDD reaches the
ntap ring on Metal1.

Routing uses Metal2 for vertical wires and Metal3 for horizontal tracks, except over the pair, where
the pair's straps are Metal2 and P, Q and TAIL rise on Metal3. The latch has three channels: the NMOS
gates below the NMOS row, the drains between the rows and the PMOS gates above the PMOS row. A drain
shared by both rows sits in the same slot of its bay in each row, so one straight stub joins them.
Lanes between the bays carry a net from one channel to the next. In the drain channel a net of the
left half shares its track with its mirror (P with Q, LN with LP), so P and Q, and LN and LP, see the
same wiring. The cross-coupled nets must cross the axis in the gate channels, where LN and LP (and
OUTN and OUTP) take different tracks. Their order is reversed between the NMOS and the PMOS gate
channel to balance the two. CLK runs up both outer edges, so it is symmetric as well.

The cell labels its ports and the inner nets P, Q, LP, LN and TAIL in the top cell, on the drain
tracks and the TAIL column (Metal3), the pair's gate straps (Metal1, INP and INN) and the ring
Metal1 (VDD and VSS).

Leaf cells
----------

These cells are referenced by the laygo2 cells and are not signed off alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Drawn with
   * - ``cmim_l2p6u_w2p6u_at600_600``
     - kit PCell ``cmim`` through ``piers/tech/pcell.py``, moved so that its Metal5 corner is the origin
     - ``klayout.db`` (static copy of the PCell)
   * - ``cmim_l2p6u_w2p6u_at600_600_no_TopMetal1_Vmim``
     - the same unit without its TopMetal1 plate and Vmim, for the dummy ring
     - ``klayout.db``
   * - ``cmim_l{L}_w{W}_at{X}_{Y}`` and the same with ``_no_TopMetal1_Vmim``
     - the units and dummies of the other sizes. A dummy grown outward is a rectangular PCell, moved
       by a negative shift (``m`` in the name) on the left and bottom sides of the ring
     - ``klayout.db``
   * - ``sg13_lv_nmos_w{W}_l{L}_ng{N}``, ``sg13_lv_pmos_w{W}_l{L}_ng{N}``
     - kit PCells ``nmos`` and ``pmos`` through ``piers/tech/pcell.py``, with the gate strap of
       ``piers/tech/mos.py`` (GatPoly bar, one contact a finger, Metal1 strap below the active area).
       W is the total width, as in the schematic
     - ``klayout.db`` (static copy of the PCell plus the drawn strap)
   * - ``rppd_b{B}_l{L}_ps{PS}_w{W}``
     - kit PCell ``rppd`` through ``piers/tech/pcell.py``, one ladder unit (L is the length of one
       stripe, as in the schematic)
     - ``klayout.db`` (static copy of the PCell)
   * - ``via1`` to ``via4``, ``topvia1``, ``vmim``
     - ``piers/tech/vias.py``
     - ``klayout.db``
   * - ``via1_v``, ``via1_h``, ``via2_s``, ``via3_s``, ``via4_s``
     - ``piers/tech/vias.py``, the vias of standard-cell routing, whose pads meet the least enclosure
       and are no wider than a 0.2 um wire (``via1_v`` and ``via1_h`` differ in the direction of the
       Metal1 pad, which must fit inside the kit cell's pin)
     - ``klayout.db``
   * - ``sg13g2_*`` (standard cells)
     - the kit's ``sg13g2_stdcell.gds``, copied by name; size and Metal1 pins from the kit's LEF
       (``piers/tech/stdcell.py``)
     - kit layout, unchanged

Not built yet
-------------

``cascode_mirror``, ``npn_array``, ``sar_adc`` and ``bipolar_frontend`` are not built yet.
``signoff/pending`` lists each of them.
