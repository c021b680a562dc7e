Wide-space check
================

The kit's rules M1.e, M1.f, Mn.e and Mn.f ask for more space beside a wide metal line than the
plain spacing rules. Mn.f, for instance, asks 0.6 um between Metal2 to Metal5 lines when one of them
is wider than 10 um and they run side by side for more than 10 um. The kit's KLayout deck measures
each of these rules as the separation between a metal layer and the wide part of that same layer.
Written that way, it reports a narrow line beside a wide one but nothing when both lines are wide. Two
runs of the kit's ``run_drc.py`` (table ``metaln``, no FEOL, no density), made by hand outside the
repository at commit bc93ad0 on layouts of two Metal5 boxes each, showed this. Two boxes
10.005 um wide, 20 um tall and 0.59 um apart passed. A box of that size with a 1 um wide and 10.005 um tall box 0.5 um beside it failed on M5.f. The sign-off runs that
deck, so it does not see the case either.

The wide-space check (``piers/checks/wide_space.py``) stands in for that case. On each layout it
merges the metal of a rule's layer, finds all pairs of edges closer than the rule's space over a
projected run longer than the rule's run, and keeps the pairs where at least one edge lies on metal
wider than the rule's width (the metal that survives shrinking by half the width and growing back,
as in the kit's deck). It reads the widths, runs and spaces from the kit's rule values
(``sg13g2_tech_default.json`` beside the deck), so the project holds none of these numbers.

.. code-block:: sh

   python -m piers.checks.wide_space build/gds/sar_core.gds
   make check-wide-space

``make check-wide-space`` runs it on every layout in ``build/gds`` after the layouts are built, and
``make check`` depends on it. It prints one line for each pair it finds, then the number of layouts
and of pairs.

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - no layout has a pair
   * - 1
     - at least one layout has a pair
   * - 2
     - the check cannot run: no layout given, a layout missing or unreadable, a layout with more than
       one top cell, a database unit other than 1 nm or no shape on Metal1 to Metal5, or the kit's
       rule values missing or not positive lengths

It checks the space beside wide lines only, and leaves every other rule to the kit's deck in
``signoff``. ``tests/test_wide_space.py`` holds its cases: two wide lines just inside and at the
space, lines of exactly the rule's width, a narrow line beside a wide one on either side over a run
of exactly the rule's run and just past it, Metal2 lines of Mn.e and Metal1 lines of M1.e at and
just past their width, space and run, and missing, empty or garbled inputs.
