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
