Flow times
==========

Wall times on the 8-core development machine.

Fresh clone
-----------

``bash .ci/run`` in a clean clone of commit 6dee140, with ``shared/`` beside it as CI lays it out and an
empty ``HOME``, took 1191 s and exited 0. It ran 441 unit tests (three expected failures), the
guard-ring check on seven cells, the S-curve check at tt and ss_hot, ``SIGNOFF PASS`` for the
primitives (26 cells, three faults caught), and ``SIGNOFF OPEN`` for the ADC with four faults caught.
The ADC configuration took most of it: 420 s for its rows (the ``linearity`` bench at five corners
and 40 samples, ``vcm_settling``, ``droop``, ``noise`` and ``decision``) and 462 s for its faults, of
which ``msb_unit_removed`` repeats the 40 samples of the ``dnl`` row on an extracted copy.

This is under the 30 minutes that the plan budgets on 8 cores. The earlier figure, 256 s at commit
4d3ed7b, came before ``sar_core`` existed.

ADC core
--------

.. list-table::
   :header-rows: 1

   * - Step
     - Command and commit
     - Time
   * - extraction of ``sar_core`` alone
     - ``signoff extract signoff/sar_adc.toml sar_core`` at commit 24b7f8a, while another run used
       the machine
     - 5.8 s
   * - ADC sign-off with its faults
     - ``signoff run signoff/sar_adc.toml`` at commit fc34d38, alone on the machine (rows 479 s,
       faults 411 s)
     - 14 min 51 s
   * - one ``linearity`` run
     - its deck on the extracted netlist of commit ec9292b at tt, run by hand with ngspice
     - 20 s (4 min with a 1 ns step)

Steps
-----

At commit 1ce00b3, in a fresh clone with an empty ``HOME`` and no ``.venv``, one command after the
other.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time
   * - environment and layouts
     - ``make`` (creates ``.venv``, builds 22 primitive cells and three comparators)
     - 31.1 s
   * - unit tests
     - ``make test`` (258 passed, two expected failures)
     - 22.5 s
   * - guard-ring check
     - ``make check-guard-rings`` (seven cells)
     - 6.8 s
   * - S-curve check
     - ``make check-trnoise`` (``.noise`` at five corners, 2000 decisions in 16 runs of ngspice)
     - 59.1 s
   * - primitives sign-off
     - ``signoff run signoff/primitives.toml`` (22 cells, 12 ratio benches, 40 offset samples, three
       faults)
     - 34.2 s
   * - ADC sign-off
     - ``signoff run signoff/sar_adc.toml`` (three comparators, ``noise`` and ``decision`` at five
       corners, one fault)
     - 24.9 s

At commit 1ce00b3 the comparator's S-curve check was the longest step. Its 16 transients of 125
decisions each run eight at a time. The 1024-unit array extracts in about 2 s with wiring
capacitance only (``parasitics = "c"``, the default). The plan's budget for a transistor-level
conversion stays open, because that bench does not exist yet.

SAR logic benches
-----------------

Before the SAR logic, ``make check`` alone in a clean clone of commit 34001d1 took 451.9 s of wall
time and 1637 s user plus 19 s system time, 27.6 core-minutes, alone on the machine. That leaves
about 72 of the 100 core-minutes of the plan for the SAR logic benches.

A conversion of the extracted ``sar_logic`` at trtol=1 costs 90 to 130 s of one core (9 to 10 s a
microsecond of simulated time at ss_cold, runs by hand listed in ``doc/sar_logic.rst``), against the
17 s that the plan's note gives for a conversion of the schematic core. Eight codes and the
restart cases at all five corners, with the fault's run of the restart row at each corner, would
cost about 140 core-minutes, so the benches run as ``doc/sar_logic.rst`` (Coverage) says:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Simulated time a corner
     - Time a corner
   * - ``logic`` (eight codes)
     - tt
     - 82.5 us
     - 636 s
   * - ``logic_corners`` (682 and 341)
     - five
     - 22.5 us
     - 194 to 217 s
   * - ``logic_restart`` (three cases)
     - ss_cold, ff_hot
     - 43.1 us
     - 393 s at ss_cold, 376 s at ff_hot
   * - ``done_clear_removed`` fault (the restart row again)
     - ss_cold, ff_hot, one after the other
     - 43.1 us
     - as ``logic_restart``

The times are those of the bench commands in ``signoff run signoff/sar_adc.toml`` on the working
tree of this change (parent 34001d1), read from the times of their files, while the other runs of
that sign-off shared the eight cores. Their sum with the fault's two runs is about 53
core-minutes.

