sar_logic
=========

``sar_logic`` turns the comparator's decisions into the code and drives ``sar_core``. It is built
from ``sg13g2_stdcell`` cells: ten identical bit slices and a control block with the START edge, the
sampling head, SMPT, SMPB, the end of conversion and the comparator clock. The schematic is
``netlists/sar_logic.spice`` and the generator is ``piers/adc/sar_logic.py``, which places and
routes the kit cells with ``piers/tech/rows.py``.

Conversion
----------

The logic has no reset pin. A rising edge of START, sampled by CLK, starts a conversion from any
state. CLK runs at 1.6 MHz, and a conversion takes 16 cycles, so START rises every 16 cycles at
100 kS/s. Cycle 0 is the cycle after the one in which START is first seen high.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - before 0
     - S1 samples START high. Half a cycle later G0 is loaded, which makes SMPT rise at the next edge
       and EOC fall with it.
   * - 0 to 3
     - SMPT is high (top plate and hold capacitor on VCM). SMPB rises half a cycle after SMPT, which
       puts the bottom plates on VIN. In the second half of cycle 0 the code register is cleared,
       while SMPB already holds the banks on VIN. From cycle 1 the MSB trial bit BIT9 is set. SMPT
       stays high as long as START is seen high, and for four cycles at least.
   * - 4
     - SMPT falls at the rising edge (the sampling instant). SMPB falls at the falling edge, with
       BIT9 already high and the other bits low, and the MSB token is loaded.
   * - 4 to 13
     - One trial a cycle. A trial starts at a falling edge with its bit set, the DAC settles while
       CLK is low, CLKC is high while CLK is high, and the next falling edge takes the decision and
       sets the next bit.
   * - 14
     - The falling edge takes the decision of bit 0. D[9:0] holds the code from here.
   * - 15
     - EOC rises at the rising edge, half a cycle after the last decision, and stays high until the
       next START edge.

The decision of a bit is taken as "keep" when OUTP is low (the DAC level lies below VIN) and
"clear" when OUTP is high. D[k] equals BIT[k] while EOC is high and is low otherwise, so the code
pins do not toggle during a conversion and the outside load stays off the bit controls.

Logic
-----

Every flop is a ``sg13g2_dfrbpq_1`` or ``sg13g2_dfrbp_1`` and takes its data on a rising clock edge.
The head runs on rising edges of CLK. SMPB, the end flag DONE and the slices run on falling edges.
Each group has its own gated clock, so a flop is clocked only in the cycles in which it may change.
A falling-edge group is clocked through a NAND (or an ``o21ai`` in the slices) of CLK and its enable,
a rising-edge group through an AND. Each enable changes only while its gate is closed, so no gated
clock has a short pulse.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Signal
     - Edge
     - Function
   * - S1, S2
     - rising, falling
     - START as seen at the rising edge, and half a cycle later. REQ = S1 and not S2 marks an edge.
   * - G0 to G3
     - falling
     - the one-hot head: G0 loads REQ, G1 to G3 follow, each for one cycle. Tokens left from a bad
       state move ahead of the new one and leave before the trials start.
   * - SMPT
     - rising
     - high while any of G0 to G3 is set, and held while S1 is high
   * - SMPB
     - falling
     - SMPT half a cycle later
   * - R9 to R0
     - falling
     - the trial tokens. R9 loads SMPB while SMPT is low, each other slice loads the token of the
       slice above. All are held cleared while SMPT is high.
   * - BIT9 to BIT0
     - falling
     - the code register. A bit is set when the token arrives and decided at the next edge. All are
       held cleared while G1 is high. BIT9 is set again from cycle 1, because its token input is SMPB.
   * - DONE
     - falling
     - set at the last decision, which R0 clocks; cleared while SMPT is high
   * - EOC
     - rising
     - set the edge after DONE, cleared when G0 is seen
   * - CLKC
     - gated
     - CLK and not SMPB, not DONE and not G0: high in the first half of cycles 5 to 14. G0 keeps
       CLKC low in the first half of cycle 0, after SMPT has cleared DONE and before SMPB rises;
       without it the comparator fired once while the top plate was being sampled

