* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`,
* with lna_core, lna_gain, lna_buffer extracted from their layouts (with the resistance of the wiring), lna_dac simulated from the schematic. Do not edit by hand.

.model bonra_tt bonra
+ a_gate = 0.635045625
+ a_gate2 = 0.250758101
+ a_out = -1.16034947
+ a_x = -2.96288282
+ b1_out = 4.29692626e-11
+ b1_x = 5.55151095e-10
+ b2_out = 1.02693781e-21
+ b2_x = 6.69089601e-20
+ c2_gain = 1.88910566
+ c3_gain = -2.58685621
+ c_in = 5.40935562e-13
+ c_in_series = 6.84167962e-12
+ c_out = 1.22589714e-13
+ d_gain = -0.199502598
+ d_inv = -0.292961984
+ d_loc = -0.0520772422
+ f_res = 8912509.38
+ g_in = 0.00970977952
+ k2_gain = 0.0448120111
+ k3_gain = -0.0521525334
+ l_in = 8.84009225e-09
+ m02 = -0.00600843069
+ m03 = -0.0263502203
+ m11 = 0.0211537999
+ m12 = 0.0951544505
+ m20 = -0.0315516304
+ m21 = -0.123128437
+ m30 = 0.0240335653
+ n02 = -0.0160989224
+ n11 = 0.0257553148
+ n20 = 0.0455263676
+ noise_i = 6.93909555e-12
+ noise_v = 6.40301728e-10
+ q_res = 0.8
+ r_gain_0 = 0.0227784512
+ r_gain_1 = -0.0294644256
+ r_gain_10 = -15.755848
+ r_gain_11 = -5.63244061
+ r_gain_12 = 10.4491043
+ r_gain_13 = 14.516628
+ r_gain_14 = -13.6976003
+ r_gain_15 = -2.70157224
+ r_gain_2 = -0.10905752
+ r_gain_3 = -2.27037417
+ r_gain_4 = 7.71625312
+ r_gain_5 = -54.4630303
+ r_gain_6 = -81.781254
+ r_gain_7 = 61.500978
+ r_gain_8 = -19.723725
+ r_gain_9 = -10.6598479
+ r_in = 73.963351
+ r_inv_0 = -1.37428326
+ r_inv_1 = 3.75919682
+ r_inv_10 = -13.2880154
+ r_inv_11 = -16.9301466
+ r_inv_12 = 18.6581194
+ r_inv_13 = 78.5667144
+ r_inv_14 = -21.8685679
+ r_inv_15 = 18.4568945
+ r_inv_2 = -6.65108393
+ r_inv_3 = -27.4964571
+ r_inv_4 = 24.8140691
+ r_inv_5 = -92.0448786
+ r_inv_6 = 23.9442436
+ r_inv_7 = -54.0372129
+ r_inv_8 = 30.2953939
+ r_inv_9 = -18.7566964
+ r_loc_0 = -0.0271691711
+ r_loc_1 = 0.112341138
+ r_loc_10 = -25.9097199
+ r_loc_11 = 1.90034226
+ r_loc_12 = -1.05185463
+ r_loc_13 = 4.34740139
+ r_loc_14 = -1.03013294
+ r_loc_15 = 0.32965454
+ r_loc_2 = -0.442748888
+ r_loc_3 = -1.80118117
+ r_loc_4 = 6.5694109
+ r_loc_5 = -52.3561721
+ r_loc_6 = -107.873239
+ r_loc_7 = 79.0459246
+ r_loc_8 = -27.9216071
+ r_loc_9 = -7.01616445
+ r_out = 35.7770047
+ ra_gain = 111.887564
+ ra_inv = 85.7376841
+ ra_loc = 132.124675
+ rb_gain = -46.1609569
+ rb_inv = 206.812428
+ rb_loc = -43.3513278
+ tau_gate = 6.72891074e-09
+ tau_gate2 = 1.13658909e-09
+ tau_out_hp = 2.20531013e-09
+ tau_out_zero = 1.85485122e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.23222177e-09
+ vin_dc = 0.621553287
+ vout_dc = 0.363126124

.model bonra_ss_cold bonra
+ a_gate = 0.625190159
+ a_gate2 = 0.272963159
+ a_out = -1.07289718
+ a_x = -3.03897164
+ b1_out = 3.94223525e-11
+ b1_x = 4.95762924e-10
+ b2_out = 8.87153602e-22
+ b2_x = 5.905335e-20
+ c2_gain = 2.29834947
+ c3_gain = -2.59744674
+ c_in = 5.38144028e-13
+ c_in_series = 9.29393221e-12
+ c_out = 1.33788045e-13
+ d_gain = 0.0139060501
+ d_inv = 0.237751994
+ d_loc = -0.00815485745
+ f_res = 8912509.38
+ g_in = 0.0101386413
+ k2_gain = 0.0598147477
+ k3_gain = -0.063153738
+ l_in = 6.54218955e-09
+ m02 = -0.00547272679
+ m03 = -0.0246002637
+ m11 = 0.022347687
+ m12 = 0.0959396479
+ m20 = -0.0327330604
+ m21 = -0.127947412
+ m30 = 0.0328767357
+ n02 = -0.0140390291
+ n11 = 0.0233304562
+ n20 = 0.0495494687
+ noise_i = 7.07212068e-12
+ noise_v = 6.03480501e-10
+ q_res = 1
+ r_gain_0 = 0.0572766788
+ r_gain_1 = -0.157258638
+ r_gain_10 = -12.3980649
+ r_gain_11 = -1.00698821
+ r_gain_12 = 0.296622672
+ r_gain_13 = 18.2635538
+ r_gain_14 = -10.1218226
+ r_gain_15 = -4.77992226
+ r_gain_2 = 0.37512671
+ r_gain_3 = -2.96870177
+ r_gain_4 = 10.0943652
+ r_gain_5 = -52.2353138
+ r_gain_6 = 6.18777305
+ r_gain_7 = -1.49886529
+ r_gain_8 = -0.642252029
+ r_gain_9 = -14.5401032
+ r_in = 55.4550923
+ r_inv_0 = 0.809498481
+ r_inv_1 = -2.37644056
+ r_inv_10 = -29.1760259
+ r_inv_11 = 6.33606622
+ r_inv_12 = -15.5676835
+ r_inv_13 = 90.8268547
+ r_inv_14 = -17.1599764
+ r_inv_15 = 14.6664549
+ r_inv_2 = 6.81739501
+ r_inv_3 = -40.2877529
+ r_inv_4 = 45.4231999
+ r_inv_5 = -88.731054
+ r_inv_6 = -7.68248165
+ r_inv_7 = 9.99564482
+ r_inv_8 = -5.5770777
+ r_inv_9 = 3.34917024
+ r_loc_0 = 0.0558233642
+ r_loc_1 = -0.153044534
+ r_loc_10 = -15.8915208
+ r_loc_11 = 0.377354878
+ r_loc_12 = -0.815906082
+ r_loc_13 = 2.80084348
+ r_loc_14 = -0.180687472
+ r_loc_15 = 0.0274474699
+ r_loc_2 = 0.367033223
+ r_loc_3 = -3.12996642
+ r_loc_4 = 10.7574174
+ r_loc_5 = -55.1323717
+ r_loc_6 = 5.65395537
+ r_loc_7 = -0.940274139
+ r_loc_8 = 0.149138153
+ r_loc_9 = -16.0875198
+ r_out = 35.0747063
+ ra_gain = 63.7484973
+ ra_inv = 61.4644059
+ ra_loc = 70.7365948
+ rb_gain = -52.8357003
+ rb_inv = 165.790673
+ rb_loc = -53.720039
+ tau_gate = 6.20214972e-09
+ tau_gate2 = 1.03332009e-09
+ tau_out_hp = 2.08147338e-09
+ tau_out_zero = 1.83133896e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.02876196e-09
+ vin_dc = 0.678109852
+ vout_dc = 0.39130717

.model bonra_ss_hot bonra
+ a_gate = 0.659185807
+ a_gate2 = 0.235280441
+ a_out = -1.30977195
+ a_x = -3.24317308
+ b1_out = 5.49454124e-11
+ b1_x = 6.79490517e-10
+ b2_out = 1.67703355e-21
+ b2_x = 1.06122176e-19
+ c2_gain = 1.91844239
+ c3_gain = -2.84999248
+ c_in = 5.06392745e-13
+ c_in_series = 7.38999674e-12
+ c_out = 1.33617108e-13
+ d_gain = 0.0761009406
+ d_inv = -0.674680595
+ d_loc = -0.0746266035
+ f_res = 5623413.25
+ g_in = 0.00814214076
+ k2_gain = 0.0427614008
+ k3_gain = -0.0508669632
+ l_in = 1.34066419e-08
+ m02 = -0.00268738277
+ m03 = -0.011472674
+ m11 = 0.011462726
+ m12 = 0.0482046828
+ m20 = -0.0212387553
+ m21 = -0.0688807251
+ m30 = 0.0237995803
+ n02 = -0.0159364213
+ n11 = 0.0161743267
+ n20 = 0.0412606339
+ noise_i = 7.19498237e-12
+ noise_v = 7.60435126e-10
+ q_res = 0.8
+ r_gain_0 = -0.755323375
+ r_gain_1 = 2.19073552
+ r_gain_10 = -16.2792113
+ r_gain_11 = -9.57223408
+ r_gain_12 = 31.8496807
+ r_gain_13 = -6.25795808
+ r_gain_14 = -8.61318682
+ r_gain_15 = -3.13305549
+ r_gain_2 = -5.45577298
+ r_gain_3 = 16.4765057
+ r_gain_4 = -60.3109009
+ r_gain_5 = 71.84396
+ r_gain_6 = -72.3787686
+ r_gain_7 = 6.26308566
+ r_gain_8 = -0.651543488
+ r_gain_9 = -18.8931557
+ r_in = 83.5267243
+ r_inv_0 = -3.0499297
+ r_inv_1 = 9.56675695
+ r_inv_10 = 3.48756774
+ r_inv_11 = -61.014482
+ r_inv_12 = 120.76779
+ r_inv_13 = 29.8634579
+ r_inv_14 = -12.3213633
+ r_inv_15 = 17.3142862
+ r_inv_2 = -28.7515951
+ r_inv_3 = -2.2296296
+ r_inv_4 = 47.2512671
+ r_inv_5 = -402.557471
+ r_inv_6 = 322.165432
+ r_inv_7 = -123.383839
+ r_inv_8 = 68.2012817
+ r_inv_9 = -51.1754519
+ r_loc_0 = -0.904939399
+ r_loc_1 = 2.61994814
+ r_loc_10 = -25.4567404
+ r_loc_11 = -0.953164651
+ r_loc_12 = 3.60834169
+ r_loc_13 = 3.12368282
+ r_loc_14 = -1.22331364
+ r_loc_15 = 0.445575583
+ r_loc_2 = -6.50846903
+ r_loc_3 = 19.5153376
+ r_loc_4 = -70.5830687
+ r_loc_5 = 87.6516886
+ r_loc_6 = -86.7245227
+ r_loc_7 = 12.5231029
+ r_loc_8 = -4.62477832
+ r_loc_9 = -18.0148441
+ r_out = 38.7754335
+ ra_gain = 70.6553959
+ ra_inv = 103.951082
+ ra_loc = 82.1941591
+ rb_gain = -17.3845639
+ rb_inv = 163.523412
+ rb_loc = -15.4051703
+ tau_gate = 8.80922281e-09
+ tau_gate2 = 1.51117647e-09
+ tau_out_hp = 2.47859046e-09
+ tau_out_zero = 2.81152086e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.5312563e-09
+ vin_dc = 0.634844435
+ vout_dc = 0.369795964

.model bonra_ff_cold bonra
+ a_gate = 0.618198906
+ a_gate2 = 0.256902354
+ a_out = -1.03352618
+ a_x = -2.76711404
+ b1_out = 3.40204118e-11
+ b1_x = 4.40180584e-10
+ b2_out = 6.2648006e-22
+ b2_x = 4.22769594e-20
+ c2_gain = 1.81748708
+ c3_gain = -2.90922297
+ c_in = 6.41379342e-13
+ c_in_series = 8.14439627e-12
+ c_out = 1.19239891e-13
+ d_gain = 0.0378325434
+ d_inv = 1.13394807
+ d_loc = 0.00505294227
+ f_res = 12589254.1
+ g_in = 0.00944767574
+ k2_gain = 0.0471647285
+ k3_gain = -0.0662548753
+ l_in = 4.79354683e-09
+ m02 = -0.0104858792
+ m03 = -0.0481479427
+ m11 = 0.0331005466
+ m12 = 0.156297199
+ m20 = -0.0361972719
+ m21 = -0.184971372
+ m30 = 0.0266729915
+ n02 = -0.0177484744
+ n11 = 0.0367368298
+ n20 = 0.052513992
+ noise_i = 6.52509661e-12
+ noise_v = 5.53657975e-10
+ q_res = 1
+ r_gain_0 = 0.356537082
+ r_gain_1 = -0.967299527
+ r_gain_10 = -19.6871711
+ r_gain_11 = 1.1151794
+ r_gain_12 = -3.75313627
+ r_gain_13 = 19.1117569
+ r_gain_14 = -6.87887118
+ r_gain_15 = -6.32824663
+ r_gain_2 = 2.10992999
+ r_gain_3 = -6.51549987
+ r_gain_4 = 14.3271006
+ r_gain_5 = -49.7164488
+ r_gain_6 = 24.4761771
+ r_gain_7 = 20.1803322
+ r_gain_8 = -15.5076528
+ r_gain_9 = -2.6729564
+ r_in = 57.0260417
+ r_inv_0 = 0.836612246
+ r_inv_1 = -2.53736096
+ r_inv_10 = -30.384108
+ r_inv_11 = 10.1355224
+ r_inv_12 = -22.4784308
+ r_inv_13 = 69.3379011
+ r_inv_14 = -1.95377799
+ r_inv_15 = 10.2306516
+ r_inv_2 = 7.16481591
+ r_inv_3 = -30.0595323
+ r_inv_4 = 4.65353081
+ r_inv_5 = -5.39415588
+ r_inv_6 = -141.115985
+ r_inv_7 = 88.5770169
+ r_inv_8 = -31.8914927
+ r_inv_9 = 19.8413843
+ r_loc_0 = 0.385134598
+ r_loc_1 = -1.04471539
+ r_loc_10 = -22.7498484
+ r_loc_11 = -0.00110570331
+ r_loc_12 = -1.41712716
+ r_loc_13 = 2.93006654
+ r_loc_14 = 0.194242362
+ r_loc_15 = -0.0713660156
+ r_loc_2 = 2.27900148
+ r_loc_3 = -7.0854439
+ r_loc_4 = 15.574902
+ r_loc_5 = -53.4584411
+ r_loc_6 = 24.8574748
+ r_loc_7 = 22.5127316
+ r_loc_8 = -15.3124809
+ r_loc_9 = -4.09623242
+ r_out = 32.6407674
+ ra_gain = 29.7289966
+ ra_inv = 81.8321633
+ ra_loc = 35.8573772
+ rb_gain = -73.694266
+ rb_inv = 127.356747
+ rb_loc = -77.5462281
+ tau_gate = 5.05434263e-09
+ tau_gate2 = 8.34435928e-10
+ tau_out_hp = 1.80834534e-09
+ tau_out_zero = 1.18284631e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 9.34464189e-10
+ vin_dc = 0.599181304
+ vout_dc = 0.350436511

.model bonra_ff_hot bonra
+ a_gate = 0.64481912
+ a_gate2 = 0.226803127
+ a_out = -1.21736549
+ a_x = -2.88844364
+ b1_out = 4.40877525e-11
+ b1_x = 6.2486652e-10
+ b2_out = 1.02376115e-21
+ b2_x = 7.64124523e-20
+ c2_gain = 1.29351868
+ c3_gain = -5.7491842
+ c_in = 5.47549848e-13
+ c_in_series = 4.85488144e-12
+ c_out = 1.1338068e-13
+ d_gain = -0.171981056
+ d_inv = -0.373233487
+ d_loc = -0.0532216728
+ f_res = 8912509.38
+ g_in = 0.00932554048
+ k2_gain = 0.0294835102
+ k3_gain = -0.0950629933
+ l_in = 1.20973093e-08
+ m02 = -0.00521734772
+ m03 = -0.0233135691
+ m11 = 0.0170633063
+ m12 = 0.0831411879
+ m20 = -0.0213263282
+ m21 = -0.110082502
+ m30 = 0.0212193526
+ n02 = -0.0148054414
+ n11 = 0.0243536259
+ n20 = 0.0470706987
+ noise_i = 6.59247525e-12
+ noise_v = 6.79714404e-10
+ q_res = 0.8
+ r_gain_0 = -0.515429343
+ r_gain_1 = 1.4970314
+ r_gain_10 = -13.6663992
+ r_gain_11 = -14.3503549
+ r_gain_12 = 27.4726482
+ r_gain_13 = 1.79361507
+ r_gain_14 = -10.8880352
+ r_gain_15 = -2.81056446
+ r_gain_2 = -3.83320782
+ r_gain_3 = 6.57679263
+ r_gain_4 = -18.3632561
+ r_gain_5 = -21.6059952
+ r_gain_6 = 6.11122128
+ r_gain_7 = -12.0081556
+ r_gain_8 = 8.86292289
+ r_gain_9 = -23.5692681
+ r_in = 100.432744
+ r_inv_0 = -2.39218451
+ r_inv_1 = 7.24707646
+ r_inv_10 = -5.60419158
+ r_inv_11 = -34.5734047
+ r_inv_12 = 54.8914869
+ r_inv_13 = 58.6842351
+ r_inv_14 = -19.2887173
+ r_inv_15 = 18.9494219
+ r_inv_2 = -17.894398
+ r_inv_3 = -22.5511705
+ r_inv_4 = 34.5164265
+ r_inv_5 = -259.640084
+ r_inv_6 = 278.631762
+ r_inv_7 = -114.560179
+ r_inv_8 = 49.2147176
+ r_inv_9 = -27.6711522
+ r_loc_0 = -0.649823819
+ r_loc_1 = 1.88245402
+ r_loc_10 = -28.2824706
+ r_loc_11 = -2.80872174
+ r_loc_12 = 2.73138148
+ r_loc_13 = 4.16303217
+ r_loc_14 = -1.07256258
+ r_loc_15 = 0.341882669
+ r_loc_2 = -4.7913422
+ r_loc_3 = 8.36598695
+ r_loc_4 = -23.0985886
+ r_loc_5 = -19.4719311
+ r_loc_6 = -6.46152443
+ r_loc_7 = -2.16817774
+ r_loc_8 = 1.5608475
+ r_loc_9 = -19.6774362
+ r_out = 35.4642921
+ ra_gain = 68.5787241
+ ra_inv = 32.9739427
+ ra_loc = 88.4288456
+ rb_gain = -56.5246045
+ rb_inv = 104.504419
+ rb_loc = -58.2564232
+ tau_gate = 7.32078392e-09
+ tau_gate2 = 1.23276019e-09
+ tau_out_hp = 2.32059168e-09
+ tau_out_zero = 1.54381924e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.49616349e-09
+ vin_dc = 0.557149458
+ vout_dc = 0.323567262

.model bonra_ss_hot_bcs bonra
+ a_gate = 0.63695825
+ a_gate2 = 0.261116527
+ a_out = -1.16124312
+ a_x = -3.34481486
+ b1_out = 4.60942355e-11
+ b1_x = 5.78166404e-10
+ b2_out = 1.20658496e-21
+ b2_x = 8.38478868e-20
+ c2_gain = 1.91213707
+ c3_gain = -2.12999065
+ c_in = 5.06922837e-13
+ c_in_series = 8.58780694e-12
+ c_out = 1.42673598e-13
+ d_gain = -0.118895558
+ d_inv = -0.847400633
+ d_loc = -0.0724348903
+ f_res = 5623413.25
+ g_in = 0.00868020802
+ k2_gain = 0.0442176123
+ k3_gain = -0.0390248516
+ l_in = 1.01777012e-08
+ m02 = -0.00251037633
+ m03 = -0.0108287489
+ m11 = 0.0109607646
+ m12 = 0.0461524179
+ m20 = -0.0207993087
+ m21 = -0.0670930635
+ m30 = 0.0191029642
+ n02 = -0.0123853639
+ n11 = 0.0144522627
+ n20 = 0.0422318727
+ noise_i = 8.01841983e-12
+ noise_v = 7.85979938e-10
+ q_res = 0.8
+ r_gain_0 = 0.502036492
+ r_gain_1 = -1.37561919
+ r_gain_10 = -14.440181
+ r_gain_11 = -7.16385233
+ r_gain_12 = 17.286148
+ r_gain_13 = 8.55821552
+ r_gain_14 = -13.2371902
+ r_gain_15 = -2.40239394
+ r_gain_2 = 2.84771763
+ r_gain_3 = -8.18376645
+ r_gain_4 = 29.7689972
+ r_gain_5 = -97.0694232
+ r_gain_6 = -79.3942139
+ r_gain_7 = 33.7685378
+ r_gain_8 = -13.9740534
+ r_gain_9 = -12.2175824
+ r_in = 68.6243144
+ r_inv_0 = -2.53533711
+ r_inv_1 = 7.49470714
+ r_inv_10 = -11.1704762
+ r_inv_11 = -36.2453214
+ r_inv_12 = 62.9555872
+ r_inv_13 = 70.5028385
+ r_inv_14 = -25.199807
+ r_inv_15 = 19.7776923
+ r_inv_2 = -18.1446177
+ r_inv_3 = -6.4817646
+ r_inv_4 = -27.008097
+ r_inv_5 = 118.967001
+ r_inv_6 = -25.7280118
+ r_inv_7 = -27.7841892
+ r_inv_8 = 26.9048475
+ r_inv_9 = -25.1532895
+ r_loc_0 = 0.494722439
+ r_loc_1 = -1.35005351
+ r_loc_10 = -24.5185752
+ r_loc_11 = 1.69659811
+ r_loc_12 = 0.189160257
+ r_loc_13 = 3.98236768
+ r_loc_14 = -1.31474842
+ r_loc_15 = 0.449079469
+ r_loc_2 = 2.74785146
+ r_loc_3 = -8.00613899
+ r_loc_4 = 29.4294662
+ r_loc_5 = -93.7112796
+ r_loc_6 = -102.020464
+ r_loc_7 = 46.8444625
+ r_loc_8 = -21.3501842
+ r_loc_9 = -8.463609
+ r_out = 38.4136781
+ ra_gain = 154.152332
+ ra_inv = -61.9311538
+ ra_loc = 171.949809
+ rb_gain = 40.2132717
+ rb_inv = 187.567469
+ rb_loc = 50.0737112
+ tau_gate = 7.62117507e-09
+ tau_gate2 = 1.26712085e-09
+ tau_out_hp = 2.30837203e-09
+ tau_out_zero = 2.12951115e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.16541505e-09
+ vin_dc = 0.630715305
+ vout_dc = 0.369787224
