.. This table is written by scripts/model_library.py (make model_library). Do not edit it by hand.

Fitted by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`` with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring).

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
     - 94.91
     - 70.26
     - 111
     - 74.55
     - 131.6
     - 88.8
   * - l_in (nH)
     - 7.039
     - 4.888
     - 12.22
     - 3.786
     - 10.39
     - 8.558
   * - c_in_series (pF)
     - 7.528
     - 10.58
     - 7.87
     - 8.656
     - 5.103
     - 9.559
   * - c_in (pF)
     - 0.5461
     - 0.5448
     - 0.5134
     - 0.5775
     - 0.5479
     - 0.5231
   * - g_in (mS)
     - 8.213
     - 7.975
     - 7.541
     - 8.058
     - 8.307
     - 7.576
   * - a_x
     - -4.849
     - -4.499
     - -5.383
     - -4.2
     - -5.094
     - -5.092
   * - a_out
     - -1.216
     - -1.152
     - -1.356
     - -1.105
     - -1.256
     - -1.215
   * - c2_gain (1/V)
     - 1.893
     - 2.259
     - 1.944
     - 1.8
     - 1.362
     - 1.916
   * - c3_gain (1/V^2)
     - -2.598
     - -2.701
     - -2.75
     - -3.005
     - -5.316
     - -2.129
   * - k2_gain (mA/V^2)
     - 44.76
     - 59.24
     - 43.02
     - 46.8
     - 30.58
     - 44.17
   * - k3_gain (mA/V^3)
     - -51.39
     - -65.11
     - -47.52
     - -67
     - -84.34
     - -38.01
   * - r_out (ohm)
     - 35.69
     - 34.8
     - 38.55
     - 32.73
     - 35.64
     - 38.2
   * - c_out (pF)
     - 0.1326
     - 0.1441
     - 0.1412
     - 0.131
     - 0.123
     - 0.1511
   * - noise_v (nV/rtHz)
     - 0.6524
     - 0.6096
     - 0.7664
     - 0.573
     - 0.6987
     - 0.791
   * - noise_i (pA/rtHz)
     - 6.865
     - 7.053
     - 7.083
     - 6.588
     - 6.468
     - 7.911
   * - vin_dc (V)
     - 0.6219
     - 0.6784
     - 0.6372
     - 0.5972
     - 0.5571
     - 0.6325
   * - vout_dc (V)
     - 0.3626
     - 0.3868
     - 0.3677
     - 0.3498
     - 0.3226
     - 0.3677
