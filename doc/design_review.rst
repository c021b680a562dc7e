Design review
=============

This is the project's table of design-review findings on the plan, with the fix we adopted for each
and the test or run that covers it. The blocks built so far are the capacitor array
(``cc_cap_array``, twelve sizes with the ``cap_ratio`` bench), the guard rings, the differential
pair with its ``offset`` bench and the rppd ladder with its ``ladder`` bench, all signed off by
``signoff run signoff/primitives.toml``. In ``signoff run signoff/sar_adc.toml`` stand the
comparator ``strongarm`` with its ``noise`` and ``decision`` benches, and the ADC core ``sar_core``
with its ``linearity``, ``vcm_settling``, ``droop``, ``vcm_wake`` and ``threshold`` benches, and the SAR logic
``sar_logic`` with its ``logic``, ``logic_corners`` and ``logic_restart`` benches. ``signoff run
signoff/corners_skew.toml`` runs ``vcm_settling``, ``droop`` and ``vcm_wake`` on ``sar_core`` at the
skewed process corners.
Where a test is not built yet, the table names the bench or pending row that will carry it. A fault
that does not fail on its copy is also recorded here as a listed miss.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test
   * - 1
     - VCM cannot hold the top plate during sampling
     - serious
     - Sampling pushes C_DAC x (VIN - previous DAC voltage) into VCM. A 1 uA divider (300 kohm)
       with 10.8 pF gives 3.2 us against a 2.5 us window and leaves 46 % of a full-scale step at
       tt (hundreds of LSB, 9 dB lost near fs/2). A stiff divider draws over 10 uA at ff.
     - A class-AB source follower (about 1 uA) drives VCM. A hold capacitor of at least 1 pF,
       released with the top plate, is the comparator reference, so VCM errors reach both inputs.
     - The ``vcm_settling`` bench on the extracted ``sar_core`` steps the input 0 to VDD and VDD to 0
       across a 2.5 us window: the top plate lands within 10.8 mV of VDD/2 (row of 20 mV) and within
       0.22 mV of the hold capacitor (row of 0.25 mV) at every corner, at commit fc34d38
       (``doc/sar_core.rst``). The carry codes after such steps wait for the ``conversion`` bench on
       ``sar_adc`` (``unbuilt:bench/carry_codes``, with case 2 of the second review)
   * - 2
     - Front-end outputs cannot charge the DAC after a multiplexer change
     - serious
     - The VPTAT tap (0.55 Mohm) gives 5.9 us with the DAC. Two conversions leave 43 % of the VBE
       to VPTAT step (0.14 V at -40 degC), tens of degC after the trim. The VBE node (26 kohm) is
       slew-limited when pulled down at -40 degC.
     - Sampling lasts while START is high. Front-end conversions sample for 64 us (eight time
       constants) and keep the second code of each input.
     - not built yet, carried by the ``readout`` bench at tt (-40 and 85 degC outside CI), with
       kept codes within 0.5 LSB of the static voltages (``unbuilt:bench/readout``)
   * - 3
     - Comparator reference input adds noise outside the budget
     - serious
     - On the 300 kohm divider node with about 50 fF, sqrt(kT/C) is 0.3 LSB at 85 degC and
       1.08 V. With the 0.2 LSB target the total is 0.36 LSB against the 0.3 LSB limit.
     - The hold capacitor of finding 1 (at least 1 pF, 0.066 LSB), a separate ENOB term.
     - The ``noise`` bench drives both comparator inputs from ideal sources and meets 0.182 LSB at
       worst (``doc/comparator.rst``). The ``linearity`` bench adds the kT/C of a 1 pF hold
       capacitor (the drawn one is 1.18 pF) and of the DAC to the comparator's 0.3 LSB, referred to
       the input through the measured attenuation, and meets ENOB 9.34 bit at worst over 40 samples
       at commit fc34d38
   * - 4
     - Comparator offset does not cancel in mu
     - moderate
     - An offset Vos moves mu by Vos (VBE - VPTAT) / (VBE + VPTAT)^2, about 0.12 degC per mV at
       -40 degC after the trim. With A_VT near 3.9 mV um the worst of 40 samples is near 12 mV,
       most of the 1.5 degC stretch target.
     - The VCM divider tap is converted too, and (D_mid - 512) is taken off both codes.
     - not built yet, carried by the ``frontend`` bench with the offset of each sample, with and
       without the correction (``unbuilt:cell/bipolar_frontend``)
   * - 5
     - Capacitor pitch breaks rule Mn.e
     - moderate
     - Metal5 bottom plates 3.8 um wide with long parallel runs need 0.24 um of spacing, not
       0.21 um. Each boundary between bits fails DRC and the spacing-cut fault has no clean base.
     - A pitch of 4.04 um, and no same-bit Metal5 shape longer than 10 um (rule Mn.f).
     - DRC of ``cc_cap_array_4b`` and ``cc_cap_array_10b`` in
       ``signoff run signoff/primitives.toml`` at commit 27e60bc. Both are clean, the 10-bit array
       at 4.04 um pitch. ``sar_core``, which holds the array, is clean in DRC at commit fc34d38, and
       the ``cap_array_spacing_cut`` fault fails its DRC.
   * - 6
     - Shrinking the comparator tail lowers the noise
     - moderate
     - The noise goes as 4kT gamma / ((gm/I) C_P V_THN). A smaller tail raises gm/I and lowers
       it, so the fault fails only if ``.noise`` is integrated over a fixed window.
     - Bandwidth from the integration time of the same run. The tail patch stays, as a listed
       miss if it passes, and a second patch shrinks the input pair to cut C_P.
     - Listed miss, out of reach after three attempts. The ``noise`` bench on extracted netlists
       at tail widths 1, 1/2 and 1/4 (length 0.5 um) gives 0.182, 0.166 and 0.156 LSB at ss_hot
       (clones of commit 6ca9370), and the tail at its 1 um width and the kit's 0.13 um minimum length
       gives 0.190 LSB at ss_hot, its worst corner, against 0.182 LSB unpatched (clones of commit
       c3c2e6a, ``doc/comparator.rst``). No tail fault reaches the 0.3 LSB row, as the analysis
       predicts. ``tests/faults/comparator_tail_shrunk.patch`` and
       ``tests/faults/comparator_tail_short.patch`` stay, each with an expected failure in
       ``tests/test_comparator_faults.py`` and without a ``[[fault]]`` entry, and
       ``unbuilt:fault/comparator_tail_shrunk`` stays pending with the three attempts and the best
       figure. The pair patch fails the row at 0.369 LSB (``signoff run signoff/sar_adc.toml`` at
       commit 6ca9370). The S-curve was run on the nominal comparator only, not on any patch
   * - 7
     - The worst noise corner is ff_hot, not ss_hot
     - moderate
     - V_THN is lowest at ff and 85 degC, where the noise in LSB is estimated at 1.45 times that
       of ss_hot. A 0.2 LSB target set at ss_hot leaves no margin.
     - The 0.2 LSB design target applies at the worst corner.
     - ``noise`` at all corners finds ss_hot worst, not ff_hot: 0.182 LSB against 0.171 LSB
       extracted, because the LSB at ss is 1.05 mV against 1.29 mV. The design meets 0.2 LSB at
       ss_hot. ``make check-trnoise`` picks the worst corner from the figures and runs the S-curve
       there (commit 6ca9370, ``doc/comparator.rst``)
   * - 8
     - A 200-decision S-curve cannot hold a 20 % tolerance
     - moderate
     - A probit fit over 200 decisions has about 12 % standard error on sigma, so about one clean
       run in ten fails, and ``trnoise`` does not repeat between runs.
     - At least 1000 decisions, a fixed seed, and a tolerance from the fit's confidence interval.
     - ``make check-trnoise``: 1000 decisions, fixed seeds and the 99 % interval of the probit fit.
       ``trnoise`` itself gave different noise in two runs with one seed, so the sources are the
       repeatable ``trrandom`` Gaussian. The 20-seed score outside CI has not been run
   * - 9
     - The CI budget does not close
     - moderate
     - About 100 ngspice runs on extracted netlists, two extractions of the 1024-unit array, and
       fault runs that extract it again and repeat 40 samples exceed 60 minutes on 2 cores.
     - The comparator is a separate cell for ``noise`` and its faults. We target 30 minutes on
       8 cores and measure extraction and conversion times before adding benches.
     - The pex step of six cells, ``sar_core`` among them, takes 6 s.
       ``signoff run signoff/sar_adc.toml`` with its four faults took 14 min 51 s on 8 cores at
       commit fc34d38, the specification rows 8 min and the faults 7 min (``doc/flow_times.rst``). The run on two cores and the conversion bench are not done
       yet, so the budget stays open for ``sar_adc``
   * - 10
     - The guard-ring check trusts the generator it must catch
     - moderate
     - If the list of guarded devices is written where the ring is drawn, a patch that drops the
       ring call drops the list too, and the check passes with nothing to check.
     - The guarded devices come from the schematic, and an empty or missing list fails.
     - In ``tests/test_guard_rings.py`` a missing schematic, an empty list and a GDS whose rings
       ``tests/faults/delete_ring_shapes.py`` deleted all fail the check (``doc/guard_rings.rst``). In
       ``signoff run signoff/primitives.toml`` at commit 6ca9370 the generator patch and the GDS
       deletion were both caught by the check's own command

