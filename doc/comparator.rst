Comparator
==========

The comparator ``strongarm`` is a StrongARM latch with an NMOS input pair, followed by two inverters
and a NOR SR latch. OUTP goes high after a decision with INP above INN and holds its value while the
clock is low. The schematic is ``netlists/strongarm.spice`` and the generator is
``piers/adc/strongarm.py``. The latch devices ``XM3`` to ``XM22`` form the subcircuit
``strongarm_latch`` (``netlists/strongarm_latch.spice``), which the two cells of the generator's size
sweep (``strongarm_nf4_t2`` and ``strongarm_w2_l1_nf2``) share. Those are signed off for DRC, LVS and
extraction only.

Design
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W / L, um)
     - Role
   * - ``Xpair`` (``diff_pair``)
     - 8 fingers of 4 / 0.5 a side
     - input pair; its drain capacitance is most of the integration capacitance on P and Q
   * - ``XM0``
     - 1 / 0.5
     - tail switch on CLK
   * - ``XM3``, ``XM4``
     - 2 / 0.13
     - cross-coupled NMOS, sources on P and Q
   * - ``XM5``, ``XM6``
     - 2 / 0.13
     - cross-coupled PMOS
   * - ``XM7`` to ``XM10``
     - 1 / 0.13
     - reset of P, Q, LN and LP while CLK is low
   * - ``XM11`` to ``XM14``
     - 1 / 0.13 and 0.5 / 0.13
     - inverters from LN and LP to S and R
   * - ``XM15`` to ``XM22``
     - 1 / 0.13 and 0.5 / 0.13
     - NOR SR latch driving OUTP and OUTN

The tail is deliberately small. It starves the pair into weak inversion (gm/I near 18 /V at tt, from
0.72 mS at 39 uA in the operating-point run of ``make check-trnoise`` at commit 6ca9370), so
each unit of charge on P and Q carries more signal, and it lengthens the integration. Both lower the
input-referred noise, which is why the tail fault below is a listed miss.

The inverters keep the SR latch off the regeneration nodes. A first schematic drove a NAND latch from
LN and LP directly. Its state loaded the two nodes unequally through the latch's gate-drain
capacitance, and a +0.5 mV input at tt regenerated the wrong way (a scratch run before the schematic
was committed). With the inverters both nodes see the same load whatever the stored decision.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - DAC top plate and hold capacitor, near VDD/2
   * - CLK
     - input
     - high to evaluate, low to reset
   * - OUTP, OUTN
     - output
     - decision, held through the reset phase
   * - VDD, VSS
     - supply
     -

The layout also labels P, Q, LP, LN and TAIL in the top cell, because the noise bench drives P and Q
and probes LP and LN by name. ``doc/cells.rst`` describes the floorplan.

Noise bench
-----------

``benches/noise.sp`` prints ``noise_lsb`` for the specification's noise row at every corner, on the
extracted netlist. It instantiates the comparator twice.

- The timed copy gets one clock edge with both inputs at VDD/2. The integration time T_int runs from
  CLK crossing VDD/2 to the common mode of LP and LN falling 50 mV below VDD. That is when the
  cross-coupled NMOS devices turn on and regeneration takes over. The bench also averages the voltage
  of P over the same window.
- The held copy has CLK high and P and Q held at that average voltage by DC sources. H elements turn
  the source currents into the output voltage, so ``.noise`` sees the differential charge current
  into P and Q, which is what the integration accumulates. INP is the input source, so
  ``inoise_total`` is the input-referred noise.
- The noise is integrated from 100 kHz to 1/(2 T_int), the noise bandwidth of an integration over
  T_int. Flicker noise below 100 kHz changes little within one conversion and acts like offset.
- ``noise_lsb`` is the rms voltage divided by k_min = 0.9 and by the LSB at the corner's supply,
  VDD/1024. The ``linearity`` bench of ``sar_core`` will hold k to 0.9 or more.

Results from ``signoff run signoff/sar_adc.toml`` at commit 6ca9370 (extracted, ``parasitics = "c"``):

.. list-table::
   :header-rows: 1

   * - Corner
     - T_int (ps)
     - Input-referred (uV rms)
     - ``noise_lsb``
   * - tt
     - 429
     - 161.4
     - 0.153
   * - ss_cold
     - 662
     - 116.9
     - 0.123
   * - ss_hot
     - 729
     - 172.4
     - 0.182
   * - ff_cold
     - 265
     - 136.8
     - 0.118
   * - ff_hot
     - 338
     - 198.7
     - 0.171

