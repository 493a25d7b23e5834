Two-tone record
===============

This file is written by ``make twotone`` (scripts/twotone_record.py). Do not edit it by hand.

The record is a transient of the whole LNA, from the operating point, with two
tones of -30 dBm available each at 2.40 and 2.42 GHz from the 50 ohm port. Each tone and each
third-order product is taken on its exact bin from 30 to 130 ns, two beat periods after 30 ns of
settling, and IIP3 is referred to the available power of one tone using the worse product. The
node columns give the same intercept taken at rfin, x and g.

It was made by ``signoff sim signoff/bonra.toml twotone_long --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone`` on commit 051e54e.
It ran with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic.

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
     - -8.09
     - 43.8
     - 12.85
     - -0.7
     - -0.4
     - -7.7
     - -7.52
   * - ss_cold
     - -8.56
     - 42.9
     - 11.74
     - -2.2
     - 0.3
     - -8.2
     - -7.62
   * - ss_hot
     - -7.85
     - 44.3
     - 13.65
     - 2.6
     - 1.5
     - -7.3
     - -6.75
   * - ff_cold
     - -8.09
     - 43.8
     - 11.58
     - -2.6
     - -1.5
     - -7.8
     - -7.98
   * - ff_hot
     - -9.33
     - 41.3
     - 13.46
     - 0.7
     - -1.4
     - -8.9
     - -9.24

The worst corner is ff_hot, at -9.33 dBm. The short CI bench (twotone,
one beat period after 10 ns) gives -8.01 dBm at tt, +0.07 dB from this record, so it
agrees within 0.5 dB.

The model column is model.iip3_dbm, the same two tones on the Verilog-A model fitted at each
corner by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone_model``. At tt the model gives -7.52 dBm,
+0.57 dB from this record, so it agrees
within 1 dB.
