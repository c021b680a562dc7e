SAR behavioural model
=====================

``piers.model.sar`` converts inputs with the bit weights of the DAC and gives the DNL, INL and ENOB of the
ADC. The ``linearity`` bench is meant to call it with the weights measured on the extracted ``sar_core``.
It is pure Python on numpy, and a 65536-point ramp converts in well under a second.

Conversion
----------

The weights of ``B9`` to ``B0`` and ``BT`` may have any common scale. Each trial step is the bank's weight
over the sum of all eleven weights, times 1024 LSB, because ``BT`` sits at VIN during sampling and at VSS
during conversion. Inputs are in LSB (VDD / 1024), from 0 to 1024. The trials run MSB first, and the
comparator sees the DAC level less VIN, the offset and a noise sample. A positive difference (DAC above
VIN) clears the trial bit. A positive offset therefore raises the codes as if it were added to VIN.

The noise is input-referred, in LSB rms, and a fresh sample is drawn from numpy's ``Generator`` for every
decision. The seed is an argument. ``input_sigma_lsb`` adds three terms in power:

- the comparator noise, already input-referred (LSB)
- the kT/C of the hold capacitor
- the kT/C of the DAC

Each kT/C is divided by the top-plate attenuation k and by the LSB at the corner's VDD. The weights are
normalised, so k does not move the codes. It only scales the thermal terms.

Weight file
-----------

The file has one line ``BANK = weight`` for each of ``B9`` to ``B0`` and ``BT`` (``B9 = 0.4495``). Blank
lines and lines starting with ``*`` or ``#`` are skipped. A missing file, an unparsed line, an unknown,
missing or repeated bank and a weight that is not finite and positive raise ``WeightError``, a
``ValueError``, with the file and the line number. ``tests/cases/sar_weights_ideal.txt`` holds the unit
counts of an ideal DAC, and ``tests/cases/sar_weights_msb_unit_missing.txt`` has ``B9 = 511``.

DNL and INL
-----------

A ramp of 64 points a code, at the centres of 1/64 LSB slots from 0 to 1024 LSB, is converted. The
transition T(k) into code k is the count of points below code k over 64, so widths and transitions are
resolved to 1/64 LSB. Code k spans T(k) to T(k + 1), as in IEEE 1241. The endpoint fit is the line
through T(1) and T(1023), which gives the fitted LSB (T(1023) - T(1)) / 1022. Then

- DNL(k) = (T(k + 1) - T(k)) / LSB - 1
- INL(k) = (T(k) - T(1)) / LSB - (k - 1)

``dnl_lsb`` and ``inl_lsb`` are the largest absolute values over codes 1 to 1022, and ``worst`` returns
that code with its signed value (the lower code on a tie). Codes 0 and 1023 are open at one side and are
not judged. An offset of 1 LSB or more moves T(1) or T(1023) out of the input range, and the model then
refuses to give a figure, because the endpoint fit has no end.

The command line takes DNL and INL without noise. With 0.3 LSB of noise and 64 points a code the
histogram scatters by itself. Ideal weights then read a DNL of 0.27 LSB and an INL of 0.21 LSB
(``linearity(ideal_weights(), noise_lsb=0.3, seed=1)`` at commit 52a2b4c), which is counting error and not
a property of the DAC.

ENOB
----

A sine of 67 cycles (prime) in 4096 samples at -0.5 dBFS about mid-scale is converted. The record is
coherent, and 67 shares no factor with 4096, so every sample falls on a different phase. The spectrum
uses a rectangular window. SNDR is the power of the signal bin against every other bin except DC, and
ENOB = (SNDR - 1.76) / 6.02.

Command line
------------

.. code-block:: sh

   python3 -m piers.model.sar WEIGHTS --vdd 1.08 --temp 85 --noise-lsb 0.3 --hold-f 1.2e-12 \
       --dac-f 10.8e-12 --attenuation 0.93 --seed 1

``--offset-lsb`` (default 0) sets the comparator offset. The command prints ``dnl_lsb``, ``inl_lsb`` and
``enob_bits`` as ``name = number``. ENOB is taken with the sum of the three noise terms. On a bad file
or value it prints the reason to stderr and exits with 1, and argparse exits with 2 on a missing option.

Results
-------

The command above at commit 52a2b4c, with sigma = 0.3078 LSB from the three terms:

.. list-table::
   :header-rows: 1

   * - Weights
     - ``dnl_lsb``
     - ``inl_lsb``
     - ``enob_bits``
   * - ``sar_weights_ideal.txt``
     - 0
     - 0
     - 9.390
   * - ``sar_weights_msb_unit_missing.txt``
     - 1
     - 0.5
     - 9.214

The tests (``tests/test_sar_model.py``) check these figures against hand values:

.. list-table::
   :header-rows: 1

   * - Case
     - Hand value
     - Model
   * - ``B9 = 511``, DNL of code 511
     - -1 (codes 511 and 512 share one DAC level)
     - -1
   * - ``B9 = 511``, INL of code 512
     - -511 / 1021 = -0.5005
     - -0.5 (1/64 LSB resolution)
   * - ideal quantizer, ENOB
     - (61.46 - 1.76) / 6.02 = 9.917
     - 9.915
   * - 0.3 LSB of white noise, ENOB
     - 9.390, from 1/12 + 0.09 LSB^2
     - 9.409 (seed 1)
   * - sigma at 1.08 V and 85 degC (0.3 LSB, 1.2 pF, 10.8 pF, k = 0.93)
     - 0.30783 LSB
     - 0.30783 LSB

Note that the missing code of the ``B9 = 511`` set is 511 and not 512. Code 512 is 1024 / 1023 LSB wide,
and a test that expects -1 at code 512 is kept as a strict xfail.

Only the model was run. It has not yet been fed with weights from an extracted ``sar_core``, because
that cell is not drawn.
