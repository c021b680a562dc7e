VCM buffer
==========

``vcm_buffer`` holds VCM for the DAC top plate and the hold capacitor. A class-AB source follower
(MN2 and MP2) drives VCM, and the diodes MN1 and MP1 between GN and GP set its quiescent current
at 1:5. Two inverters buffer SMPT into STN and ST, which drive the transmission gates from TOP and
HOLD to VCM. The schematic is ``netlists/vcm_buffer.spice`` and the generator is
``piers/adc/vcm_buffer.py``. ``vcm_servo`` (``netlists/vcm_servo.spice``,
``piers/adc/vcm_servo.py``) drives GN and GP so that VCM rests at the divider's midpoint VCMT
(Servo, below).

.. list-table::
   :header-rows: 1

   * - Switch
     - Device
     - W / L (um)
     - Fingers
   * - XNT (TOP)
     - ``sg13_lv_nmos``
     - 1.5 / 0.13
     - 1
   * - XPT (TOP)
     - ``sg13_lv_pmos``
     - 8 / 0.5
     - 2
   * - XNH (HOLD)
     - ``sg13_lv_nmos``
     - 1.5 / 0.13
     - 1
   * - XPH (HOLD)
     - ``sg13_lv_pmos``
     - 8 / 0.5
     - 2

The PMOS switches are 0.5 um long because a 0.13 um PMOS leaks about ten times more at ff and 85 degC
(single-device operating points run by hand, ``doc/sar_core.rst``), which would drain the floating
top plate during a conversion. The hold capacitor is as large as the top plate
(``doc/sar_core.rst``), so the hold switches are the same as the top-plate switches. HOLD then
follows a VCM disturbance as the top plate does, and both take the same charge when the switches
open.

The body of MP1 is M and the body of MP2 is VCM, so each of them sits in an NWell of its own with an
ntap ring on that net. XPT, XPH and the inverter PMOS share the VDD ring.

Follower current
----------------

Bottom-plate sampling pushes up to 13 pC into VCM at the start of each window, and over the 2.5 us
window the followers must bring the top plate back within the 20 mV of the ``top_plate_error`` row.
Their current is lowest at ss_cold, and in weak inversion their gm goes with it. With the hold
capacitor grown to the top plate's size they settle about 22.6 pF instead of 12.5 pF, and the 1:4
followers of the first drawing left 22.8 mV at ss_cold on the extracted core (``signoff run
signoff/sar_adc.toml`` on the working tree of commit 9b9516a before the buffer was changed, parent
3a6e9ba). On the schematic at ss_cold, 1:5 gave 16.8 mV, 1:6 13.0 mV and 1:8 7.8 mV (``signoff sim
signoff/sar_adc.toml vcm_settling --schematic --corner ss_cold`` in copies of that working tree with
the follower sizes changed). We took 1:5, which reads 17.6 mV on the extracted core (``.ci/run`` at
commit 2f7ab05) and adds a quarter to the follower current, about 0.7 uA at ff_hot if the 2.9 uA
that the review of the top level measured there scales with the ratio. That current was not
simulated.

A boost pair that conducted only while SMPT was high, at 1:2 always on and 1:6 during sampling,
met the row with less average current. A design review with schematic runs of its own (decks kept
outside the repository, on the working tree of commit 9b9516a before the buffer settled at 1:5)
found that when the boost turned off, the gate charge of its devices kicked GP by 47 mV and,
through the ladder, moved VCMT by 5 to 8 mV at the bottom-plate sampling edge, where the front end
converts VCMT (``doc/design_review.rst``, finding 21). The boost was dropped.

Servo
-----

Left alone, the follower rests where its NMOS and PMOS currents balance. With GN and GP on the taps
N10 and N2 of the divider, GN + GP = VDD, so VCM sat at VDD/2 + (VSG of MP2 - VGS of MN2) / 2,
and a skew between the NMOS and PMOS thresholds moved it. An operating point during sampling on the
schematic of commit c3c2e6a (a deck run by hand outside the repository) gave VGS of MN2 0.321 V
and VSG of MP2 0.259 V at sf, 85 degC and 1.32 V, so VCM sat 31 mV low, as the bench reads. The
follower settled; the error was static.

``vcm_servo`` sets the level of the follower chain instead, so that VCM equals VCMT, and a pair of
one device type compares the two, which cancels the skew:

- The divider runs from VDD through MPT, its twelve units and MPB to VSS. MPT and MPB are equal
  PMOS diodes, each body on its source, so VCMT stays at VDD/2. Taps 2 and 10 are left open.
