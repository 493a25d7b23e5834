* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs,ss_hot_low_rc -j 7 --out build/model_library`,
* with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring). Do not edit by hand.

.model bonra_tt bonra
+ a_gate = 0.711059656
+ a_gate2 = 0.174142258
+ a_out = -1.14607911
+ a_x = -5.24525024
+ b1_out = 5.37297348e-11
+ b1_x = 2.32808193e-10
+ b2_out = 1.540302e-21
+ b2_x = 1.7322285e-20
+ c2_gain = 2.25081598
+ c3_gain = -1.97190233
+ c_in = 5.68238748e-13
+ c_in_series = 6.98777618e-12
+ c_out = 1.45031012e-13
+ d_gain = 0.00115097325
+ d_inv = -0.463856336
+ d_loc = 0.0987677274
+ f_res = 7943282.35
+ g_in = 0.0077213005
+ k2_gain = 0.0568288611
+ k3_gain = -0.0390431886
+ l_in = 7.32309232e-09
+ m02 = -0.00781273627
+ m03 = -0.0224137982
+ m11 = 0.0235746017
+ m12 = 0.100390683
+ m20 = -0.0399713533
+ m21 = -0.109111313
+ m30 = 0.0314860473
+ n02 = -0.0195164299
+ n11 = 0.0272590347
+ n20 = 0.037352885
+ noise_i = 6.82699152e-12
+ noise_v = 6.34954667e-10
+ q_res = 0.8
+ r_gain_0 = 0.119485443
+ r_gain_1 = -0.263111628
+ r_gain_10 = -10.8441242
+ r_gain_11 = 8.6291724
+ r_gain_12 = -20.1838758
+ r_gain_13 = 22.1732643
+ r_gain_14 = -10.096947
+ r_gain_15 = -4.26967341
+ r_gain_2 = 0.0923262313
+ r_gain_3 = -4.89636391
+ r_gain_4 = 17.9973466
+ r_gain_5 = -135.717143
+ r_gain_6 = 107.301214
+ r_gain_7 = -5.89029538
+ r_gain_8 = -8.92430489
+ r_gain_9 = -10.6959827
+ r_in = 94.6584354
+ r_inv_0 = -2.33533209
+ r_inv_1 = 7.04915428
+ r_inv_10 = -13.6900917
+ r_inv_11 = 10.2343076
+ r_inv_12 = -34.3803924
+ r_inv_13 = 119.869127
+ r_inv_14 = -36.7378655
+ r_inv_15 = 21.1468718
+ r_inv_2 = -15.6965015
+ r_inv_3 = -46.6223776
+ r_inv_4 = 38.3043627
+ r_inv_5 = -153.648267
+ r_inv_6 = -43.6220821
+ r_inv_7 = 19.7675849
+ r_inv_8 = 1.8009195
+ r_inv_9 = -13.9600399
+ r_loc_0 = 0.10542178
+ r_loc_1 = -0.213151989
+ r_loc_10 = -18.8778973
+ r_loc_11 = 16.2846768
+ r_loc_12 = -24.7305704
+ r_loc_13 = 2.47088937
+ r_loc_14 = 4.8402221
+ r_loc_15 = -1.96024077
+ r_loc_2 = -0.093861133
+ r_loc_3 = -4.92693615
+ r_loc_4 = 18.6090161
+ r_loc_5 = -142.547681
+ r_loc_6 = 102.127975
+ r_loc_7 = 3.64728733
+ r_loc_8 = -15.2626444
+ r_loc_9 = -7.7548554
+ r_out = 35.4638852
+ ra_gain = 54.5970551
+ ra_inv = 173.824705
+ ra_loc = 67.216631
+ rb_gain = -99.2211738
+ rb_inv = 221.609212
+ rb_loc = -101.447136
+ tau_gate = 8.77897918e-09
+ tau_gate2 = 1.74571177e-09
+ tau_out_hp = 2.6935466e-09
+ tau_out_zero = 3.41859377e-11
+ tau_x_hp = 2.55309732e-09
+ tau_x_zero = 1.84015903e-10
+ vin_dc = 0.624212629
+ vout_dc = 0.363529575

.model bonra_ss_cold bonra
+ a_gate = 0.697826659
+ a_gate2 = 0.19983591
+ a_out = -1.07692002
+ a_x = -4.94813087
+ b1_out = 4.45168028e-11
+ b1_x = 1.97325888e-10
+ b2_out = 1.08417716e-21
+ b2_x = 1.40933537e-20
+ c2_gain = 2.6366424
+ c3_gain = -2.06314236
+ c_in = 5.67762375e-13
+ c_in_series = 9.44373733e-12
+ c_out = 1.57891275e-13
+ d_gain = 0.203807837
+ d_inv = 0.434994361
+ d_loc = 0.121393467
+ f_res = 7079457.84
+ g_in = 0.00753148599
+ k2_gain = 0.0731265465
+ k3_gain = -0.0512826995
+ l_in = 5.21771525e-09
+ m02 = -0.00794339367
+ m03 = -0.0185584435
+ m11 = 0.0259381722
+ m12 = 0.104367999
+ m20 = -0.0415594065
+ m21 = -0.111585402
+ m30 = 0.0415353232
+ n02 = -0.0177262896
+ n11 = 0.0253508841
+ n20 = 0.0410931104
+ noise_i = 7.03910574e-12
+ noise_v = 5.91063279e-10
+ q_res = 1
+ r_gain_0 = -0.17068201
+ r_gain_1 = 0.511686978
+ r_gain_10 = -13.6035798
+ r_gain_11 = 12.5619283
+ r_gain_12 = -23.1848698
+ r_gain_13 = 19.6293697
+ r_gain_14 = -4.7325102
+ r_gain_15 = -6.4178322
+ r_gain_2 = -1.29327896
+ r_gain_3 = -0.307694469
+ r_gain_4 = -1.53438402
+ r_gain_5 = -5.48080853
+ r_gain_6 = -77.5426541
+ r_gain_7 = 42.6966975
+ r_gain_8 = -24.6063681
+ r_gain_9 = -0.720270602
+ r_in = 70.2813157
+ r_inv_0 = -1.75091697
+ r_inv_1 = 4.57711806
+ r_inv_10 = -19.2616429
+ r_inv_11 = 26.6031156
+ r_inv_12 = -62.8643318
+ r_inv_13 = 125.468672
+ r_inv_14 = -26.2425599
+ r_inv_15 = 14.7840014
+ r_inv_2 = -6.43808725
+ r_inv_3 = -39.2652253
+ r_inv_4 = 7.87950233
+ r_inv_5 = -46.9742284
+ r_inv_6 = 14.5839313
+ r_inv_7 = -24.3235636
+ r_inv_8 = 13.6132335
+ r_inv_9 = -12.7471933
+ r_loc_0 = -0.200987699
+ r_loc_1 = 0.599055372
+ r_loc_10 = -15.2530212
+ r_loc_11 = 13.0257106
+ r_loc_12 = -19.0927249
+ r_loc_13 = -1.06024998
+ r_loc_14 = 5.67863421
+ r_loc_15 = -2.16100565
+ r_loc_2 = -1.50190119
+ r_loc_3 = -0.0771541148
+ r_loc_4 = -2.15378281
+ r_loc_5 = -3.62496112
+ r_loc_6 = -84.0499685
+ r_loc_7 = 45.7326251
+ r_loc_8 = -25.0507072
+ r_loc_9 = -2.06590285
+ r_out = 34.5672118
+ ra_gain = 82.8434874
+ ra_inv = 64.1619325
+ ra_loc = 89.906434
+ rb_gain = -24.0277883
+ rb_inv = 185.106384
+ rb_loc = -22.6234693
+ tau_gate = 8.0582394e-09
+ tau_gate2 = 1.60157668e-09
+ tau_out_hp = 2.58768239e-09
+ tau_out_zero = 2.54786263e-11
+ tau_x_hp = 2.41647932e-09
+ tau_x_zero = 1.52039813e-10
+ vin_dc = 0.681479143
+ vout_dc = 0.389815855

.model bonra_ss_hot bonra
+ a_gate = 0.741643982
+ a_gate2 = 0.152134296
+ a_out = -1.27592666
+ a_x = -5.81808301
+ b1_out = 7.83001978e-11
+ b1_x = 3.47800375e-10
+ b2_out = 2.95837294e-21
+ b2_x = 3.52681247e-20
+ c2_gain = 2.26407229
+ c3_gain = -1.99665898
+ c_in = 5.26513267e-13
+ c_in_series = 6.98473683e-12
+ c_out = 1.50762302e-13
+ d_gain = -0.20893457
+ d_inv = -1.35346281
+ d_loc = -0.188111488
+ f_res = 6309573.44
+ g_in = 0.00731025498
+ k2_gain = 0.0532036372
+ k3_gain = -0.033007163
+ l_in = 1.29876666e-08
+ m02 = -0.00418421157
+ m03 = -0.00935260179
+ m11 = 0.0137727713
+ m12 = 0.054137278
+ m20 = -0.0277040641
+ m21 = -0.0616727825
+ m30 = 0.0337317832
+ n02 = -0.0196709995
+ n11 = 0.0175327259
+ n20 = 0.0345378394
+ noise_i = 7.00669346e-12
+ noise_v = 7.45688991e-10
+ q_res = 0.8
+ r_gain_0 = -1.38092054
+ r_gain_1 = 4.1427234
+ r_gain_10 = -0.399253386
+ r_gain_11 = -5.01530921
+ r_gain_12 = -4.92640728
+ r_gain_13 = 16.9568583
+ r_gain_14 = -15.1706706
+ r_gain_15 = -1.26366648
+ r_gain_2 = -11.3263221
+ r_gain_3 = 36.4194267
+ r_gain_4 = -159.042884
+ r_gain_5 = 336.99291
+ r_gain_6 = -123.667981
+ r_gain_7 = 8.98785179
+ r_gain_8 = -0.561223275
+ r_gain_9 = -22.3364825
+ r_in = 111.540107
+ r_inv_0 = -9.10114825
+ r_inv_1 = 28.6039923
+ r_inv_10 = 53.0310357
+ r_inv_11 = -72.8523001
+ r_inv_12 = 81.127369
+ r_inv_13 = 74.071519
+ r_inv_14 = -33.9973557
+ r_inv_15 = 23.4936356
+ r_inv_2 = -84.7228727
+ r_inv_3 = 78.782569
+ r_inv_4 = -151.419896
+ r_inv_5 = -464.900288
+ r_inv_6 = 501.710209
+ r_inv_7 = -185.793712
+ r_inv_8 = 101.997146
+ r_inv_9 = -93.9483841
+ r_loc_0 = -1.63441716
+ r_loc_1 = 4.88881802
+ r_loc_10 = -15.5443129
+ r_loc_11 = 14.4358293
+ r_loc_12 = -32.7429351
+ r_loc_13 = 14.6819338
+ r_loc_14 = -1.9586485
+ r_loc_15 = 0.27042115
+ r_loc_2 = -13.2852989
+ r_loc_3 = 42.2937145
+ r_loc_4 = -181.195128
+ r_loc_5 = 382.659332
+ r_loc_6 = -148.883399
+ r_loc_7 = 22.4529766
+ r_loc_8 = -11.2067427
+ r_loc_9 = -14.5888329
+ r_out = 38.274793
+ ra_gain = -60.775694
+ ra_inv = 190.599279
+ ra_loc = -63.3671513
+ rb_gain = -92.6205795
+ rb_inv = 55.037382
+ rb_loc = -99.3688671
+ tau_gate = 1.14766405e-08
+ tau_gate2 = 2.31087298e-09
+ tau_out_hp = 3.08334241e-09
+ tau_out_zero = 6.18310889e-11
+ tau_x_hp = 3.93281053e-09
+ tau_x_zero = 2.98188337e-10
+ vin_dc = 0.640557239
+ vout_dc = 0.369631331

.model bonra_ff_cold bonra
+ a_gate = 0.686005263
+ a_gate2 = 0.188334143
+ a_out = -1.03467429
+ a_x = -4.53704315
+ b1_out = 3.76726042e-11
+ b1_x = 1.79989462e-10
+ b2_out = 7.75361833e-22
+ b2_x = 1.09217053e-20
+ c2_gain = 2.13679643
+ c3_gain = -2.67738688
+ c_in = 6.12661873e-13
+ c_in_series = 8.57505668e-12
+ c_out = 1.45711361e-13
+ d_gain = 0.373283252
+ d_inv = 1.74611536
+ d_loc = 0.189228738
+ f_res = 10000000
+ g_in = 0.0069355863
+ k2_gain = 0.0589299155
+ k3_gain = -0.0620158142
+ l_in = 3.7174347e-09
+ m02 = -0.0124120095
+ m03 = -0.041112947
+ m11 = 0.0357280408
+ m12 = 0.160334808
+ m20 = -0.0469927395
+ m21 = -0.162917868
+ m30 = 0.0347206749
+ n02 = -0.0203759159
+ n11 = 0.0379532571
+ n20 = 0.0420837406
+ noise_i = 6.5669481e-12
+ noise_v = 5.56129119e-10
+ q_res = 1
+ r_gain_0 = -0.163494338
+ r_gain_1 = 0.439588494
+ r_gain_10 = -15.6981811
+ r_gain_11 = 13.2557459
+ r_gain_12 = -20.3545923
+ r_gain_13 = 12.3741728
+ r_gain_14 = 2.33131612
+ r_gain_15 = -9.00633236
+ r_gain_2 = -0.82396455
+ r_gain_3 = -1.77959674
+ r_gain_4 = 1.05703357
+ r_gain_5 = -14.7431446
+ r_gain_6 = -23.1199462
+ r_gain_7 = 20.8639943
+ r_gain_8 = -14.4111778
+ r_gain_9 = -3.30296064
+ r_in = 72.1730773
+ r_inv_0 = 0.589670982
+ r_inv_1 = -2.08203911
+ r_inv_10 = -30.1509031
+ r_inv_11 = 34.1080782
+ r_inv_12 = -58.7053558
+ r_inv_13 = 89.4492625
+ r_inv_14 = -1.45692954
+ r_inv_15 = 6.89562658
+ r_inv_2 = 8.149205
+ r_inv_3 = -55.3976744
+ r_inv_4 = 22.815706
+ r_inv_5 = -76.7058938
+ r_inv_6 = 20.3724691
+ r_inv_7 = -7.16665888
+ r_inv_8 = -1.48759303
+ r_inv_9 = 6.33408579
+ r_loc_0 = -0.166153999
+ r_loc_1 = 0.447203779
+ r_loc_10 = -13.9101058
+ r_loc_11 = 8.92958315
+ r_loc_12 = -11.058479
+ r_loc_13 = -9.17028712
+ r_loc_14 = 9.13325292
+ r_loc_15 = -2.91815232
+ r_loc_2 = -0.835908573
+ r_loc_3 = -2.10176069
+ r_loc_4 = 1.77630493
+ r_loc_5 = -17.4032574
+ r_loc_6 = -20.3903045
+ r_loc_7 = 16.760702
+ r_loc_8 = -9.86217836
+ r_loc_9 = -8.65282259
+ r_out = 32.552252
+ ra_gain = 52.0667673
+ ra_inv = 70.4574735
+ ra_loc = 58.5389519
+ rb_gain = -51.421859
+ rb_inv = 137.256186
+ rb_loc = -52.3959172
+ tau_gate = 6.65659229e-09
+ tau_gate2 = 1.29107171e-09
+ tau_out_hp = 2.22085535e-09
+ tau_out_zero = 1.7414166e-11
+ tau_x_hp = 2.2629842e-09
+ tau_x_zero = 1.46653062e-10
+ vin_dc = 0.599650204
+ vout_dc = 0.350435579

.model bonra_ff_hot bonra
+ a_gate = 0.72157387
+ a_gate2 = 0.148978781
+ a_out = -1.19901314
+ a_x = -5.45928229
+ b1_out = 6.19615702e-11
+ b1_x = 3.06045376e-10
+ b2_out = 1.98263851e-21
+ b2_x = 2.51307418e-20
+ c2_gain = 1.73002309
+ c3_gain = -4.41752433
+ c_in = 5.68722533e-13
+ c_in_series = 4.88325664e-12
+ c_out = 1.33484475e-13
+ d_gain = -0.164199864
+ d_inv = -0.756906974
+ d_loc = 0.0351614861
+ f_res = 7079457.84
+ g_in = 0.00781001294
+ k2_gain = 0.0414151912
+ k3_gain = -0.0689650815
+ l_in = 1.0574266e-08
+ m02 = -0.00643784022
+ m03 = -0.0194151425
+ m11 = 0.0187952848
+ m12 = 0.086512901
+ m20 = -0.0299640559
+ m21 = -0.0988650707
+ m30 = 0.0299160685
+ n02 = -0.0186414409
+ n11 = 0.0255003615
+ n20 = 0.038459224
+ noise_i = 6.42913751e-12
+ noise_v = 6.8115463e-10
+ q_res = 0.8
+ r_gain_0 = -0.391089888
+ r_gain_1 = 1.25532067
+ r_gain_10 = -11.6138312
+ r_gain_11 = 4.19701612
+ r_gain_12 = -12.9424373
+ r_gain_13 = 19.4265944
+ r_gain_14 = -12.3983563
+ r_gain_15 = -2.870639
+ r_gain_2 = -4.27639039
+ r_gain_3 = 7.4468936
+ r_gain_4 = -31.2332364
+ r_gain_5 = 55.0464751
+ r_gain_6 = -118.645987
+ r_gain_7 = 40.4022589
+ r_gain_8 = -15.6264101
+ r_gain_9 = -13.2739866
+ r_in = 130.478859
+ r_inv_0 = -5.72263006
+ r_inv_1 = 18.1723963
+ r_inv_10 = 11.0402083
+ r_inv_11 = -20.2070589
+ r_inv_12 = 10.6529994
+ r_inv_13 = 97.9460628
+ r_inv_14 = -35.9368823
+ r_inv_15 = 22.9620509
+ r_inv_2 = -51.1477179
+ r_inv_3 = 2.66799015
+ r_inv_4 = -61.6648249
+ r_inv_5 = -96.4594831
+ r_inv_6 = 169.550547
+ r_inv_7 = -94.7879214
+ r_inv_8 = 54.3020631
+ r_inv_9 = -46.0570066
+ r_loc_0 = -0.526444469
+ r_loc_1 = 1.66275508
+ r_loc_10 = -27.6990372
+ r_loc_11 = 21.0048402
+ r_loc_12 = -31.2019717
+ r_loc_13 = 6.87695759
+ r_loc_14 = 3.40581279
+ r_loc_15 = -1.49436369
+ r_loc_2 = -5.45731895
+ r_loc_3 = 9.93118311
+ r_loc_4 = -39.5599328
+ r_loc_5 = 76.6066473
+ r_loc_6 = -155.760242
+ r_loc_7 = 60.3844532
+ r_loc_8 = -28.6520765
+ r_loc_9 = -5.42494676
+ r_out = 35.4001695
+ ra_gain = 94.7883166
+ ra_inv = 55.259157
+ ra_loc = 114.847969
+ rb_gain = -5.1328733
+ rb_inv = 125.244603
+ rb_loc = 4.00372791
+ tau_gate = 9.61677133e-09
+ tau_gate2 = 1.88395051e-09
+ tau_out_hp = 2.8082153e-09
+ tau_out_zero = 4.12799555e-11
+ tau_x_hp = 2.98961342e-09
+ tau_x_zero = 2.67199171e-10
+ vin_dc = 0.558737341
+ vout_dc = 0.323280472

.model bonra_ss_hot_bcs bonra
+ a_gate = 0.715855983
+ a_gate2 = 0.181760483
+ a_out = -1.14519474
+ a_x = -5.58872467
+ b1_out = 5.81901748e-11
+ b1_x = 2.61613475e-10
+ b2_out = 1.79497342e-21
+ b2_x = 2.29116656e-20
+ c2_gain = 2.23840769
+ c3_gain = -1.47984865
+ c_in = 5.37293021e-13
+ c_in_series = 8.39513061e-12
+ c_out = 1.61931065e-13
+ d_gain = -0.138776851
+ d_inv = -1.36259298
+ d_loc = -0.060902241
+ f_res = 5011872.34
+ g_in = 0.00733059696
+ k2_gain = 0.0547587054
+ k3_gain = -0.0247351517
+ l_in = 9.13794046e-09
+ m02 = -0.00413132639
+ m03 = -0.00860763753
+ m11 = 0.0138144882
+ m12 = 0.0527710717
+ m20 = -0.0272785011
+ m21 = -0.0599017077
+ m30 = 0.0293291074
+ n02 = -0.0156947497
+ n11 = 0.0161941807
+ n20 = 0.0356723845
+ noise_i = 7.83218958e-12
+ noise_v = 7.66616761e-10
+ q_res = 1
+ r_gain_0 = -0.286349848
+ r_gain_1 = 0.947784373
+ r_gain_10 = -8.19460772
+ r_gain_11 = 4.14770959
+ r_gain_12 = -15.8528062
+ r_gain_13 = 22.6636272
+ r_gain_14 = -13.9143098
+ r_gain_15 = -2.48823769
+ r_gain_2 = -3.28562149
+ r_gain_3 = 8.42245984
+ r_gain_4 = -37.3859723
+ r_gain_5 = 72.6480587
+ r_gain_6 = -101.989801
+ r_gain_7 = 35.2387507
+ r_gain_8 = -18.7039697
+ r_gain_9 = -8.29093043
+ r_in = 88.5655696
+ r_inv_0 = -6.11273254
+ r_inv_1 = 18.406991
+ r_inv_10 = 22.6187197
+ r_inv_11 = -33.0763515
+ r_inv_12 = 15.0922341
+ r_inv_13 = 117.148351
+ r_inv_14 = -45.9693804
+ r_inv_15 = 24.9994613
+ r_inv_2 = -45.9377386
+ r_inv_3 = 9.40462696
+ r_inv_4 = -58.814821
+ r_inv_5 = -76.6184459
+ r_inv_6 = 138.313405
+ r_inv_7 = -82.6954138
+ r_inv_8 = 57.1549226
+ r_inv_9 = -59.1515418
+ r_loc_0 = -0.398454195
+ r_loc_1 = 1.281023
+ r_loc_10 = -19.32982
+ r_loc_11 = 17.020253
+ r_loc_12 = -29.6434028
+ r_loc_13 = 9.77447298
+ r_loc_14 = 0.720164825
+ r_loc_15 = -0.666389769
+ r_loc_2 = -4.18202997
+ r_loc_3 = 10.7133784
+ r_loc_4 = -45.1052413
+ r_loc_5 = 90.3929594
+ r_loc_6 = -121.6492
+ r_loc_7 = 47.2710823
+ r_loc_8 = -27.2409602
+ r_loc_9 = -2.44877273
+ r_out = 37.9512146
+ ra_gain = 64.113974
+ ra_inv = 43.2253578
+ ra_loc = 70.949302
+ rb_gain = -19.6424982
+ rb_inv = 167.247467
+ rb_loc = -18.7704744
+ tau_gate = 9.8030987e-09
+ tau_gate2 = 1.95917422e-09
+ tau_out_hp = 2.79271897e-09
+ tau_out_zero = 3.84344481e-11
+ tau_x_hp = 2.93362255e-09
+ tau_x_zero = 1.97336819e-10
+ vin_dc = 0.6361911
+ vout_dc = 0.369630384

.model bonra_ss_hot_low_rc bonra
+ a_gate = 0.697250996
+ a_gate2 = 0.182217274
+ a_out = -1.09514906
+ a_x = -5.56098765
+ b1_out = 4.61746597e-11
+ b1_x = 2.54619242e-10
+ b2_out = 1.19185737e-21
+ b2_x = 2.15747748e-20
+ c2_gain = 2.05865223
+ c3_gain = -1.71253924
+ c_in = 5.32314358e-13
+ c_in_series = 7.02246504e-12
+ c_out = 1.60957571e-13
+ d_gain = -0.0826213002
+ d_inv = -1.10085265
+ d_loc = 0.0459427892
+ f_res = 5623413.25
+ g_in = 0.00750072001
+ k2_gain = 0.048402269
+ k3_gain = -0.0300526277
+ l_in = 9.30360449e-09
+ m02 = -0.00392337557
+ m03 = -0.00860051037
+ m11 = 0.0136734831
+ m12 = 0.0519113878
+ m20 = -0.0272787163
+ m21 = -0.0599781946
+ m30 = 0.0293292566
+ n02 = -0.0141232207
+ n11 = 0.0160689976
+ n20 = 0.035669769
+ noise_i = 7.67844768e-12
+ noise_v = 7.78976094e-10
+ q_res = 1
+ r_gain_0 = -0.463441976
+ r_gain_1 = 1.4240542
+ r_gain_10 = -16.1373433
+ r_gain_11 = 8.47843186
+ r_gain_12 = -17.8912043
+ r_gain_13 = 22.5756299
+ r_gain_14 = -12.9575332
+ r_gain_15 = -2.98522123
+ r_gain_2 = -3.99444073
+ r_gain_3 = 7.93681768
+ r_gain_4 = -34.370812
+ r_gain_5 = 95.6983359
+ r_gain_6 = -148.601702
+ r_gain_7 = 51.6391685
+ r_gain_8 = -24.2371142
+ r_gain_9 = -2.33582555
+ r_in = 92.9385861
+ r_inv_0 = -4.64210227
+ r_inv_1 = 13.214338
+ r_inv_10 = 8.34020193
+ r_inv_11 = -21.6613957
+ r_inv_12 = 3.98676187
+ r_inv_13 = 123.306355
+ r_inv_14 = -45.1677303
+ r_inv_15 = 23.7472763
+ r_inv_2 = -27.3130379
+ r_inv_3 = -30.428739
+ r_inv_4 = -27.6428124
+ r_inv_5 = -92.0994016
+ r_inv_6 = 189.888343
+ r_inv_7 = -108.087556
+ r_inv_8 = 64.5078866
+ r_inv_9 = -49.5517279
+ r_loc_0 = -0.587681219
+ r_loc_1 = 1.78734589
+ r_loc_10 = -27.21418
+ r_loc_11 = 19.6567636
+ r_loc_12 = -28.6404489
+ r_loc_13 = 6.2768034
+ r_loc_14 = 3.30881462
+ r_loc_15 = -1.49638584
+ r_loc_2 = -4.90670176
+ r_loc_3 = 9.94622303
+ r_loc_4 = -40.9395371
+ r_loc_5 = 113.731402
+ r_loc_6 = -170.625479
+ r_loc_7 = 63.2862156
+ r_loc_8 = -31.8843455
+ r_loc_9 = 3.394838
+ r_out = 38.1058276
+ ra_gain = 73.9294258
+ ra_inv = 17.515591
+ ra_loc = 82.2296649
+ rb_gain = -10.1740279
+ rb_inv = 159.984637
+ rb_loc = -7.7844954
+ tau_gate = 8.23982318e-09
+ tau_gate2 = 1.61891059e-09
+ tau_out_hp = 2.45906607e-09
+ tau_out_zero = 2.202043e-11
+ tau_x_hp = 2.57956347e-09
+ tau_x_zero = 1.90784238e-10
+ vin_dc = 0.6361911
+ vout_dc = 0.369630384
