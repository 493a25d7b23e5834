v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=dac0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=dac1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dac2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=dac3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=fb0}
C {ipin.sym} -400 240 0 0 {name=p9 lab=fb1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=fb2}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vrep}
C {opin.sym} -400 330 0 0 {name=p12 lab=vloc}
C {ipin.sym} -400 360 0 0 {name=p13 lab=vsense}
C {opin.sym} -400 390 0 0 {name=p14 lab=vgp}
C {opin.sym} -400 420 0 0 {name=p15 lab=fbn}
C {opin.sym} -400 450 0 0 {name=p16 lab=vbb}
C {opin.sym} -400 480 0 0 {name=p17 lab=bbn}
C {opin.sym} -400 510 0 0 {name=p18 lab=vbg}
C {ipin.sym} -400 540 0 0 {name=p19 lab=vrsense}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, 50 uA, 2 by 2 um fingers like every mirror unit: with 1 um units the largest DAC step erred by 0.5 LSB at three sigma} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mnpb l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {50 uA into the PMOS bias diode} 320 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=Mpb l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS bias diode, gate referred to vdd} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mdf l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1160 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {IDAC fixed half, 8 units of 5 uA} 1080 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=Md0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l17 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1500 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1540 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {IDAC bit 0, 1 unit} 1460 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Md1 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {IDAC bit 1, 2 units} -60 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=Md2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 210 0 1 {name=l25 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 240 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {IDAC bit 2, 4 units} 320 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=Md3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 210 0 1 {name=l29 sig_type=std_logic lab=d3}
C {lab_pin.sym} 740 240 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 780 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {IDAC bit 3, 8 units} 700 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 240 0 0 {name=Sd0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l33 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 240 0 0 {name=l34 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1160 270 0 1 {name=l35 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1160 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {source switch} 1080 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 240 0 0 {name=Sd1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 210 0 1 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1500 240 0 0 {name=l38 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1540 270 0 1 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1540 240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {source switch} 1460 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Sd2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 480 0 0 {name=l42 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 20 510 0 1 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {source switch} -60 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 0 {name=Sd3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 480 0 0 {name=l46 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 400 510 0 1 {name=l47 sig_type=std_logic lab=d3}
C {lab_pin.sym} 400 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {source switch} 320 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 480 0 0 {name=Mpd l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 510 0 1 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 480 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 450 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {IDAC diode, low density for headroom} 700 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 480 0 0 {name=Mpi l=1u w=920u ng=115 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 510 0 1 {name=l53 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1120 480 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 450 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {IDAC output 7.19x, 3 mA of inverter for NF at ss_hot_bcs, wide to stay saturated at 0.2 V} 1080 530 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 480 0 0 {name=Crep model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l57 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1520 510 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2.4 pF on vrep} 1460 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mff l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l59 sig_type=std_logic lab=pf}
C {lab_pin.sym} -20 720 0 0 {name=l60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l62 sig_type=std_logic lab=vss}
T {follower bias fixed half, 4 units} -60 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=Mf0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 690 0 1 {name=l63 sig_type=std_logic lab=f0}
C {lab_pin.sym} 360 720 0 0 {name=l64 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 750 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 720 0 1 {name=l66 sig_type=std_logic lab=vss}
T {fb bit 0, 1 unit} 320 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 720 0 0 {name=Mf1 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 690 0 1 {name=l67 sig_type=std_logic lab=f1}
C {lab_pin.sym} 740 720 0 0 {name=l68 sig_type=std_logic lab=iref}
C {lab_pin.sym} 780 750 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 720 0 1 {name=l70 sig_type=std_logic lab=vss}
T {fb bit 1, 2 units} 700 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 720 0 0 {name=Mf2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 690 0 1 {name=l71 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1120 720 0 0 {name=l72 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1160 750 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 720 0 1 {name=l74 sig_type=std_logic lab=vss}
T {fb bit 2, 4 units} 1080 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 720 0 0 {name=Sf0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 690 0 1 {name=l75 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1500 720 0 0 {name=l76 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 1540 750 0 1 {name=l77 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1540 720 0 1 {name=l78 sig_type=std_logic lab=vss}
T {source switch} 1460 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Sf1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l79 sig_type=std_logic lab=pf}
C {lab_pin.sym} -20 960 0 0 {name=l80 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 20 990 0 1 {name=l81 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 960 0 1 {name=l82 sig_type=std_logic lab=vss}
T {source switch} -60 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 960 0 0 {name=Sf2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=l83 sig_type=std_logic lab=pf}
C {lab_pin.sym} 360 960 0 0 {name=l84 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 400 990 0 1 {name=l85 sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 960 0 1 {name=l86 sig_type=std_logic lab=vss}
T {source switch} 320 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 960 0 0 {name=Mpf l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 990 0 1 {name=l87 sig_type=std_logic lab=pf}
C {lab_pin.sym} 740 960 0 0 {name=l88 sig_type=std_logic lab=pf}
C {lab_pin.sym} 780 930 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 960 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {follower bias PMOS diode} 700 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 960 0 0 {name=Mpf2 l=1u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 990 0 1 {name=l91 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1120 960 0 0 {name=l92 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1160 930 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 960 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {mirror 9:16 into the fbn diode, 0.56 mA of follower leaves power for the inverter} 1080 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 960 0 0 {name=Mfd l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 930 0 1 {name=l95 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1500 960 0 0 {name=l96 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1540 990 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 960 0 1 {name=l98 sig_type=std_logic lab=vss}
T {fbn diode, length of the sink} 1460 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cfbn model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l99 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 0 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1.35 pF on fbn} -60 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1200 0 0 {name=Mpbb l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1230 0 1 {name=l101 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 360 1200 0 0 {name=l102 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1170 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {100 uA into the bbn diode} 320 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=Mbd l=0.26u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l105 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 740 1200 0 0 {name=l106 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 780 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {bbn diode, length of the sink} 700 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1200 0 0 {name=Cbbn model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l109 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 1140 1230 0 0 {name=l110 sig_type=std_logic lab=vss}
T {1.35 pF on bbn} 1080 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1200 0 0 {name=Mpvb l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1230 0 1 {name=l111 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1500 1200 0 0 {name=l112 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 1170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {50 uA into the vbb stack} 1460 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Mbr l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l115 sig_type=std_logic lab=vbb}
C {lab_pin.sym} -20 1440 0 0 {name=l116 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 20 1470 0 1 {name=l117 sig_type=std_logic lab=lev}
C {lab_pin.sym} 20 1440 0 1 {name=l118 sig_type=std_logic lab=vss}
T {copy of Mb at its current density} -60 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1440 0 0 {name=Mlev l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1410 0 1 {name=l119 sig_type=std_logic lab=lev}
C {lab_pin.sym} 360 1440 0 0 {name=l120 sig_type=std_logic lab=lev}
C {lab_pin.sym} 400 1470 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1440 0 1 {name=l122 sig_type=std_logic lab=vss}
T {level diode, sets rfout near 0.36 V} 320 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1440 0 0 {name=Mpga l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 1 {name=l125 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1120 1440 0 0 {name=l126 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 1410 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1440 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {10 uA into the strong diode} 1080 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1440 0 0 {name=Mga l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1410 0 1 {name=l129 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1500 1440 0 0 {name=l130 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1540 1470 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1440 0 1 {name=l132 sig_type=std_logic lab=vss}
T {strong inversion, long} 1460 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Mgb l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l134 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 1710 0 1 {name=l135 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1680 0 1 {name=l136 sig_type=std_logic lab=vss}
T {weak-inversion follower, narrow so the header keeps 0.18 V at ss_hot} -60 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1680 0 0 {name=Mgs l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1650 0 1 {name=l137 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 360 1680 0 0 {name=l138 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1680 0 1 {name=l140 sig_type=std_logic lab=vss}
T {follower sink, 10 uA} 320 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 1680 0 0 {name=Cvgp model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1650 0 0 {name=l141 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 760 1710 0 0 {name=l142 sig_type=std_logic lab=vss}
T {2.4 pF on vgp} 700 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1680 0 0 {name=Met l=2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1650 0 1 {name=l143 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 1680 0 0 {name=l144 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1160 1710 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1680 0 1 {name=l146 sig_type=std_logic lab=vss}
T {EA tail, 100 uA} 1080 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1680 0 0 {name=Me1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1650 0 1 {name=l147 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1500 1680 0 0 {name=l148 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1540 1710 0 1 {name=l149 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 1680 0 1 {name=l150 sig_type=std_logic lab=vss}
T {EA pair, dense so that it stays saturated} 1460 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=Me2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l151 sig_type=std_logic lab=hg}
C {lab_pin.sym} -20 1920 0 0 {name=l152 sig_type=std_logic lab=vf}
C {lab_pin.sym} 20 1950 0 1 {name=l153 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1920 0 1 {name=l154 sig_type=std_logic lab=vss}
T {EA pair, dense so that it stays saturated} -60 1970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1920 0 0 {name=Me3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1950 0 1 {name=l155 sig_type=std_logic lab=e1}
C {lab_pin.sym} 360 1920 0 0 {name=l156 sig_type=std_logic lab=e1}
C {lab_pin.sym} 400 1890 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1920 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {EA mirror, sparse for low Vsg} 320 1970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1920 0 0 {name=Me4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1950 0 1 {name=l159 sig_type=std_logic lab=hg}
C {lab_pin.sym} 740 1920 0 0 {name=l160 sig_type=std_logic lab=e1}
C {lab_pin.sym} 780 1890 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1920 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {EA mirror output} 700 1970 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1140 1920 0 0 {name=Rlp w=0.5u l=350u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1890 0 0 {name=l163 sig_type=std_logic lab=vrsense}
C {lab_pin.sym} 1140 1950 0 0 {name=l164 sig_type=std_logic lab=vf}
T {4.8 kohm, low-pass on vrep sensed at the replica} 1080 1970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=Mh l=0.4u w=3000u ng=300 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l167 sig_type=std_logic lab=vloc}
C {lab_pin.sym} -20 2160 0 0 {name=l168 sig_type=std_logic lab=hg}
C {lab_pin.sym} 20 2130 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {header, 5.5 mA at 0.15 V or more of Vsd} -60 2210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mpg l=1u w=416u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l175 sig_type=std_logic lab=vbgd}
C {lab_pin.sym} -20 2400 0 0 {name=l176 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2370 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {gain-stage bias, 3.25x the IDAC diode, 8 um fingers like Mpd and Mpi} -60 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 2400 0 0 {name=Rdrop w=0.5u l=57.1u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 2370 0 0 {name=l179 sig_type=std_logic lab=vbgd}
C {lab_pin.sym} 380 2430 0 0 {name=l180 sig_type=std_logic lab=vbg}
T {800 ohm, lifts Mpg's drain toward its diode's, 0.23 V left at ss_hot} 320 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2400 0 0 {name=Mgd l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2370 0 1 {name=l181 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 740 2400 0 0 {name=l182 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 780 2430 0 1 {name=l183 sig_type=std_logic lab=sgd}
C {lab_pin.sym} 780 2400 0 1 {name=l184 sig_type=std_logic lab=vss}
T {1:10 diode copy of Mg} 700 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1140 2400 0 0 {name=Rsd w=0.5u l=12.85u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2370 0 0 {name=l185 sig_type=std_logic lab=sgd}
C {lab_pin.sym} 1140 2430 0 0 {name=l186 sig_type=std_logic lab=vss}
T {10x Rs, less the 20 ohm that its drawn heads and tracks add} 1080 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 2400 0 0 {name=Cvbg model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l187 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1520 2430 0 0 {name=l188 sig_type=std_logic lab=vss}
T {5 pF on vbg} 1460 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=Cvbb1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l189 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 0 2670 0 0 {name=l190 sig_type=std_logic lab=vss}
T {29 pF in four, vbb moves rfout one for one} -60 2690 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 380 2640 0 0 {name=Cvbb2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 380 2610 0 0 {name=l191 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 380 2670 0 0 {name=l192 sig_type=std_logic lab=vss}
T {part 2 of 4, one MIM may not exceed 5625 um2} 320 2690 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 2640 0 0 {name=Cvbb3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 760 2610 0 0 {name=l193 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 760 2670 0 0 {name=l194 sig_type=std_logic lab=vss}
T {part 3 of 4, one MIM may not exceed 5625 um2} 700 2690 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2640 0 0 {name=Cvbb4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2610 0 0 {name=l195 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1140 2670 0 0 {name=l196 sig_type=std_logic lab=vss}
T {part 4 of 4, one MIM may not exceed 5625 um2} 1080 2690 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=Clp1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l197 sig_type=std_logic lab=vf}
C {lab_pin.sym} 0 2910 0 0 {name=l198 sig_type=std_logic lab=vss}
T {29 pF in four, low-pass near 1.1 MHz} -60 2930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 380 2880 0 0 {name=Clp2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 380 2850 0 0 {name=l199 sig_type=std_logic lab=vf}
C {lab_pin.sym} 380 2910 0 0 {name=l200 sig_type=std_logic lab=vss}
T {part 2 of 4, one MIM may not exceed 5625 um2} 320 2930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 2880 0 0 {name=Clp3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 760 2850 0 0 {name=l201 sig_type=std_logic lab=vf}
C {lab_pin.sym} 760 2910 0 0 {name=l202 sig_type=std_logic lab=vss}
T {part 3 of 4, one MIM may not exceed 5625 um2} 700 2930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2880 0 0 {name=Clp4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2850 0 0 {name=l203 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1140 2910 0 0 {name=l204 sig_type=std_logic lab=vss}
T {part 4 of 4, one MIM may not exceed 5625 um2} 1080 2930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 3120 0 0 {name=Cc1 model=cap_cmim w=82u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l205 sig_type=std_logic lab=hg}
C {lab_pin.sym} 0 3150 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {10 pF to vdd in two, gate follows vdd} -60 3170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 380 3120 0 0 {name=Cc2 model=cap_cmim w=82u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 380 3090 0 0 {name=l207 sig_type=std_logic lab=hg}
C {lab_pin.sym} 380 3150 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {part 2 of 2, one MIM may not exceed 5625 um2} 320 3170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 3360 0 0 {name=Cloc1 model=cap_cmim w=80u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l209 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 0 3390 0 0 {name=l210 sig_type=std_logic lab=vss}
T {38 pF on vloc in five, for the second pole} -60 3410 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 380 3360 0 0 {name=Cloc2 model=cap_cmim w=80u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 380 3330 0 0 {name=l211 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 3390 0 0 {name=l212 sig_type=std_logic lab=vss}
T {part 2 of 5, one MIM may not exceed 5625 um2} 320 3410 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 3360 0 0 {name=Cloc3 model=cap_cmim w=80u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 760 3330 0 0 {name=l213 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 760 3390 0 0 {name=l214 sig_type=std_logic lab=vss}
T {part 3 of 5, one MIM may not exceed 5625 um2} 700 3410 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 3360 0 0 {name=Cloc4 model=cap_cmim w=80u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3330 0 0 {name=l215 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 1140 3390 0 0 {name=l216 sig_type=std_logic lab=vss}
T {part 4 of 5, one MIM may not exceed 5625 um2} 1080 3410 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 3360 0 0 {name=Cloc5 model=cap_cmim w=80u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3330 0 0 {name=l217 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 1520 3390 0 0 {name=l218 sig_type=std_logic lab=vss}
T {part 5 of 5, one MIM may not exceed 5625 um2} 1460 3410 0 0 0.18 0.18 {}