``time .ci/run`` in a clean clone of commit 8d9c466, with ``shared/`` beside it and an empty
``HOME``, alone on the machine: rc 0 in 27 min 7 s of wall time, with 88 min 33 s user plus
45 s system time, 89.3 core-minutes for the whole of ``.ci/run`` (environment, layouts, tests and
both sign-offs), under the 100 core-minutes of ``make check``. ``SIGNOFF PASS`` for the primitives
and ``SIGNOFF OPEN`` for the ADC, whose rows took 794 s and whose five faults 672 s.

Threshold bench
---------------

The ``threshold`` bench runs six bisections of short transients at each corner, one after the other
in one process. ``time .ci/run`` in a clean clone of commit 9a8c18a, with ``shared/`` beside it and
an empty ``HOME``, alone on the machine, gave rc 0 in 31 min 35 s and 105 min 17 s user plus 53 s
system time, 106.2 core-minutes, of which the environment and ``make`` took 0.6 (the same script
without ``make check`` in another clean clone). ``make check`` was then over its 100 core-minutes.
Besides the bench (42 s to 51 s a corner, and more under its fault), the three SAR logic benches ran
about a fifth slower than in the runs of commit 3a6e9ba, with the same code.

Commit 2f7ab05 brought it back under the budget without dropping a case:

- the ``threshold`` bench measures the third clock edge instead of the fourth and bisects over
  +-16 LSB in 11 steps instead of +-32 LSB in 12, at the same resolution (``doc/comparator.rst``);
- the ``linearity`` bench steps at 40 ns instead of 10 ns, which matters for its 40 samples and for
  the 40 of the ``msb_unit_removed`` fault (``doc/sar_core.rst``);
- the ``logic`` bench no longer runs 682 and 341, which ``logic_corners`` runs at tt as well
  (``doc/sar_logic.rst``).

``time .ci/run`` in a clean clone of commit 2f7ab05, set up in the same way and alone on the machine:
rc 0 in 24 min 3 s of wall time, with 87 min 55 s user plus 48 s system time, 88.7 core-minutes for
the whole of ``.ci/run``. The ADC's rows took 674 s and its six faults 614 s of wall time. The
``threshold`` bench took 192 s over its five corners, the ``logic`` bench 547 s.

Skewed corners
--------------

``signoff/corners_skew.toml`` runs ``vcm_settling`` and ``droop`` at the eight sf and fs corners
and ``vcm_wake`` at one, on the extracted ``sar_core``. To make room for it, ``vcm_settling`` now
prints every 10 ns instead of every 2 ns and ``droop`` every 25 ns instead of every 10 ns, which
takes 42 % to 63 % off each run (``doc/sar_core.rst``), and the configuration sets ngspice's KLU solver, a third
faster than Sparse 1.3 on these decks. ``signoff/sar_adc.toml`` keeps Sparse 1.3, because ngspice
refuses ``.noise`` with KLU: a first ``.ci/run`` at commit 14a0fff, with KLU in both
configurations, failed the ``noise`` row and the ``comparator_pair_shrunk`` fault on that message.

On the working tree that became commit 14a0fff, with ``tt`` still in every row and Sparse 1.3,
``signoff run signoff/corners_skew.toml`` took 1 min 51 s of wall time and 8.7 core-minutes.

``time .ci/run`` in a clean clone of commit 8e30583, with ``shared/`` beside it and an empty
``HOME``, alone on the machine: rc 0 in 22 min 21 s of wall time, with 79 min 39 s user plus 46 s
system time, 80.4 core-minutes for the whole of ``.ci/run``. It ran 589 unit tests (four expected
failures), ``SIGNOFF PASS`` for the primitives and for ``corners_skew``, and ``SIGNOFF OPEN`` for
the ADC, open only on its pending rows. The ADC's rows took 496 s and its six faults 594 s of wall
time, and the rows of ``corners_skew`` 98 s.

Wide-space check
----------------

``make check-wide-space`` on the 34 layouts of commit ae127a7 took 2.8 s of wall time and 3.4 s
of one core, after ``make layouts``.

``time .ci/run`` in a clean clone of commit ae127a7, with ``shared/`` beside it and an empty
``HOME``, with nothing else on the machine but a run of ``duplicates`` at its start: rc 0 in 33 min 2 s of wall time, with 126 min 42 s user plus 43 s
system time, 127.4 core-minutes for the whole of ``.ci/run``. That is over the 100 core-minutes of
``make check``, which was not timed on its own. It ran 616 unit tests (four expected failures),
``SIGNOFF PASS`` for the primitives and for ``corners_skew``, and ``SIGNOFF OPEN`` for the ADC, open
only on its pending rows. The ADC's rows took 859 s and its six faults 788 s of wall time, and the
rows of ``corners_skew`` 154 s, against 496 s, 594 s and 98 s at commit 8e30583. Between the two
commits the bench decks, configurations and bench commands differ in one comment, and ``sar_core``
in the place of its hold plates. ``ps`` showed no other process using the machine after the run.
The cause of the difference was not found.
