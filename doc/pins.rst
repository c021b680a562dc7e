Pins
====

The ADC is handed over as ``sar_adc``, which contains ``sar_core`` and the SAR logic. The VCM
divider sits in ``sar_core``, and its tap is brought out as ``VCMT`` on both cells, because the
front end converts it for the offset correction. ``VCMT`` must appear in the schematics, LEF and
Verilog views of ``sar_core``, ``sar_adc`` and ``bipolar_frontend`` before their layouts are drawn.

sar_adc
-------

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VIN
     - input
     - Analog input, 0 to VDD. It must come from a low-impedance source such as a buffer, because
       during sampling it charges every bottom plate of the DAC and carries the off-state leakage of
       the bank switches, which grows at the fast, hot corners. The plates are 1024 units, 11.2 pF at
       tt and 10.2 pF to 12.3 pF over the corners (the mean unit of ``signoff run
       signoff/primitives.toml`` at commit 27e60bc, ``doc/cc_cap_array.rst``). They must settle in
       the 3.5 clock cycles from the rise of SMPB to the sampling edge, or longer while START is held
       high (``doc/sar_logic.rst``).
   * - CLK
     - input
     - Clock, 1.6 MHz.
   * - START
     - input
     - Conversion request, sampled on the rising edge of CLK. Sampling lasts while START is high.
       A sampled rising edge restarts the sequencer from any state.
   * - D[9:0]
     - output
     - Code, valid while EOC is high.
   * - EOC
     - output
     - End of conversion.
   * - VCMT
     - output, analog
     - VCM divider tap (VDD/2) for the offset-correction conversion of the front end.
   * - VDD
     - supply
     - 1.2 V, also the DAC reference.
   * - VSS
     - ground
     -

The tap is the midpoint of the divider to which the VCM servo holds VCM, and the offset correction
relies on its ratio. ``VCMT`` must therefore not be loaded by more than the multiplexer switch of the
front end, to avoid shifting VCM and the correction with it. Inside ``sar_core`` it drives one gate
of the servo amplifier and carries no DC current; the sampling kick reaches it as 32 mV to 52 mV
peak to peak during the window and has left it by the sampling edges (``doc/vcm_buffer.rst``).

sar_core
--------

``sar_core`` has the bit controls, the sampling controls, the comparator clock and the comparator
outputs as ports. The SAR logic drives them.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VIN
     - input
     - Analog input, 0 to VDD, on every bottom plate while SMPB is high. It needs a low-impedance
       source, as on ``sar_adc``, that settles the plates before SMPT falls.
   * - SMPT
     - input
     - High joins the top plate and the hold capacitor to VCM. Its falling edge samples.
   * - SMPB
     - input
     - High puts every bank on VIN. It must fall after SMPT, half a clock cycle later.
   * - BIT9 to BIT0
     - input
     - With SMPB low, a high bit puts its bank on VDD and a low bit on VSS. BIT9 must be high and
       the others low when SMPB falls. BT goes to VSS whenever SMPB is low.
   * - CLKC
     - input
     - Comparator clock, high to decide, low to reset.
   * - OUTP, OUTN
     - output
     - Decision. OUTP is high when the DAC voltage set by BIT9 to BIT0 lies above the sampled VIN,
       so the logic clears the trial bit.
   * - VCMT
     - output, analog
     - VCM divider tap (VDD/2), as on ``sar_adc``.
   * - VDD
     - supply
     - 1.2 V, also the DAC reference.
   * - VSS
     - ground
     -

The layout also labels the top plate ``TOP``, the hold capacitor ``HOLD`` and the buffer output
``VCM``, so that benches can probe them on the extracted netlist.

sar_logic
---------

``sar_logic`` drives ``sar_core`` by the same names, so ``sar_adc`` joins SMPT, SMPB, BIT9 to BIT0,
CLKC and OUTP pin to pin. OUTN of ``sar_core`` is not used by the logic.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - CLK, START
     - input
     - as on ``sar_adc``
   * - OUTP
     - input
     - comparator decision from ``sar_core``
   * - SMPT, SMPB, BIT9 to BIT0, CLKC
     - output
     - to the ports of ``sar_core`` of the same names
   * - D9 to D0, EOC
     - output
     - as on ``sar_adc``; D is low while EOC is low
   * - VDD, VSS
     - supply
     -

bipolar_frontend
----------------

VBE and VPTAT are internal to ``bipolar_frontend``. Its multiplexer places VBE, VPTAT or the
``VCMT`` input on the output that drives VIN of ``sar_adc``. The names of the output and of the
selection inputs, and the selection code, are fixed by the issue that builds the cell.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Pin
     - Direction
     - Description
   * - multiplexer output
     - output, analog
     - VBE, VPTAT or VCMT, to VIN of ``sar_adc``.
   * - selection inputs
     - input
     - Choose VBE, VPTAT or VCMT.
   * - VCMT
     - input, analog
     - VCM divider tap from ``sar_adc``.
   * - VDD
     - supply
     - 1.2 V.
   * - VSS
     - ground
     -
