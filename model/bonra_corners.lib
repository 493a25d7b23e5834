* bonra Verilog-A model cards, one per corner
* Written by scripts/model_library.py from `signoff sim signoff/bonra.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_bcs -j 6 --out build/model_library`,
* with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic. Do not edit by hand.

.model bonra_tt bonra
+ a_gate = 0.613317917
+ a_gate2 = 0.274904189
+ a_out = -1.21318653
+ a_x = -2.57587494
+ b1_out = 3.70854515e-11
+ b1_x = 4.86214083e-10
+ b2_out = 6.61111807e-22
+ b2_x = 5.91999064e-20
+ c2_gain = 1.69695385
+ c3_gain = -2.82750254
+ c_in = 5.33218918e-13
+ c_in_series = 6.27740438e-12
+ c_out = 1.23877923e-13
+ d_gain = -0.124033193
+ d_inv = -0.651501015
+ d_loc = -0.0411115123
+ f_res = 8912509.38
+ g_in = 0.00961948012
+ k2_gain = 0.0384109767
+ k3_gain = -0.055405403
+ l_in = 8.42766196e-09
+ m02 = -0.0045911109
+ m03 = -0.0210705877
+ m11 = 0.0176025638
+ m12 = 0.0804181908
+ m20 = -0.0305802059
+ m21 = -0.114305205
+ m30 = -0.0170590223
+ n02 = -0.0129951004
+ n11 = 0.0230162187
+ n20 = 0.050719023
+ noise_i = 6.97589927e-12
+ noise_v = 6.47735893e-10
+ q_res = 0.8
+ r_gain_0 = 0.0160842615
+ r_gain_1 = -0.0134279533
+ r_gain_10 = -20.1188113
+ r_gain_11 = -11.0702722
+ r_gain_12 = 13.2978062
+ r_gain_13 = 17.4176727
+ r_gain_14 = -16.6252817
+ r_gain_15 = -2.35967444
+ r_gain_2 = -0.12473398
+ r_gain_3 = -2.20011947
+ r_gain_4 = 7.35115187
+ r_gain_5 = -42.7984708
+ r_gain_6 = -128.439719
+ r_gain_7 = 78.5931274
+ r_gain_8 = -25.3741511
+ r_gain_9 = -3.5200859
+ r_in = 69.5584173
+ r_inv_0 = -1.30620963
+ r_inv_1 = 3.53955587
+ r_inv_10 = -17.4737769
+ r_inv_11 = -27.9814549
+ r_inv_12 = 28.3969514
+ r_inv_13 = 76.1877717
+ r_inv_14 = -19.0971897
+ r_inv_15 = 17.8825144
+ r_inv_2 = -5.95365256
+ r_inv_3 = -28.8501014
+ r_inv_4 = 25.6735608
+ r_inv_5 = -74.427033
+ r_inv_6 = -1.71277425
+ r_inv_7 = -49.1157541
+ r_inv_8 = 26.5406996
+ r_inv_9 = -9.27469527
+ r_loc_0 = -0.0353118671
+ r_loc_1 = 0.132148995
+ r_loc_10 = -29.8883939
+ r_loc_11 = -4.10631024
+ r_loc_12 = 1.28986085
+ r_loc_13 = 4.47880969
+ r_loc_14 = -0.776902795
+ r_loc_15 = 0.216190251
+ r_loc_2 = -0.465177325
+ r_loc_3 = -1.73426075
+ r_loc_4 = 6.20887271
+ r_loc_5 = -39.6923772
+ r_loc_6 = -159.901046
+ r_loc_7 = 97.8646022
+ r_loc_8 = -35.9716983
+ r_loc_9 = 2.03475295
+ r_out = 34.1993021
+ ra_gain = 135.195523
+ ra_inv = 91.1796458
+ ra_loc = 159.363867
+ rb_gain = -30.1915116
+ rb_inv = 235.047342
+ rb_loc = -25.2773772
+ tau_gate = 6.43655705e-09
+ tau_gate2 = 9.89764971e-10
+ tau_out_hp = 2.93185213e-09
+ tau_out_zero = 9.13434789e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.2151846e-09
+ vin_dc = 0.604540743
+ vout_dc = 0.363813048