The worst corner is ss_hot at 0.182 LSB, inside the 0.2 LSB design target and the 0.3 LSB limit.
The plan expected ff_hot. ff_hot does have the largest noise in volts, but its LSB is 1.29 mV against
1.05 mV at ss, which puts ss_hot 6 % higher in LSB. On the schematic, without wiring capacitance on P
and Q, ss_hot gives 0.203 LSB.

Decision bench
--------------

``benches/decision.sp`` runs the comparator at the 1.6 MHz clock with -0.5, +0.5 and -0.5 LSB at the
corner's supply, so each half-LSB decision reverses the previous one. It prints the time from the
clock edge to OUTP or OUTN crossing VDD/2 and the number of wrong decisions, with the project's rows
``decision_time`` (150 ns) and ``decision_errors`` (0). It also prints the supply charge of the
clock period in which OUTP rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Charge (fC a decision)
   * - tt
     - 1.59
     - 245
   * - ss_cold
     - 2.60
     - 177
   * - ss_hot
     - 2.72
     - 209
   * - ff_cold
     - 0.97
     - 292
   * - ff_hot
     - 1.18
     - 341

These figures come from ``signoff sim signoff/sar_adc.toml decision`` at commit 4d3ed7b. At ten decisions a conversion and 100 kS/s the
comparator draws 0.25 uA at tt and 0.34 uA at ff_hot, above the 0.2 uA line of the plan's supply
budget. The supply row itself (10 uA) is judged on ``sar_adc`` by the ``conversion`` bench.

Threshold bench
---------------

When the clock rises, the tail node falls and kicks both inputs through the input pair's gate
capacitance. In ``sar_core`` INP carries the DAC top plate and INN the hold capacitor, and the smaller
of the two moves further. Because the tail node and the latch remember the previous decision and the
idle time, an offset of this kind changes from trial to trial, which is DNL. The ``threshold`` bench
(``piers/bench/threshold.py``) measures it on the extracted cells.

The bench reads the extracted ``sar_core`` netlist. For TOP and HOLD it sums the MIM area and
perimeter of every ``cap_cmim`` on the node, grouped by the node of the other plate (the bank nets
or VSS), and the wiring capacitance to every other net. Couplings to the comparator's inner nodes are
left out, because the extracted ``strongarm`` carries its own. It copies the top-plate and hold
switches to VCM as they were extracted. Its deck then loads the extracted ``strongarm`` with one
``cap_cmim`` a group, of the summed area and perimeter, so the kit's capacitor corners apply, and with
the wiring as capacitors to ground, to the clock, the outputs or the other input. The switches
sample VDD/2 and open at 300 ns, a residue is stepped onto the top plate's bank plates at 400 ns, and
the comparator is clocked at 1.6 MHz (1 ns edges, half a period high). The decision at the third
edge is measured:

.. list-table::
   :header-rows: 1

   * - Case
     - History
   * - ``steady``
     - the residue under test at all three edges
   * - ``plus256``, ``minus256``, ``plus512``, ``minus512``
     - the second edge sees the residue plus or minus 256 or 512 LSB, stepped in and out a quarter
       period before the second and the third edge, in the reset phase
   * - ``dc_start``
     - one edge only, after the comparator has sat in reset since the operating point

An ngspice control loop bisects the residue over +-16 LSB in 11 steps (1/64 LSB) and prints, for
each step, the residue, TOP minus HOLD 1 ns before the measured edge and both outputs 300 ns after
it. The bench checks that every step lies at the middle of the bracket left by the steps before it
and that every output pair has decided, and takes the threshold as TOP minus HOLD halfway between
the last step read low and the last step read high. So the figure does not depend on the
attenuation or on the charge that the switches leave. ``threshold_lsb`` is the steady case and
``threshold_spread_lsb`` the largest minus the smallest of the six cases, with the project's row
``threshold_spread`` at 0.2 LSB.

The deck runs at ``reltol=1e-5``. At the default 1e-3 the threshold of the same case moved by up to
2 LSB when only the breakpoints of the trial source changed. At ``reltol=1e-5`` and ``1e-6`` it agreed
within 0.001 LSB. These were runs by hand of the bench's steady deck at tt, on the extracted cells of
the working tree that became commit 9b9516a, whose TOP and HOLD loads and switches are those of
that commit.