Second review
-------------

A later reading of the plan filed the five cases below, with nothing simulated. All five apply to
the plan as written and concern parts that are not built yet, so each rule is stated here for the
change that builds the part.

.. list-table::
   :header-rows: 1
   :widths: 4 38 36 22

   * - No.
     - Case
     - Rule and test
     - Pending row
   * - 1
     - The one-hot sequencer has no reset or defined recovery. At power-up no bit or two bits can
       be set, or START can rise mid-conversion (in cycle 8, say) and add a second token. With
       START taken only in idle, no conversion starts, or two trials run at once and EOC comes
       with a wrong code.
     - A sampled rising edge of START clears EOC and all sequencer bits and loads cycle 0 from
       any state. Tested from no bit set, two bits set, and a START edge in mid-conversion.
     - built: the ``restart_errors`` row of the ``logic_restart`` bench at ss_cold and ff_hot, guarded by the fault
       ``done_clear_removed`` (``doc/sar_logic.rst``)
   * - 2
     - The ``conversion`` order (0, centre of code 511, VDD, centre of code 512) has no full-scale
       step. Each is about VDD/2 (6.5 pC at 1.2 V, not the 13 pC the VCM buffer must handle), and
       VDD saturates at 1023, so a 0.8 LSB settling error shows as about 0.4 LSB and passes.
     - Add conversions of 0, the centre of code 1022 and then the centre of code 1, and check their
       codes. Report the top-plate error from VDD/2 at each sampling edge as a project row (20 mV).
     - ``unbuilt:bench/carry_codes``
   * - 3
     - The ``trnoise`` check is sized from the ``.noise`` figure it should check. An
       operating-point error in ``.noise`` (0.2 LSB reported, 0.4 LSB true) repeats in the
       S-curve, because an ngspice transient adds no device noise by itself.
     - One ``trnoise`` current source across each comparator transistor, sized from its noise
       density along the transient, not from ``.noise``. The S-curve sigma is compared with
       ``noise_lsb``.
     - built in ``make check-trnoise``, with ``trrandom`` sources sized from each device's ``sid``
       over the integration window (``doc/comparator.rst``)
   * - 4
     - No bench starts the front end from zero current, a stable state of the PTAT core. Benches
       start from a solved operating point (perhaps with a nodeset), so a start-up device too weak
       at ss_cold passes all rows, and the duty-cycled radio can wake up with the core off.
     - A transient at each corner ramps VDD from 0 V, fast and slow, with all nodes discharged
       and no nodeset. VBE and VPTAT must reach their static values.
     - ``unbuilt:cell/bipolar_frontend``
   * - 5
     - The front end converts the VCM divider tap, but the divider is inside ``sar_core`` and
       ``sar_adc`` (VIN, CLK, START, D[9:0], EOC, VDD, VSS) has no pin for it. Both cells pass
       alone and ``readout`` fails. A 12 mV offset left in costs about 1.4 degC at -40 degC.
     - A VCM tap output ``VCMT`` on ``sar_core`` and ``sar_adc`` and a matching input on
       ``bipolar_frontend``, in schematics, LEF and Verilog views before layout (``doc/pins.rst``).
     - ``unbuilt:cell/sar_adc``, ``unbuilt:cell/bipolar_frontend``

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 36 22

   * - No.
     - Case
     - Fix
     - Test
   * - 1
     - Bit lines under the array are seen by the TOP sheet wherever they cross a gap between
       Metal5 plates. The coupling follows the length of the line, not the unit count of its bank,
       and the outer units had less sheet over their skirts than the inner ones. A working-tree
       variant (not committed) gave 0.053 units of ratio error on B9 and 0.012 units on B0.
     - Bit lines on Metal3 under a Metal4 VSS mesh that covers every gap, and a TOP sheet that
       reaches over the skirts of the outer units (``doc/cc_cap_array.rst``).
     - ``cap_ratio`` and ``cap_ratio_10b`` rows (0.008 units) in
       ``signoff run signoff/primitives.toml``, 0.00037 units at worst at commit 27e60bc
   * - 2
     - Reported at commit 99bde33. In a fresh clone with an empty ``HOME``, ``make`` stopped at
       once with ``No module named 'laygo2'``, and so did ``make check``. Only ``.ci/run`` made the Python
       environment, so CI never ran the README's commands as written.
     - The Makefile creates ``.venv`` with the system's site packages and installs the package
       with its test extras when the environment is missing or ``pyproject.toml`` is newer. Every
       Python step and every bench command runs in it. ``.ci/run`` installs the missing Debian
       packages and then runs ``make`` and ``make check``.
     - ``HOME= make`` and ``HOME= make check`` in a fresh clone at commit bcd1310, both exit 0
       (``doc/flow_times.rst``), and ``.ci/run``
   * - 3
     - Reported at commit 99bde33, from ``signoff run --only drc,lvs`` with schematics written by
       hand. The dummy Vmim cuts sat at fixed offsets taken from the 2.6 um PCell. At smaller units
       they missed the MIM: 16 MIM.h errors and 7 floating dummy top plates at 3 bits and 2.0 um, 28
       and 28 at 5 bits and 1.6 um. Below 2.24 um a dummy of the unit's size has no room under the
       ring for a cut that meets MIM.d and TV1.d.
     - Cuts placed from MIM.d and TV1.d, packed from the outer edge of each dummy, and dummies that
       grow outward to 2.24 um of MIM below that unit size, with their inner edges in place
       (``doc/cc_cap_array.rst``).
     - a sweep of ten arrays from 1.145 um to 8.8 um in ``signoff run signoff/primitives.toml``,
       clean in DRC, LVS and extraction at commit bcd1310, and ``test_every_mim_holds_a_vmim``. The
       same region checks, run in a scratch script on the generator of commit 99bde33, found 16 MIMs
       without a cut at 3 bits and 2.0 um
   * - 4
     - At 1.145 um (5 bits) the Metal4 bar under the two via stacks of a unit came within 0.21 um
       of the shield rows, 64 M4.b errors. With one stack the lone pad then broke M4.d (32 errors).
       Both counts are from ``signoff run signoff/primitives.toml`` on uncommitted working trees
       before commit bcd1310.
     - One stack at the plate centre below 1.31 um, on a 0.5 um bar.
     - ``cc_cap_array_5b_u1p145``, ``cc_cap_array_1b_u1p145`` and ``cc_cap_array_4b_u1p31`` (the
       smallest unit with two stacks) clean in DRC at commit bcd1310
   * - 5
     - Found by reading M5.f, not by a run. The generator accepted units above 8.8 um, whose Metal5
       plates are wider than 10 um and need 0.6 um of space against the array's 0.24 um.
     - Such units are refused with an error that names M5.f.
     - ``test_largest_unit`` (8.805 um refused), and ``cc_cap_array_2b_u8p8`` clean in DRC at the
       limit at commit bcd1310
   * - 6
     - A first comparator schematic drove a NAND SR latch straight from the latch nodes LN and LP.
       The latch's stored state loaded the two nodes unequally, and a +0.5 mV input at tt
       regenerated the wrong way (scratch run before the schematic was committed).
     - Inverters between LN, LP and a NOR SR latch, so both nodes see the same load
       (``doc/comparator.rst``).
     - ``decision_errors`` row (0 of three half-LSB decisions that each reverse the last) at every
       corner in ``signoff run signoff/sar_adc.toml``, run by ``.ci/run`` at commit b331121
   * - 7
     - In a scratch S-curve at tt the clock edge fell within rounding of a noise-source breakpoint,
       ngspice stopped with a time step too small, and the scratch script read decisions from a
       truncated waveform without noticing.
     - The check writes every edge on whole picoseconds off the 50 ps noise grid, refuses any
       ngspice error line, needs a figure for every cycle, and first runs a noiseless sequence that
       must decide every cycle correctly.
     - ``tests/test_trnoise.py`` and ``tests/test_spice.py`` (a missing cycle, a garbled figure and
       a failing deck raise errors), and ``make check-trnoise``
   * - 8
     - The sign-off's LVS refuses a cell whose schematic holds no device, so a guard ring alone,
       which LVS sees as a wire, cannot be signed off.
     - Each signed-off ring cell holds one small probe transistor whose body is the ring's net
       (``doc/cells.rst``).
     - six ring cells clean in DRC, LVS and extraction in ``signoff run signoff/primitives.toml``, run
       by ``.ci/run`` at commit b331121
   * - 9
     - The guard-ring check took only a subcircuit named ``diff_pair`` as a pair, so the sized pair
       cells (``diff_pair_w2_l1_nf4_cc`` and the others) stopped it with nothing to check.
     - Subcircuits named ``diff_pair`` or starting with ``diff_pair_`` are pairs.
     - ``test_sized_pair_cells_count_as_pairs`` and ``make check-guard-rings`` on all four pair
       cells and ``strongarm``
   * - 10
     - The first ``sar_core`` (commit ec9292b) sampled the top plate through 16 um and 32 um switches
       of 0.13 um length. A schematic transient that held the MSB trial for one conversion at ff_hot
       lost 12 mV of the top plate to the off PMOS in 6 us, about 9 LSB, and 6.7 mV to the NMOS on
       the other side. The static ``linearity`` bench did not show it, because it averages a fall and
       a rise of each bank.
     - A 0.5 um PMOS (8 um) and a 1.5 um NMOS for the top plate, with the hold switch scaled to the
       capacitance (``doc/sar_core.rst``).
     - ``droop`` row (1 LSB over a conversion at the largest residue), 0.58 LSB at ff_hot, and
       ``top_hold_error``, 0.22 mV at ss_cold, in ``signoff run signoff/sar_adc.toml`` at commit
       fc34d38
   * - 11
     - The VCM buffer's PMOS followers with their bodies on VDD put VCM 48 mV to 58 mV above the
       divider's mid-point over the five corners (schematic operating points run by hand), because
       VSG of the PMOS then exceeds VGS of the NMOS.
     - The bodies of MP1 and MP2 sit on their sources, in NWells of their own, and the NMOS are sized
       against them (``netlists/vcm_buffer.spice``).
     - ``top_plate_error`` row (20 mV from VDD/2 after a full-scale step), 10.8 mV at ss_cold at commit
       fc34d38
   * - 12
     - At the default ``reltol`` of 1e-3 a schematic ``droop`` run at ss_cold read 1.25 LSB of drift.
       The driver outputs and the bottom plates sat about 1 mV off their rails and relaxed over
       microseconds, an error of the integration, since the same deck at ``reltol=1e-5`` read
       0.007 LSB.
     - ``vcm_settling`` and ``droop`` set ``reltol=1e-5 vntol=1e-8``.
     - the two benches at every corner in ``signoff run signoff/sar_adc.toml``
   * - 13
     - The ``linearity`` bench reads the MSB 0.10 units low at ff_hot (0.03 units at tt), mostly from
       the gate capacitance of the comparator input, which changes over the MSB's large top-plate
       step (0.076 units on the schematic at ff_hot, 0.011 units with the input moved off TOP).
     - None. The weights stay well inside the DNL and INL rows, so the check of the weights against
       the unit counts runs at tt only.
     - ``dnl_corners`` and ``inl_corners`` (0.20 and 0.11 LSB at ff_hot) and ``weight_error`` at tt
       (0.030 units) at commit fc34d38
   * - 14
     - The ``linearity`` bench steps one bank at a time from one top-plate level, so it does not see
       what changes with the state of a conversion: charge lost to leakage while a residue is large,
       and a top-plate capacitance that differs from trial to trial.
     - None yet. The ``droop`` row bounds the first, and a transistor-level conversion will show both.
     - ``unbuilt:bench/carry_codes`` and ``unbuilt:bench/lone_conversion`` in ``signoff/pending``
   * - 15
     - In ``.ci/run`` at commit 7661484 the build of the ``msb_unit_removed`` fault stopped with
       ``FileNotFoundError: /tmp/bondpad_code_pre.py`` while two other fault builds ran beside it. The
       kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
       and deletes them after loading, so builds that start together delete each other's files. Eight
       loads at once, three times, failed once in 24 before the fix and never after (runs by hand).
     - ``piers/tech/pcell.py`` loads the library with the temporary folder pointed at a folder of the
       process's own.
     - the four faults of ``signoff run signoff/sar_adc.toml``, whose builds run together, in
       ``.ci/run``
   * - 16
     - The first ``logic`` bench ran the extracted ``sar_logic`` with the trapezoidal rule at a
       100 ns step. Flops missed clock edges or took wrong states in late conversions, and every node
       rang, with no fault in the logic. Gear at trtol 7 and 3 stopped at ff_cold and ss_cold on a
       time step too small, a few ns after a clock edge, and read codes wrong in some runs that went
       through. Runs by hand in an earlier session whose commits were lost, and again in this change
       (``doc/sar_logic.rst``, Numerics).
     - Gear at trtol=1, 0.1 ns edges, a PWL clock written edge by edge and a sample switch that
       follows a tanh of its gate (``doc/sar_logic.rst``).
     - ``code_errors`` at tt and ``code_errors_corners`` at five corners, in ``signoff run
       signoff/sar_adc.toml``
   * - 17
     - With CLK on Metal3 tracks along the rows the CLK net had 152 fF of wiring, and the logic drew
       1.19 uA at tt, over the plan's 1.0 uA.
     - CLK on Metal5 spines over the slice rows: 45.6 fF of wiring and 0.91 uA at tt (both in an
       earlier session whose commits were lost; 47.1 fF and 0.913 uA over seven conversions in
       ``.ci/run`` at commit 8d9c466).
     - ``supply_current_logic`` at every corner
   * - 18
     - The comparator clock rose once in the first half of cycle 0: SMPT clears DONE at the rising
       edge, and SMPB, which also holds CLKC low, rises only half a cycle later. The comparator
       fired while the top plate was being sampled. Seen on the wave of the ``logic`` bench at tt,
       in an earlier session whose commits were lost.
     - G0, which is high from half a cycle before cycle 0 to its middle, is a third input of the
       gate that enables CLKC.
     - ``clkc_errors`` at every corner: conversions of the ``logic_corners`` bench without exactly
       ten CLKC pulses
   * - 19
     - At ff_hot the kit's low-voltage standard cells leak 0.87 uA in this logic (21 nA a flop, an
       operating point of an earlier session, ``doc/sar_logic.rst``), so
       the logic's supply current is about 2 uA there against the 1.0 uA of the plan. At ff_cold the
       current is 11 % over the budget (1.110 uA, ``.ci/run`` at commit 8d9c466).
     - None that meets the row. Code gates (``a21o``) that pass the decision only in the slice with
       the token took 6 % off at ff_cold and 8 % at ff_hot. The attempts and the leakage analysis are
       in ``doc/sar_logic.rst``.
       The plan's supply sum should carry the logic at ff_hot near 2 uA.
     - ``sar_adc:spec:supply_current_logic`` in ``signoff/pending``
   * - 20
     - The comparator's threshold followed the previous decision. On the extracted core of commit
       3a6e9ba, with a 1.18 pF hold capacitor against 11.33 pF of top plate, the ``threshold`` bench
       read -7.7 to -8.7 LSB in steady clocking and a spread of 2.71 to 3.88 LSB over the histories
       (``doc/comparator.rst``).
     - The hold capacitor equals the top plate (11.26 pF against 11.33 pF, three ``cap_cmim``), and
       the hold switch equals the top-plate switch (``doc/sar_core.rst``).
     - ``threshold_spread`` row (0.2 LSB), 0.075 to 0.116 LSB at commit 2f7ab05, guarded by the
       fault ``hold_cap_shrunk``
   * - 21
     - With the hold capacitor at 11.26 pF the VCM buffer settles about twice the capacitance. The
       top plate missed its 20 mV row at ss_cold after a full-scale step: 22.8 mV on the extracted
       core with the 1:4 followers (``signoff run signoff/sar_adc.toml`` on the working tree of
       commit 9b9516a before the buffer was mended, parent 3a6e9ba), against 10.8 mV with the small
       hold capacitor at commit fc34d38. A first
       mend, 1:2 followers always on and a 1:6 boost pair switched on ST and STN during sampling, met
       the row with less average current, but a design review with schematic runs of its own
       (decks outside the repository) found that its
       turn-off kicked GP by 47 mV through the boost's gate charge and moved VCMT by 5 to 8 mV at the
       bottom-plate sampling edge, where the front end converts VCMT.
     - Followers at 1:5, always on, with no boost: 17.6 mV at ss_cold on the extracted core
       (``signoff sim signoff/sar_adc.toml vcm_settling`` on the same working tree), for a quarter
       more follower current (``doc/vcm_buffer.rst``).
     - ``top_plate_error`` row at every corner, 17.6 mV at ss_cold at commit 2f7ab05
   * - 22
     - About 0.1 LSB of the threshold still follows the sign of the previous decision. In the
       extracted ``strongarm`` OUTP couples 1.97 fF to LN and OUTN 1.97 fF to LP. Taking those
       capacitors out of a copy of the netlist brought the spread of the ``plus256`` and
       ``minus256`` cases at tt from 0.116 LSB to 0.002 LSB (runs by hand on the cells of commit
       9b9516a, ``doc/comparator.rst``).
     - None yet. A latch layout that keeps the output columns away from LN and LP would remove it.
       The spread is inside its 0.2 LSB row at every corner.
     - ``threshold_spread`` at every corner
   * - 23
     - The top plate sat 15 mV to 31 mV off VDD/2 at the sf and fs corners, at both temperature
       and supply ends, on the extracted core of commit c567835: the follower rests where its NMOS
       and PMOS currents balance, and the divider holds GN + GP = VDD, so VCM moves by half the
       difference of the two thresholds. Seven of the eight skewed corners missed the 20 mV row.
     - ``vcm_servo``: the divider between two equal PMOS diodes, the chain fed by a copy of the
       divider current and sunk by an NMOS that a PMOS-input amplifier drives until VCM equals
       VCMT (``doc/vcm_buffer.rst``, Servo).
     - ``signoff run signoff/corners_skew.toml``: ``top_plate_error`` 4.7 mV to 11.6 mV at the
       eight skewed corners in ``.ci/run`` at commit 8e30583, ``top_hold_error``, ``droop`` and
       ``vcm_wake`` beside it
   * - 24
     - The pin table gave VIN only as 0 to VDD, though VIN charges the bottom plates and carries
       switch leakage while sampling.
     - ``doc/pins.rst`` asks for a low-impedance source.
     - None. The benches drive VIN from stiff sources.

