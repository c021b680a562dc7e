Cells
=====

Every cell names its generator, its schematic and how its layout was drawn. A cell placed and routed with
laygo2 is a laygo2 ``Design`` of templates on placement and routing grids, written to GDS through
``klayout.db`` by ``piers/tech/gds.py``. A cell drawn with ``klayout.db`` is made of shapes directly.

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
   * - ``via2`` to ``via4``, ``topvia1``, ``vmim``
     - ``piers/tech/vias.py``
     - ``klayout.db``

Not built yet
-------------

``diff_pair``, ``cascode_mirror``, ``npn_array``, ``rppd_ladder``, ``guard_ring``, ``strongarm``,
``sar_core``, ``sar_logic``, ``sar_adc`` and ``bipolar_frontend`` are not built yet. ``signoff/pending``
lists each of them.
