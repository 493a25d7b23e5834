* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`,
* with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic. Do not edit by hand.

.model bonra_tt bonra
+ a_gate = 0.635045638
+ a_gate2 = 0.25075811
+ a_out = -1.16035224
+ a_x = -2.96288292
+ b1_out = 4.29660764e-11
+ b1_x = 5.55151205e-10
+ b2_out = 1.02683893e-21
+ b2_x = 6.69089681e-20
+ c2_gain = 1.88910642
+ c3_gain = -2.58685399
+ c_in = 5.40935471e-13
+ c_in_series = 6.84167752e-12
+ c_out = 1.22713805e-13
+ d_gain = -0.199615993
+ d_inv = -0.292957861
+ d_loc = -0.0520776937
+ f_res = 8912509.38
+ g_in = 0.00970978187
+ k2_gain = 0.0448120349
+ k3_gain = -0.0521525008
+ l_in = 8.84009471e-09
+ m02 = -0.00600843075
+ m03 = -0.0263502205
+ m11 = 0.0211538
+ m12 = 0.0951544512
+ m20 = -0.0315516305
+ m21 = -0.123128437
+ m30 = 0.0240335667
+ n02 = -0.0160989716
+ n11 = 0.025755315
+ n20 = 0.0455263675
+ noise_i = 6.93912445e-12
+ noise_v = 6.40301119e-10
+ q_res = 0.8
+ r_gain_0 = 0.0227783795
+ r_gain_1 = -0.0294643062
+ r_gain_10 = -15.755855
+ r_gain_11 = -5.63243333
+ r_gain_12 = 10.449088
+ r_gain_13 = 14.516712
+ r_gain_14 = -13.6978759
+ r_gain_15 = -2.70125458
+ r_gain_2 = -0.109057679
+ r_gain_3 = -2.27037391
+ r_gain_4 = 7.71625252
+ r_gain_5 = -54.4630283
+ r_gain_6 = -81.7812599
+ r_gain_7 = 61.5009831
+ r_gain_8 = -19.7237289
+ r_gain_9 = -10.6598431
+ r_in = 73.9633629
+ r_inv_0 = -1.37428205
+ r_inv_1 = 3.75919341
+ r_inv_10 = -13.2877988
+ r_inv_11 = -16.9304514
+ r_inv_12 = 18.6585563
+ r_inv_13 = 78.5661438
+ r_inv_14 = -21.8680278
+ r_inv_15 = 18.4566642
+ r_inv_2 = -6.65107666
+ r_inv_3 = -27.496473
+ r_inv_4 = 24.8141092
+ r_inv_5 = -92.0449985
+ r_inv_6 = 23.944495
+ r_inv_7 = -54.0374157
+ r_inv_8 = 30.2955569
+ r_inv_9 = -18.7568676
+ r_loc_0 = -0.0271691478
+ r_loc_1 = 0.112341083
+ r_loc_10 = -25.909716
+ r_loc_11 = 1.90033668
+ r_loc_12 = -1.05184845
+ r_loc_13 = 4.34739623
+ r_loc_14 = -1.03013101
+ r_loc_15 = 0.329655101
+ r_loc_2 = -0.442748784
+ r_loc_3 = -1.80118141
+ r_loc_4 = 6.56941157
+ r_loc_5 = -52.3561745
+ r_loc_6 = -107.873233
+ r_loc_7 = 79.0459204
+ r_loc_8 = -27.9216041
+ r_loc_9 = -7.01616711
+ r_out = 35.7770446
+ ra_gain = 111.887566
+ ra_inv = 85.7376426
+ ra_loc = 132.124674
+ rb_gain = -46.1609562
+ rb_inv = 206.8124
+ rb_loc = -43.3513284
+ tau_gate = 6.72891066e-09
+ tau_gate2 = 1.13658892e-09
+ tau_out_hp = 2.20526124e-09
+ tau_out_zero = 1.85425897e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.23222199e-09
+ vin_dc = 0.621553287
+ vout_dc = 0.363126124

.model bonra_ss_cold bonra
+ a_gate = 0.625190171
+ a_gate2 = 0.272963167
+ a_out = -1.07289914
+ a_x = -3.03897158
+ b1_out = 3.94196256e-11
+ b1_x = 4.95763019e-10
+ b2_out = 8.87087427e-22
+ b2_x = 5.90533578e-20
+ c2_gain = 2.29834986
+ c3_gain = -2.59744566
+ c_in = 5.38143945e-13
+ c_in_series = 9.29393006e-12
+ c_out = 1.3391665e-13
+ d_gain = 0.0137976382
+ d_inv = 0.237740489
+ d_loc = -0.00815540766
+ f_res = 8912509.38
+ g_in = 0.0101386436
+ k2_gain = 0.0598147612
+ k3_gain = -0.0631537225
+ l_in = 6.54219092e-09
+ m02 = -0.00547272675
+ m03 = -0.0246002636
+ m11 = 0.0223476869
+ m12 = 0.0959396468
+ m20 = -0.0327330602
+ m21 = -0.127947411
+ m30 = 0.0328767373
+ n02 = -0.0140390761
+ n11 = 0.0233304561
+ n20 = 0.0495494687
+ noise_i = 7.0721508e-12
+ noise_v = 6.03480684e-10
+ q_res = 1
+ r_gain_0 = 0.0572763795
+ r_gain_1 = -0.157257893
+ r_gain_10 = -12.3981225
+ r_gain_11 = -1.00692227
+ r_gain_12 = 0.296529158
+ r_gain_13 = 18.2637411
+ r_gain_14 = -10.122194
+ r_gain_15 = -4.77957217
+ r_gain_2 = 0.375125243
+ r_gain_3 = -2.96869858
+ r_gain_4 = 10.0943567
+ r_gain_5 = -52.2352872
+ r_gain_6 = 6.18771215
+ r_gain_7 = -1.49880224
+ r_gain_8 = -0.642306961
+ r_gain_9 = -14.5400494
+ r_in = 55.4550986
+ r_inv_0 = 0.809499874
+ r_inv_1 = -2.37644446
+ r_inv_10 = -29.1757952
+ r_inv_11 = 6.33574431
+ r_inv_12 = -15.5672368
+ r_inv_13 = 90.8263078
+ r_inv_14 = -17.1595073
+ r_inv_15 = 14.6662861
+ r_inv_2 = 6.81740309
+ r_inv_3 = -40.2877697
+ r_inv_4 = 45.4232393
+ r_inv_5 = -88.731157
+ r_inv_6 = -7.68228592
+ r_inv_7 = 9.99546221
+ r_inv_8 = -5.57691501
+ r_inv_9 = 3.34899146
+ r_loc_0 = 0.055823375
+ r_loc_1 = -0.153044567
+ r_loc_10 = -15.8915178
+ r_loc_11 = 0.377351097
+ r_loc_12 = -0.81590228
+ r_loc_13 = 2.80084081
+ r_loc_14 = -0.180687326
+ r_loc_15 = 0.0274487259
+ r_loc_2 = 0.367033297
+ r_loc_3 = -3.1299666
+ r_loc_4 = 10.7574179
+ r_loc_5 = -55.1323734
+ r_loc_6 = 5.65395927
+ r_loc_7 = -0.940277459
+ r_loc_8 = 0.149140545
+ r_loc_9 = -16.087522
+ r_out = 35.074742
+ ra_gain = 63.7485036
+ ra_inv = 61.4643866
+ ra_loc = 70.7365942
+ rb_gain = -52.8356986
+ rb_inv = 165.790663
+ rb_loc = -53.7200392
+ tau_gate = 6.20214964e-09
+ tau_gate2 = 1.03331996e-09
+ tau_out_hp = 2.08144164e-09
+ tau_out_zero = 1.83080521e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.0287622e-09
+ vin_dc = 0.678109852
+ vout_dc = 0.39130717

.model bonra_ss_hot bonra
+ a_gate = 0.659185818
+ a_gate2 = 0.235280448
+ a_out = -1.30978261
+ a_x = -3.24317355
+ b1_out = 5.49378853e-11
+ b1_x = 6.7949068e-10
+ b2_out = 1.67671069e-21
+ b2_x = 1.06122191e-19
+ c2_gain = 1.91848661
+ c3_gain = -2.84984862
+ c_in = 5.06392644e-13
+ c_in_series = 7.38999445e-12
+ c_out = 1.33731767e-13
+ d_gain = 0.0759855448
+ d_inv = -0.674646607
+ d_loc = -0.0746267235
+ f_res = 5623413.25
+ g_in = 0.00814214265
+ k2_gain = 0.0427626959
+ k3_gain = -0.0508651371
+ l_in = 1.34066455e-08
+ m02 = -0.00268738275
+ m03 = -0.0114726738
+ m11 = 0.0114627259
+ m12 = 0.0482046823
+ m20 = -0.0212387552
+ m21 = -0.0688807244
+ m30 = 0.0237995813
+ n02 = -0.0159384798
+ n11 = 0.0161743266
+ n20 = 0.0412606339
+ noise_i = 7.19490722e-12
+ noise_v = 7.6043971e-10
+ q_res = 0.8
+ r_gain_0 = -0.755323171
+ r_gain_1 = 2.19073479
+ r_gain_10 = -16.2791548
+ r_gain_11 = -9.57229865
+ r_gain_12 = 31.8497655
+ r_gain_13 = -6.25803157
+ r_gain_14 = -8.61329099
+ r_gain_15 = -3.13281192
+ r_gain_2 = -5.45577108
+ r_gain_3 = 16.4765003
+ r_gain_4 = -60.3108823
+ r_gain_5 = 71.8438953
+ r_gain_6 = -72.3786849
+ r_gain_7 = 6.26302001
+ r_gain_8 = -0.651485127
+ r_gain_9 = -18.8932121
+ r_in = 83.5267378
+ r_inv_0 = -3.0499289
+ r_inv_1 = 9.56675472
+ r_inv_10 = 3.48769443
+ r_inv_11 = -61.0146742
+ r_inv_12 = 120.768109
+ r_inv_13 = 29.8629386
+ r_inv_14 = -12.3207461
+ r_inv_15 = 17.3139543
+ r_inv_2 = -28.7515902
+ r_inv_3 = -2.22964133
+ r_inv_4 = 47.2513007
+ r_inv_5 = -402.557567
+ r_inv_6 = 322.165541
+ r_inv_7 = -123.383922
+ r_inv_8 = 68.2013618
+ r_inv_9 = -51.1755467
+ r_loc_0 = -0.904939385
+ r_loc_1 = 2.6199481
+ r_loc_10 = -25.4567385
+ r_loc_11 = -0.953168841
+ r_loc_12 = 3.60834811
+ r_loc_13 = 3.12367555
+ r_loc_14 = -1.22330884
+ r_loc_15 = 0.445574443
+ r_loc_2 = -6.50846894
+ r_loc_3 = 19.5153373
+ r_loc_4 = -70.5830677
+ r_loc_5 = 87.6516854
+ r_loc_6 = -86.7245205
+ r_loc_7 = 12.5231014
+ r_loc_8 = -4.62477735
+ r_loc_9 = -18.0148448
+ r_out = 38.7754934
+ ra_gain = 70.6553988
+ ra_inv = 103.951088
+ ra_loc = 82.1941601
+ rb_gain = -17.384573
+ rb_inv = 163.523402
+ rb_loc = -15.4051701
+ tau_gate = 8.80922272e-09
+ tau_gate2 = 1.51117627e-09
+ tau_out_hp = 2.47839975e-09
+ tau_out_zero = 2.81035257e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.53125646e-09
+ vin_dc = 0.634844434
+ vout_dc = 0.369795964

.model bonra_ff_cold bonra
+ a_gate = 0.61819892
+ a_gate2 = 0.256902366
+ a_out = -1.03352677
+ a_x = -2.76711404
+ b1_out = 3.40190121e-11
+ b1_x = 4.40180649e-10
+ b2_out = 6.26448243e-22
+ b2_x = 4.22769631e-20
+ c2_gain = 1.81749659
+ c3_gain = -2.90919322
+ c_in = 6.41379302e-13
+ c_in_series = 8.14439512e-12
+ c_out = 1.19375889e-13
+ d_gain = 0.0377323785
+ d_inv = 1.1339192
+ d_loc = 0.00505221011
+ f_res = 12589254.1
+ g_in = 0.00944767744
+ k2_gain = 0.0471650477
+ k3_gain = -0.0662544824
+ l_in = 4.79354744e-09
+ m02 = -0.0104858793
+ m03 = -0.0481479436
+ m11 = 0.0331005467
+ m12 = 0.1562972
+ m20 = -0.036197272
+ m21 = -0.184971373
+ m30 = 0.0266729933
+ n02 = -0.0177493792
+ n11 = 0.0367368299
+ n20 = 0.052513992
+ noise_i = 6.52505911e-12
+ noise_v = 5.53658385e-10
+ q_res = 1
+ r_gain_0 = 0.356536694
+ r_gain_1 = -0.967298515
+ r_gain_10 = -19.6872697
+ r_gain_11 = 1.11528595
+ r_gain_12 = -3.75327386
+ r_gain_13 = 19.1119915
+ r_gain_14 = -6.87927269
+ r_gain_15 = -6.32789831
+ r_gain_2 = 2.10992797
+ r_gain_3 = -6.51549561
+ r_gain_4 = 14.32709
+ r_gain_5 = -49.7164171
+ r_gain_6 = 24.4760854
+ r_gain_7 = 20.1804585
+ r_gain_8 = -15.5077604
+ r_gain_9 = -2.67285874
+ r_in = 57.0260465
+ r_inv_0 = 0.836613305
+ r_inv_1 = -2.53736395
+ r_inv_10 = -30.3839147
+ r_inv_11 = 10.1352624
+ r_inv_12 = -22.4780827
+ r_inv_13 = 69.3375013
+ r_inv_14 = -1.95347732
+ r_inv_15 = 10.2305818
+ r_inv_2 = 7.16482202
+ r_inv_3 = -30.0595447
+ r_inv_4 = 4.6535581
+ r_inv_5 = -5.39422375
+ r_inv_6 = -141.115825
+ r_inv_7 = 88.5768249
+ r_inv_8 = -31.8913319
+ r_inv_9 = 19.8412245
+ r_loc_0 = 0.385134601
+ r_loc_1 = -1.0447154
+ r_loc_10 = -22.7498453
+ r_loc_11 = -0.00110932176
+ r_loc_12 = -1.41712421
+ r_loc_13 = 2.93006544
+ r_loc_14 = 0.194240684
+ r_loc_15 = -0.0713636959
+ r_loc_2 = 2.27900151
+ r_loc_3 = -7.08544399
+ r_loc_4 = 15.5749022
+ r_loc_5 = -53.4584419
+ r_loc_6 = 24.8574768
+ r_loc_7 = 22.512729
+ r_loc_8 = -15.3124788
+ r_loc_9 = -4.09623457
+ r_out = 32.6407946
+ ra_gain = 29.728996
+ ra_inv = 81.83216
+ ra_loc = 35.8573772
+ rb_gain = -73.6942772
+ rb_inv = 127.356761
+ rb_loc = -77.5462279
+ tau_gate = 5.05434256e-09
+ tau_gate2 = 8.34435788e-10
+ tau_out_hp = 1.80833538e-09
+ tau_out_zero = 1.1824751e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 9.34464345e-10
+ vin_dc = 0.599181303
+ vout_dc = 0.350436511

.model bonra_ff_hot bonra
+ a_gate = 0.644819134
+ a_gate2 = 0.226803137
+ a_out = -1.21736798
+ a_x = -2.88844405
+ b1_out = 4.40849414e-11
+ b1_x = 6.24866632e-10
+ b2_out = 1.02365522e-21
+ b2_x = 7.64124584e-20
+ c2_gain = 1.29360384
+ c3_gain = -5.74868997
+ c_in = 5.47549754e-13
+ c_in_series = 4.85487958e-12
+ c_out = 1.13503471e-13
+ d_gain = -0.17209557
+ d_inv = -0.373220371
+ d_loc = -0.0532220131
+ f_res = 8912509.38
+ g_in = 0.00932554281
+ k2_gain = 0.0294855919
+ k3_gain = -0.095057413
+ l_in = 1.20973134e-08
+ m02 = -0.00521734762
+ m03 = -0.0233135685
+ m11 = 0.0170633061
+ m12 = 0.0831411871
+ m20 = -0.0213263281
+ m21 = -0.1100825
+ m30 = 0.0212193523
+ n02 = -0.0148079625
+ n11 = 0.0243536257
+ n20 = 0.047070699
+ noise_i = 6.59231481e-12
+ noise_v = 6.79717875e-10
+ q_res = 0.8
+ r_gain_0 = -0.515429352
+ r_gain_1 = 1.49703132
+ r_gain_10 = -13.666389
+ r_gain_11 = -14.3503699
+ r_gain_12 = 27.4726711
+ r_gain_13 = 1.79362949
+ r_gain_14 = -10.8882312
+ r_gain_15 = -2.81028145
+ r_gain_2 = -3.83320754
+ r_gain_3 = 6.5767918
+ r_gain_4 = -18.3632533
+ r_gain_5 = -21.6060066
+ r_gain_6 = 6.11124701
+ r_gain_7 = -12.0081759
+ r_gain_8 = 8.86293858
+ r_gain_9 = -23.5692808
+ r_in = 100.432766
+ r_inv_0 = -2.39218358
+ r_inv_1 = 7.24707386
+ r_inv_10 = -5.60402153
+ r_inv_11 = -34.5736496
+ r_inv_12 = 54.8918562
+ r_inv_13 = 58.6837153
+ r_inv_14 = -19.2881797
+ r_inv_15 = 18.9491694
+ r_inv_2 = -17.8943925
+ r_inv_3 = -22.5511828
+ r_inv_4 = 34.516458
+ r_inv_5 = -259.640178
+ r_inv_6 = 278.631954
+ r_inv_7 = -114.560336
+ r_inv_8 = 49.214846
+ r_inv_9 = -27.6712877
+ r_loc_0 = -0.649823803
+ r_loc_1 = 1.88245397
+ r_loc_10 = -28.2824674
+ r_loc_11 = -2.80872821
+ r_loc_12 = 2.73138969
+ r_loc_13 = 4.16302451
+ r_loc_14 = -1.07255868
+ r_loc_15 = 0.341882444
+ r_loc_2 = -4.79134208
+ r_loc_3 = 8.36598666
+ r_loc_4 = -23.0985877
+ r_loc_5 = -19.4719356
+ r_loc_6 = -6.4615173
+ r_loc_7 = -2.16818093
+ r_loc_8 = 1.56084908
+ r_loc_9 = -19.6774373
+ r_out = 35.4643408
+ ra_gain = 68.57872
+ ra_inv = 32.9739138
+ ra_loc = 88.4288443
+ rb_gain = -56.5246081
+ rb_inv = 104.5044
+ rb_loc = -58.2564258
+ tau_gate = 7.32078383e-09
+ tau_gate2 = 1.23275996e-09
+ tau_out_hp = 2.32053749e-09
+ tau_out_zero = 1.54326986e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.49616357e-09
+ vin_dc = 0.557149458
+ vout_dc = 0.323567262

.model bonra_ss_hot_bcs bonra
+ a_gate = 0.63695826
+ a_gate2 = 0.261116535
+ a_out = -1.16124714
+ a_x = -3.34481497
+ b1_out = 4.60903211e-11
+ b1_x = 5.78166536e-10
+ b2_out = 1.20645112e-21
+ b2_x = 8.38478997e-20
+ c2_gain = 1.91213806
+ c3_gain = -2.12998784
+ c_in = 5.06922746e-13
+ c_in_series = 8.58780478e-12
+ c_out = 1.42790434e-13
+ d_gain = -0.1190088
+ d_inv = -0.847379511
+ d_loc = -0.0724351461
+ f_res = 5623413.25
+ g_in = 0.00868020988
+ k2_gain = 0.0442176426
+ k3_gain = -0.0390248147
+ l_in = 1.01777035e-08
+ m02 = -0.00251037632
+ m03 = -0.0108287487
+ m11 = 0.0109607646
+ m12 = 0.0461524181
+ m20 = -0.0207993087
+ m21 = -0.0670930636
+ m30 = 0.0191029629
+ n02 = -0.0123854263
+ n11 = 0.0144522626
+ n20 = 0.0422318728
+ noise_i = 8.01833363e-12
+ noise_v = 7.85982027e-10
+ q_res = 0.8
+ r_gain_0 = 0.502036548
+ r_gain_1 = -1.37561949
+ r_gain_10 = -14.4401533
+ r_gain_11 = -7.16388311
+ r_gain_12 = 17.2861801
+ r_gain_13 = 8.55823262
+ r_gain_14 = -13.2373973
+ r_gain_15 = -2.4021065
+ r_gain_2 = 2.8477185
+ r_gain_3 = -8.18376891
+ r_gain_4 = 29.7690059
+ r_gain_5 = -97.0694547
+ r_gain_6 = -79.39417
+ r_gain_7 = 33.7685031
+ r_gain_8 = -13.9740232
+ r_gain_9 = -12.2176108
+ r_in = 68.624323
+ r_inv_0 = -2.53533586
+ r_inv_1 = 7.49470365
+ r_inv_10 = -11.170288
+ r_inv_11 = -36.2455965
+ r_inv_12 = 62.9560012
+ r_inv_13 = 70.502254
+ r_inv_14 = -25.1991993
+ r_inv_15 = 19.777399
+ r_inv_2 = -18.14461
+ r_inv_3 = -6.48178252
+ r_inv_4 = -27.0080452
+ r_inv_5 = 118.96685
+ r_inv_6 = -25.7278404
+ r_inv_7 = -27.7843165
+ r_inv_8 = 26.9049675
+ r_inv_9 = -25.1534299
+ r_loc_0 = 0.494722441
+ r_loc_1 = -1.35005352
+ r_loc_10 = -24.5185721
+ r_loc_11 = 1.69659335
+ r_loc_12 = 0.189166119
+ r_loc_13 = 3.98236196
+ r_loc_14 = -1.31474523
+ r_loc_15 = 0.449079098
+ r_loc_2 = 2.7478515
+ r_loc_3 = -8.00613908
+ r_loc_4 = 29.4294666
+ r_loc_5 = -93.7112818
+ r_loc_6 = -102.020459
+ r_loc_7 = 46.8444589
+ r_loc_8 = -21.3501817
+ r_loc_9 = -8.4636111
+ r_out = 38.4137326
+ ra_gain = 154.152332
+ ra_inv = -61.9311441
+ ra_loc = 171.949808
+ rb_gain = 40.2132664
+ rb_inv = 187.567452
+ rb_loc = 50.0737101
+ tau_gate = 7.62117499e-09
+ tau_gate2 = 1.2671207e-09
+ tau_out_hp = 2.30829748e-09
+ tau_out_zero = 2.12881991e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.1654153e-09
+ vin_dc = 0.630715306
+ vout_dc = 0.369787224