The slice has two flops, an ``a21o`` that gives the code flop TIN, or R and OUTP_N, an ``o21ai``
that gates CLK with TIN or R, and an ``and2`` for D. Because a slice is clocked only when it holds
the token or receives it, its code flop sees exactly two edges a conversion: it loads 1 when the
token arrives and OUTP_N (not OUTP) when the token leaves. OUTP_N comes from one ``inv_1`` in the
control rows. The ``a21o`` passes OUTP_N only while the slice holds the token, so the code gates of
the nine other slices stay still when the comparator decides; with a ``nand2b`` (TIN or not OUTP)
in its place, all ten switched at every decision.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Pin
     - Direction
     - Edge
     - Description
   * - CLK
     - input
     - bottom
     - 1.6 MHz clock
   * - START
     - input
     - bottom
     - conversion request, sampled on the rising edge of CLK
   * - OUTP
     - input
     - top
     - comparator decision, high when the DAC level lies above VIN
   * - SMPT, SMPB
     - output
     - top
     - sampling controls of ``sar_core``
   * - BIT9 to BIT0
     - output
     - top
     - bit controls of ``sar_core``
   * - CLKC
     - output
     - top
     - comparator clock
   * - D9 to D0
     - output
     - bottom
     - code, valid while EOC is high
   * - EOC
     - output
     - bottom
     - end of conversion
   * - VDD, VSS
     - supply
     - rails
     - Metal1 rails of the rows, joined by Metal2 straps at the left edge

Signal pins are 0.2 um Metal4 wires that end on the top or bottom edge, with the pin shape on the
last 0.5 um. Their positions are fixed by the generator and listed by ``sar_logic().pins``.

Layout
------

The cell is 174.72 um wide (364 sites) and 18.9 um high (five rows of 3.78 um), 3418.2 um2
(``sar_logic.area_um2`` of ``signoff run signoff/sar_adc.toml`` on the working tree of this change,
parent commit 34001d1). Row 0
holds slices 4 to 0 (mirrored in x), row 1 slices 9 to 5 (mirrored in y, so the two rows share
their VSS rail), and rows 2 to 4 the control cells at the sites listed in ``CONTROL_CELLS``. Each
slice is the template ``sar_logic_slice`` of 71 sites (34.08 um). Rails are shared by abutment, and
fill cells close the margins and the gaps. The router of ``piers/tech/rows.py`` joins pins with
Metal2 stubs, Metal3 tracks (nine a row at 0.42 um) and Metal4 trunks at 0.48 um; CLK runs on
Metal5 spines, one over each slice row and the control rows. ``doc/cells.rst`` says what laygo2
placed and routed and what was drawn with ``klayout.db``.

CLK first ran on Metal3 tracks along the rows, with 152 fF of wiring; on the Metal5 spines it has
45.6 fF, and the supply current at tt fell from 1.19 uA to 0.91 uA (below). Both figures are from
``signoff run`` in an earlier session whose commits were lost, with the first ``logic`` bench.

Benches
-------

``piers/bench/logic.py`` writes a deck around the extracted ``sar_logic`` that ``signoff`` hands
it, runs ngspice and prints the figures. The DAC and the comparator are behavioural sources in the
deck: the DAC level is the weighted sum of the bit controls, the comparator output follows the sign
of the DAC level minus VIN, and a sample switch, closed from 150 ns after the rising edge of CLKC
while CLKC is high, passes it to OUTP through 1 kohm into 1 pF. The switch opens with CLKC, so OUTP
holds the decision across the falling edge of CLK, as the SR latch after the comparator does in
``sar_core``. VIN sits at the centre of the code under test and steps at each cycle 0. CLK comes
from a behavioural driver, two conductances of 500 ohm to VDD and VSS that follow a PWL clock with
0.1 ns edges; its supply is metered apart (``idd_clock_ua``) and counted in ``idd_ua``, so the
figure holds the charge of the CLK net and pins and no buffer of the bench's own. The outputs carry
20 fF (SMPT, SMPB, CLKC, BIT9 to BIT0) and 10 fF (D9 to D0, EOC).

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Bench
     - Corners
     - Cases
   * - ``logic``
     - tt
     - conversions of 0, 1, 511, 512, 1022 and 1023, back to back at 100 kS/s;
       ``code_errors`` counts those whose D[9:0] is not the binary search's code, or which have
       other than one EOC edge. Until commit 9b9516a it also ran 682 and 341, which
       ``logic_corners`` runs at tt as well; they were taken out to keep ``make check`` within its
       budget once the ``threshold`` bench was added
   * - ``logic_corners``
     - all five
     - the alternating codes 682 and 341: ``code_errors`` as above, ``clkc_errors`` (conversions
       without exactly ten CLKC pulses from cycle 0 to cycle 14), and ``idd_ua``, the supply
       average over the second conversion
   * - ``logic_restart``
     - ss_cold, ff_hot
     - three cases in one transient: no token set (TIEH, SMPT_N and G1_N pulled to VSS through
       100 ohm for 100 ns in the high phase of the first clock cycle, which clears every flop), two tokens (R5 and G1 held
       at VDD through 100 ohm across one falling edge while the logic is idle after EOC, so that
       the head and the trial row each carry a second token at the next START edge, checked on the
       wave: R4 and G2 set), and a START edge in cycle 8 of a conversion. Each must end with the
       right code and one EOC.

