Flow times
==========

Wall times on the 8-core development machine, at commit 27e60bc, in a clean clone with the virtual
environment of ``.ci/run`` on ``PATH``.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time
   * - build both arrays
     - ``make`` (from an empty ``build/``)
     - 5.8 s
   * - unit tests
     - ``python -m pytest -q tests`` (91 tests)
     - 2.6 s
   * - extraction of the 10-bit array
     - ``signoff extract signoff/primitives.toml cc_cap_array_10b``
     - 1.6 s
   * - primitives sign-off
     - ``signoff run signoff/primitives.toml`` (DRC, LVS, extraction and 10 bench runs)
     - 13.5 s
   * - ADC sign-off
     - ``signoff run signoff/sar_adc.toml`` (nothing drawn yet)
     - 0.9 s
   * - whole CI
     - ``bash .ci/run`` with an empty ``HOME``
     - 42 s

The 1024-unit array extracts in under 2 s with wiring capacitance only (``parasitics = "c"``, the
default). Its DRC takes most of the primitives run. The plan's budget for extraction and conversion runs
still holds open, because neither ``sar_core`` nor a transistor-level conversion exists yet.
