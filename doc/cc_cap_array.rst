Capacitor array
===============

``cc_cap_array`` generates the binary-weighted capacitor array of the DAC from ``cap_cmim`` units.
``cc_cap_array_4b`` is the primitive cell and ``cc_cap_array_10b`` is the DAC array of the ADC (32 x 32
units in a 34 x 34 ring). Ten more arrays sweep the generator's parameters (see Unit sizes). All twelve
are listed in ``signoff/primitives.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``TOP``
     - TopMetal1
     - common top plate, the comparator node
   * - ``B0`` to ``B{N-1}``
     - Metal2
     - bottom plates of bank k (2^k units)
   * - ``BT``
     - Metal2
     - bottom plate of the terminating unit
   * - ``VSS``
     - Metal5
     - dummy ring, bit-line shield and frame

Placement
---------

The active array has 2^floor(N/2) rows and 2^ceil(N/2) columns. Banks that fill whole columns take
symmetric column pairs about the vertical centre line, in ruler order (the MSB on every second pair, B8 on
every fourth and so on), so each bank has its centroid at the array centre in both directions. The two
centre columns hold the smaller banks as point-symmetric pairs, largest at the top and bottom, with B0 and
BT on the two units diagonally next to the centre. At 10 bits the outer 30 columns carry B9 to B6 and the
centre columns carry B5 to B0 and BT, so no column needs more than six bit lines.

Units sit at a pitch of 4.04 um: the 2.6 um MIM, 0.6 um of Metal5 on each side (MIM.c) and 0.24 um between
plates (Mn.e). No Metal5 plate is merged with another, so rule Mn.f never applies. One ring of dummy
units surrounds the active array, and a 2 um Metal5 frame surrounds the ring.

Routing
-------

Each unit has two via stacks (Via3 and Via4) below its plate centre, down to a Metal3 bit line on one of
the slots of its column (six at 2.6 um). Both stacks sit on one Metal4 bar. Below a 1.31 um unit that
bar would come closer than 0.21 um (M4.b) to the shield rows under the plate gaps, so a smaller unit
has one stack at its centre on a bar of 0.5 um, the shortest that meets M4.d. The bit lines run down
to Metal2 buses below the frame, one bus a bank, where the ports are labelled.

A Metal4 mesh at VSS lies under every gap between plates, including the gaps to the frame. It shields the
bit lines from the TOP sheet, which otherwise sees a bit line wherever the line crosses a gap. That
coupling depends on the length of the bit line and not on the bank's unit count, so it falls hardest on
the small banks. In a working-tree variant without the mesh (Metal4 bit lines, not committed), the
``cap_ratio_10b`` bench gave 0.053 units on B9 and 0.012 units on B0. The dummy bottom plates, the mesh and
the frame are tied together with Via4.

Top plates
----------

The TOP sheet is one TopMetal1 rectangle over the active units. It reaches 0.84 um past the outer MIM
edges, over the whole Metal5 skirt and gap of the outer units, so that an outer unit has the same
plate-to-sheet overlap as an inner one. This places the sheet 0.6 um from the dummy MIMs, which is MIM.e.
The dummy top plates are joined by a TopMetal1 ring 1.64 um from the sheet (TM1.b) and tied to the frame
with TopVia1. The ring covers only the outer part of each dummy, from 1.04 um past the dummy's inner
MIM edge, so the dummy cells are the PCell without its TopMetal1 plate and Vmim. The generator places
the dummy Vmim cuts itself, from the rules that the PCell's own cuts also meet. The MIM encloses each
cut by 0.36 um and the ring by 0.42 um, the values of MIM.d and TV1.d for TopVia1, which we hold for
Vmim too. Cuts of 0.42 um repeat at 1.26 um. They are packed from the outer edge of the dummy, and
centred along the ring.

A dummy therefore needs 1.04 + 0.42 + 0.42 + 0.36 = 2.24 um of MIM from its inner edge. Below a
2.24 um unit the dummies grow outward to 2.24 um, the side dummies in one direction and the corner
dummies in two. Their inner edges, the plate gaps and the sheet stay where they are, so an outer active
unit keeps the surroundings of an inner one. The Metal5 frame, the shield and the buses move out with
the dummies.

Unit sizes
----------

The generator accepts 1 to 10 bits and any unit on the 5 nm grid from 1.145 um to 8.8 um, with or
without the dummy ring. It refuses the rest with an error that names the rule.

- 1.145 um is the smallest square unit of MIM.f (1.3 um2).
- A unit above 8.8 um gives a Metal5 plate wider than 10 um, for which M5.f asks 0.6 um of space. The
  array keeps 0.24 um (M5.e), so such units are refused.
- A column must hold a bit-line slot for each bank in it, so small units limit the bit count. Building
  every bit count with ``cc_cap_array`` at commit bcd1310 gave at most five bits at 1.145 um and
  1.3 um, seven at 1.6 um, nine at 2.0 um and ten at 2.6 um.