.model bonra_ss_cold bonra
+ a_gate = 0.591614635
+ a_gate2 = 0.308280255
+ a_out = -1.14218008
+ a_x = -2.61132225
+ b1_out = 3.41830578e-11
+ b1_x = 4.46900148e-10
+ b2_out = 6.01687435e-22
+ b2_x = 5.2540077e-20
+ c2_gain = 2.10266468
+ c3_gain = -2.85839906
+ c_in = 5.29481969e-13
+ c_in_series = 8.39451147e-12
+ c_out = 1.35373492e-13
+ d_gain = 0.184495532
+ d_inv = -0.0204192587
+ d_loc = -0.00704385722
+ f_res = 8912509.38
+ g_in = 0.0101256128
+ k2_gain = 0.053056374
+ k3_gain = -0.0677695516
+ l_in = 6.26817339e-09
+ m02 = -0.00413941168
+ m03 = -0.0193171837
+ m11 = 0.0189636328
+ m12 = 0.0804908696
+ m20 = -0.0316401538
+ m21 = -0.118793101
+ m30 = -0.0105613858
+ n02 = -0.0115152883
+ n11 = 0.021203931
+ n20 = 0.0546563838
+ noise_i = 7.05016305e-12
+ noise_v = 6.11964918e-10
+ q_res = 1
+ r_gain_0 = -0.178314902
+ r_gain_1 = 0.487550862
+ r_gain_10 = -18.2715133
+ r_gain_11 = -1.93537933
+ r_gain_12 = -0.639365288
+ r_gain_13 = 22.0669024
+ r_gain_14 = -12.0258067
+ r_gain_15 = -5.14922376
+ r_gain_2 = -1.01721944
+ r_gain_3 = 0.469007383
+ r_gain_4 = -1.51284896
+ r_gain_5 = 1.88484924
+ r_gain_6 = -107.914466
+ r_gain_7 = 45.3567367
+ r_gain_8 = -14.6515104
+ r_gain_9 = -5.98339377
+ r_in = 53.6601833
+ r_inv_0 = -0.0196476386
+ r_inv_1 = -0.196424313
+ r_inv_10 = -23.1282432
+ r_inv_11 = -6.20434425
+ r_inv_12 = -7.42990864
+ r_inv_13 = 85.2597597
+ r_inv_14 = -11.7828223
+ r_inv_15 = 13.3701765
+ r_inv_2 = 2.56226214
+ r_inv_3 = -31.2490156
+ r_inv_4 = 27.3386055
+ r_inv_5 = -61.2264684
+ r_inv_6 = 43.1833237
+ r_inv_7 = -44.9919119
+ r_inv_8 = 17.9804721
+ r_inv_9 = -2.82979929
+ r_loc_0 = -0.207430582
+ r_loc_1 = 0.566447095
+ r_loc_10 = -20.4299246
+ r_loc_11 = -1.97161245
+ r_loc_12 = -0.300099709
+ r_loc_13 = 3.23734103
+ r_loc_14 = -0.0664846718
+ r_loc_15 = -0.0234156467
+ r_loc_2 = -1.18289675
+ r_loc_3 = 0.666682158
+ r_loc_4 = -1.94297237
+ r_loc_5 = 3.26975267
+ r_loc_6 = -116.177206
+ r_loc_7 = 48.3907182
+ r_loc_8 = -15.5055558
+ r_loc_9 = -7.22680096
+ r_out = 33.4719541
+ ra_gain = 97.6521913
+ ra_inv = 34.8412384
+ ra_loc = 107.632859
+ rb_gain = -28.4895092
+ rb_inv = 182.874145
+ rb_loc = -27.2238221
+ tau_gate = 5.87145757e-09
+ tau_gate2 = 8.66601005e-10
+ tau_out_hp = 2.60000555e-09
+ tau_out_zero = 9.97982313e-12
+ tau_x_hp = 0.00011862709
+ tau_x_zero = 1.02334233e-09
+ vin_dc = 0.662503193
+ vout_dc = 0.391958607

