Guard-ring check
================

The guard-ring check (``piers/checks/guard_rings.py``) compares the devices that need a guard ring in a
cell's schematic with the closed tap rings drawn around them in its layout. LVS cannot see a missing
ring, because ``ptap1`` and ``ntap1`` are wires, so this check is the only one that does. The list of
devices comes from the schematic and not from the generator, so a generator that drops both a ring and
its record still fails.

The check runs on one cell at a time:

.. code-block:: sh

   python -m piers.checks.guard_rings build/gds/diff_pair.gds netlists/diff_pair.spice diff_pair
   make check-guard-rings RING_CELLS="diff_pair strongarm"

``make check-guard-rings`` runs it on every cell of ``RING_CELLS`` (by default the four pair cells and
the three comparators) after the layouts are built, and ``make check`` depends on it. It can also be
called from Python as
``check(layout, schematic, cell)``, which returns a report or raises ``GuardRingError``.

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - every group has its guarded fingers
   * - 1
     - at least one group is short
   * - 2
     - the check cannot run (input missing or refused, or no device needs a ring)

Schematic
---------

The schematic is read as SPICE subcircuits, with ``+`` continuation lines, ``*`` comments,
``.include`` (relative to the including file) and ``.param``. Keywords and names are case-insensitive.
The hierarchy is expanded from the named cell down, and these devices need a ring:

- every ``npn13G2``, at any depth
- every ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` and ``sg13_hv_pmos`` inside an instance of
  a pair subcircuit at any depth, or anywhere below the cell when the cell is a pair itself. A pair
  subcircuit is named ``diff_pair`` or starts with ``diff_pair_`` (``diff_pair_w4_l0p5_nf4``)

For each device we record the model, the total width ``w``, the length ``l``, the finger count ``ng``
(default 1) and ``m`` (default 1). A MOS device must give ``w`` and ``l``. For ``npn13G2`` the finger
count is ``Nx`` and the emitter is 0.07 um by 0.9 um, as the kit's PCell draws it, unless ``we`` and
``le`` are given.

Parameters on an instance line override the defaults of the ``.subckt`` line. A value is a number with
an optional SPICE suffix (``t g meg k m u n p f a``) or the name of a parameter, bare or in braces or
quotes. Expressions are refused, and so is ``.param`` inside a subcircuit with anything but a number,
because an instance could override the value it was taken from. ``m`` on an instance of one of our
subcircuits must be 1. An instance of a name that is neither a subcircuit of the file nor a device of the
kit's Netgen setup (nor a ``sg13g2_`` standard cell) is refused, because it could hide a device.

Layout
------

The layout is read with ``klayout.db`` and the named top cell is flattened in memory. The check uses
these drawing layers, and every one must be in the kit's layer table:

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - ``Activ``
     - gates and tap diffusion
   * - ``GatPoly``
     - gates
   * - ``NWell``
     - PMOS gates and ntap diffusion
   * - ``pSD``
     - ptap implant; its absence marks ntap
   * - ``Metal1``
     - the metal loop of a ring
   * - ``Cont``
     - contacts on a ring
   * - ``EmWind``
     - npn13G2 emitters

A MOS finger is a polygon of ``GatPoly AND Activ``. Its two edges on the ``Activ`` boundary are the ends
of the channel, so their length is l and the other side is the finger width. A finger inside ``NWell``
is PMOS and one outside is NMOS. A finger that is not a rectangle, or that straddles the ``NWell``
edge, is not counted in any group. An emitter is a polygon of ``EmWind``, with its short side as the
width and its long side as the length.

A ring is built as follows:

- ptap diffusion is ``(Activ AND pSD) NOT NWell``
- ntap diffusion is ``(Activ AND NWell) NOT pSD``, because the kit's ``ntap1`` draws no implant layer
- a ring is a merged polygon with a hole in ``tap diffusion AND Metal1``, so both the diffusion and the
  metal must close the loop
- a ring is contacted for one of its holes when ``Cont`` shapes inside the ring polygon lie beside each
  of the four sides of the hole's bounding box, with the contact centre within the side's span, so
  corner contacts do not count

A finger or emitter is guarded when it lies inside the hole of a contacted ring of the right type: ptap
for NMOS and npn13G2, ntap for PMOS.

Matching
--------

The devices are grouped by type (``nmos``, ``pmos`` or ``npn``), finger width and length. The finger
width is ``w / ng``, and both sizes are taken down to the 5 nm grid as the kit's PCells draw them (``w=4u
ng=3`` gives 1.33 um fingers). A layout finger belongs to a group when its width and length each lie
within 1 nm of the group's. A group needs ``ng x m`` fingers for each MOS device and ``Nx x m`` emitters
for each npn13G2, and it passes when the layout holds at least that many guarded fingers of its size.
Extra fingers of other sizes, guarded or not, do not matter.

One line is printed for each group, with the needed, guarded and drawn counts and the centres (um) of
the unguarded fingers of that size, and a summary line closes the report. The lines below are those
of ``test_needed_size_outside_ring_fails``, where one device of the pair sits outside the ring:

.. code-block:: text

   FAIL nmos 1 x 0.5 um: 4 needed, 2 guarded, 4 drawn; unguarded at (12.590, 0.500) (13.470, 0.500)
   guard rings: diff_pair: FAILED, 2 of 4 fingers guarded

Failures
--------

The check fails with exit code 1 when any group is short. It stops with exit code 2 when:

- the schematic is missing or unreadable, or has no subcircuit of the cell's name
- a schematic line cannot be parsed, or a value, instance or parameter is refused as above
- no device below the cell needs a ring
- the layout is missing or unreadable, or has no top cell of the cell's name
- a layer that the check needs is not in the kit's layer table

The fault step ``tests/faults/delete_ring_shapes.py`` flattens a built GDS and deletes the tap diffusion
of every ring, in place. The check passes before it and fails after it.

Limits
------

- Fingers are counted by size, so the check cannot tell which of two same-size devices is guarded. A
  guarded finger of another circuit, such as a tail device of the pair's size inside the same ring, can
  stand in for an unguarded pair finger.
- Low-voltage and high-voltage devices of one size fall into one group.
- One contact on each side is enough, however long the side. Contact density, ring width, DRC and the
  net the ring is tied to are left to DRC and to review.
- Every ``EmWind`` polygon counts as an npn emitter, so another HBT with the same emitter size would
  be counted with the ``npn13G2`` devices.
- A ring around the whole cell guards every finger inside it, which is what we want for the pair but
  says nothing about the distance from ring to device.
