.. This table is written by scripts/model_library.py (make model_library). Do not edit it by hand.

Fitted by ``signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/twotone_model`` with lna_core extracted from its layout, lna_gain, lna_buffer, lna_dac simulated from the schematic.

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
     - 46.89
     - 33.58
     - 57.24
     - 36.39
     - 66.92
     - 44.85
   * - l_in (nH)
     - 9.241
     - 7.019
     - 13.33
     - 5.692
     - 12.19
     - 10.46
   * - c_in_series (pF)
     - 6.273
     - 8.054
     - 6.464
     - 6.798
     - 4.697
     - 7.425
   * - c_in (pF)
     - 0.5364
     - 0.5398
     - 0.4838
     - 0.6745
     - 0.545
     - 0.4891
   * - g_in (mS)
     - 9.211
     - 9.687
     - 8.032
     - 9.141
     - 8.858
     - 8.453
   * - a_x
     - -1.137
     - -1.199
     - -1.253
     - -1.108
     - -1.028
     - -1.371
   * - a_out
     - -1.506
     - -1.396
     - -1.62
     - -1.406
     - -1.574
     - -1.452
   * - c2_gain (1/V)
     - 1.349
     - 1.823
     - 1.297
     - 1.447
     - 0.7551
     - 1.396
   * - c3_gain (1/V^2)
     - -2.87
     - -3.014
     - -2.89
     - -3.221
     - -5.429
     - -2.408
   * - k2_gain (mA/V^2)
     - 30.3
     - 47.7
     - 25.68
     - 38.76
     - 15.9
     - 30.03
   * - k3_gain (mA/V^3)
     - -55.72
     - -74.22
     - -46.65
     - -75.77
     - -80.64
     - -42.63
   * - r_out (ohm)
     - 34.19
     - 33.5
     - 37.16
     - 31.1
     - 33.89
     - 36.8
   * - c_out (pF)
     - 0.0564
     - 0.07378
     - 0.06088
     - 0.05719
     - 0.03889
     - 0.07883
   * - noise_v (nV/rtHz)
     - 0.677
     - 0.6475
     - 0.7863
     - 0.5834
     - 0.7046
     - 0.8239
   * - noise_i (pA/rtHz)
     - 7.567
     - 7.794
     - 7.595
     - 7.336
     - 7.123
     - 8.58
   * - vin_dc (V)
     - 0.5782
     - 0.6347
     - 0.6009
     - 0.5507
     - 0.5164
     - 0.5921
   * - vout_dc (V)
     - 0.3639
     - 0.3922
     - 0.3706
     - 0.3512
     - 0.3244
     - 0.3706
