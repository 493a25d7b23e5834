Two-tone record
===============

This file is written by ``make twotone`` (scripts/twotone_record.py). Do not edit it by hand.

The record is a transient of the whole LNA on the schematic, from the operating point, with two
tones of -30 dBm available each at 2.40 and 2.42 GHz from the 50 ohm port. Each tone and each
third-order product is taken on its exact bin from 30 to 130 ns, two beat periods after 30 ns of
settling, and IIP3 is referred to the available power of one tone using the worse product. The
node columns give the same intercept taken at rfin, x and g.

It was made by ``signoff sim signoff/bonra.toml twotone_long --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/twotone`` on commit b486ecc.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IM3 below tone (dB)
     - Tone gain (dB)
     - IIP3 at rfin (dBm)
     - IIP3 at x (dBm)
     - IIP3 at g (dBm)
   * - tt
     - -7.83
     - 44.3
     - 13.17
     - 3.5
     - 0.5
     - -7.5
   * - ss_cold
     - -8.95
     - 42.1
     - 12.07
     - 2.6
     - -0.3
     - -8.7
   * - ss_hot
     - -7.47
     - 45.1
     - 13.94
     - 5.5
     - 0.0
     - -6.9
   * - ff_cold
     - -8.51
     - 43.0
     - 12.30
     - 1.4
     - 1.8
     - -8.3
   * - ff_hot
     - -8.15
     - 43.7
     - 13.98
     - 4.0
     - 1.0
     - -7.5

The worst corner is ss_cold, at -8.95 dBm. The short CI bench (twotone,
one beat period after 10 ns) gives -7.55 dBm at tt, +0.28 dB from this record, so it
agrees within 0.5 dB.
