Flow times
==========

Wall times on the 8-core development machine.

Fresh clone
-----------

The README's two commands in a fresh clone of commit bcd1310, with an empty ``HOME`` and no ``.venv``,
run one after the other as ``HOME= make`` and ``HOME= make check``.

.. list-table::
   :header-rows: 1

   * - Command
     - What it did
     - Time
   * - ``make``
     - created ``.venv``, installed the package with its test extras, built the twelve arrays
     - 32.9 s
   * - ``make check``
     - 119 unit tests, ``signoff run`` of both configurations with the fault, printed the pending
       list
     - 35.4 s

``bash .ci/run`` in a clean clone of commit 2ede27b, with ``shared/`` beside it as CI lays it out and an
empty ``HOME``, took 89 s and exited 0 (120 unit tests, ``SIGNOFF PASS`` for the primitives and
``SIGNOFF OPEN`` for the ADC).

Steps
-----

At commit 5378862, in a clean clone with the virtual environment of ``.ci/run`` on ``PATH``, when the
project had two arrays.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time
   * - build both arrays
     - ``make`` (from an empty ``build/``)
     - 8.2 s
   * - unit tests
     - ``python -m pytest -q tests`` (93 tests)
     - 2.1 s
   * - extraction of the 10-bit array
     - ``signoff extract signoff/primitives.toml cc_cap_array_10b``
     - 2.1 s
   * - primitives sign-off
     - ``signoff run signoff/primitives.toml`` (DRC, LVS, extraction, 10 bench runs and one fault)
     - 26.2 s
   * - ADC sign-off
     - ``signoff run signoff/sar_adc.toml`` (nothing drawn yet)
     - 0.8 s
   * - whole CI
     - ``bash .ci/run`` with an empty ``HOME``
     - 56 s

The 1024-unit array extracts in about 2 s with wiring capacitance only (``parasitics = "c"``, the
default). DRC and the fault, which rebuilds and extracts the 10-bit array on a copy, take most of the
primitives run. The plan's budget for extraction and conversion runs stays open, because neither
``sar_core`` nor a transistor-level conversion exists yet.