Review of the top level
-----------------------

Before the top level was filed, a review apart from the plan worked cases through the
specification, the plan, the draft of the top-level issue and the figures of the built core, with
small ngspice runs of the comparator schematic and of the core. The numbers below follow that
review.

.. list-table::
   :header-rows: 1
   :widths: 4 38 36 22

   * - No.
     - Case
     - Rule and test
     - Where it stands
   * - 16
     - The clock edge kicks the 1.18 pF hold capacitor about ten times further than the top plate,
       which puts the comparator's threshold near -7 LSB. Readings that assume no offset then fail:
       the centre of code 511 converts to 504 and a carry read from DAC voltages gives 6 LSB.
     - Every reading of the conversion benches is independent of the offset: one threshold must
       separate every clearing decision from every keeping one within 0.25 LSB, and weights and the
       carry come from the per-trial top-plate steps.
     - The offset itself is now -0.01 to -0.14 LSB (``threshold`` bench, finding 20 above). The
       offset-free readings belong to the ``conversion`` and ``lone_conversion`` benches of issue 16,
       not built yet (``unbuilt:bench/carry_codes``, ``unbuilt:bench/lone_conversion``)
   * - 17
     - The threshold moves with the previous decision and with idle time, by 0.63 LSB after a
       +256 LSB residue at tt on the schematic and about 2 LSB for the first decision after idle at
       ss_cold. That is DNL at codes 255 and 511 with no mismatch, and the ``linearity`` bench, with
       its ideal comparator, cannot see it.
     - A hold capacitor equal to the top plate within 10 %, and a ``threshold`` bench with a row of
       0.2 LSB on the spread at every corner.
     - built: finding 20 above, ``threshold_spread`` row and the fault ``hold_cap_shrunk``
   * - 18
     - With weights read per logic bit from the same run, a swap of two bit controls is built into
       the model and the codes agree, so the swapped-bits fault cannot fail a code check.
     - The lone conversion compares each trial's top-plate step with the banks that the logic is
       meant to switch within 0.25 LSB, and the fault aims at that row.
     - carried by issue 16 (``unbuilt:bench/lone_conversion``)
   * - 19
     - VCM sits 19 to 31 mV off VDD/2 at the sf and fs corners, against the 20 mV row, and the five
       corners of the limits file never show it.
     - A configuration of the skewed corners runs ``vcm_settling`` and ``droop`` in CI, and the
       follower's balance is mended.
     - built: ``vcm_servo`` holds VCM at VCMT, and ``signoff/corners_skew.toml`` runs the eight
       skewed corners (finding 23 above)
   * - 20
     - Six transistor-level conversions at five corners, run again under a fault, do not fit the CI
       budget, and a budget stated for eight cores does not protect a two-core machine.
     - ``make check`` spends at most 100 core-minutes, the conversion bench is timed at one corner
       before its rows are added, and a timed run limited to two cores is recorded.
     - carried by issue 16 (``doc/flow_times.rst``)