- MPS copies the divider current from MPT into GN, the top of the chain MN1 and MP1.
- MNS sinks the chain current out of GP. Its gate NS is the output of the servo amplifier, a PMOS
  pair (MA1 on VCM, MA2 on VCMT) with an NMOS mirror load (MA3, MA4) and a tail MAT mirrored from
  MPT. VCMT therefore takes a gate and no current.
- XCC (1.57 pF, NS to GP) is the Miller capacitor of the loop. XCP (0.51 pF) and XCN (0.33 pF) hold
  GP and GN to VSS, because the chain floats between two current sources and would otherwise follow
  the sampling charge through the followers' gate capacitance.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Gate, source, drain
   * - XMPT, XMPB
     - ``sg13_lv_pmos``
     - 16 / 8
     - LT, VDD, LT and VSS, LB, VSS
   * - XMPS
     - ``sg13_lv_pmos``
     - 8 / 4
     - LT, VDD, GN
   * - XMNS
     - ``sg13_lv_nmos``
     - 8 / 4
     - NS, VSS, GP
   * - XMAT
     - ``sg13_lv_pmos``
     - 1 / 4
     - LT, VDD, T
   * - XMA1, XMA2
     - ``sg13_lv_pmos``, bodies on VDD
     - 4 / 4
     - VCM, T, DA and VCMT, T, NS
   * - XMA3, XMA4
     - ``sg13_lv_nmos``
     - 0.5 / 5
     - DA, VSS, DA and DA, VSS, NS
   * - XCC, XCP, XCN
     - ``cap_cmim``
     - 31.4 x 33.3, 17.3 x 19.6, 11.3 x 19.6
     - NS to GP, GP to VSS, GN to VSS

A study on the schematic first put the pair's bodies on their common source T, as is usual, with a
3.05 pF Miller capacitor. The Miller capacitor is 1.57 pF here, because the plates must fit over the
servo and the buffer. With the bodies on T, the wells carried the sampling kick on VCM through MA2
onto VCMT: 370 mV to 465 mV peak to peak during the window at the five corners (``signoff sim`` of a
probe deck on the schematic of the servo of commit 14a0fff, with the bodies on T and the tail at
half its final width). VCMT is the front end's reference, converted through its buffer, whose input
range is 0.42 V to 0.76 V. With the bodies on VDD, as built, the same deck reads 32 mV to 52 mV, and VCMT at
the sampling edges within 0.066 mV of VDD/2, against up to 0.454 mV with the bodies on T. The tail
was then doubled (MAT 1 um / 4 um) to speed the start-up below, which raised the worst top-plate
error on the schematic from 7.4 mV to 11.5 mV.

The figures below are ``top_plate_error`` (mV) from ``signoff run signoff/corners_skew.toml`` on the
extracted ``sar_core``: before, on the core of commit c567835 with this configuration added; after,
in ``.ci/run`` at commit 8e30583.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - sf, -40 degC, 1.08 V
     - -20.2
     - 5.2
   * - sf, -40 degC, 1.32 V
     - -24.7
     - 5.5
   * - sf, 85 degC, 1.08 V
     - -24.9
     - 9.9
   * - sf, 85 degC, 1.32 V
     - -30.8
     - 8.8
   * - fs, -40 degC, 1.08 V
     - +27.2
     - 4.7
   * - fs, -40 degC, 1.32 V
     - +21.1
     - 4.7
   * - fs, 85 degC, 1.08 V
     - +21.0
     - 11.6
   * - fs, 85 degC, 1.32 V
     - +15.3
     - 10.4

SMPT rises to the top edge of ``sar_core`` in a lane of the servo that holds no Metal4, under XCC,
whose bottom plate is GP. The extracted core puts 2.33 fF between SMPT and GP (0.07 fF before the
servo). By hand, 2.33 fF x 1.2 V over the 1 pF to 2 pF that GP presents kicks GP by 1.4 mV to
2.8 mV at the top-plate sampling edge. TOP and HOLD leave VCM at that same edge, so the kick is
common to both, and the extracted figures above include it.

Before, the sign of the error followed the skew and the up and down steps agreed within 2 mV, so
the offset was static. After, what is left is the sampling kick that the slow loop has not yet
removed at the edge. ``top_hold_error`` stays at 3.6 uV or less and ``droop`` at 0.35 LSB or less
at these corners.

Start-up
--------