Before the change, the core of commit 3a6e9ba, with its 1.18 pF hold capacitor and small hold switch,
read as follows (``signoff sim`` of the bench of commit 9b9516a in a worktree of commit 3a6e9ba, with
the bench file and a configuration of the two cells copied in). That bench measured the fourth edge
and bisected over +-32 LSB. The present one measures the third edge over +-16 LSB, which still holds
the thresholds of the fault below, down to -12.6 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady (LSB)
     - +256
     - -256
     - +512
     - -512
     - DC start
     - Spread (LSB)
   * - tt
     - -8.38
     - -9.88
     - -8.99
     - -11.62
     - -9.94
     - -9.43
     - 3.24
   * - ss_cold
     - -7.73
     - -9.12
     - -8.26
     - -10.73
     - -9.11
     - -9.95
     - 3.00
   * - ss_hot
     - -7.93
     - -9.14
     - -8.36
     - -10.64
     - -9.11
     - -8.72
     - 2.71
   * - ff_cold
     - -8.73
     - -10.59
     - -9.65
     - -12.61
     - -10.80
     - -10.11
     - 3.88
   * - ff_hot
     - -8.61
     - -9.96
     - -9.17
     - -11.78
     - -10.20
     - -8.73
     - 3.17

The hold capacitor now equals the top plate (``doc/sar_core.rst``). ``signoff run
signoff/sar_adc.toml`` in ``.ci/run`` at commit 2f7ab05, on the extracted cells, reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady (LSB)
     - +256
     - -256
     - +512
     - -512
     - DC start
     - Spread (LSB)
   * - tt
     - -0.106
     - -0.130
     - -0.014
     - -0.128
     - -0.028
     - -0.114
     - 0.116
   * - ss_cold
     - -0.089
     - -0.098
     - -0.017
     - -0.095
     - -0.017
     - -0.095
     - 0.081
   * - ss_hot
     - -0.024
     - -0.118
     - -0.016
     - -0.128
     - -0.012
     - -0.017
     - 0.116
   * - ff_cold
     - -0.093
     - -0.113
     - -0.037
     - -0.112
     - -0.052
     - -0.104
     - 0.075
   * - ff_hot
     - -0.112
     - -0.115
     - -0.048
     - -0.136
     - -0.044
     - -0.121
     - 0.092

The bench read 11.33 pF on TOP and 11.26 pF on HOLD in the same run, a ratio of 0.994.

What is left follows the sign of the previous decision, not its size: after a trial read high the
threshold sits about 0.1 LSB lower than after one read low, and the steady and DC-start cases fall on
one side or the other. In the extracted ``strongarm`` OUTP couples 1.97 fF to LN and OUTN 1.97 fF to
LP (``Cw43`` and ``Cw34``), where the NOR latch's output columns run beside the regeneration nodes.
With those two capacitors and the two smaller ones between the same nets (``Cw33``, ``Cw44``) taken
out of a copy of the extracted netlist, the ``plus256`` and ``minus256`` decks at tt read -0.081 and
-0.079 LSB, a spread of 0.002 LSB (runs by hand of the decks of the bench at commit 9b9516a, which
measured the fourth edge, on the extracted cells of that commit). A latch layout that keeps the output columns away
from LN and LP would remove the rest. It is not drawn yet.

The kick itself was checked by hand on the core of commit 3a6e9ba at tt. The bench's steady deck,
run by hand near its threshold with the tail probed, shows the tail falling from 0.566 V to 0 within
5 ns of the edge and P and Q following it to 0, so the input devices go from off to triode. HOLD then
drops by 47.8 mV and TOP by 5.64 mV. The input device's gate capacitance at 0.6 V is 132 fF (the AC
run of ``doc/sar_core.rst``), so by hand the kick is 0.566 V x 132 fF / 1.202 pF = 62 mV on HOLD and
0.566 V x 132 fF / 11.33 pF = 6.6 mV on TOP. Measured over hand is 0.77 and 0.85. A transient of
eight 4 um / 0.5 um devices alone, with tail and drain stepped as in the deck, gave 73 fC of gate
charge (129 fF over the tail step). With the matched hold capacitor the same hand figure leaves
0.04 mV (0.03 LSB) between the two kicks.

S-curve check
-------------

``make check-trnoise`` (``piers/bench/trnoise.py``) checks the noise figure with a second method. It
runs ``benches/noise.sp`` on the schematic at every corner and picks the corner with the largest
``noise_lsb``. Then, at tt and at that corner:

1. A noiseless transient of one clock edge at VDD/2 gives each transistor's own drain-current noise
   density, the model's ``sid``, averaged over the integration window. The figure of ``.noise`` is
   not used to size anything.
2. A random current source is placed across drain and source of each of the 23 transistors. It is
   ngspice's Gaussian ``trrandom`` source, held for 50 ps, whose one-sided density is
   2 sigma^2 x 50 ps. A calibration deck (1 uA into 1 pF with 100 kohm) gave 0.996 mV rms against
   1.000 mV by hand. ``trnoise`` was tried first, but two runs with the same seed gave 1.04 mV and
   0.99 mV in the same deck, so it cannot give a fixed-seed check.
