Differential pair
=================

``diff_pair`` is a row of ``sg13_lv_nmos`` fingers for two devices, built of two-finger units that
share their source columns, with dummy fingers at both ends and a ptap guard ring around the row.
The units are interdigitated (``ABAB``) or common-centroid (``ABBA``). Sources join on one Metal2
strap (S), and each device's drains on another (D1, D2). The dummies have gate, drain, source and
body on VSS, so LVS drops them and the schematic holds the two devices only. The generator is
``piers/primitives/diff_pair.py``, the schematic of the default cell ``netlists/diff_pair.spice``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``w``
     - 4 um
     - width of one finger (the schematic's ``w`` is the total, ``w`` x ``fingers``)
   * - ``l``
     - 0.5 um
     - gate length
   * - ``fingers``
     - 8
     - fingers a device, even, and a multiple of 4 for ``ABBA``
   * - ``dummies``
     - 2
     - dummy fingers at each end
   * - ``pattern``
     - ``ABAB``
     - ``ABAB`` or ``ABBA``

The default size is the comparator's input pair. Three more sizes are signed off with the
primitives (``piers/build.py`` lists them).

Offset bench
------------

``benches/offset.sp`` holds both drains at 0.8 VDD, feeds the common source from a 40 uA current
source, and sets both gates to VDD/2. A DC sweep of G1 from 0 to 1 mV gives the drain-current
imbalance at zero input and the differential transconductance, and the offset is the imbalance over
that transconductance, in mV. signoff runs it at tt on 40 mismatch samples with fixed seeds.

The Pelgrom estimate comes from the kit's mismatch parameters for ``sg13_lv_nmos``, a threshold
sigma of 3.9 mV um over sqrt(W L) for one device:

- W L = 32 um x 0.5 um = 16 um^2, so one device has 3.9 / 4 = 0.975 mV.
- The pair's offset is the difference of two devices, sqrt(2) x 0.975 mV = 1.38 mV.
- The current-factor term (0.5 % um over sqrt(W L), times I/gm, which is 0.04 V at 482 uS and
  20 uA a device) adds about 0.07 mV in quadrature, and the kit's 2 nm length sigma a device adds
  about 0.23 mV. Both are left out of the estimate.

The project row ``pair_offset`` holds the sigma of the 40 samples between 0.92 mV and 2.07 mV, a
factor of 1.5 either side of 1.38 mV. The standard error of a sigma from 40 samples is about 11 %,
so the band is about three standard errors wide on the low side.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
   * - ``signoff run signoff/primitives.toml``, extracted, commit 6ca9370
     - 40
     - 1.13
   * - ``signoff sim signoff/primitives.toml offset --schematic --samples 40``, commit 6ca9370
     - 40
     - 1.06
   * - ``signoff sim signoff/primitives.toml offset --schematic --samples 300``, commit 6ca9370
     - 300
     - 1.42

The 300-sample run lands 3 % above the hand figure. With the two terms added the estimate is
1.40 mV, and the rest is inside the 4 % standard error of 300 samples. The 40-sample figures sit
18 % and 23 % below the hand figure. The 300-sample run shows that this comes from the draw of the
first 40 seeds, not from a smaller mismatch, and the row holds.
