VCM buffer
==========

``vcm_buffer`` holds VCM for the DAC top plate and the hold capacitor. A class-AB source follower
(MN2 and MP2) drives VCM, and the diodes MN1 and MP1 between GN and GP set its quiescent current
at 1:4. Two inverters buffer SMPT into STN and ST, which drive the transmission gates from TOP and
HOLD to VCM. The schematic is ``netlists/vcm_buffer.spice`` and the generator is
``piers/adc/vcm_buffer.py``.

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
     - 0.15 / 0.13
     - 1
   * - XPH (HOLD)
     - ``sg13_lv_pmos``
     - 1 / 0.5
     - 1

The PMOS switches are 0.5 um long because a 0.13 um PMOS leaks about ten times more at ff and 85 degC
(single-device operating points run by hand, ``doc/sar_core.rst``), which would drain the floating
top plate during a conversion. The hold switches are scaled with the
hold capacitance, so HOLD follows a VCM disturbance as the top plate does.

The body of MP1 is M and the body of MP2 is VCM, so each of them sits in an NWell of its own with an
ntap ring on that net. XPT, XPH and the inverter PMOS share the VDD ring.

Floorplan
---------

The cell is 36.025 um x 18.25 um (``python -m piers.build build/gds vcm_buffer`` at commit 98f4877).
From the bottom up it holds the VSS strap, the NMOS row, a routing
channel, the PMOS row and the VDD strap.

- The NMOS row is placed upside down in one ptap ring, so its gates face the channel. The ring spans
  the width of the PMOS row, and the four drains of MP2 drop onto its top side on Metal2.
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

Coordinates are in the cell's own um. The bounding box runs from (-1.65, -3.31) to (34.375, 14.94).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Box (um)
     - Edge
   * - TOP
     - Metal3
     - (3.28, -3.31) to (4.28, 2.53)
     - bottom
   * - HOLD
     - Metal3
     - (0.78, -3.31) to (1.28, 2.175)
     - bottom
   * - SMPT
     - Metal3
     - (9.76, 13.6) to (10.26, 14.94)
     - top
   * - GP
     - Metal3
     - (17.605, 13.6) to (18.105, 14.94)
     - top
   * - GN
     - Metal3
     - (33.375, 13.6) to (33.875, 14.94)
     - top
   * - VCM
     - Metal3
     - (33.375, 2.78) to (34.375, 3.28)
     - right
   * - VSS
     - Metal1 (ptap ring), Metal2 strap (-1.65, -3.31) to (34.375, -2.51)
     - (-0.94, -2.81) to (32.77, -2.51)
     - strap on left and right
   * - VDD
     - Metal1 (VDD ring), Metal2 strap (-1.65, 14.14) to (34.375, 14.94)
     - (-0.91, 7.36) to (8.77, 7.66)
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

The same run found ``sar_core``, which contains the buffer, clean in DRC and LVS (189 devices and 19
ports match). It judged DRC, LVS and extraction only.

The ``vcm_settling`` bench drives the extracted ``sar_core`` and measures the top plate and HOLD at
the sampling edge after a full-scale step of either sign. We ran it with
``signoff sim signoff/sar_adc.toml vcm_settling -j 3`` at commit 98f4877. The table gives the larger
magnitude of the two steps. The ``top_plate_error`` row allows 20 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - TOP from VDD/2 (mV)
     - TOP minus HOLD (mV)
   * - tt
     - 0.045
     - 0.001
   * - ss_cold
     - 10.8
     - 0.22
   * - ss_hot
     - 2.25
     - 0.007
   * - ff_cold
     - 2.20
     - 0.000
   * - ff_hot
     - 9.18
     - 0.000

The leakage of the floating top plate during a conversion and the charge that the switches inject
into TOP and HOLD have not been simulated on the layout.