Review of the VCM servo
-----------------------

The servo changes the VCM buffer's architecture, so before it was drawn one fresh review read only
the specification and the plan of the servo (the first sizing: tail MAT 1 um / 8 um, pair bodies on
T, Miller capacitor 3.05 pF, hold capacitors 0.49 pF) and ran small ngspice decks of its own with a
stand-in for ``vcm_buffer``. The built servo differs from that plan where the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Case
     - Severity
     - What was done
     - Where it stands
   * - 1
     - After a fast VDD ramp from 0 V the slow loop left the top plate more than 20 mV off for
       133 us at ss_cold (73 us at fs_cold, 12 us at tt) in the review's decks, and nothing checked
       start-up.
     - serious
     - Miller capacitor halved to 1.57 pF and the tail doubled (MAT 1 um / 4 um); a ``vcm_wake``
       bench with a project row of 60 us. On the schematic the worst corner wakes at 34.5 us
       (``doc/vcm_buffer.rst``, Start-up). No start-up preset was built.
     - ``vcm_wake`` at ss_hot and at fs, 85 degC, 1.08 V on the extracted core. A slow ramp was not
       run
   * - 2
     - Duty-cycling the buffer and divider outside sampling, the supply lever of the plan, would
       restart this slow loop in every conversion.
     - moderate
     - Not done: the servo stays on within a burst of conversions. It also lowers the current of
       buffer and divider (1.42 uA against 2.16 uA for the idle core at tt, 3.63 against 5.72 at
       ff_hot, schematic), so the lever is less needed.
     - ``doc/vcm_buffer.rst``, Supply current
   * - 3
     - Headroom at the cold end: GP, the drain of MNS, sat near 41 mV at ss_cold in the review's
       decks, so MNS is in triode and the loop gain falls.
     - moderate
     - Not changed. The skewed and standard corners meet the rows on the extracted core, and 250 us
       into an idle window with the switches open VCM sits 0.71 mV from VCMT at ss_cold and 4.8 mV
       at ff_hot (schematic, ``signoff sim`` of a probe deck).
     - ``vcm_settling`` at 13 corners. GP, NS and the loop gain are not printed
   * - 4
     - The amplifier's input gate kicks VCMT by up to 0.46 V during sampling, outside the front-end
       buffer's input range, and closes a loop through the front end.
     - moderate
     - The pair's bodies moved from T to VDD: 32 mV to 52 mV peak to peak on the schematic, and
       VCMT within 0.066 mV of VDD/2 at the sampling edges (``doc/vcm_buffer.rst``, Servo).
     - Not in CI; the front end's ``readout`` bench is not built (``unbuilt:bench/readout``)
   * - 5
     - Mismatch was checked at tt with 20 samples only, and MPT and MPB, which set VCMT, sit at
       opposite ends of the ladder.
     - minor
     - MPT and MPB are drawn as equal devices in the servo's upper row, side by side in their two
       rings. No mismatch run of the built servo was made.
     - open: no mismatch row on ``top_plate_error``
   * - 6
     - Sustained input patterns pump the servo by 1.5 mV to 2.7 mV at ss_cold.
     - minor
     - Not run on the built servo.
     - open
   * - 7
     - The skewed-corner configuration is untimed against the 100 core-minutes of ``make check``.
     - minor
     - Its rows skip tt, which ``signoff/sar_adc.toml`` runs, and ``vcm_wake`` runs at one corner
       in each configuration (``doc/flow_times.rst``).
     - ``.ci/run``
