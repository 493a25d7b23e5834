.. This table is written by scripts/model_library.py (make model_library). Do not edit it by hand.

Fitted by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`` with lna_core, lna_gain, lna_buffer extracted from their layouts (with the resistance of the wiring), lna_dac simulated from the schematic.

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
     - 73.96
     - 55.46
     - 83.53
     - 57.03
     - 100.4
     - 68.62
   * - l_in (nH)
     - 8.84
     - 6.542
     - 13.41
     - 4.794
     - 12.1
     - 10.18
   * - c_in_series (pF)
     - 6.842
     - 9.294
     - 7.39
     - 8.144
     - 4.855
     - 8.588
   * - c_in (pF)
     - 0.5409
     - 0.5381
     - 0.5064
     - 0.6414
     - 0.5475
     - 0.5069
   * - g_in (mS)
     - 9.71
     - 10.14
     - 8.142
     - 9.448
     - 9.326
     - 8.68
   * - a_x
     - -2.963
     - -3.039
     - -3.243
     - -2.767
     - -2.888
     - -3.345
   * - a_out
     - -1.16
     - -1.073
     - -1.31
     - -1.034
     - -1.217
     - -1.161
   * - c2_gain (1/V)
     - 1.889
     - 2.298
     - 1.918
     - 1.817
     - 1.294
     - 1.912
   * - c3_gain (1/V^2)
     - -2.587
     - -2.597
     - -2.85
     - -2.909
     - -5.749
     - -2.13
   * - k2_gain (mA/V^2)
     - 44.81
     - 59.81
     - 42.76
     - 47.16
     - 29.48
     - 44.22
   * - k3_gain (mA/V^3)
     - -52.15
     - -63.15
     - -50.87
     - -66.25
     - -95.06
     - -39.02
   * - r_out (ohm)
     - 35.78
     - 35.07
     - 38.78
     - 32.64
     - 35.46
     - 38.41
   * - c_out (pF)
     - 0.1226
     - 0.1338
     - 0.1336
     - 0.1192
     - 0.1134
     - 0.1427
   * - noise_v (nV/rtHz)
     - 0.6403
     - 0.6035
     - 0.7604
     - 0.5537
     - 0.6797
     - 0.786
   * - noise_i (pA/rtHz)
     - 6.939
     - 7.072
     - 7.195
     - 6.525
     - 6.592
     - 8.018
   * - vin_dc (V)
     - 0.6216
     - 0.6781
     - 0.6348
     - 0.5992
     - 0.5571
     - 0.6307
   * - vout_dc (V)
     - 0.3631
     - 0.3913
     - 0.3698
     - 0.3504
     - 0.3236
     - 0.3698