.model bonra_ss_hot bonra
+ a_gate = 0.644920576
+ a_gate2 = 0.252108465
+ a_out = -1.34845073
+ a_x = -2.76494817
+ b1_out = 4.52514597e-11
+ b1_x = 6.07199505e-10
+ b2_out = 1.04310572e-21
+ b2_x = 9.39785119e-20
+ c2_gain = 1.74237113
+ c3_gain = -3.13204393
+ c_in = 4.8905127e-13
+ c_in_series = 6.42433602e-12
+ c_out = 1.35552411e-13
+ d_gain = 0.103955974
+ d_inv = -1.13707859
+ d_loc = -0.0604418023
+ f_res = 5623413.25
+ g_in = 0.00825127374
+ k2_gain = 0.0370793486
+ k3_gain = -0.054805308
+ l_in = 1.30466703e-08
+ m02 = -0.00215028928
+ m03 = -0.00949097908
+ m11 = 0.00986223582
+ m12 = 0.0418987556
+ m20 = -0.0216393537
+ m21 = -0.0652893114
+ m30 = -0.00309460031
+ n02 = -0.0133349943
+ n11 = 0.0151871543
+ n20 = 0.0445135724
+ noise_i = 7.2154836e-12
+ noise_v = 7.63868356e-10
+ q_res = 0.8
+ r_gain_0 = -0.594077231
+ r_gain_1 = 1.7343729
+ r_gain_10 = -23.0345426
+ r_gain_11 = -16.2488588
+ r_gain_12 = 39.417954
+ r_gain_13 = -7.02744492
+ r_gain_14 = -10.6517667
+ r_gain_15 = -2.6320248
+ r_gain_2 = -4.49125661
+ r_gain_3 = 12.5662491
+ r_gain_4 = -43.5745763
+ r_gain_5 = 47.4239485
+ r_gain_6 = -107.028297
+ r_gain_7 = 24.1756761
+ r_gain_8 = -9.34160005
+ r_gain_9 = -9.71829215
+ r_in = 81.6411289
+ r_inv_0 = -3.29230597
+ r_inv_1 = 10.3216921
+ r_inv_10 = -13.8835388
+ r_inv_11 = -62.9553724
+ r_inv_12 = 124.199933
+ r_inv_13 = 32.448968
+ r_inv_14 = -12.6551966
+ r_inv_15 = 17.7752643
+ r_inv_2 = -30.5521566
+ r_inv_3 = 0.944210729
+ r_inv_4 = 32.2716451
+ r_inv_5 = -317.426627
+ r_inv_6 = 277.461702
+ r_inv_7 = -110.661172
+ r_inv_8 = 58.1456687
+ r_inv_9 = -32.7686659
+ r_loc_0 = -0.736100612
+ r_loc_1 = 2.1429235
+ r_loc_10 = -33.716222
+ r_loc_11 = -6.17373207
+ r_loc_12 = 6.90956343
+ r_loc_13 = 2.94777515
+ r_loc_14 = -0.971508459
+ r_loc_15 = 0.324943383
+ r_loc_2 = -5.51628544
+ r_loc_3 = 15.3625389
+ r_loc_4 = -52.6824421
+ r_loc_5 = 63.6829063
+ r_loc_6 = -128.914194
+ r_loc_7 = 32.8990775
+ r_loc_8 = -16.9446193
+ r_loc_9 = -4.90585094
+ r_out = 37.2389918
+ ra_gain = 106.491668
+ ra_inv = 70.6127237
+ ra_loc = 123.535872
+ rb_gain = 14.5635668
+ rb_inv = 175.439984
+ rb_loc = 22.1890855
+ tau_gate = 8.52541604e-09
+ tau_gate2 = 1.36860613e-09
+ tau_out_hp = 3.36983936e-09
+ tau_out_zero = 1.40671176e-11
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 1.57576327e-09
+ vin_dc = 0.621532236
+ vout_dc = 0.370521327

