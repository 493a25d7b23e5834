* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`,
* with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring). Do not edit by hand.

.model bonra_tt bonra
+ a_gate = 0.601832764
+ a_gate2 = 0.282544193
+ a_out = -1.21605407
+ a_x = -4.84854944
+ b1_out = 4.04397459e-11
+ b1_x = 2.41840583e-10
+ b2_out = 8.34463143e-22
+ b2_x = 1.74656621e-20
+ c2_gain = 1.8930968
+ c3_gain = -2.59838343
+ c_in = 5.46060967e-13
+ c_in_series = 7.52762644e-12
+ c_out = 1.32609932e-13
+ d_gain = -0.0600724298
+ d_inv = -0.122576938
+ d_loc = 0.0428858069
+ f_res = 8912509.38
+ g_in = 0.00821341368
+ k2_gain = 0.0447584148
+ k3_gain = -0.0513873466
+ l_in = 7.03932223e-09
+ m02 = -0.00712267503
+ m03 = -0.0220159044
+ m11 = 0.022864183
+ m12 = 0.0971024232
+ m20 = -0.0395165242
+ m21 = -0.108520259
+ m30 = 0.0291017195
+ n02 = -0.0175215975
+ n11 = 0.0271593358
+ n20 = 0.0372585774
+ noise_i = 6.86507578e-12
+ noise_v = 6.52426679e-10
+ q_res = 0.8
+ r_gain_0 = 0.0631790519
+ r_gain_1 = -0.139208147
+ r_gain_10 = -10.6796031
+ r_gain_11 = 8.60993906
+ r_gain_12 = -19.0354231
+ r_gain_13 = 23.8922699
+ r_gain_14 = -12.7176342
+ r_gain_15 = -3.47749053
+ r_gain_2 = 0.106505382
+ r_gain_3 = -2.53757028
+ r_gain_4 = 8.61912602
+ r_gain_5 = -59.5189537
+ r_gain_6 = -77.6229362
+ r_gain_7 = 70.9021657
+ r_gain_8 = -33.5022796
+ r_gain_9 = -3.15350786
+ r_in = 94.909891
+ r_inv_0 = -1.59107135
+ r_inv_1 = 4.45926663
+ r_inv_10 = -7.67777513
+ r_inv_11 = 8.64463482
+ r_inv_12 = -33.3202219
+ r_inv_13 = 105.365995
+ r_inv_14 = -25.0457071
+ r_inv_15 = 17.8830942
+ r_inv_2 = -8.70882008
+ r_inv_3 = -23.1430676
+ r_inv_4 = 18.6204277
+ r_inv_5 = -74.7941357
+ r_inv_6 = -17.5587186
+ r_inv_7 = -31.6657434
+ r_inv_8 = 20.9080844
+ r_inv_9 = -16.9084356
+ r_loc_0 = 0.0266820306
+ r_loc_1 = -0.033296343
+ r_loc_10 = -17.356911
+ r_loc_11 = 14.6865205
+ r_loc_12 = -21.4419014
+ r_loc_13 = 0.812633434
+ r_loc_14 = 4.82647071
+ r_loc_15 = -1.78467081
+ r_loc_2 = -0.156924542
+ r_loc_3 = -2.18216186
+ r_loc_4 = 7.85570383
+ r_loc_5 = -58.7649732
+ r_loc_6 = -101.585774
+ r_loc_7 = 87.878997
+ r_loc_8 = -42.1667067
+ r_loc_9 = -0.916894329
+ r_out = 35.6926502
+ ra_gain = 109.331992
+ ra_inv = 96.0272438
+ ra_loc = 129.222092
+ rb_gain = -49.5034397
+ rb_inv = 212.078661
+ rb_loc = -46.8648459
+ tau_gate = 7.12283773e-09
+ tau_gate2 = 1.27596358e-09
+ tau_out_hp = 2.08000381e-09
+ tau_out_zero = 1.23348584e-11
+ tau_x_hp = 3.59701448e-09
+ tau_x_zero = 1.99490382e-10
+ vin_dc = 0.621895716
+ vout_dc = 0.362607036

.model bonra_ss_cold bonra
+ a_gate = 0.58921478
+ a_gate2 = 0.307049769
+ a_out = -1.15163849
+ a_x = -4.49871735
+ b1_out = 3.59624643e-11
+ b1_x = 2.00614598e-10
+ b2_out = 6.65640417e-22
+ b2_x = 1.36732166e-20
+ c2_gain = 2.2588984
+ c3_gain = -2.7012516
+ c_in = 5.4479107e-13
+ c_in_series = 1.05773929e-11
+ c_out = 1.44083267e-13
+ d_gain = 0.261566827
+ d_inv = 0.714653729
+ d_loc = 0.0650313259
+ f_res = 8912509.38
+ g_in = 0.00797496071
+ k2_gain = 0.0592361064
+ k3_gain = -0.0651090828
+ l_in = 4.88788676e-09
+ m02 = -0.00704539262
+ m03 = -0.017988951
+ m11 = 0.0250215036
+ m12 = 0.0996059559
+ m20 = -0.0408856291
+ m21 = -0.110453735
+ m30 = 0.0377977027
+ n02 = -0.0162076158
+ n11 = 0.0255626536
+ n20 = 0.0408696852
+ noise_i = 7.05306723e-12
+ noise_v = 6.09639137e-10
+ q_res = 1
+ r_gain_0 = 0.161820788
+ r_gain_1 = -0.436221501
+ r_gain_10 = -8.20962289
+ r_gain_11 = 10.1333581
+ r_gain_12 = -21.1254097
+ r_gain_13 = 20.7591984
+ r_gain_14 = -6.26944104
+ r_gain_15 = -6.33653126
+ r_gain_2 = 0.936220186
+ r_gain_3 = -4.12071834
+ r_gain_4 = 13.6249314
+ r_gain_5 = -65.0423634
+ r_gain_6 = 21.1372001
+ r_gain_7 = 4.09001103
+ r_gain_8 = -13.3653779
+ r_gain_9 = -6.71689867
+ r_in = 70.2593969
+ r_inv_0 = 0.468695372
+ r_inv_1 = -1.37101194
+ r_inv_10 = -26.2119915
+ r_inv_11 = 31.0810696
+ r_inv_12 = -60.9054048
+ r_inv_13 = 107.023565
+ r_inv_14 = -13.2924616
+ r_inv_15 = 11.7213716
+ r_inv_2 = 4.37335148
+ r_inv_3 = -35.9828755
+ r_inv_4 = 39.4434404
+ r_inv_5 = -66.447759
+ r_inv_6 = -61.6324233
+ r_inv_7 = 41.5715909
+ r_inv_8 = -20.4769459
+ r_inv_9 = 10.1666084
+ r_loc_0 = 0.180320647
+ r_loc_1 = -0.485091598
+ r_loc_10 = -7.46461611
+ r_loc_11 = 8.26553701
+ r_loc_12 = -14.325319
+ r_loc_13 = -2.94656689
+ r_loc_14 = 5.59758739
+ r_loc_15 = -1.96678805
+ r_loc_2 = 1.03410086
+ r_loc_3 = -4.501055
+ r_loc_4 = 14.922621
+ r_loc_5 = -69.8494997
+ r_loc_6 = 23.4197542
+ r_loc_7 = 3.15028628
+ r_loc_8 = -11.7507239
+ r_loc_9 = -10.6466285
+ r_out = 34.7952938
+ ra_gain = 59.2898762
+ ra_inv = 72.9922297
+ ra_loc = 65.9784524
+ rb_gain = -57.2686945
+ rb_inv = 170.508154
+ rb_loc = -58.4455936
+ tau_gate = 6.67279994e-09
+ tau_gate2 = 1.15665848e-09
+ tau_out_hp = 1.96120223e-09
+ tau_out_zero = 1.0774286e-11
+ tau_x_hp = 3.6306166e-09
+ tau_x_zero = 1.59863596e-10
+ vin_dc = 0.678427395
+ vout_dc = 0.386834743

.model bonra_ss_hot bonra
+ a_gate = 0.634273599
+ a_gate2 = 0.259325753
+ a_out = -1.35571185
+ a_x = -5.38287223
+ b1_out = 5.0567939e-11
+ b1_x = 3.64835815e-10
+ b2_out = 1.37278499e-21
+ b2_x = 3.58269736e-20
+ c2_gain = 1.94434594
+ c3_gain = -2.74972047
+ c_in = 5.13390893e-13
+ c_in_series = 7.87002573e-12
+ c_out = 1.41205079e-13
+ d_gain = -0.302752568
+ d_inv = -1.20590467
+ d_loc = -0.194800285
+ f_res = 5011872.34
+ g_in = 0.0075412827
+ k2_gain = 0.0430235803
+ k3_gain = -0.0475192198
+ l_in = 1.22239579e-08
+ m02 = -0.0036817276
+ m03 = -0.00887784174
+ m11 = 0.0131814306
+ m12 = 0.0515115708
+ m20 = -0.0273433626
+ m21 = -0.0609903426
+ m30 = 0.0304806424
+ n02 = -0.0176388184
+ n11 = 0.0172703188
+ n20 = 0.034585996
+ noise_i = 7.08285511e-12
+ noise_v = 7.66398242e-10
+ q_res = 1
+ r_gain_0 = -0.88024125
+ r_gain_1 = 2.58796092
+ r_gain_10 = -0.100119999
+ r_gain_11 = -5.77696435
+ r_gain_12 = -1.28467189
+ r_gain_13 = 15.7064864
+ r_gain_14 = -16.6968986
+ r_gain_15 = -0.482862652
+ r_gain_2 = -6.60313713
+ r_gain_3 = 20.8201874
+ r_gain_4 = -89.0591682
+ r_gain_5 = 224.344967
+ r_gain_6 = -198.807417
+ r_gain_7 = 48.3057741
+ r_gain_8 = -19.0119019
+ r_gain_9 = -15.0001778
+ r_in = 111.01212
+ r_inv_0 = -5.56985481
+ r_inv_1 = 16.6695985
+ r_inv_10 = 45.5722927
+ r_inv_11 = -59.9894405
+ r_inv_12 = 61.6071987
+ r_inv_13 = 76.9011916
+ r_inv_14 = -29.6593215
+ r_inv_15 = 21.9357687
+ r_inv_2 = -45.2759958
+ r_inv_3 = 40.3387521
+ r_inv_4 = -66.110486
+ r_inv_5 = -238.935007
+ r_inv_6 = 353.200015
+ r_inv_7 = -162.870269
+ r_inv_8 = 94.606261
+ r_inv_9 = -79.4118809
+ r_loc_0 = -1.12728053
+ r_loc_1 = 3.29644151
+ r_loc_10 = -15.7997795
+ r_loc_11 = 14.2070401
+ r_loc_12 = -29.6462919
+ r_loc_13 = 12.0155106
+ r_loc_14 = -1.01603657
+ r_loc_15 = 0.0603867981
+ r_loc_2 = -8.31977003
+ r_loc_3 = 25.7490568
+ r_loc_4 = -106.913022
+ r_loc_5 = 267.354085
+ r_loc_6 = -234.502723
+ r_loc_7 = 65.9830467
+ r_loc_8 = -32.6151168
+ r_loc_9 = -6.35916647
+ r_out = 38.5458856
+ ra_gain = 39.4239998
+ ra_inv = 14.7025967
+ ra_loc = 44.5836772
+ rb_gain = 3.92591055
+ rb_inv = 78.7406629
+ rb_loc = 6.95112491
+ tau_gate = 9.07714131e-09
+ tau_gate2 = 1.67687777e-09
+ tau_out_hp = 2.28888572e-09
+ tau_out_zero = 1.95070855e-11
+ tau_x_hp = 6.17214587e-09
+ tau_x_zero = 3.24021063e-10
+ vin_dc = 0.637241457
+ vout_dc = 0.367708551

.model bonra_ff_cold bonra
+ a_gate = 0.578209756
+ a_gate2 = 0.294729667
+ a_out = -1.10480015
+ a_x = -4.20007236
+ b1_out = 3.13919456e-11
+ b1_x = 1.85652388e-10
+ b2_out = 4.39192272e-22
+ b2_x = 1.0875797e-20
+ c2_gain = 1.79993052
+ c3_gain = -3.00472287
+ c_in = 5.7749888e-13
+ c_in_series = 8.65557404e-12
+ c_out = 1.30978263e-13
+ d_gain = 0.423207896
+ d_inv = 1.74020651
+ d_loc = 0.0796117511
+ f_res = 12589254.1
+ g_in = 0.00805775506
+ k2_gain = 0.0468027824
+ k3_gain = -0.0670011819
+ l_in = 3.78562668e-09
+ m02 = -0.0114836326
+ m03 = -0.0407659694
+ m11 = 0.0347126928
+ m12 = 0.155727452
+ m20 = -0.046347621
+ m21 = -0.161951494
+ m30 = 0.0320679387
+ n02 = -0.018823602
+ n11 = 0.0379414261
+ n20 = 0.0418467082
+ noise_i = 6.58750663e-12
+ noise_v = 5.72965103e-10
+ q_res = 1
+ r_gain_0 = 0.420903643
+ r_gain_1 = -1.12904813
+ r_gain_10 = -16.8083927
+ r_gain_11 = 14.6371671
+ r_gain_12 = -20.8998201
+ r_gain_13 = 14.9622792
+ r_gain_14 = 0.427443728
+ r_gain_15 = -8.91423951
+ r_gain_2 = 2.39471578
+ r_gain_3 = -6.99430588
+ r_gain_4 = 16.0298341
+ r_gain_5 = -55.0020161
+ r_gain_6 = 23.4400187
+ r_gain_7 = 40.7045148
+ r_gain_8 = -33.404544
+ r_gain_9 = 3.84862198
+ r_in = 74.5471242
+ r_inv_0 = 0.315703371
+ r_inv_1 = -1.13570686
+ r_inv_10 = -31.5871169
+ r_inv_11 = 32.6217322
+ r_inv_12 = -51.8247224
+ r_inv_13 = 72.9595902
+ r_inv_14 = 7.33094566
+ r_inv_15 = 5.77915855
+ r_inv_2 = 4.39845812
+ r_inv_3 = -26.216028
+ r_inv_4 = -1.01038709
+ r_inv_5 = 12.0946922
+ r_inv_6 = -185.841442
+ r_inv_7 = 114.011514
+ r_inv_8 = -39.7226946
+ r_inv_9 = 22.7838064
+ r_loc_0 = 0.466870339
+ r_loc_1 = -1.25177482
+ r_loc_10 = -13.9303953
+ r_loc_11 = 9.08808707
+ r_loc_12 = -9.9992895
+ r_loc_13 = -8.49870615
+ r_loc_14 = 7.74837629
+ r_loc_15 = -2.29426813
+ r_loc_2 = 2.64890778
+ r_loc_3 = -7.72709254
+ r_loc_4 = 17.7667107
+ r_loc_5 = -60.1039242
+ r_loc_6 = 26.0091076
+ r_loc_7 = 40.8947752
+ r_loc_8 = -30.7241133
+ r_loc_9 = -2.1959527
+ r_out = 32.7329903
+ ra_gain = 25.285681
+ ra_inv = 91.4687522
+ ra_loc = 31.3896064
+ rb_gain = -78.1229994
+ rb_inv = 126.505066
+ rb_loc = -81.9659246
+ tau_gate = 5.49111345e-09
+ tau_gate2 = 9.50237233e-10
+ tau_out_hp = 1.66272227e-09
+ tau_out_zero = 5.35977644e-12
+ tau_x_hp = 3.28554253e-09
+ tau_x_zero = 1.56423705e-10
+ vin_dc = 0.597157518
+ vout_dc = 0.349764553

.model bonra_ff_hot bonra
+ a_gate = 0.614670203
+ a_gate2 = 0.256016677
+ a_out = -1.2558642
+ a_x = -5.09399211
+ b1_out = 4.27172335e-11
+ b1_x = 3.29515745e-10
+ b2_out = 8.78341644e-22
+ b2_x = 2.65320761e-20
+ c2_gain = 1.36165081
+ c3_gain = -5.31606613
+ c_in = 5.47893982e-13
+ c_in_series = 5.10289546e-12
+ c_out = 1.22964643e-13
+ d_gain = -0.232237955
+ d_inv = -0.510911194
+ d_loc = 0.0321272163
+ f_res = 8912509.38
+ g_in = 0.00830745621
+ k2_gain = 0.030577305
+ k3_gain = -0.0843351299
+ l_in = 1.03938953e-08
+ m02 = -0.00591864237
+ m03 = -0.0190723826
+ m11 = 0.0182591066
+ m12 = 0.0841577392
+ m20 = -0.0297689508
+ m21 = -0.0984973933
+ m30 = 0.0284820052
+ n02 = -0.0159825709
+ n11 = 0.0252795774
+ n20 = 0.0383855029
+ noise_i = 6.46757816e-12
+ noise_v = 6.9874196e-10
+ q_res = 0.8
+ r_gain_0 = -0.490654808
+ r_gain_1 = 1.42414234
+ r_gain_10 = -3.06672503
+ r_gain_11 = -0.41270189
+ r_gain_12 = -8.3822796
+ r_gain_13 = 18.629656
+ r_gain_14 = -14.113997
+ r_gain_15 = -2.16657348
+ r_gain_2 = -3.67679435
+ r_gain_3 = 6.50048653
+ r_gain_4 = -18.4888419
+ r_gain_5 = -22.9868184
+ r_gain_6 = 5.61826121
+ r_gain_7 = -5.06796535
+ r_gain_8 = -0.528202734
+ r_gain_9 = -21.7926075
+ r_in = 131.64169
+ r_inv_0 = -2.44321398
+ r_inv_1 = 7.50806583
+ r_inv_10 = 5.91138539
+ r_inv_11 = -13.2890202
+ r_inv_12 = 2.80362277
+ r_inv_13 = 91.8246387
+ r_inv_14 = -28.0779993
+ r_inv_15 = 20.5337803
+ r_inv_2 = -19.2985629
+ r_inv_3 = -18.721639
+ r_inv_4 = 28.5459642
+ r_inv_5 = -247.096582
+ r_inv_6 = 257.761002
+ r_inv_7 = -106.332758
+ r_inv_8 = 48.6782044
+ r_inv_9 = -34.0610532
+ r_loc_0 = -0.623419317
+ r_loc_1 = 1.80435585
+ r_loc_10 = -17.5991937
+ r_loc_11 = 15.2874939
+ r_loc_12 = -25.7554642
+ r_loc_13 = 3.63482356
+ r_loc_14 = 4.36647194
+ r_loc_15 = -1.68093393
+ r_loc_2 = -4.62518841
+ r_loc_3 = 8.3585136
+ r_loc_4 = -23.3874185
+ r_loc_5 = -20.0481715
+ r_loc_6 = -10.3227991
+ r_loc_7 = 9.08367809
+ r_loc_8 = -12.4068801
+ r_loc_9 = -15.968915
+ r_out = 35.6448348
+ ra_gain = 68.3365031
+ ra_inv = 36.7943979
+ ra_loc = 88.7836893
+ rb_gain = -58.0668541
+ rb_inv = 107.031169
+ rb_loc = -59.1713397
+ tau_gate = 7.6346798e-09
+ tau_gate2 = 1.39228584e-09
+ tau_out_hp = 2.19981702e-09
+ tau_out_zero = 1.07898266e-11
+ tau_x_hp = 4.28223861e-09
+ tau_x_zero = 3.0270816e-10
+ vin_dc = 0.557055937
+ vout_dc = 0.322563656

.model bonra_ss_hot_bcs bonra
+ a_gate = 0.606195772
+ a_gate2 = 0.290636004
+ a_out = -1.21505972
+ a_x = -5.09231252
+ b1_out = 4.32094069e-11
+ b1_x = 2.67818739e-10
+ b2_out = 9.87276927e-22
+ b2_x = 2.24782931e-20
+ c2_gain = 1.91644071
+ c3_gain = -2.12895962
+ c_in = 5.23115839e-13
+ c_in_series = 9.55883164e-12
+ c_out = 1.51090178e-13
+ d_gain = -0.195328624
+ d_inv = -1.00551101
+ d_loc = -0.0705392149
+ f_res = 5623413.25
+ g_in = 0.00757593721
+ k2_gain = 0.0441665339
+ k3_gain = -0.0380131255
+ l_in = 8.55847089e-09
+ m02 = -0.00358289766
+ m03 = -0.008128963
+ m11 = 0.0131811209
+ m12 = 0.0498630764
+ m20 = -0.0268649768
+ m21 = -0.0590966922
+ m30 = 0.0256183595
+ n02 = -0.0141297648
+ n11 = 0.0161103684
+ n20 = 0.0356052402
+ noise_i = 7.91079351e-12
+ noise_v = 7.90961828e-10
+ q_res = 1
+ r_gain_0 = -0.725503471
+ r_gain_1 = 2.08663152
+ r_gain_10 = -3.82085805
+ r_gain_11 = 1.78046875
+ r_gain_12 = -12.6552369
+ r_gain_13 = 22.9027156
+ r_gain_14 = -16.0462988
+ r_gain_15 = -1.75452849
+ r_gain_2 = -5.12381839
+ r_gain_3 = 13.404696
+ r_gain_4 = -47.5178687
+ r_gain_5 = 115.71231
+ r_gain_6 = -155.651507
+ r_gain_7 = 42.1601649
+ r_gain_8 = -20.1737011
+ r_gain_9 = -9.97081206
+ r_in = 88.798862
+ r_inv_0 = -2.87370045
+ r_inv_1 = 8.32787287
+ r_inv_10 = 21.5938445
+ r_inv_11 = -24.7493694
+ r_inv_12 = 2.7959494
+ r_inv_13 = 110.22683
+ r_inv_14 = -35.965278
+ r_inv_15 = 21.8071009
+ r_inv_2 = -19.7431631
+ r_inv_3 = -7.41003387
+ r_inv_4 = 21.5437303
+ r_inv_5 = -210.025862
+ r_inv_6 = 279.596346
+ r_inv_7 = -128.180837
+ r_inv_8 = 68.1204514
+ r_inv_9 = -52.9103014
+ r_loc_0 = -0.882770528
+ r_loc_1 = 2.53159956
+ r_loc_10 = -13.5723898
+ r_loc_11 = 13.2555142
+ r_loc_12 = -24.4483363
+ r_loc_13 = 6.45804956
+ r_loc_14 = 1.70335711
+ r_loc_15 = -0.857334211
+ r_loc_2 = -6.17246289
+ r_loc_3 = 16.0611037
+ r_loc_4 = -55.8931286
+ r_loc_5 = 136.572536
+ r_loc_6 = -179.55161
+ r_loc_7 = 54.2506818
+ r_loc_8 = -28.7061156
+ r_loc_9 = -5.46157843
+ r_out = 38.2015421
+ ra_gain = 72.8750729
+ ra_inv = -13.2606949
+ ra_loc = 81.7383692
+ rb_gain = 7.64900165
+ rb_inv = 110.612051
+ rb_loc = 11.5198467
+ tau_gate = 7.9974546e-09
+ tau_gate2 = 1.41435367e-09
+ tau_out_hp = 2.17658009e-09
+ tau_out_zero = 1.45556711e-11
+ tau_x_hp = 4.49302871e-09
+ tau_x_zero = 2.09312215e-10
+ vin_dc = 0.632535685
+ vout_dc = 0.36769553