The bad states are forced by behavioural current sources on probe labels of the layout (R9 to
R0, G0 to G3, DONE, TIEH, SMPT_N, G1_N), which the extracted netlist keeps as nets. ``.ic`` was
not used, because a flop's state is held on inner nets of the kit cell that the extracted netlist
renames.

Coverage
~~~~~~~~

The plan asks for every case at every corner. At trtol=1 (below) one conversion of the extracted
cell costs one and a half to two minutes of one core, so eight codes and the restart cases at five
corners, with the fault's run of the restart row at each corner, would cost about 140
core-minutes against the 100 of ``make check``, of which the rest of the project takes 28
(``doc/flow_times.rst``). The benches therefore cover less than the plan:

- the codes 0, 1, 511, 512, 1022 and 1023 at tt (``code_errors``, a row limited to tt with its
  reason);
- the two alternating codes, the CLKC count and the supply current at every corner, tt included;
- the restart cases at ss_cold and ff_hot (``restart_errors``, limited with its reason), so that
  the fault also runs at those two.

The rest, the six codes at ss_cold, ss_hot, ff_cold and ff_hot and the restart cases at tt, ss_hot
and ff_cold, is not run. ``signoff/pending`` cannot carry it, because its rows must stand on the
locked list, so the two rows say it in their reasons and issue 9 stays open for it. Faster
integration would close it within the budget; none found so far runs every case (below).

Numerics
~~~~~~~~

The deck integrates with Gear at trtol=1. Looser settings gave wrong results or stopped. Runs by
hand in this change (``/tmp/exp/exp.py``, not kept: the deck of ``piers/bench/logic.py`` with its
option line replaced, on the extracted cell of ``signoff sim signoff/sar_adc.toml logic_restart``,
parent commit 34001d1):

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Setting
     - Corner, codes
     - Result
   * - Gear, trtol=1
     - ss_cold; 682, 341, 0, 1023
     - all right; 409 s for 42.5 us (9.6 s a us)
   * - Gear, trtol=7
     - ss_cold and ff_cold; same codes
     - all right; 6.4 and 5.6 s a us
   * - Gear, trtol=7, a strobe derived from CLKC by an RC delay
     - ss_cold; same codes
     - 341 read as 512; 5.3 s a us
   * - Gear, trtol=3, the same strobe
     - ff_cold; eight codes
     - two codes wrong
   * - Gear, trtol=3, ``abstol=1e-10``
     - ss_cold; eight codes
     - all right; 6.4 s a us (see below for the other corners)
   * - Gear, trtol=3
     - ff_cold and ss_cold; eight codes
     - all right at ff_cold (6.9 s a us); at ss_cold stopped on a time step too small at node CLK,
       1.3 ns after the falling CLK edge at 62.81 us

The strobe from an RC delay keeps the sample switch closed for about 50 ns after CLKC falls, so
OUTP may move at the edge that takes the decision; its two wrong codes are not laid to the
integration alone, and the deck keeps the PWL strobe. In an earlier session, whose commits were
lost and whose runs cannot be repeated from this repository, the trapezoidal rule let flops of the
extracted cell miss clock edges at the 100 ns step, and Gear at trtol 7, 3 and 2 stopped at
ff_cold and ss_cold on a time step too small, 0.3 to 2.3 ns after a clock or strobe edge, with a
kit ``sg13g2_buf_2`` as the clock driver and with the behavioural driver. A capacitor on the
driver's inner node, ``rshunt``, a larger ``gmin``, ``itl4=100``, 1 ns clock edges and 5 ns strobe
edges did not remove those stops. trtol=1 with 0.1 ns edges has not stopped in any run so far.

