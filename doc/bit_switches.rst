Bank switches
=============

The cell ``bit_switches`` holds the bottom-plate switches of the ten DAC banks and of the
terminating unit, with their drivers. A bank sits on VIN while SMPB is high. Otherwise it is pulled
to VDD when its BITk is high and to VSS when BITk is low. The schematic is
``netlists/bit_switches.spice`` and the generator is ``piers/adc/bit_switches.py``, which takes no
parameters beyond the cell name.

Design
------

Each bank has a transmission gate to VIN (``XNVk`` on SB, ``XPVk`` on SBN), a PMOS to VDD (``XPSk``
on PGk) and an NMOS to VSS (``XNSk`` on NGk). PGk is a NAND of BITk and SBN, and NGk is a NOR of
BITk and SB, so both pull-ups and pull-downs are off while the bank samples. Two inverters
(``XN1``, ``XP1``, ``XN2``, ``XP2``) buffer SMPB into SBN and SB. BT has the transmission gate and
an NMOS to VSS on SBN only, so it rests on VSS outside sampling.

Switch widths scale with the unit count of the bank, 0.15 um of NMOS and 0.3 um of PMOS a unit.
Banks of 32 units and more are split into fingers of 16 units (2.4 um NMOS, 4.8 um PMOS), so B9 has
32 fingers a device. B4 and smaller are single fingers, down to 0.15 um and 0.3 um for B0 and BT.

Floorplan
---------

The cell is 102.0 um wide and 22.98 um tall (``python -m piers.build build/gds bit_switches`` at
commit 6d72a1e), with its origin at the lower left corner. It has four
rows, each in its own guard ring, from the bottom up:

- the NMOS logic row (ptap ring), gates up
- the PMOS logic row (ntap ring), gates down
- the PMOS switch row (ntap ring), gates up
- the NMOS switch row (ptap ring), gates down

The logic rows face each other across a channel with three Metal3 tracks (BITk and SMPB, SBN, SB).
Each logic slot pairs an NMOS and a PMOS with the same gate net, so one Metal2 stub joins both gates
and drops onto its track. The switch rows face a channel with the SBN and SB tracks. The two ntap
rings abut, so their wells merge.

Slices are placed from left to right as follows:

- the control slice, with the SMPB riser, the two inverters, the BT switch and the VIN riser
- B9, B8 and so on down to B0

In a bank slice the NAND and NOR take four slots (NA and PA, NB and PB, ND and PD, NC and PC). In
the switch rows NV sits beside NS, PS sits below NV and PV below NS, so that the drains of all
four face the gap in the middle. VIN runs on one Metal2 strap across each switch row, fed by one
Metal4 riser in the control slice. B9 is placed next to that riser because it has the largest
switch, and B0 at the far end sees the most strap resistance but the smallest switch.

The layers are used as follows:

- Metal1 for the devices, rings, series-node bars and source columns to the rings
- Metal2 for the source and drain straps over the rows and the gate stubs in the channels
- Metal3 for the channel tracks, the PG and NG jogs between the ntap rings, and the port tracks
- Metal4 for the vertical lanes (PG, NG, SB, SBN, VIN, the drain lanes and the VSS joins)

PGk and NGk rise on Metal4 from the logic drains, jog on Metal3 between the two ntap rings and land
on the gate straps of PS and NS. The drain straps of a bank are joined by a Metal4 lane in the gap
between its switches, which continues on Metal3 to the top edge. Banks of 8 fingers and more have
two more Metal4 drain lanes at the quarter points of the pair.

Ports
-----

Every signal port is a 0.3 um wide Metal3 track whose pin shape covers the last 1 um before the
edge. Positions are the track centres.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - x (um)
   * - BT, B9, B8, B7, B6, B5
     - Metal3
     - top
     - 4.425, 23.105, 49.175, 63.005, 70.715, 75.365
   * - B4, B3, B2, B1, B0
     - Metal3
     - top
     - 79.26, 83.92, 88.58, 93.24, 97.96
   * - SMPB, VIN
     - Metal3
     - bottom
     - 1.14, 3.59
   * - BIT9, BIT8, BIT7, BIT6, BIT5
     - Metal3
     - bottom
     - 7.54, 41.77, 59.68, 69.43, 75.10
   * - BIT4, BIT3, BIT2, BIT1, BIT0
     - Metal3
     - bottom
     - 79.76, 84.42, 89.08, 93.74, 98.40

The supplies are labelled on ring Metal1, VSS on the bottom side of the NMOS logic ring and VDD on
the top side of the PMOS logic ring. Each also has Metal2 straps, 0.29 um tall, that run from the
left to the right edge over ring sides, so the parent can join them from either side.

.. list-table::
   :header-rows: 1

   * - Net
     - Pin
     - Edge-to-edge straps (Metal2, centre y in um)
   * - VSS
     - Metal1, NMOS logic ring
     - 0.18 and 22.80
   * - VDD
     - Metal1, PMOS logic ring
     - 10.50 and 11.28

The two ptap rings are joined by Metal4 at both ends of the cell, and the two ntap rings by Metal1
bridges at both ends.

Verification
------------

The cell was signed off for DRC, LVS and extraction with ``make`` and
``signoff run signoff/sar_adc.toml --only drc,lvs,pex -v`` at commit 6d72a1e (signoff 1.6c).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 127 devices and 25 ports match
   * - PEX
     - 382.7 fF of wiring, no wire resistance (the configuration extracts capacitance only)

No bench simulates the cell alone. Inside ``sar_core`` the ``linearity``, ``vcm_settling`` and
``droop`` benches drive it (``doc/sar_core.rst``), but the settling of each bank, the VIN strap
resistance and the switch charge injection are not measured as figures of their own. The guard-ring check has nothing to judge here, because it
covers pairs and bipolar devices only. The LEF abstract is not made yet. ``tests/test_bit_switches.py``
checks the device count and sizes against the schematic, the port layers and edges, and the supply
straps.
