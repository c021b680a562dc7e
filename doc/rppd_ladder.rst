Resistor ladder
===============

``rppd_ladder`` is a string of equal ``rppd`` units in series from N0 to N<units>, with taps at
chosen nodes. The ADC core uses it first as the VCM divider and the bias of the VCM buffer, and the
front end will use it later for its ladder of alpha x R1. The units are placed in one row so that
the units of every section between two taps have their centroid at the row's centre, with dummy
units at both ends and a ptap guard ring around the whole. The generator is
``piers/primitives/rppd_ladder.py`` and the schematic of the default cell is
``netlists/rppd_ladder.spice``, written by hand with one kit ``rppd`` a unit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``units``
     - 12
     - units in series, unit k from N<k-1> to N<k>
   * - ``taps``
     - (2, 6, 10)
     - tapped nodes, rising, between 1 and ``units`` - 1
   * - ``w``
     - 0.5 um
     - stripe width, a multiple of 10 nm
   * - ``l``
     - 60 um
     - length of one stripe (the schematic's ``l``)
   * - ``bends``
     - 7
     - bends a unit (the schematic's ``b``), odd
   * - ``space``
     - 0.18 um
     - poly space between stripes (the schematic's ``ps``)
   * - ``dummies``
     - 1
     - dummy units at each end

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``N0``
     - Metal2
     - bottom end of the string
   * - ``N<tap>``
     - Metal2
     - node after ``tap`` units from the bottom (N2, N6 and N10 by default)
   * - ``N<units>``
     - Metal2
     - top end of the string (N12 by default)
   * - ``VSS``
     - Metal1
     - guard ring, dummies and the bulk of every unit

Each N port is a Metal2 pin that runs up across the ring and ends 0.5 um past its outer edge, so a
parent cell can join it from above. VSS is labelled on the bottom side of the ring.

Unit
----

A unit is one ``rppd`` PCell of eight 0.5 um stripes, each 60 um long, joined by seven bends at a
poly space of 0.18 um. An odd number of bends puts both contacts at the same end of the unit, which
faces the routing channel. The unit's bounding box is 5.66 um x 61.87 um, and units are placed at a pitch of 6.08 um, which leaves 0.42 um between their SalBlocks (Sal.b).

The hand figure counts squares as the kit's model does at tt:

- The stripes are 8 x 60 um = 480 um long.
- Each bend adds 2 w_eff / kappa + ps = 2 x 0.506 um / 1.85 + 0.18 um = 0.727 um, with w_eff =
  w + 6 nm and kappa = 1.85. The seven bends add 5.09 um.
- The width in the square count is w + 12 nm = 0.512 um (6 nm in the ``rppd`` subcircuit and 6 nm
  in ``res_rppd``), so a unit has 485.09 / 0.512 = 947.4 squares.
- At 260 ohm/sq this is 246.33 kohm. Each end contact adds 35 ohm um / w = 70 ohm.

A unit is therefore 246.47 kohm by hand and the default ladder 2957.7 kohm, which draws 0.41 uA at
1.2 V. Counting the drawn squares alone (960) gives 249.6 kohm, 1.3 % higher.
``unit_resistance`` in the generator gives the hand figure for any accepted unit.

Placement and routing
---------------------

The row holds the active units between the dummies. Each section takes mirror pairs of positions
about the row's centre. The pairs are dealt from the centre outward, each time to the section whose
share of pairs lags most behind its size, so the units of a section are spread along the row. A row
with an odd number of units has one centre position, which the one odd section takes. A row with an
even number has none, so every section must then be even. Within a section, the units are chained
from left to right. The default row, from left to right, is:

.. list-table::
   :header-rows: 1

   * - Position
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
   * - Unit
     - 7
     - 3
     - 11
     - 1
     - 8
     - 4
     - 5
     - 9
     - 2
     - 12
     - 6
     - 10
   * - Section
     - N6-N10
     - N2-N6
     - N10-N12
     - N0-N2
     - N6-N10
     - N2-N6
     - N2-N6
     - N6-N10
     - N0-N2
     - N10-N12
     - N2-N6
     - N6-N10

A linear gradient across the row cancels in every section. A quadratic one does not cancel, because
the sections sit at different mean distances from the centre.

The units are placed face down, so both contact pads of every unit lie just below a routing channel
at the top of the row. Each pad carries a Via1 and a Metal2 stub that rises to the Metal3 track of
its node. The node tracks are packed left edge first onto tracks 0.5 um apart, seven at the default
size. The stub of N0, of the top node and of one pad of each tap continues on Metal2 across the ring.
Both pads of each dummy are joined to the side of the ring on Metal1, so a dummy has every terminal
on VSS. The ring box keeps 0.4 um from the row and the channel, which holds the units' EXTBlock
0.31 um from the ring's pSD (EXTB.c).

The default cell is 86.22 um x 67.71 um (5838 um2, ``rppd_ladder.area_um2``), including the port
stubs above the ring.

Unit sizes
----------

The generator refuses a unit that the ``rppd`` PCell draws wrong. The limits come from the PCell's
code and from probe cells run through ``signoff run --only drc,lvs,pex`` in a scratch project, built
from the working tree on top of commit 29d4737 with the unit checks bypassed (the cells were not
kept).

- w must be at least 0.5 um and l at least 0.5 um, because the PCell quietly draws 0.5 um instead.
  w must be a multiple of 10 nm to keep the pad centres on the grid.
- ps must lie between 0.18 um and 9.99 um.
- b must be odd so that both contacts face the channel. An even b with ps of 0.4 um or more is also
  one that the PCell draws broken.
- ps must not lie above 0.36 um and below 0.67 um for one bend, or 0.69 um for more. In that window
  the PCell leaves pSD and EXTBlock notches under 0.31 um (pSD.b, EXTB.b). With more than one bend
  and ps below 0.67 um it also stops with an error before it draws its label. Probes at 0.36 um, 0.67 um (one bend) and
  0.69 um were clean, and probes at 0.365 um, 0.665 um (one bend) and 0.685 um failed.
- Below 0.4 um of ps and with more than one bend, the PCell pulls the contacts out of the body and
  shortens every stripe by 2 (w + 0.2 um) / stripes, rounded down to the grid, plus 5 nm. A stripe
  that comes out negative is extracted with a negative l (w = 2 um, l = 0.5 um, three bends gave
  l = -0.1975 um), so l must be at least that shortening. A stripe shortened to nothing was clean.
- The generator also refuses a unit whose PCell did not draw its ``rppd r=`` label, which is the
  PCell's last step.

Three more ladders sweep the generator in ``signoff run signoff/primitives.toml``, each with a
schematic written by hand in ``netlists/``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units and taps
     - Unit
     - What it covers
     - Size (um)
   * - ``rppd_ladder_4u_w1_l20_b1``
     - 4, N2
     - w = 1 um, l = 20 um, one bend
     - contacts in the body, wide unit with contact bars
     - 19.10 x 25.65
   * - ``rppd_ladder_9u_l20_b3_ps0p69``
     - 9, N1, N3, N5, N7
     - l = 20 um, three bends, ps = 0.69 um
     - odd row with the one-unit section at the centre, smallest ps above the notch window
     - 54.89 x 27.65
   * - ``rppd_ladder_16u_l10_b15_d2``
     - 16, N4, N8, N12
     - l = 10 um, 15 bends
     - many short stripes with pulled-out contacts, two dummies at each end
     - 231.50 x 17.80

The rows of 8 units with taps at N1, N3, N5 and N7, or of 6 units tapped at N3, hold two odd
sections and no centre position, so the generator refuses them.

Ladder bench
------------

``piers/bench/ladder.py`` runs on the extracted netlist at every corner. It holds N<units> at the
corner's VDD and N0 and VSS at 0 V, takes one operating point and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``error_n<k>``
     - (V(N<k>) - V(N0)) / (V(N<units>) - V(N0)) - k / units, for each tap
   * - ``worst_tap``
     - the tap with the largest magnitude
   * - ``tap_error``
     - that magnitude
   * - ``total_kohm``
     - (V(N<units>) - V(N0)) over the supply current

The plan holds the divider's ratio error near 0.1 %, where it adds less than 0.1 degC to the front
end after the offset correction. We therefore hold ``tap_error`` to 1e-3 (1.2 mV at 1.2 V) for every
ladder at every corner, and for the default ladder also in each of 40 mismatch samples at tt
(``tap_error_mismatch``). The total of each ladder is held at tt to 1 % of its hand figure. The
extracted netlist keeps the drawn w, l, b and ps of every unit, and wire resistance is not
extracted (``parasitics = "c"``). The total can therefore move only with a wrong size or unit
count, and one unit more or less moves it by a twelfth at the default size.

The kit's mismatch model gives a unit a relative sigma of about 0.13 %, from 1.5 % um over
sqrt(485 um x 0.51 um) in the sheet resistance and 0.01 um^1.5 over sqrt(485 um) in the width. A tap
k of n units then has a sigma of 0.13 % x sqrt(k (n - k) / n^3), which is 1.9e-4 at N6 and 1.4e-4 at
N2 and N10. The bound is over five sigma at N6.

Results
-------

From ``signoff run signoff/primitives.toml -j 3`` at commit 3dfe6e2 with ``.venv/bin`` on ``PATH``
(``build/signoff/primitives``). It ended ``SIGNOFF PASS``, with DRC, LVS and extraction clean for
all four ladders.

.. list-table::
   :header-rows: 1

   * - Corner
     - Total, default (kohm)
     - Tap error, default
     - Total, 4 units (kohm)
     - Total, 9 units (kohm)
     - Total, 16 units (kohm)
   * - tt
     - 2957.7
     - 4.8e-7 (N6)
     - 42.689
     - 383.85
     - 1390.85
   * - ss_cold
     - 3222.2
     - 4.3e-7 (N6)
     - 46.501
     - 418.15
     - 1515.2
   * - ss_hot
     - 3289.6
     - 4.3e-7 (N6)
     - 47.438
     - 426.75
     - 1546.7
   * - ff_cold
     - 2636.7
     - 5.2e-7 (N6)
     - 38.100
     - 342.37
     - 1240.1
   * - ff_hot
     - 2691.8
     - 5.2e-7 (N6)
     - 38.861
     - 349.38
     - 1265.9

The totals at tt agree with the hand figures (2957.69, 42.689, 383.846 and 1390.846 kohm) within
0.001 %. The sweep ladders have a largest tap error between 4.2e-7 and 5.2e-7 at every corner.
The same 4.8e-7 at N6 comes out of ``signoff sim signoff/primitives.toml ladder --corner tt
--schematic`` at commit 3dfe6e2, so it is not caused by the layout. It grows in proportion to VDD
(4.3e-7 at 1.08 V, 5.2e-7 at 1.32 V), as a small voltage dependence of the kit's ``rppd`` against
its bulk would.

Over the 40 mismatch samples of the same run, the tap errors had a sigma of 1.5e-4 at N2, 1.8e-4 at
N6 and 1.3e-4 at N10, close to the figures above, and the largest tap error was 5.9e-4 (sample 12).
The total had a sigma of 1.1 kohm.

Not covered
-----------

- Wire resistance is not extracted. The longest Metal3 track of the default cell is 61 um, about
  300 squares of thin metal, which is far below one unit of 246 kohm.
- Mismatch samples run on the default ladder only, and no quadratic or thermal gradient is
  simulated.
- The unit limits rest on the PCell's code and on the probe cells listed above, not on a sweep of
  every accepted size.