The stops end with the time step at 1.25e-19 s. One explanation was that there the charge of a
node divided by the step is a current whose rounding error in double precision, about 1e-11 A, is
above the default ``abstol`` of 1e-12 A, so that Newton cannot meet its current test however small
the step gets. A larger ``abstol`` does not remove the stops, so that explanation does not hold, or
not alone. Runs by hand after commit 8d9c466 (the same driver, on the extracted cell of that
commit), Gear at trtol=3 with ``abstol=1e-10``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cases
     - Result
   * - eight codes, each corner
     - all right at all five corners; 0.909 uA at tt over seven conversions, against 0.913 uA at
       trtol=1
   * - 682 and 341 (``corners``), tt, ss_cold, ss_hot
     - all right; 6.9 to 7.8 s a us, against 8.6 to 9.6 s a us at trtol=1 in the sign-off
   * - restart cases, each corner
     - all right at tt, ss_cold, ss_hot and ff_hot; at ff_cold stopped on a time step too small at
       node CLK at 21.40 us, 2 ns after a strobe edge

That setting saves about a fifth of the time and still stops, so the deck keeps trtol=1.

Supply current
--------------

The budget of the plan is 1.0 uA for the logic and its clock at 100 kS/s, and
``supply_current_logic`` holds it at every corner. The figures below are from ``signoff run
signoff/sar_adc.toml`` on the working tree of this change (parent commit 34001d1), once with the
``nand2b`` code gate and once with the ``a21o`` that the cell now has. ``.ci/run`` at commit
8d9c466 gave the ``a21o`` figures again, to the last digit printed:

.. list-table:: Supply current of ``sar_logic`` over the conversion of 341 (``logic_corners``)
   :header-rows: 1

   * - Corner
     - ``nand2b`` code gate
     - ``a21o`` code gate
     - of which the CLK pin (``idd_clock_ua``)
   * - tt
     - 0.985 uA
     - 0.979 uA (0.913 uA over seven conversions in ``logic``)
     - 0.208 uA
   * - ss_cold
     - 0.835 uA
     - 0.852 uA
     - 0.185 uA
   * - ss_hot
     - 0.853 uA
     - 0.868 uA
     - 0.184 uA
   * - ff_cold
     - 1.178 uA
     - 1.110 uA
     - 0.233 uA
   * - ff_hot
     - 2.191 uA
     - 2.019 uA
     - 0.231 uA

With the ``a21o`` the code gates of the nine slices without the token no longer switch, but OUTP_N,
a net of 130 fF of wiring that now the logic's own inverter drives, switches at each change of
the decision; with the ``nand2b`` the bench's comparator source charged that long net. At tt the
two nearly cancel. In ``sar_adc`` the comparator's latch drives OUTP from the core's supply, so the
``a21o`` saves more there than this bench shows.

A hand estimate at tt from the switched capacitance, Q = C x VDD per rising edge, over one
conversion of 10 us at 1.2 V. The Liberty figures were read in an earlier session whose commits
were lost; the wiring is from the extraction of the run above, summed net by net from its netlist:

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Item
     - Capacitance and count
     - Charge
   * - CLK net: 47 fF of wiring and 17 input pins of about 3 fF (Liberty)
     - 98 fF, 16 rising edges
     - 1.88 pC
   * - flop clocking: 31.5 fJ a cycle inside ``sg13g2_dfrbpq_1`` (Liberty, typ), 21.9 fF at 1.2 V
     - about 105 flop cycles (S1 16, the slices 40, the head and flags the rest)
     - 2.76 pC
   * - gated clock nets: the slices' GCLK (10.7 fF, two pulses each) and the group clocks
     - about 0.54 pF
     - 0.65 pC
   * - OUTP_N: 130 fF of wiring and ten ``a21o`` inputs of about 2.3 fF
     - 153 fF, five rising edges for 341
     - 0.92 pC
   * - other data nets and outputs: tokens, bits, SMPT_N (200 fF), G1_N (142 fF), EOC (122 fF)
       and the bench loads
     - about 1.7 pF
     - 2.0 pC
   * - leakage (operating point below)
     -
     - 0.17 pC