3. A noiseless run of eight cycles that alternate 5 mV and a tenth of sigma, in both signs, must
   decide every cycle correctly. It shows that the 4 ns test clock (2.4 ns high) resets the latch
   fully and leaves time to decide.
4. The S-curve is 1000 decisions, 40 at each of 25 levels from -3 to +3 sigma in a fixed shuffled
   order, in eight runs with seeds 100 to 107. OUTP is read after each clock edge.
5. A probit fit by maximum likelihood (``piers/bench/probit.py``) gives sigma and its 99 %
   interval. The check fails when the ``.noise`` figure lies outside the interval.
6. The ``.noise`` figure is also compared with the first-order estimate
   4kT gamma / ((gm/I) C_P V_THN). gamma is the pair device's ``sid`` over 4kT gm, gm/I is averaged
   over the window, C_P is the charge taken from P over its voltage drop, and V_THN is the threshold
   of ``XM3`` with its source on P. The ratio must lie between 1/sqrt(2) and sqrt(2), which catches
   a factor of 2 in either direction.

Results of ``make check-trnoise`` at commit 6ca9370 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``.noise`` (uV)
     - S-curve (uV)
     - 99 % interval (uV)
     - Hand estimate (uV)
     - ``.noise`` / hand
   * - tt
     - 170.8
     - 180.7
     - 159.0 to 209.4
     - 228.8
     - 0.75
   * - ss_hot
     - 192.9
     - 193.0
     - 169.4 to 224.3
     - 242.6
     - 0.80

The hand estimate is 25 % to 33 % above ``.noise``. The two use different operating points. The
hand terms are averaged over the transient's window, where a pair device carries 39 uA at tt, and
``.noise`` uses the held operating point. The check took 59 s on eight cores at commit 1ce00b3
(``doc/flow_times.rst``). The sources are fixed for the whole transient, so a device's noise in
the reset and regeneration phases is sized from its integration-phase density. The devices that
matter in those phases carry almost no density in the window (``XM3`` to ``XM10``), so the S-curve
leaves their noise out.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Result
   * - input pair shrunk to 2 fingers a side
     - ``tests/faults/comparator_pair_shrunk.patch``
     - caught by the noise row, 0.369 LSB at ss_hot, two corners over 0.3 LSB (commit 6ca9370)
   * - tail shrunk to a quarter
     - ``tests/faults/comparator_tail_shrunk.patch``
     - listed miss, 0.156 LSB at ss_hot, no ``[[fault]]`` entry (commit 6ca9370)
   * - tail at the kit's 0.13 um minimum length, 1 um wide
     - ``tests/faults/comparator_tail_short.patch``
     - listed miss, 0.190 LSB at ss_hot, no ``[[fault]]`` entry (commit c3c2e6a)

The tail was run at three widths with the noise bench on extracted netlists (``signoff sim
signoff/sar_adc.toml noise`` in clones of commit 6ca9370 with the tail and its schematic changed),
all at 0.5 um length, and at its 1 um width with the kit's minimum length (``signoff sim
signoff/sar_adc.toml noise -j 3`` in a clone of commit c3c2e6a with
``tests/faults/comparator_tail_short.patch`` applied, beside the same run unpatched):

.. list-table::
   :header-rows: 1

   * - Tail W / L (um)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 / 0.5
     - 0.153
     - 0.123
     - 0.182
     - 0.118
     - 0.171
   * - 0.5 / 0.5
     - 0.138
     - 0.112
     - 0.166
     - 0.106
     - 0.155
   * - 0.25 / 0.5
     - 0.127
     - 0.105
     - 0.156
     - 0.096
     - 0.148
   * - 1 / 0.13
     - 0.161
     - 0.125
     - 0.190
     - 0.120
     - 0.180

The noise falls at every corner as the tail shrinks, as the first-order analysis predicts. The short
tail draws about 1.7 times the current at tt and lowers gm/I of the pair from 18.6 /V to 15.5 /V
(``trnoise.operating`` on the schematic), and the noise rises by only 5 %, because it goes as
1/sqrt(gm/I). Over a sixteen-fold range of tail strength the worst corner moves between 0.156 and
0.190 LSB, well inside the 0.3 LSB row. The comparator is not made noisier to catch it. Both tail
patches stay, and ``tests/test_comparator_faults.py`` runs each on the schematic as an expected
failure, so the miss is printed by every test run. ``unbuilt:fault/comparator_tail_shrunk`` stays in
``signoff/pending`` as an out-of-reach miss with the three attempts and the best figure, 0.190 LSB.
