Two-tone record
===============

This file is written by ``make twotone`` (scripts/twotone_record.py). Do not edit it by hand.

The record is a transient of the whole LNA, from the operating point, with two
tones of -30 dBm available each at 2.40 and 2.42 GHz from the 50 ohm port. Each tone and each
third-order product is taken on its exact bin from 30 to 130 ns, two beat periods after 30 ns of
settling, and IIP3 is referred to the available power of one tone using the worse product. The
node columns give the same intercept taken at rfin, x and g.

It was made by ``signoff sim signoff/bonra.toml twotone_long --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone`` on commit 8551ec8 with uncommitted changes to its sources.
It ran with lna_core extracted from its layout, lna_gain, lna_buffer, lna_dac simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IM3 below tone (dB)
     - Tone gain (dB)
     - IIP3 at rfin (dBm)
     - IIP3 at x (dBm)
     - IIP3 at g (dBm)
     - Model IIP3 (dBm)
   * - tt
     - -7.82
     - 44.4
     - 14.06
     - 2.2
     - 1.6
     - -7.4
     - -7.46
   * - ss_cold
     - -8.69
     - 42.6
     - 12.99
     - 1.2
     - 1.5
     - -8.4
     - -8.04
   * - ss_hot
     - -7.38
     - 45.2
     - 14.64
     - 4.9
     - 1.3
     - -6.8
     - -6.80
   * - ff_cold
     - -8.42
     - 43.2
     - 13.25
     - -0.1
     - 2.4
     - -8.2
     - -8.41
   * - ff_hot
     - -9.20
     - 41.6
     - 14.72
     - 3.0
     - 0.6
     - -8.7
     - -8.85

The worst corner is ff_hot, at -9.20 dBm. The short CI bench (twotone,
one beat period after 10 ns) gives -7.67 dBm at tt, +0.15 dB from this record, so it
agrees within 0.5 dB.

The model column is model.iip3_dbm, the same two tones on the Verilog-A model fitted at each
corner by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone_model``. At tt the model gives -7.46 dBm,
+0.36 dB from this record, so it agrees
within 1 dB.