.model bonra_ff_cold bonra
+ a_gate = 0.585825394
+ a_gate2 = 0.291280476
+ a_out = -1.0999118
+ a_x = -2.48175742
+ b1_out = 3.01533978e-11
+ b1_x = 3.78542914e-10
+ b2_out = 4.03160856e-22
+ b2_x = 3.68682669e-20
+ c2_gain = 1.65516044
+ c3_gain = -3.05568667
+ c_in = 6.33684118e-13
+ c_in_series = 7.48739194e-12
+ c_out = 1.2105169e-13
+ d_gain = 0.253252352
+ d_inv = 0.659505573
+ d_loc = 0.00681502393
+ f_res = 12589254.1
+ g_in = 0.00932708954
+ k2_gain = 0.0416590333
+ k3_gain = -0.0679571789
+ l_in = 4.61568304e-09
+ m02 = -0.00791641898
+ m03 = -0.03850557
+ m11 = 0.0273693612
+ m12 = 0.132108252
+ m20 = -0.0340989622
+ m21 = -0.171698202
+ m30 = -0.0262149577
+ n02 = -0.0142623128
+ n11 = 0.0320972983
+ n20 = 0.0596218226
+ noise_i = 6.51818484e-12
+ noise_v = 5.57113438e-10
+ q_res = 1
+ r_gain_0 = 0.309269145
+ r_gain_1 = -0.839588282
+ r_gain_10 = -21.4323784
+ r_gain_11 = -2.82682818
+ r_gain_12 = -3.97331634
+ r_gain_13 = 22.4710547
+ r_gain_14 = -8.04882735
+ r_gain_15 = -7.11521085
+ r_gain_2 = 1.84147564
+ r_gain_3 = -5.75861768
+ r_gain_4 = 12.1836727
+ r_gain_5 = -39.4278343
+ r_gain_6 = -6.61689791
+ r_gain_7 = 31.7406261
+ r_gain_8 = -18.2711347
+ r_gain_9 = 1.68698498
+ r_in = 53.3479142
+ r_inv_0 = 0.920489376
+ r_inv_1 = -2.76285025
+ r_inv_10 = -24.9032653
+ r_inv_11 = -2.56616007
+ r_inv_12 = -15.146792
+ r_inv_13 = 67.4613972
+ r_inv_14 = 0.456431467
+ r_inv_15 = 10.1835555
+ r_inv_2 = 7.60199575
+ r_inv_3 = -29.6722175
+ r_inv_4 = 2.99197253
+ r_inv_5 = 3.13893302
+ r_inv_6 = -145.638356
+ r_inv_7 = 80.6160432
+ r_inv_8 = -27.9507193
+ r_inv_9 = 19.9204984
+ r_loc_0 = 0.336758439
+ r_loc_1 = -0.914457308
+ r_loc_10 = -22.5786817
+ r_loc_11 = -5.53706437
+ r_loc_12 = -0.513383243
+ r_loc_13 = 3.39157025
+ r_loc_14 = 0.406895537
+ r_loc_15 = -0.140530402
+ r_loc_2 = 2.0065081
+ r_loc_3 = -6.3206237
+ r_loc_4 = 13.3799577
+ r_loc_5 = -42.7521144
+ r_loc_6 = -8.12592986
+ r_loc_7 = 34.6255988
+ r_loc_8 = -18.8492022
+ r_loc_9 = -0.199439518
+ r_out = 31.0342797
+ ra_gain = 43.2389812
+ ra_inv = 84.7064726
+ ra_loc = 51.1293536
+ rb_gain = -71.5585028
+ rb_inv = 147.475638
+ rb_loc = -75.3528069
+ tau_gate = 4.76831675e-09
+ tau_gate2 = 6.96217709e-10
+ tau_out_hp = 2.25675145e-09
+ tau_out_zero = 5.20011413e-12
+ tau_x_hp = 0.000118627091
+ tau_x_zero = 8.71130687e-10
+ vin_dc = 0.580782428
+ vout_dc = 0.35110013