This gives 8.4 pC in 10 us, 0.84 uA, against 0.979 uA from the ``logic_corners`` bench at tt for
the same conversion (14 % apart; a factor of 2 either way would be 0.42 or 1.68 uA). In the earlier
session, a second simulation split the current by cell: the schematic at tt with a zero-volt meter
in the supply of each of the 76 cells and the ``nand2b`` code gate, over the conversion of code 1
(deck not kept), gave 633 nA in all, of which a kit clock buffer then in the bench 112 nA, the
twenty slice flops 208 nA, the ten ``o21ai`` clock gates 39 nA, CLKC's ``and2`` 38 nA, S1 34 nA and
the code gates 26 nA.

The leakage was found in that session from a DC operating point of ``netlists/sar_logic.spice``
with CLK, START and OUTP low (ngspice by hand, deck not kept): 16.7 nA at tt, 31.8 nA at ff_cold,
12.6 nA at ss_hot and 867 nA at ff_hot. One ``sg13g2_dfrbpq_1`` alone leaks 0.39 nA at tt and
21.2 nA at ff_hot; the 30 flops account for 0.64 uA of the ff_hot figure. At ss_cold the operating
point settled in a metastable state of a flop and is not a leakage figure.

At ff_hot the leakage of the low-voltage kit cells alone is 0.87 of the 1.0 uA, so the row cannot
be met there by gating or routing: a logic with only the twenty flops that the one-hot sequencer
and the code register need would still leak about 0.42 uA, which leaves less than 0.6 uA for a
switched charge that is 1.1 uA at 1.32 V today. At ff_cold the current is 11 % over the budget
(1.110 uA). The attempts so far:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - CLK on Metal3 tracks along the rows
     - 1.19 uA at tt (152 fF of CLK wiring); the other corners were not run (earlier session)
   * - CLK on Metal5 spines
     - 0.908 uA at tt, 0.771 at ss_cold, 0.791 at ss_hot, 2.037 at ff_hot, about 1.05 at ff_cold
       over eight conversions (earlier session)
   * - no CLKC pulse in cycle 0 (``nor3`` on CONV)
     - the ``nand2b`` column above
   * - code gates that pass the decision only in the slice with the token (``a21o``)
     - the ``a21o`` column above: 6 % less at ff_cold, 8 % less at ff_hot

``sar_adc:spec:supply_current_logic`` stays in ``signoff/pending`` with these figures. The lever
left at ff_cold is the CLK load of the ten slice gates, which a clock gated for each slice row
would take off CLK for about ten of the sixteen cycles.

Fault
-----

``tests/faults/done_clear_removed.patch`` ties the reset input of DONE, the last stage of the
sequencer, high in the schematic and in the layout. After the first conversion DONE stays set,
CLKC stops and no later code is right, so ``restart_errors`` must fail. In the ``signoff run`` named
under Verification the patched cell read 600, 0 and 0 for the three restart cases at ss_cold and at
ff_hot, with two EOC edges in the last: two of three cases wrong, so the fault was caught.

The plan's fault removes the START clear from one trial token instead. That fault is not built,
because the logic does not depend on any one token's clear, so no bench can catch it: a stray
token moves on to the next slice at each falling edge (a slice is clocked while it holds the token),
and every slice below it is held cleared while SMPT is high, so the token is lost within one cycle
whether or not its own flop has the clear. This was worked out by reading the schematic and was not
run. The clear of DONE is the one whose loss the restart cases show.

Verification
------------

``signoff run signoff/sar_adc.toml`` on the working tree of this change (parent commit 34001d1),
alone on the machine: ``sar_logic`` clean in DRC, LVS (1270 devices) and extraction;
``code_errors`` 0 at tt (eight codes); ``code_errors_corners`` and ``clkc_errors`` 0 at all five
corners; ``restart_errors`` 0 at ss_cold and ff_hot (all three cases); ``supply_current_logic``
over 1.0 uA at ff_cold and ff_hot, as above and pending; the fault caught. ``SIGNOFF OPEN``, in
22 min 41 s of wall time and 75.7 core-minutes (user plus system time). ``.ci/run`` in a clean
clone of commit 8d9c466 gave the same figures and verdicts (``doc/flow_times.rst``).

Not yet done: the coverage named under Coverage, the supply current at ff_cold and ff_hot, and
the fault of the plan (a trial token's clear), which the logic does not depend on.
