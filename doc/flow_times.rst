Flow times
==========

Wall times on the 8-core development machine.

Fresh clone
-----------

``bash .ci/run`` in a clean clone of commit 4d3ed7b, with ``shared/`` beside it as CI lays it out and an
empty ``HOME``, took 256 s and exited 0. It ran 254 unit tests (two expected failures), the guard-ring
check on seven cells, the S-curve check at tt and ss_hot, ``SIGNOFF PASS`` for the primitives with
three faults caught, and ``SIGNOFF OPEN`` for the ADC with the pair fault caught.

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

The comparator's S-curve check is the longest step. Its 16 transients of 125 decisions each run
eight at a time. The 1024-unit array extracts in about 2 s with wiring capacitance only (``parasitics = "c"``, the
default). The plan's budget for extraction and conversion runs stays open, because neither
``sar_core`` nor a transistor-level conversion exists yet.