.model bonra_ff_hot bonra
+ a_gate = 0.633188002
+ a_gate2 = 0.241722089
+ a_out = -1.24674349
+ a_x = -2.57144919
+ b1_out = 3.81021202e-11
+ b1_x = 5.37790974e-10
+ b2_out = 6.04932832e-22
+ b2_x = 6.66337663e-20
+ c2_gain = 1.07687349
+ c3_gain = -6.49577912
+ c_in = 5.43177082e-13
+ c_in_series = 4.58488142e-12
+ c_out = 1.14825974e-13
+ d_gain = -0.127279624
+ d_inv = -0.74810129
+ d_loc = -0.0223473799
+ f_res = 10000000
+ g_in = 0.00915714175
+ k2_gain = 0.0233240051
+ k3_gain = -0.106045768
+ l_in = 1.1318408e-08
+ m02 = -0.00398792634
+ m03 = -0.0187547469
+ m11 = 0.0139262985
+ m12 = 0.0701894472
+ m20 = -0.0211021961
+ m21 = -0.101658283
+ m30 = -0.0154495263
+ n02 = -0.0114980179
+ n11 = 0.0217479772
+ n20 = 0.0519117387
+ noise_i = 6.65139463e-12
+ noise_v = 6.85961154e-10
+ q_res = 0.8
+ r_gain_0 = -0.313385754
+ r_gain_1 = 0.918814815
+ r_gain_10 = -14.3801537
+ r_gain_11 = -26.0451971
+ r_gain_12 = 36.1630489
+ r_gain_13 = 1.53221821
+ r_gain_14 = -13.1738042
+ r_gain_15 = -2.37555018
+ r_gain_2 = -2.44269003
+ r_gain_3 = 2.63699976
+ r_gain_4 = -2.13067745
+ r_gain_5 = -108.594219
+ r_gain_6 = 225.475121
+ r_gain_7 = -84.4286372
+ r_gain_8 = 23.6462457
+ r_gain_9 = -21.7262583
+ r_in = 93.0022168
+ r_inv_0 = -1.65505454
+ r_inv_1 = 5.17711992
+ r_inv_10 = -19.9942973
+ r_inv_11 = -42.3905741
+ r_inv_12 = 66.1312602
+ r_inv_13 = 56.6621481
+ r_inv_14 = -17.2212559
+ r_inv_15 = 18.5291035
+ r_inv_2 = -13.0298501
+ r_inv_3 = -34.4872472
+ r_inv_4 = 62.6800939
+ r_inv_5 = -300.706292
+ r_inv_6 = 169.583699
+ r_inv_7 = -27.0722511
+ r_inv_8 = 13.2559959
+ r_inv_9 = -2.01022568
+ r_loc_0 = -0.390029345
+ r_loc_1 = 1.14266124
+ r_loc_10 = -29.029721
+ r_loc_11 = -14.73505
+ r_loc_12 = 8.21917808
+ r_loc_13 = 3.42743554
+ r_loc_14 = -0.449294312
+ r_loc_15 = 0.0921267638
+ r_loc_2 = -3.03371431
+ r_loc_3 = 3.40236917
+ r_loc_4 = -2.99620497
+ r_loc_5 = -125.80192
+ r_loc_6 = 251.925206
+ r_loc_7 = -84.3801111
+ r_loc_8 = 15.3250005
+ r_loc_9 = -14.9578744
+ r_out = 33.9349699
+ ra_gain = -15.4801684
+ ra_inv = 99.700165
+ ra_loc = -8.75422403
+ rb_gain = -124.907529
+ rb_inv = 121.646668
+ rb_loc = -142.162291
+ tau_gate = 7.07064265e-09
+ tau_gate2 = 1.09773976e-09
+ tau_out_hp = 3.28962409e-09
+ tau_out_zero = 5.84360278e-12
+ tau_x_hp = 0.000118627084
+ tau_x_zero = 1.43630342e-09
+ vin_dc = 0.539084644
+ vout_dc = 0.324352562