The servo amplifier slews its Miller capacitor with a few nA of tail current, so after a cold start
VCM takes some conversions to settle, where the divider and followers alone settled within the first
sampling window. The
``vcm_wake`` bench ramps VDD from 0 V in 1 us with every node discharged, then samples every 10 us
with a full-scale step in each window, and prints the first sampling edge from which the top plate
stays within 20 mV of VDD/2. The front end's readout keeps the second conversion of each input,
about 70 us after the first, so the project row ``vcm_wake`` allows 60 us.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - worst skewed corner
   * - schematic, core of commit c567835
     - 4.5
     - 4.5
     - 4.5
     - 4.5
     - 4.5
     - never within 20 mV at six of eight (all but sf, -40 degC, 1.08 V and fs, 85 degC, 1.32 V)
   * - schematic, commit 14a0fff
     - 14.5
     - 24.5
     - 24.5
     - 14.5
     - 24.5
     - 34.5 (fs, 85 degC, 1.08 V)

The times are in us (``signoff sim`` with probe configurations holding the bench, on the schematic).
With the first sizing (tail at half, Miller capacitor at 3.05 pF) a review measured up to 133 us at
ss_cold; with the tail at half and 1.57 pF the extracted core woke at 54.5 us at fs, 85 degC and
1.08 V, too close to the row. The rows run on the extracted core at ss_hot
(``signoff/sar_adc.toml``) and at fs, 85 degC, 1.08 V (``signoff/corners_skew.toml``) only,
because each run costs about a core-minute. A slow VDD ramp was not run.

Supply current
--------------

A transient of the schematic core with the switches open (SMPT low for 250 us, after a
sampling window) reads the whole core's current from VDD. The figures are in uA, from ``signoff
sim`` of a probe deck on the schematic of commits c567835 and 14a0fff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 2.16
     - 1.42
   * - ss_cold
     - 0.54
     - 0.63
   * - ss_hot
     - 1.50
     - 1.02
   * - ff_cold
     - 3.12
     - 2.00
   * - ff_hot
     - 5.72
     - 3.63

The divider current falls, because the two diodes take part of the supply off the ladder (about
90 nA at ss_cold, 175 nA at tt), and the followers carry five times the chain current, which is now
a copy of the divider current rather than the result of the divider's voltage across two diodes.
Note that a DC operating point of the core with CLKC low can leave the comparator's SR latch at its
metastable point, where it draws about 20 uA at tt; a transient leaves it once an edge disturbs it,
so these figures are read late in the idle window.

Floorplan
---------

The cell is 39.665 um x 18.25 um (``python -m piers.build build/gds vcm_buffer`` at commit 9b9516a).
From the bottom up it holds the VSS strap, the NMOS row, a routing
channel, the PMOS row and the VDD strap.

- The NMOS row is placed upside down in one ptap ring, so its gates face the channel. The ring spans
  the width of the PMOS row, and the five drains of MP2 drop onto its top side on Metal2.
- The PMOS row holds three ntap rings from left to right: VDD (XPH, XPT, XP2, XP1), M (MP1) and VCM
  (MP2). Their NWells stand 2 um apart, above the 1.8 um of NW.b1.
- Each PMOS stands over the NMOS of the same column (XPH over XNH, XPT over XNT, XP2 over XN2, XP1
  over XN1, MP1 over MN1). Where the two share a drain, the NMOS is shifted until its drain lies
  under the PMOS drain, so the shared drain is one straight Metal2 stub also when the gate lengths
  differ. MN2 is shifted by half the MP2 column pitch, so its stubs fall between those of MP2.
- A column is as wide as the wider of its two devices, and the columns of one ring stand 1 um apart.
- The channel carries one Metal3 track a net (TOP, VCM, ST, STN, SMPT, M, GN, GP, VDD from the bottom
  up). A net that leaves the NMOS row takes a lower track than a net that leaves the PMOS row at the
  same x, to keep the two stubs apart.
- Gates of one net side by side share a Metal1 bar at their straps (XNH with XNT, XPH with XPT and
  XP2, MN1 with MN2), with one via beside the devices or halfway between two columns.
- Stubs of one net closer than 0.5 um (XNH and XPH sources, XNT and XPT sources, all on VCM) are
  bridged on Metal2 at their track and share one Via2 cut.
- Sources on a ring's own net (VSS, VDD, M and VCM) run on Metal1 to the far side of their ring.

