Two-tone record
===============

This file is written by ``make twotone`` (scripts/twotone_record.py). Do not edit it by hand.

The record is a transient of the whole LNA, from the operating point, with two
tones of -30 dBm available each at 2.40 and 2.42 GHz from the 50 ohm port. Each tone and each
third-order product is taken on its exact bin from 30 to 130 ns, two beat periods after 30 ns of
settling, and IIP3 is referred to the available power of one tone using the worse product. The
node columns give the same intercept taken at rfin, x and g.

It was made by ``signoff sim signoff/bonra.toml twotone_long --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone`` on commit 274c611.
It ran with lna_core, lna_gain, lna_buffer extracted from their layouts (with the resistance of the wiring), lna_dac simulated from the schematic.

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
     - -8.60
     - 42.8
     - 12.99
     - -1.4
     - -0.1
     - -8.2
     - -8.01
   * - ss_cold
     - -9.21
     - 41.6
     - 11.85
     - -3.2
     - -0.4
     - -8.9
     - -8.29
   * - ss_hot
     - -8.18
     - 43.6
     - 13.78
     - 2.1
     - 1.9
     - -7.6
     - -6.97
   * - ff_cold
     - -8.70
     - 42.6
     - 11.58
     - -3.4
     - -2.2
     - -8.5
     - -8.60
   * - ff_hot
     - -9.33
     - 41.3
     - 13.67
     - 0.1
     - -1.6
     - -8.8
     - -9.22

The worst corner is ff_hot, at -9.33 dBm. The short CI bench (twotone,
one beat period after 10 ns) gives -8.54 dBm at tt, +0.06 dB from this record, so it
agrees within 0.5 dB.

The model column is model.iip3_dbm, the same two tones on the Verilog-A model fitted at each
corner by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone_model``. At tt the model gives -8.01 dBm,
+0.59 dB from this record, so it agrees
within 1 dB.
