.. This table is written by scripts/compression_record.py (make compression). Do not edit it by hand.

From ``signoff sim signoff/bonra.toml compression --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/compression`` with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.9 GHz (dB)
     - Input P1dB at 0.9 GHz (dBm)
     - Gain at 2.4 GHz (dB)
     - Input P1dB at 2.4 GHz (dBm)
   * - tt
     - 16.5
     - -19.2
     - 12.9
     - -17.0
   * - ss_cold
     - 14.7
     - -17.6
     - 11.8
     - -16.7
   * - ss_hot
     - 18.7
     - -20.5
     - 13.7
     - -17.3
   * - ff_cold
     - 14.1
     - -17.6
     - 11.7
     - -16.3
   * - ff_hot
     - 17.9
     - -22.4
     - 13.6
     - -19.1
   * - ss_hot_bcs
     - 16.6
     - -18.8
     - 12.4
     - -16.3