TOP is 1 um wide on its Metal3 track and on the trunk to the bottom edge. The shared drain of XNT
and XPT reaches the track on a 0.29 um Metal2 stub with two Via2 cuts. The trunk stands over that
drain unless it would come within 2 um of the HOLD trunk. It then moves right, and the track is
extended under it (0.57 um at the present sizes). SMPT, GP and GN leave the channel on Metal2 lanes
in the gaps between the NWells and to the right of the VCM ring, and rise to the top edge on Metal3
over the VDD strap.

Ports
-----

Coordinates are in the cell's own um. The bounding box runs from (-1.65, -3.31) to (38.015, 14.94).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Box (um)
     - Edge
   * - TOP
     - Metal3
     - (3.59, -3.31) to (4.59, 2.53)
     - bottom
   * - HOLD
     - Metal3
     - (0.78, -3.31) to (1.28, 2.175)
     - bottom
   * - SMPT
     - Metal3
     - (10.64, 13.6) to (11.14, 14.94)
     - top
   * - GP
     - Metal3
     - (18.485, 13.6) to (18.985, 14.94)
     - top
   * - GN
     - Metal3
     - (37.015, 13.6) to (37.515, 14.94)
     - top
   * - VCM
     - Metal3
     - (37.015, 2.78) to (38.015, 3.28)
     - right
   * - VSS
     - Metal1 (ptap ring), Metal2 strap (-1.65, -3.31) to (38.015, -2.51)
     - (-0.94, -2.81) to (36.41, -2.51)
     - strap on left and right
   * - VDD
     - Metal1 (VDD ring), Metal2 strap (-1.65, 14.14) to (38.015, 14.94)
     - (-0.91, 7.36) to (9.65, 7.66)
     - strap on left and right

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Run
     - DRC
     - LVS
     - PEX
   * - ``signoff run signoff/sar_adc.toml --only drc,lvs,pex -v``, commit 98f4877
     - no violation
     - 12 devices and 8 ports match
     - 61.49 fF of wiring
   * - ``signoff run signoff/sar_adc.toml``, commit 9b9516a
     - no violation
     - 12 devices and 8 ports match
     - 69.67 fF of wiring
   * - ``vcm_servo`` in ``.ci/run``, commit 8e30583
     - no violation
     - 12 devices and 8 ports match
     - 134.4 fF of wiring

In the run at commit 9b9516a ``sar_core``, which contains the buffer, is clean in DRC and LVS
(191 devices and 19 ports match, two more than at 98f4877 for the two added hold plates). With the
servo it was clean again, with 203 devices and 19 ports, and its bounding box stayed at 46 475 um2,
because the servo stands between the buffer and the ladder's tracks and its plates lie over the servo
and the buffer. The bounding box of ``sar_core`` is now 46 629 um2, because the hold
plates reach past the VDD trunk (``doc/sar_core.rst``, Layout).

The ``vcm_settling`` bench drives the extracted ``sar_core`` and measures the top plate and HOLD at
the sampling edge after a full-scale step of either sign. The table gives the larger magnitude of the
two steps, from ``signoff sim signoff/sar_adc.toml vcm_settling -j 3`` at commit 98f4877 (1.18 pF
hold capacitor with a small switch, 1:4 followers) and from ``signoff run signoff/sar_adc.toml`` at
commit 9b9516a (hold capacitor and switch equal to the top plate's, 1:5 followers). The
``top_plate_error`` row allows 20 mV and ``top_hold_error`` 0.25 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - TOP from VDD/2 (mV), 98f4877
     - TOP minus HOLD (mV), 98f4877
     - TOP from VDD/2 (mV), 9b9516a
     - TOP minus HOLD (mV), 9b9516a
   * - tt
     - 0.045
     - 0.001
     - 0.056
     - 0.0005
   * - ss_cold
     - 10.8
     - 0.22
     - 17.6
     - 0.0036
   * - ss_hot
     - 2.25
     - 0.007
     - 3.51
     - 0.0014
   * - ff_cold
     - 2.20
     - 0.000
     - 2.20
     - 0.0001
   * - ff_hot
     - 9.18
     - 0.000
     - 9.18
     - 0.0001

At ff_hot and ff_cold the figure was the static offset of the follower's balance, the same for both
steps and both drawings. With the servo, ``.ci/run`` at commit 8e30583 reads
6.59, 8.50, 8.20, 4.43 and 10.07 mV for TOP from VDD/2 and at most 0.0054 mV for TOP minus HOLD at
tt, ss_cold, ss_hot, ff_cold and ff_hot. The leakage of the floating top plate during a conversion
is held by the ``droop`` row of ``doc/sar_core.rst``.