Ten arrays sweep these parameters in ``signoff run signoff/primitives.toml``. Each has a schematic
written by hand in ``netlists/`` and a ``cap_ratio`` row of 0.008 units, the bound of the DAC array.
The figures are from ``make check`` in a fresh clone at commit bcd1310 with an empty ``HOME``
(``build/signoff/primitives``). DRC, LVS and extraction are clean for every array in that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bits
     - Unit (um)
     - What it covers
     - Mean unit at tt (fF)
     - Largest error (units)
   * - ``cc_cap_array_1b_u1p145``
     - 1
     - 1.145
     - fewest bits at the smallest unit, one via stack, dummies grown by 1.095 um
     - 2.373
     - 0 at every corner
   * - ``cc_cap_array_5b_u1p145``
     - 5
     - 1.145
     - smallest unit at the most bits it can route
     - 2.373
     - 2.3e-6 (ff_cold)
   * - ``cc_cap_array_4b_u1p31``
     - 4
     - 1.31
     - smallest unit with two via stacks, bar exactly 0.21 um from the shield rows
     - 3.027
     - 1.8e-6 (ff_cold)
   * - ``cc_cap_array_5b_u1p6``
     - 5
     - 1.6
     - dummies grown by 0.64 um
     - 4.374
     - 1.3e-6 (ff_cold)
   * - ``cc_cap_array_3b_u2p0``
     - 3
     - 2.0
     - dummies grown by 0.24 um
     - 6.646
     - 8.3e-7 (ff_cold)
   * - ``cc_cap_array_7b_u2p6``
     - 7
     - 2.6
     - rectangular array (16 x 8)
     - 10.955
     - 3.5e-6 (ff_cold)
   * - ``cc_cap_array_6b_u3p0``
     - 6
     - 3.0
     - square array above the DAC unit
     - 14.428
     - 1.5e-6 (ff_cold)
   * - ``cc_cap_array_8b_u4p5``
     - 8
     - 4.5
     - nine Vmim cuts a unit
     - 31.725
     - 1.6e-6 (ff_cold)
   * - ``cc_cap_array_2b_u8p8``
     - 2
     - 8.8
     - largest unit, 10 um plates
     - 118.72
     - 4.7e-11 (ff_cold)
   * - ``cc_cap_array_4b_bare``
     - 4
     - 2.6
     - no dummy ring, VSS on the shield alone
     - 10.966
     - 0.0048 (ff_cold)

The array without a ring is within the bound but about 13 times worse than the 10-bit array, and its
worst bank is B3, whose eight units form the two outer columns. We expect that an outer plate edge that
faces no dummy plate across the gap couples to the sheet above instead. This was not traced further.
The DAC keeps the ring.

Bank ratio bound
----------------

The ``cap_ratio`` bench drives each bank in turn with the top plate held at 0 V in an AC analysis of the
extracted netlist, and reads the bank capacitance from the TOP current. The error of bank k in units is
e_k = C_k / C_u - n_k, where C_u is the total capacitance over 2^N units. The bench prints the largest
``|e_k|``.

The bound comes from the DNL row of the specification (0.5 LSB, every one of 40 samples). At the carry
into bank k the systematic DNL is e_k minus the errors of all lower banks and BT. Because the errors sum
to zero, this equals 2 e_k plus the errors of the higher banks, and with ``|e|`` at most b the worst case is
min(k + 2, 11 - k) b, which peaks at 6 b for k = 4 and 5.

The random part follows the kit's mismatch model. A 2.6 um unit has a relative sigma of
1 % / sqrt(6.76) = 0.385 %, and the mid-scale DNL has a sigma of sqrt(1023) x 0.385 % = 0.123 LSB. For
a 99 % chance that all 40 samples stay inside the limit, each sample may reach 3.66 sigma (40 x 2 Q(z) =
0.01), which is 0.45 LSB. That leaves 0.05 LSB for the systematic part, so b = 0.05 / 6 = 0.008 units.
Both arrays are held to 0.008 units.

A fault of the project's own, ``msb_unit_removed_array``, leaves one B9 unit out of the 10-bit array in
the layout and in the schematic (``tests/faults/cap_array_msb_unit_removed.patch``). By hand, B9 then
reads 511 x 1024 / 1023 - 512 = -0.5005 units, and ``cap_ratio_10b`` must fail on that copy. This
fault does not replace the specification's ``msb_unit_removed`` fault, which must fail the DNL row once
``sar_core`` and the ``linearity`` bench exist.

The unit capacitance is checked by hand at tt. The kit's densities give 1.5 fF/um2 x 6.76 um2 +
0.04 fF/um x 10.4 um = 10.556 fF, and the ``unit_cap`` row holds the extracted mean unit to 5 % of that.

Results
-------

From ``signoff run signoff/primitives.toml`` at commit 27e60bc (``build/signoff/primitives``). The
``make check`` run at commit bcd1310, after the dummy Vmim cuts moved to the rule-based positions, gave
the same figures to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10-bit largest error (units)
     - 10-bit mean unit (fF)
     - 4-bit largest error (units)
   * - tt
     - 0.00034 (B9)
     - 10.955
     - below 1e-10
   * - ss_cold
     - 0.00031 (B9)
     - 11.967
     - below 1e-10
   * - ss_hot
     - 0.00031 (B9)
     - 11.972
     - below 1e-10
   * - ff_cold
     - 0.00037 (B9)
     - 9.939
     - below 1e-10
   * - ff_hot
     - 0.00037 (B9)
     - 9.943
     - below 1e-10

Magic gives every unit the same 0.399 fF of wiring between its bottom plate and TOP, and 96.5 fF lies
between TOP and VSS in the 10-bit array (the same figures at commit 44477d9, in
``build/signoff/primitives/netlists/cc_cap_array_10b.spice`` of ``bash .ci/run``). The residual error of B9 and B8 is below 1e-6 of the bank
capacitance. Its source was not traced. Layout areas are 954 um2 (4-bit) and 21,608 um2 (10-bit). DRC,
LVS and extraction of both arrays are clean in the same run.
