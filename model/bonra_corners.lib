* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/twotone_model`,
* with lna_core extracted from its layout, lna_gain, lna_buffer, lna_dac simulated from the schematic. Do not edit by hand.

.model bonra_tt bonra
+ a_out = -1.50611982
+ a_x = -1.1368138
+ b1_out = 2.21981582e-11
+ b1_x = 3.60727273e-10
+ b2_out = 1.40723866e-26
+ b2_x = 7.11653492e-20
+ c2_gain = 1.34936045
+ c3_gain = -2.8701744
+ c_in = 5.36365642e-13
+ c_in_series = 6.27340694e-12
+ c_out = 5.64042141e-14
+ d_gain = 0.141747725
+ d_inv = -0.060805107
+ d_loc = -0.0367025292
+ g_in = 0.00921140472
+ k2_gain = 0.0302982129
+ k3_gain = -0.0557224549
+ l_in = 9.24096068e-09
+ m02 = -0.00237917845
+ m03 = -0.0116565916
+ m11 = 0.0115717204
+ m12 = 0.0515122581
+ m20 = -0.0232180646
+ m21 = -0.0869583172
+ m30 = -0.0561040593
+ n02 = -0.00592585122
+ n11 = 0.0164812752
+ n20 = 0.0532865692
+ noise_i = 7.56740222e-12
+ noise_v = 6.76968254e-10
+ r_gain_0 = 0.527391112
+ r_gain_1 = -1.28163722
+ r_gain_10 = -42.3465697
+ r_gain_11 = -20.4849225
+ r_gain_12 = 28.1112255
+ r_gain_13 = 8.16697423
+ r_gain_14 = -11.0856466
+ r_gain_15 = -5.9444638
+ r_gain_2 = 1.85245863
+ r_gain_3 = -2.23206666
+ r_gain_4 = -29.8608636
+ r_gain_5 = 126.240563
+ r_gain_6 = -103.371997
+ r_gain_7 = 69.5302795
+ r_gain_8 = -52.1394007
+ r_gain_9 = 33.3676271
+ r_in = 46.8885936
+ r_inv_0 = -17.6673403
+ r_inv_1 = 48.5604799
+ r_inv_10 = -74.2840396
+ r_inv_11 = -82.1017973
+ r_inv_12 = 151.353552
+ r_inv_13 = 35.4492348
+ r_inv_14 = -13.0283149
+ r_inv_15 = 14.4322977
+ r_inv_2 = -100.875824
+ r_inv_3 = 170.15345
+ r_inv_4 = -454.217103
+ r_inv_5 = 466.385029
+ r_inv_6 = -168.669803
+ r_inv_7 = 63.1114738
+ r_inv_8 = -31.6790738
+ r_inv_9 = 30.6597793
+ r_loc_0 = 0.575193644
+ r_loc_1 = -1.38763303
+ r_loc_10 = -49.040806
+ r_loc_11 = -17.1731181
+ r_loc_12 = 12.2884461
+ r_loc_13 = 2.08954549
+ r_loc_14 = -0.575355981
+ r_loc_15 = 0.171806848
+ r_loc_2 = 1.94551215
+ r_loc_3 = -2.15906988
+ r_loc_4 = -34.962006
+ r_loc_5 = 145.330212
+ r_loc_6 = -119.766573
+ r_loc_7 = 82.6660943
+ r_loc_8 = -60.681721
+ r_loc_9 = 39.7842461
+ r_out = 34.1873553
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -6.59077369e-12
+ tau_x_hp = 0.00011862709
+ tau_x_zero = 2.7936282e-09
+ vin_dc = 0.578199383
+ vout_dc = 0.363877945

.model bonra_ss_cold bonra
+ a_out = -1.39584732
+ a_x = -1.19896155
+ b1_out = 1.7918105e-11
+ b1_x = 3.05504108e-10
+ b2_out = 1.40723866e-26
+ b2_x = 6.45791254e-20
+ c2_gain = 1.82259453
+ c3_gain = -3.01412586
+ c_in = 5.39756684e-13
+ c_in_series = 8.05371247e-12
+ c_out = 7.37842554e-14
+ d_gain = 0.163682835
+ d_inv = -0.0391632516
+ d_loc = -0.0424935605
+ g_in = 0.00968705594
+ k2_gain = 0.0476980573
+ k3_gain = -0.0742236737
+ l_in = 7.01930646e-09
+ m02 = -0.00194575601
+ m03 = -0.00948937334
+ m11 = 0.012606428
+ m12 = 0.0477926337
+ m20 = -0.0232993787
+ m21 = -0.0874076857
+ m30 = -0.0593641257
+ n02 = -0.00476822568
+ n11 = 0.0142924419
+ n20 = 0.0577432125
+ noise_i = 7.793802e-12
+ noise_v = 6.47488514e-10
+ r_gain_0 = -0.041352927
+ r_gain_1 = 0.270399021
+ r_gain_10 = -36.5122129
+ r_gain_11 = -13.0718295
+ r_gain_12 = 14.4377809
+ r_gain_13 = 12.9742065
+ r_gain_14 = -7.53109924
+ r_gain_15 = -7.35773657
+ r_gain_2 = -1.29653412
+ r_gain_3 = 4.611519
+ r_gain_4 = -37.2727677
+ r_gain_5 = 122.614316
+ r_gain_6 = -97.1140709
+ r_gain_7 = 61.5149678
+ r_gain_8 = -43.8203166
+ r_gain_9 = 26.3879151
+ r_in = 33.5826413
+ r_inv_0 = -20.5093475
+ r_inv_1 = 54.2833665
+ r_inv_10 = -53.8977143
+ r_inv_11 = -78.927041
+ r_inv_12 = 109.480741
+ r_inv_13 = 70.7648685
+ r_inv_14 = -21.5489563
+ r_inv_15 = 14.1928694
+ r_inv_2 = -105.331586
+ r_inv_3 = 175.617993
+ r_inv_4 = -406.320403
+ r_inv_5 = 373.192721
+ r_inv_6 = -85.4010871
+ r_inv_7 = 7.34173056
+ r_inv_8 = 4.66208885
+ r_inv_9 = 2.41595395
+ r_loc_0 = -0.0712653818
+ r_loc_1 = 0.36595563
+ r_loc_10 = -41.2954558
+ r_loc_11 = -10.2719133
+ r_loc_12 = 6.11445684
+ r_loc_13 = 3.39766952
+ r_loc_14 = -0.86667011
+ r_loc_15 = 0.235716423
+ r_loc_2 = -1.56371509
+ r_loc_3 = 5.3407932
+ r_loc_4 = -41.1937782
+ r_loc_5 = 134.204041
+ r_loc_6 = -106.772335
+ r_loc_7 = 68.9319234
+ r_loc_8 = -47.9960272
+ r_loc_9 = 30.3402423
+ r_out = 33.5026383
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -6.76002942e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 2.28189737e-09
+ vin_dc = 0.634726229
+ vout_dc = 0.392150105

.model bonra_ss_hot bonra
+ a_out = -1.62005315
+ a_x = -1.25280245
+ b1_out = 2.97363165e-11
+ b1_x = 4.7138204e-10
+ b2_out = 1.85111558e-22
+ b2_x = 1.08065241e-19
+ c2_gain = 1.2966256
+ c3_gain = -2.89028069
+ c_in = 4.8383956e-13
+ c_in_series = 6.46424681e-12
+ c_out = 6.08782697e-14
+ d_gain = 0.329708932
+ d_inv = -0.108242605
+ d_loc = 0.0101578501
+ g_in = 0.00803173532
+ k2_gain = 0.0256750786
+ k3_gain = -0.046645532
+ l_in = 1.3332263e-08
+ m02 = -0.00118531568
+ m03 = -0.00560542228
+ m11 = 0.00681703525
+ m12 = 0.0284330322
+ m20 = -0.0181749925
+ m21 = -0.0515955319
+ m30 = -0.0317535501
+ n02 = -0.00602696101
+ n11 = 0.0119522907
+ n20 = 0.0459833742
+ noise_i = 7.59526633e-12
+ noise_v = 7.86278556e-10
+ r_gain_0 = 3.4804193
+ r_gain_1 = -9.84808379
+ r_gain_10 = -59.6697902
+ r_gain_11 = -10.7717353
+ r_gain_12 = 44.252835
+ r_gain_13 = -9.75317907
+ r_gain_14 = -8.62297508
+ r_gain_15 = -5.22220036
+ r_gain_2 = 21.6287202
+ r_gain_3 = -49.3448249
+ r_gain_4 = 65.2091808
+ r_gain_5 = 34.2323212
+ r_gain_6 = -52.999992
+ r_gain_7 = 42.8626114
+ r_gain_8 = -40.7791596
+ r_gain_9 = 33.5370129
+ r_in = 57.2441933
+ r_inv_0 = 8.11889114
+ r_inv_1 = -17.7255306
+ r_inv_10 = -192.695897
+ r_inv_11 = -2.74605002
+ r_inv_12 = 198.136312
+ r_inv_13 = -8.71464622
+ r_inv_14 = -0.651876268
+ r_inv_15 = 12.6082362
+ r_inv_2 = 10.1776686
+ r_inv_3 = -13.5880818
+ r_inv_4 = -319.911825
+ r_inv_5 = 511.020612
+ r_inv_6 = -315.741875
+ r_inv_7 = 191.602435
+ r_inv_8 = -128.96216
+ r_inv_9 = 113.9801
+ r_loc_0 = 4.05114972
+ r_loc_1 = -11.4565453
+ r_loc_10 = -63.982066
+ r_loc_11 = -11.3238316
+ r_loc_12 = 17.6476369
+ r_loc_13 = -1.46553667
+ r_loc_14 = 0.5338595
+ r_loc_15 = -0.175774023
+ r_loc_2 = 25.1293144
+ r_loc_3 = -57.212225
+ r_loc_4 = 75.1177317
+ r_loc_5 = 40.8008858
+ r_loc_6 = -62.4431164
+ r_loc_7 = 52.8103873
+ r_loc_8 = -47.8127097
+ r_loc_9 = 38.0399333
+ r_out = 37.1646458
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -2.56601483e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 3.61857618e-09
+ vin_dc = 0.600908383
+ vout_dc = 0.370639449

.model bonra_ff_cold bonra
+ a_out = -1.40577533
+ a_x = -1.10757731
+ b1_out = 2.0134657e-11
+ b1_x = 2.72055065e-10
+ b2_out = 1.40723866e-26
+ b2_x = 4.65616036e-20
+ c2_gain = 1.4473727
+ c3_gain = -3.22121916
+ c_in = 6.7448117e-13
+ c_in_series = 6.79770233e-12
+ c_out = 5.71939815e-14
+ d_gain = 0.133260358
+ d_inv = 0.368469017
+ d_loc = -0.0225850894
+ g_in = 0.00914082445
+ k2_gain = 0.0387580101
+ k3_gain = -0.0757746772
+ l_in = 5.69188795e-09
+ m02 = -0.00393889569
+ m03 = -0.0207620855
+ m11 = 0.0175514576
+ m12 = 0.0828783494
+ m20 = -0.0240778188
+ m21 = -0.129452985
+ m30 = -0.0721575516
+ n02 = -0.00642473354
+ n11 = 0.0214037878
+ n20 = 0.0627154836
+ noise_i = 7.33641483e-12
+ noise_v = 5.83421548e-10
+ r_gain_0 = -0.808631956
+ r_gain_1 = 2.2840246
+ r_gain_10 = -16.8425576
+ r_gain_11 = -28.1829681
+ r_gain_12 = 15.2689098
+ r_gain_13 = 14.3579453
+ r_gain_14 = -5.12501166
+ r_gain_15 = -8.93851325
+ r_gain_2 = -5.13877508
+ r_gain_3 = 11.5185087
+ r_gain_4 = -43.4126398
+ r_gain_5 = 102.468314
+ r_gain_6 = -55.7718251
+ r_gain_7 = 26.962842
+ r_gain_8 = -19.0696499
+ r_gain_9 = 9.53188687
+ r_in = 36.3859811
+ r_inv_0 = -14.0501048
+ r_inv_1 = 36.3348345
+ r_inv_10 = 3.35859629
+ r_inv_11 = -105.548816
+ r_inv_12 = 87.945166
+ r_inv_13 = 67.3888481
+ r_inv_14 = -14.6057126
+ r_inv_15 = 12.5802906
+ r_inv_2 = -67.2074549
+ r_inv_3 = 107.049999
+ r_inv_4 = -265.933463
+ r_inv_5 = 169.615459
+ r_inv_6 = 73.8388408
+ r_inv_7 = -78.4895582
+ r_inv_8 = 53.9089606
+ r_inv_9 = -31.6955919
+ r_loc_0 = -0.910609264
+ r_loc_1 = 2.57068671
+ r_loc_10 = -19.9980111
+ r_loc_11 = -26.7838961
+ r_loc_12 = 8.68196925
+ r_loc_13 = 3.72029387
+ r_loc_14 = -0.54381863
+ r_loc_15 = 0.112158353
+ r_loc_2 = -5.77865644
+ r_loc_3 = 12.9393723
+ r_loc_4 = -48.567842
+ r_loc_5 = 114.286481
+ r_loc_6 = -62.326904
+ r_loc_7 = 30.5796507
+ r_loc_8 = -20.3813225
+ r_loc_9 = 11.5668045
+ r_out = 31.0987947
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -5.12747004e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.97109763e-09
+ vin_dc = 0.550657827
+ vout_dc = 0.351150485

.model bonra_ff_hot bonra
+ a_out = -1.57438582
+ a_x = -1.02756309
+ b1_out = 2.77316977e-11
+ b1_x = 4.32630518e-10
+ b2_out = 1.40723866e-26
+ b2_x = 7.85043074e-20
+ c2_gain = 0.755139491
+ c3_gain = -5.429308
+ c_in = 5.44982849e-13
+ c_in_series = 4.69706543e-12
+ c_out = 3.88878553e-14
+ d_gain = 0.116758947
+ d_inv = 0.21229318
+ d_loc = -0.00595750137
+ g_in = 0.00885783604
+ k2_gain = 0.0158960716
+ k3_gain = -0.0806401558
+ l_in = 1.21904304e-08
+ m02 = -0.00224735232
+ m03 = -0.0115037593
+ m11 = 0.00927808749
+ m12 = 0.0483866542
+ m20 = -0.0169398522
+ m21 = -0.0802979528
+ m30 = -0.0436766217
+ n02 = -0.00557150635
+ n11 = 0.0166382772
+ n20 = 0.0532103708
+ noise_i = 7.12329557e-12
+ noise_v = 7.04563688e-10
+ r_gain_0 = 1.20912616
+ r_gain_1 = -3.21754976
+ r_gain_10 = -48.3223667
+ r_gain_11 = -29.0346401
+ r_gain_12 = 46.2387382
+ r_gain_13 = -3.03253197
+ r_gain_14 = -10.7991592
+ r_gain_15 = -5.33591217
+ r_gain_2 = 5.98463283
+ r_gain_3 = -12.3653164
+ r_gain_4 = -12.9468036
+ r_gain_5 = 115.925029
+ r_gain_6 = -96.5715871
+ r_gain_7 = 68.4198372
+ r_gain_8 = -55.566026
+ r_gain_9 = 38.6723825
+ r_in = 66.9169581
+ r_inv_0 = -10.9456948
+ r_inv_1 = 32.2317677
+ r_inv_10 = -94.7389901
+ r_inv_11 = -70.1977889
+ r_inv_12 = 173.38516
+ r_inv_13 = 6.17857532
+ r_inv_14 = -2.00851619
+ r_inv_15 = 12.6301143
+ r_inv_2 = -76.4050687
+ r_inv_3 = 119.953174
+ r_inv_4 = -421.584126
+ r_inv_5 = 483.379353
+ r_inv_6 = -217.147506
+ r_inv_7 = 105.991112
+ r_inv_8 = -62.5486357
+ r_inv_9 = 57.297312
+ r_loc_0 = 1.44904846
+ r_loc_1 = -3.84934634
+ r_loc_10 = -56.6972984
+ r_loc_11 = -26.9947883
+ r_loc_12 = 20.7551582
+ r_loc_13 = -0.209201199
+ r_loc_14 = 0.222001109
+ r_loc_15 = -0.0665412759
+ r_loc_2 = 7.12358938
+ r_loc_3 = -14.6422425
+ r_loc_4 = -16.5723566
+ r_loc_5 = 141.678736
+ r_loc_6 = -118.678983
+ r_loc_7 = 86.7082347
+ r_loc_8 = -68.573645
+ r_loc_9 = 47.5888022
+ r_out = 33.8915129
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -6.04882642e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 3.66203923e-09
+ vin_dc = 0.516412667
+ vout_dc = 0.324406159

.model bonra_ss_hot_bcs bonra
+ a_out = -1.45208463
+ a_x = -1.37063066
+ b1_out = 2.46127778e-11
+ b1_x = 3.92323164e-10
+ b2_out = 1.12186245e-22
+ b2_x = 9.09203695e-20
+ c2_gain = 1.39576214
+ c3_gain = -2.40828668
+ c_in = 4.8908943e-13
+ c_in_series = 7.42506101e-12
+ c_out = 7.883031e-14
+ d_gain = 0.239031735
+ d_inv = -0.231244508
+ d_loc = -0.0257535017
+ g_in = 0.00845269958
+ k2_gain = 0.0300306784
+ k3_gain = -0.042627505
+ l_in = 1.04587976e-08
+ m02 = -0.000987099602
+ m03 = -0.00482378766
+ m11 = 0.00609316335
+ m12 = 0.0254329831
+ m20 = -0.016964963
+ m21 = -0.0486126436
+ m30 = -0.0430574254
+ n02 = -0.00451254811
+ n11 = 0.0101464379
+ n20 = 0.0465460077
+ noise_i = 8.58048661e-12
+ noise_v = 8.23918341e-10
+ r_gain_0 = 2.66322427
+ r_gain_1 = -7.34000641
+ r_gain_10 = -50.059847
+ r_gain_11 = -11.7583808
+ r_gain_12 = 30.4185152
+ r_gain_13 = 2.8919317
+ r_gain_14 = -10.2288057
+ r_gain_15 = -5.70751606
+ r_gain_2 = 15.3272724
+ r_gain_3 = -33.290873
+ r_gain_4 = 33.616431
+ r_gain_5 = 67.2594666
+ r_gain_6 = -78.4059779
+ r_gain_7 = 57.8352003
+ r_gain_8 = -47.2387304
+ r_gain_9 = 32.3032162
+ r_in = 44.8463989
+ r_inv_0 = -5.47258692
+ r_inv_1 = 17.6419621
+ r_inv_10 = -146.262064
+ r_inv_11 = -41.9857119
+ r_inv_12 = 183.453581
+ r_inv_13 = 20.6449662
+ r_inv_14 = -11.6526231
+ r_inv_15 = 14.1206178
+ r_inv_2 = -48.8908744
+ r_inv_3 = 84.8705353
+ r_inv_4 = -386.497218
+ r_inv_5 = 499.738916
+ r_inv_6 = -265.274849
+ r_inv_7 = 143.442
+ r_inv_8 = -90.1290769
+ r_inv_9 = 77.8811752
+ r_loc_0 = 2.99242075
+ r_loc_1 = -8.24421559
+ r_loc_10 = -55.7672859
+ r_loc_11 = -9.68140127
+ r_loc_12 = 12.4980909
+ r_loc_13 = 0.79606878
+ r_loc_14 = -0.290360036
+ r_loc_15 = 0.0878576616
+ r_loc_2 = 17.1963743
+ r_loc_3 = -37.299656
+ r_loc_4 = 37.0556937
+ r_loc_5 = 77.7526927
+ r_loc_6 = -90.7663543
+ r_loc_7 = 69.0833545
+ r_loc_8 = -54.6720839
+ r_loc_9 = 37.6006658
+ r_out = 36.7992645
+ tau_out_hp = 0.000118627091
+ tau_out_zero = -3.88413824e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 2.6532303e-09
+ vin_dc = 0.592084208
+ vout_dc = 0.370634084
