sar_core
========

``sar_core`` is the analog half of the ADC: the 10-bit binary DAC with bottom-plate sampling, a
three-way switch for each bank, the VCM divider and buffer, the hold capacitor and the StrongARM
comparator. The SAR logic drives its bit controls, its two sampling controls and the comparator clock
(ports in ``doc/pins.rst``).

Circuit
-------

During sampling every bottom plate sits on VIN while the top plate and the hold capacitor sit on VCM.
SMPT falls first and isolates the top plate and the hold capacitor at the same edge. SMPB falls half
a clock cycle later, with BIT9 high, so the bottom plates move to the MSB trial and the top plate
settles at VCM + k (V_DAC - VIN). The comparator sees the top plate on INP and the hold capacitor on
INN, so a VCM disturbance left at the sampling edge is common to both inputs. The hold capacitor and
its switch equal the top plate and its switch, so the clock edge kicks both inputs alike.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Design
   * - DAC
     - ``cc_cap_array`` at 10 bits with ``top_exit``: the two middle dummies of the top row are left
       out and a TopMetal1 strap of TOP leaves through a cut in the dummy ring (130 dummies)
   * - bank switches
     - ``bit_switches``: NMOS+PMOS gate to VIN, PMOS to VDD, NMOS to VSS, 0.15 um and 0.3 um a unit
       and scaled with the unit count (B9 has 32 fingers), each bank with a NAND and a NOR driver,
       and BT on VSS outside sampling
   * - divider
     - ``rppd_ladder``, 12 units of 246 kOhm between two equal PMOS diodes of ``vcm_servo`` (MPT from
       VDD to N12, MPB from N0 to VSS), tapped at VCMT (6). The equal diode drops keep VCMT at VDD/2;
       taps 2 and 10 are left open
   * - buffer
     - class-AB source follower: diodes MN1 and MP1 between GN and GP set the current of the followers
       MN2 and MP2 (1:5, ``doc/vcm_buffer.rst``)
   * - servo
     - ``vcm_servo``: MPS feeds the chain from GN with a copy of the ladder current, and a PMOS-input
       amplifier comparing VCM with VCMT drives the chain's sink MNS from GP, so VCM rests at VCMT
       at every process corner (``doc/vcm_buffer.rst``, Servo)
   * - top-plate and hold switches
     - ``vcm_buffer``: NMOS 1.5 um / 0.13 um and PMOS 8 um / 0.5 um, the same for the top plate and
       for the hold capacitor
   * - hold capacitor
     - three ``cap_cmim``: two of 47.5 um x 69.3 um over the ladder and one of 29.6 um square over
       the comparator, 11 213 fF by hand (1.5 fF/um2 and 0.04 fF/um) and about 10.1 pF at the
       ``cap_bcs`` corner. MIM.g allows 5625 um2 a device. The ``threshold`` bench reads 11.26 pF on
       HOLD and 11.33 pF on TOP from the extracted cell, wiring and MIM together (``.ci/run`` at
       commit 2f7ab05)
   * - comparator
     - ``strongarm`` (``doc/comparator.rst``)

Top-plate leakage
-----------------

The first drawing (commit ec9292b) used 16 um and 32 um switches of 0.13 um length for the top
plate. With the top plate near VDD at ff and 85 degC the off PMOS drained 12 mV in 6 us, about 9 LSB.
This was found with a schematic transient, run by hand, that held the MSB trial for one conversion,
the method that ``benches/droop.sp`` now keeps. Operating points of single devices, run by hand outside the
repository, gave the reason: a 0.13 um PMOS leaks about ten times more than a 0.5 um one at that
corner (1.18 nA/um against 0.12 nA/um at 0.63 V), while the 0.5 um device conducts better at ss_cold
(137 kOhm um against 446 kOhm um at 0.54 V). The switch now uses a 0.5 um PMOS and a small NMOS,
which keeps the settling at ss_cold and cuts the drift to the ``droop`` figure below. The residue
halves every cycle, so the error of a conversion is a fraction of that figure.

Hold capacitor
--------------

