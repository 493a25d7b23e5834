.. This table is written by scripts/model_library.py (make model_library). Do not edit it by hand.

Fitted by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs,ss_hot_low_rc -j 7 --out build/model_library`` with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_bcs
     - ss_hot_low_rc
   * - r_in (ohm)
     - 94.66
     - 70.28
     - 111.5
     - 72.17
     - 130.5
     - 88.57
     - 92.94
   * - l_in (nH)
     - 7.323
     - 5.218
     - 12.99
     - 3.717
     - 10.57
     - 9.138
     - 9.304
   * - c_in_series (pF)
     - 6.988
     - 9.444
     - 6.985
     - 8.575
     - 4.883
     - 8.395
     - 7.022
   * - c_in (pF)
     - 0.5682
     - 0.5678
     - 0.5265
     - 0.6127
     - 0.5687
     - 0.5373
     - 0.5323
   * - g_in (mS)
     - 7.721
     - 7.531
     - 7.31
     - 6.936
     - 7.81
     - 7.331
     - 7.501
   * - a_x
     - -5.245
     - -4.948
     - -5.818
     - -4.537
     - -5.459
     - -5.589
     - -5.561
   * - a_out
     - -1.146
     - -1.077
     - -1.276
     - -1.035
     - -1.199
     - -1.145
     - -1.095
   * - c2_gain (1/V)
     - 2.251
     - 2.637
     - 2.264
     - 2.137
     - 1.73
     - 2.238
     - 2.059
   * - c3_gain (1/V^2)
     - -1.972
     - -2.063
     - -1.997
     - -2.677
     - -4.418
     - -1.48
     - -1.713
   * - k2_gain (mA/V^2)
     - 56.83
     - 73.13
     - 53.2
     - 58.93
     - 41.42
     - 54.76
     - 48.4
   * - k3_gain (mA/V^3)
     - -39.04
     - -51.28
     - -33.01
     - -62.02
     - -68.97
     - -24.74
     - -30.05
   * - r_out (ohm)
     - 35.46
     - 34.57
     - 38.27
     - 32.55
     - 35.4
     - 37.95
     - 38.11
   * - c_out (pF)
     - 0.145
     - 0.1579
     - 0.1508
     - 0.1457
     - 0.1335
     - 0.1619
     - 0.161
   * - noise_v (nV/rtHz)
     - 0.635
     - 0.5911
     - 0.7457
     - 0.5561
     - 0.6812
     - 0.7666
     - 0.779
   * - noise_i (pA/rtHz)
     - 6.827
     - 7.039
     - 7.007
     - 6.567
     - 6.429
     - 7.832
     - 7.678
   * - vin_dc (V)
     - 0.6242
     - 0.6815
     - 0.6406
     - 0.5997
     - 0.5587
     - 0.6362
     - 0.6362
   * - vout_dc (V)
     - 0.3635
     - 0.3898
     - 0.3696
     - 0.3504
     - 0.3233
     - 0.3696
     - 0.3696
