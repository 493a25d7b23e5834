.. This table is written by scripts/model_library.py (make model_library). Do not edit it by hand.

Fitted by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`` with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_bcs
   * - r_in (ohm)
     - 69.56
     - 53.66
     - 81.64
     - 53.35
     - 93
     - 67.33
   * - l_in (nH)
     - 8.428
     - 6.268
     - 13.05
     - 4.616
     - 11.32
     - 9.925
   * - c_in_series (pF)
     - 6.277
     - 8.395
     - 6.424
     - 7.487
     - 4.585
     - 7.499
   * - c_in (pF)
     - 0.5332
     - 0.5295
     - 0.4891
     - 0.6337
     - 0.5432
     - 0.491
   * - g_in (mS)
     - 9.619
     - 10.13
     - 8.251
     - 9.327
     - 9.157
     - 8.79
   * - a_x
     - -2.576
     - -2.611
     - -2.765
     - -2.482
     - -2.571
     - -2.808
   * - a_out
     - -1.213
     - -1.142
     - -1.348
     - -1.1
     - -1.247
     - -1.213
   * - c2_gain (1/V)
     - 1.697
     - 2.103
     - 1.742
     - 1.655
     - 1.077
     - 1.743
   * - c3_gain (1/V^2)
     - -2.828
     - -2.858
     - -3.132
     - -3.056
     - -6.496
     - -2.379
   * - k2_gain (mA/V^2)
     - 38.41
     - 53.06
     - 37.08
     - 41.66
     - 23.32
     - 38.5
   * - k3_gain (mA/V^3)
     - -55.41
     - -67.77
     - -54.81
     - -67.96
     - -106
     - -42.9
   * - r_out (ohm)
     - 34.2
     - 33.47
     - 37.24
     - 31.03
     - 33.93
     - 36.88
   * - c_out (pF)
     - 0.1239
     - 0.1354
     - 0.1356
     - 0.1211
     - 0.1148
     - 0.1446
   * - noise_v (nV/rtHz)
     - 0.6477
     - 0.612
     - 0.7639
     - 0.5571
     - 0.686
     - 0.7923
   * - noise_i (pA/rtHz)
     - 6.976
     - 7.05
     - 7.215
     - 6.518
     - 6.651
     - 8.029
   * - vin_dc (V)
     - 0.6045
     - 0.6625
     - 0.6215
     - 0.5808
     - 0.5391
     - 0.6169
   * - vout_dc (V)
     - 0.3638
     - 0.392
     - 0.3705
     - 0.3511
     - 0.3244
     - 0.3705