The first core (commit 3a6e9ba) had a 1.18 pF hold capacitor. When the comparator's clock rises,
its tail falls by about 0.57 V and the input pair draws some 57 fC from HOLD (a run by hand of the
bench's deck on the core of that commit, ``doc/comparator.rst``), which moved HOLD about ten times
further than the 11.3 pF top plate. The ``threshold`` bench read a threshold of
-7.7 to -8.7 LSB in steady clocking on the extracted core, and a spread of 2.7 to 3.9 LSB over the
previous decision and idle time, which is DNL that the ``linearity`` bench cannot see
(``doc/comparator.rst``). The hold capacitor now equals the top plate:

- three ``cap_cmim`` plates of 11 213 fF by hand, which the bench reads as 11.26 pF on HOLD against
  11.33 pF on TOP once wiring is added, a ratio of 0.994;
- the hold switch equals the top-plate switch, so both nodes see the same junction capacitance and
  take the same charge when ST falls;
- the plates lie over the ladder and the comparator, so the cell did not grow.

The spread is now 0.075 to 0.116 LSB at the five corners, against the 0.2 LSB row. What is left follows
the sign of the previous decision and comes from the comparator's own layout (``doc/comparator.rst``).

The larger hold capacitor doubles what the VCM buffer settles during sampling, so its followers went
from 1:4 to 1:5 (``doc/vcm_buffer.rst``). The ``linearity`` bench adds the kT/C of the least hold
capacitance, 10 pF at ``cap_bcs``, where it took 1 pF before.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Method
   * - ``linearity``
     - ``piers/bench/linearity.py`` on the extracted netlist. Every bank samples VIN = VDD, the top
       plate floats, BT drops to VSS, then each bank falls to VSS and returns, 200 ns apart. A bank's
       weight is its top-plate step over VDD, averaged over the fall and the rise, which cancels a
       linear drift. The attenuation k is the sum of the weights. ``piers.model.sar``
       (``doc/sar_model.rst``) gives DNL and INL without noise, and ENOB with the comparator noise at
       the 0.3 LSB limit, the kT/C of a 10 pF hold capacitor (the least at ``cap_bcs``) and of the
       DAC, referred to the input through k
   * - ``vcm_settling``
     - full-scale input steps (0 to VDD and VDD to 0) with the 2.5 us sampling window. Prints the top
       plate against VDD/2 and against the hold capacitor at the sampling edge
   * - ``droop``
     - the MSB trial held for one conversion (6.25 us) with VIN at 2 % and 98 % of VDD, where the top
       plate is furthest from VCM. Prints the drift in LSB
   * - ``threshold``
     - ``piers/bench/threshold.py``: the extracted ``strongarm`` loaded with the capacitances and
       switches of TOP and HOLD read from the extracted core, the threshold bisected after six
       histories (``doc/comparator.rst``)

``vcm_settling`` and ``droop`` tighten ngspice to ``reltol=1e-5``. At the default of 1e-3,
``signoff sim signoff/sar_adc.toml droop --schematic`` left the driver outputs and the bottom plates
at ss_cold about 1 mV off their rails, relaxing over microseconds, and read a drift of 1.25 LSB. The
same deck with the tighter option, run by hand, read 0.007 LSB.
Their print steps, which are also the largest time steps, are 10 ns for ``vcm_settling`` and 25 ns for
``droop``. On the extracted core of commit 878ec0b (``signoff sim`` with a probe configuration
holding both decks), ``vcm_settling`` at 10 ns against 2 ns read a top-plate error of 17.585 mV
against 17.601 mV at ss_cold and 0.054 mV against 0.056 mV at tt, and TOP minus HOLD within 3 uV, in
20 s against 54 s at ss_cold and 46 s against 79 s at tt. ``droop`` at 25 ns against 10 ns read 0.5748 LSB against 0.5746 LSB at
ff_hot in 17 s against 33 s.
The ``linearity`` bench keeps the default, because its readings are differences taken 200 ns apart.
On the extracted netlist of commit ec9292b its weights agreed within 0.012 units between a 1 ns and a
10 ns step at tt, and within 0.001 units between ``reltol`` of 1e-4 and 1e-5 at ff_hot (runs of the
bench's deck by hand). The step is now 40 ns, which takes a quarter off each run and so off the 40
samples of the bench and of its fault. On the extracted core of commit 9b9516a the bench's decks at
10 ns and at 40 ns, run by hand, gave weights within 0.003 units at tt and 0.004 units at ff_hot
(B9), the same DNL and INL at tt, and at ff_hot a DNL of 0.188 LSB against 0.203 LSB. A 100 ns step
moved B9 by 0.025 units at tt.

Results
-------

``signoff run signoff/sar_adc.toml`` on the extracted netlist, at commit fc34d38 (1.18 pF hold
capacitor, 1:4 followers) and in ``.ci/run`` at commit 2f7ab05 (hold capacitor equal to the top
plate, 1:5 followers, the ``linearity`` bench at a 40 ns step). The specification rows take 40 mismatch samples at tt, the project's rows the five
corners without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 19 11 24 24 22

   * - Row
     - Limit
     - Worst at fc34d38
     - Worst at 2f7ab05
     - Worst with the servo
   * - ``dnl`` (40 samples)
     - 0.5 LSB
     - 0.281 LSB, tt sample 5
     - 0.313 LSB, tt sample 20
     - 0.328 LSB, tt sample 37
   * - ``inl`` (40 samples)
     - 1 LSB
     - 0.156 LSB, tt sample 5
     - 0.172 LSB, tt sample 20
     - 0.203 LSB, tt sample 37
   * - ``enob`` (40 samples)
     - 9.0 bit
     - 9.342 bit, tt sample 26
     - 9.357 bit, tt sample 39
     - 9.360 bit, tt sample 23
   * - ``dnl_corners``
     - 0.5 LSB
     - 0.203 LSB, ff_hot
     - 0.188 LSB, ff_hot
     - 0.188 LSB, ff_hot
   * - ``inl_corners``
     - 1 LSB
     - 0.109 LSB, ff_hot
     - 0.094 LSB, ff_hot
     - 0.094 LSB, ff_hot
   * - ``enob_corners``
     - 9.0 bit
     - 9.379 bit, ff_hot
     - 9.393 bit, ff_hot
     - 9.393 bit, ff_hot
   * - ``attenuation``
     - 0.9 or more
     - 0.984, ff_hot
     - 0.984, ff_hot
     - 0.984, ff_hot
   * - ``attenuation_mc``
     - 0.9 or more
     - 0.986, tt sample 26
     - 0.986, tt sample 34
     - 0.986, tt sample 29
   * - ``weight_error``
     - 0.1 units
     - 0.030 units, tt
     - 0.031 units, tt
     - 0.031 units, tt
   * - ``top_plate_error``
     - 20 mV
     - 10.8 mV, ss_cold
     - 17.6 mV, ss_cold
     - 10.1 mV, ff_hot
   * - ``top_hold_error``
     - 0.25 mV
     - 0.221 mV, ss_cold
     - 0.0036 mV, ss_cold
     - 0.0054 mV, ss_cold
   * - ``droop``
     - 1 LSB
     - 0.576 LSB, ff_hot
     - 0.575 LSB, ff_hot
     - 0.588 LSB, ff_hot
   * - ``threshold_spread``
     - 0.2 LSB
     - no bench yet (3.88 LSB at ff_cold on the core of commit 3a6e9ba, ``doc/comparator.rst``)
     - 0.116 LSB, ss_hot
     - 0.122 LSB, ss_hot

The hold capacitor and its switch now match the top plate's, so TOP and HOLD leave VCM together and
``top_hold_error`` fell from 0.221 mV to 3.6 uV. ``vcm_settling`` prints that figure with
``as_printed`` in ``signoff/sar_adc.toml``, because signoff would otherwise take so small a value in
mV for one printed without its prefix. ``top_plate_error`` rose to 17.6 mV at ss_cold, because the
followers settle twice the capacitance (``doc/vcm_buffer.rst``). With the servo, what is left at the
sampling edge is the kick that the slow loop has not yet removed, 4.4 mV to 10.1 mV over the five
corners; the last column is ``signoff run signoff/sar_adc.toml`` on the working tree of commit
14a0fff, and ``.ci/run`` at commit 8e30583 read the same figures. Its ``vcm_wake`` row reads 24.5 us
at ss_hot.

The weights at tt read 511.97, 256.02, 128.01, 64.004, 31.996, 16.001, 8.001, 4.001, 1.9998 and
0.9998 units for B9 to B0, and 0.9975 units for BT, against the unit counts. This is the comparison by
hand that ``weight_error`` holds to 0.1 units, which a bank of twice its size or two swapped banks
would break by 1 unit or more. At ff_hot the MSB reads 511.90 units. On the schematic of commit 49b7ee0 at ff_hot (``signoff sim ... linearity
--schematic``), the MSB error is 0.076 units with the comparator on TOP and 0.011 units with its input
moved off TOP in a copy of the netlist, so most of it comes from the input pair's gate capacitance,
which changes over the MSB's large step.

The attenuation is checked against a second estimate. The array is 1024 units of 10.955 fF
(``unit_cap`` of the primitives at tt), 11.22 pF. The comparator's INP device (32 um / 0.5 um in 8
fingers) has a gate capacitance of 132 fF at 0.6 V in an AC run of that device alone, and the switch
drains and the TOP wiring add some 20 fF by layout, so k is about 11.22 / (11.22 + 0.15) = 0.987. The
bench reads 0.9856 at tt, 165 fF of parasitic capacitance, within 10 % of the estimate.

The DNL figures step in 1/64 LSB, the resolution of the ramp. ``make mc SAMPLES=N`` runs the
``linearity`` bench with more samples outside CI (``signoff sim``), and was not run for this note.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Patch
     - Must fail
   * - ``msb_unit_removed``
     - one B9 unit left out of the array, layout and schematic
     - ``spec:dnl`` (a missing code, DNL near -1 LSB)
   * - ``cap_array_spacing_cut``
     - one unit moved 0.15 um towards its neighbour, plates 0.09 um apart
     - ``drc``
   * - ``dac_top_plate_shorted``
     - a TopVia1 from the TOP sheet onto the bottom plate of a B9 unit
     - ``lvs``
   * - ``hold_cap_shrunk``
     - the hold capacitor back at one 28 um x 28 um plate (1.18 pF), layout and schematic
     - ``spec:threshold_spread``

All three, and the comparator's ``comparator_pair_shrunk``, are caught in the run at commit fc34d38.
``hold_cap_shrunk`` is caught in ``.ci/run`` at commit 2f7ab05, where ``threshold_spread`` reads 2.62
to 3.77 LSB over the five corners.
With the MSB unit removed, ``dnl`` reads 0.78 LSB to 1 LSB over the 40 samples.

Layout
------

The array sits at the origin. Its bank buses run under it and are extended to the left, where each
bank has a Metal3 riser down to its own Metal2 track in a channel under the buses. The switch cell's
Metal3 pins rise to those tracks, so no net crosses another on one layer. Over the array, the TOP
strap drops through a via stack to Metal3 and feeds the buffer's top-plate switch and the comparator's
INP. The ladder stands left of the buffer, under two plates of the hold capacitor, and the third
plate stands over the comparator. The two plates over the ladder end 1 um short of the servo's XCP
plate, the nearest Metal5 on their right, which starts at the servo's left edge. Both Metal5 plates are
wider than 10 um and run beside each other for 20.8 um (the height of XCP's Metal5, read with
KLayout by hand from the layout of commit bc93ad0), so Mn.f asks more space between them than
between narrow lines (``doc/wide_space.rst``). The plates reach left as far as their widths need,
0.58 um past the VDD trunk (-35.58 um against -35 um in the layout of commit ae127a7, read in the
same way). A TopMetal1 strap over the plates joins them to the HOLD via stack
beside the third. Each plate ties to VSS through a Via4 on a stack of the ladder's ring. VSS runs on
Metal4 and VDD on Metal5, in two trunks left of the cell and in rails under the top blocks, and the
VSS trunk also ties the array's Metal4 shield.

The VCM servo stands 1 um over the buffer, in the buffer's x frame and as wide. The buffer's GP and
GN top pins cross the gap to the servo's bottom pins on Metal4, and a Metal4 drop with a Via3 takes
VCM from the buffer's channel track at x = 33 um of its frame. The ladder's N0 (LB), N6 (VCMT) and
N12 (LT) rise on Metal2 above its pins to tracks that run right to the servo's top pins: LB and VCMT
on Metal4, LT on Metal5 1 um above the hold plates. A track passes over the drops
of the pins left of its own, so the pins must stand LB, VCMT, LT from the left, and the generator
refuses another order. N2 and N10 are left open. SMPT leaves the buffer's top pin on Metal4, rises
through the lane that the servo keeps free of Metal4 and is the SMPT port on the top edge of the
cell. The servo's VSS strap takes Metal4 drops from the VSS rail, 1 um inside the buffer's supply
drops and clear of the buffer's VDD stacks. Its VDD strap takes Metal4 risers from those stacks
rather than Metal5 drops from the rail, because the servo's capacitor plates take Metal5 over the
servo and the buffer.

The comparator's gate straps are 0.26 um tall and lie 0.22 um from the pair's Metal2 straps, so the
input vias are a Via1 cut and a Via2 cut on a 0.2 um Metal2 bar rather than via cells, whose pads
would overhang the strap.

The cell is 46 629 um2 (bounding box, ``sar_core.area_um2`` of ``signoff run
signoff/corners_skew.toml`` in ``.ci/run`` at commit ae127a7), of which the hold plates' reach past
the VDD trunk takes 154 um2, 0.58 um times the cell's height of 266.5 um. Otherwise the matched hold
capacitor took no area, because its plates lie over the ladder and the comparator, and neither did
the servo, which stands between the buffer and the ladder's tracks (46 475 um2 before and after the
servo was added, from ``signoff run signoff/sar_adc.toml`` at commit 9b9516a and from ``signoff run
--only drc,lvs,pex`` on a configuration with ``sar_core`` alone, on the working tree of commit
c567835 with the servo added). The space left of the array, between the VSS trunk and the bank
risers, is still empty, and the rest of the 0.1 mm2 area row is left for the SAR logic and the top
level.