.model bonra_ss_hot_bcs bonra
+ a_gate = 0.617942371
+ a_gate2 = 0.282320574
+ a_out = -1.21287584
+ a_x = -2.80796124
+ b1_out = 3.99868719e-11
+ b1_x = 5.30034283e-10
+ b2_out = 8.19775548e-22
+ b2_x = 7.61302489e-20
+ c2_gain = 1.74343436
+ c3_gain = -2.37938903
+ c_in = 4.91004939e-13
+ c_in_series = 7.49942299e-12
+ c_out = 1.44603255e-13
+ d_gain = -0.061481148
+ d_inv = -1.25184326
+ d_loc = -0.0550024597
+ f_res = 6309573.44
+ g_in = 0.00879005549
+ k2_gain = 0.0384979105
+ k3_gain = -0.0429031958
+ l_in = 9.92484175e-09
+ m02 = -0.00198072598
+ m03 = -0.00886217163
+ m11 = 0.00934003308
+ m12 = 0.0397871475
+ m20 = -0.0210326634
+ m21 = -0.0633893945
+ m30 = -0.00894975615
+ n02 = -0.0103686825
+ n11 = 0.0136420169
+ n20 = 0.0452575532
+ noise_i = 8.02890277e-12
+ noise_v = 7.92302295e-10
+ q_res = 0.8
+ r_gain_0 = 0.550062866
+ r_gain_1 = -1.50802304
+ r_gain_10 = -17.6105909
+ r_gain_11 = -12.4236819
+ r_gain_12 = 21.0913533
+ r_gain_13 = 10.621714
+ r_gain_14 = -16.1382807
+ r_gain_15 = -1.9113227
+ r_gain_2 = 3.1327976
+ r_gain_3 = -9.88656065
+ r_gain_4 = 39.7383301
+ r_gain_5 = -170.439251
+ r_gain_6 = -5.63176883
+ r_gain_7 = 17.9736942
+ r_gain_8 = -9.88639878
+ r_gain_9 = -10.1068835
+ r_in = 67.3268775
+ r_inv_0 = -1.67038531
+ r_inv_1 = 5.1199066
+ r_inv_10 = -26.428451
+ r_inv_11 = -37.8695256
+ r_inv_12 = 64.6051245
+ r_inv_13 = 71.6158801
+ r_inv_14 = -23.7402276
+ r_inv_15 = 19.6745401
+ r_inv_2 = -12.8578731
+ r_inv_3 = -20.5402182
+ r_inv_4 = 14.1371891
+ r_inv_5 = 72.4475642
+ r_inv_6 = -128.660284
+ r_inv_7 = 19.4616245
+ r_inv_8 = 4.37286707
+ r_inv_9 = -3.54013451
+ r_loc_0 = 0.568066589
+ r_loc_1 = -1.55311403
+ r_loc_10 = -27.819438
+ r_loc_11 = -3.43310974
+ r_loc_12 = 2.74777636
+ r_loc_13 = 3.83299913
+ r_loc_14 = -0.995810474
+ r_loc_15 = 0.304586668
+ r_loc_2 = 3.18995758
+ r_loc_3 = -10.2534302
+ r_loc_4 = 41.8227223
+ r_loc_5 = -178.664089
+ r_loc_6 = -21.6126094
+ r_loc_7 = 30.1875493
+ r_loc_8 = -19.182539
+ r_loc_9 = -4.47957411
+ r_out = 36.8799123
+ ra_gain = 160.294018
+ ra_inv = 25.3681524
+ ra_loc = 182.904435
+ rb_gain = -3.40147006
+ rb_inv = 283.695378
+ rb_loc = 3.85862377
+ tau_gate = 7.35636659e-09
+ tau_gate2 = 1.13507209e-09
+ tau_out_hp = 3.12316209e-09
+ tau_out_zero = 1.16855758e-11
+ tau_x_hp = 0.00011862709
+ tau_x_zero = 1.23527593e-09
+ vin_dc = 0.616887353
+ vout_dc = 0.370514911
