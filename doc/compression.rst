.. This table is written by scripts/compression_record.py (make compression). Do not edit it by hand.

From ``signoff sim signoff/bonra.toml compression --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/compression`` with lna_core, lna_gain, lna_buffer extracted from their layouts (with the resistance of the wiring), lna_dac simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.9 GHz (dB)
     - Input P1dB at 0.9 GHz (dBm)
     - Gain at 2.4 GHz (dB)
     - Input P1dB at 2.4 GHz (dBm)
   * - tt
     - 16.4
     - -19.3
     - 13.1
     - -17.3
   * - ss_cold
     - 14.6
     - -17.5
     - 12.0
     - -17.3
   * - ss_hot
     - 18.7
     - -20.6
     - 13.9
     - -17.5
   * - ff_cold
     - 14.0
     - -17.4
     - 11.7
     - -16.7
   * - ff_hot
     - 17.9
     - -22.0
     - 13.8
     - -19.0
   * - ss_hot_bcs
     - 16.6
     - -18.9
     - 12.5
     - -16.7
