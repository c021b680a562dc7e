VCM buffer
==========

``vcm_buffer`` holds VCM for the DAC top plate and the hold capacitor. A class-AB source follower
(MN2 and MP2) drives VCM, and the diodes MN1 and MP1 between GN and GP set its quiescent current
at 1:4. Two inverters buffer SMPT into STN and ST, which drive the transmission gates from TOP and
HOLD to VCM (XNT and XPT, 16 um and 32 um in 8 fingers, XNH and XPH, 2 um and 4 um). The schematic is
``netlists/vcm_buffer.spice`` and the generator is ``piers/adc/vcm_buffer.py``.

The body of MP1 is M and the body of MP2 is VCM, so each of them sits in an NWell of its own with an
ntap ring on that net. XPT, XPH and the inverter PMOS share the VDD ring.

Floorplan
---------

The cell is 37.975 um x 18.25 um (``python -m piers.build build/gds vcm_buffer`` at commit 6570261).
From the bottom up it holds the VSS strap, the NMOS row, a routing
channel, the PMOS row and the VDD strap.

- The NMOS row is placed upside down in one ptap ring, so its gates face the channel. The ring spans
  the width of the PMOS row, and the four drains of MP2 drop onto its top side on Metal2.
- The PMOS row holds three ntap rings from left to right: VDD (XPH, XPT, XP2, XP1), M (MP1) and VCM
  (MP2). Their NWells stand 2 um apart, above the 1.8 um of NW.b1.
- Each PMOS stands over the NMOS of the same column (XPH over XNH, XPT over XNT, XP2 over XN2, XP1
  over XN1, MP1 over MN1), so a drain or source they share is one straight Metal2 stub. MN2 is
  shifted by half the MP2 column pitch, so its stubs fall between those of MP2.
- The channel carries one Metal3 track a net (TOP, VCM, ST, STN, SMPT, M, GN, GP, VDD from the bottom
  up). A net that leaves the NMOS row takes a lower track than a net that leaves the PMOS row at the
  same x, to keep the two stubs apart.
- Gates of one net side by side share a Metal1 bar at their straps (XNH with XNT, XPH with XPT and
  XP2, MN1 with MN2), with one via beside or between the devices.
- Sources on a ring's own net (VSS, VDD, M and VCM) run on Metal1 to the far side of their ring.

TOP is 1 um wide on its Metal3 track and on the trunk to the bottom edge. Each of the eight drain
columns of XNT and XPT reaches the track on a 0.29 um Metal2 stub with two Via2 cuts. SMPT, GP and GN
leave the channel on Metal2 lanes in the gaps between the NWells and to the right of the VCM ring,
and rise to the top edge on Metal3 over the VDD strap.

Ports
-----

Coordinates are in the cell's own um. The bounding box runs from (-1.65, -3.31) to (36.325, 14.94).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Box (um)
     - Edge
   * - TOP
     - Metal3
     - (3.5, -3.31) to (4.5, 2.53)
     - bottom
   * - HOLD
     - Metal3
     - (0.41, -3.31) to (0.91, 2.175)
     - bottom
   * - SMPT
     - Metal3
     - (11.71, 13.6) to (12.21, 14.94)
     - top
   * - GP
     - Metal3
     - (19.555, 13.6) to (20.055, 14.94)
     - top
   * - GN
     - Metal3
     - (35.325, 13.6) to (35.825, 14.94)
     - top
   * - VCM
     - Metal3
     - (35.325, 2.78) to (36.325, 3.28)
     - right
   * - VSS
     - Metal1 (ptap ring), Metal2 strap (-1.65, -3.31) to (36.325, -2.51)
     - (-0.94, -2.81) to (34.72, -2.51)
     - strap on left and right
   * - VDD
     - Metal1 (VDD ring), Metal2 strap (-1.65, 14.14) to (36.325, 14.94)
     - (-0.91, 7.36) to (10.72, 7.66)
     - strap on left and right

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Run
     - DRC
     - LVS
     - PEX
   * - ``signoff run signoff/sar_adc.toml --only drc,lvs,pex -v``, commit 6570261
     - no violation
     - 12 devices and 8 ports match
     - 87.7 fF of wiring

The run judged DRC, LVS and extraction only. No bench measures the buffer yet, so its settling and
the charge that the switches inject into TOP and HOLD have not been simulated.
