v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rfin}
C {opin.sym} -400 30 0 0 {name=p2 lab=x}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vloc}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vrep}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vgp}
C {ipin.sym} -400 150 0 0 {name=p6 lab=fbn}
C {ipin.sym} -400 180 0 0 {name=p8 lab=vbg}
C {iopin.sym} -400 210 0 0 {name=p7 lab=vss}
C {opin.sym} -400 240 0 0 {name=p9 lab=vsense}
C {opin.sym} -400 270 0 0 {name=p10 lab=vrsense}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1.6 mA at 16 uA/um, gm/Id near 11} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=Mp1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=vloc}
T {shares Mn1 current at 8 uA/um} 320 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Cp model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l9 sig_type=std_logic lab=gp}
C {lab_pin.sym} 760 30 0 0 {name=l10 sig_type=std_logic lab=rfin}
T {5 pF, Mp1 gate follows rfin above 20 MHz, bottom plate on rfin} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1140 0 0 0 {name=Rgp w=0.5u l=700u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1140 30 0 0 {name=l12 sig_type=std_logic lab=vgp}
T {9.6 kohm, Cp corner at 3 MHz} 1080 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1520 0 0 0 {name=Rb w=0.5u l=315u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 30 0 0 {name=l14 sig_type=std_logic lab=rfin}
T {4.4 kohm, self-bias, its noise at the input less than at 2.9 kohm, under 5 kohm for start-up} 1460 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=Cg model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l15 sig_type=std_logic lab=gf}
C {lab_pin.sym} 0 270 0 0 {name=l16 sig_type=std_logic lab=x}
T {1.9 pF, couples x to the follower gate, bottom plate on x} -60 290 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 240 0 0 {name=Rgf w=0.5u l=700u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 210 0 0 {name=l17 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 270 0 0 {name=l18 sig_type=std_logic lab=gf}
T {9.6 kohm, Cg corner at 9 MHz} 320 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=Mf l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 210 0 1 {name=l19 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 740 240 0 0 {name=l20 sig_type=std_logic lab=gf}
C {lab_pin.sym} 780 270 0 1 {name=l21 sig_type=std_logic lab=fs}
C {lab_pin.sym} 780 240 0 1 {name=l22 sig_type=std_logic lab=vss}
T {follower, 1 mA at 12 uA/um, wide so that fs keeps the sink saturated} 700 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 240 0 0 {name=Mfs l=0.26u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l23 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1120 240 0 0 {name=l24 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1160 270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 240 0 1 {name=l26 sig_type=std_logic lab=vss}
T {sink, 24x the fbn diode, 0.1 V above saturation at ff_cold} 1080 290 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1520 240 0 0 {name=Rf w=2u l=60u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 210 0 0 {name=l27 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1520 270 0 0 {name=l28 sig_type=std_logic lab=fcf}
T {210 ohm, sets the real part of Zin} 1460 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cf1 model=cap_cmim w=84u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l29 sig_type=std_logic lab=fcf}
C {lab_pin.sym} 0 510 0 0 {name=l30 sig_type=std_logic lab=rfin}
T {half of 10.6 pF, which keeps Zin resistive at 0.5 GHz} -60 530 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 720 0 0 {name=Cf2 model=cap_cmim w=84u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l53 sig_type=std_logic lab=fcf}
C {lab_pin.sym} 1520 750 0 0 {name=l54 sig_type=std_logic lab=rfin}
T {other half, one MIM may not exceed 5625 um2} 1460 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 0 {name=Mn1r l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l31 sig_type=std_logic lab=xr}
C {lab_pin.sym} 360 480 0 0 {name=l32 sig_type=std_logic lab=xr}
C {lab_pin.sym} 400 510 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 480 0 1 {name=l34 sig_type=std_logic lab=vss}
T {replica 1:10 of Mn1, diode as Mn1 is at DC} 320 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 480 0 0 {name=Mp1r l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 510 0 1 {name=l35 sig_type=std_logic lab=xr}
C {lab_pin.sym} 740 480 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 780 450 0 1 {name=l37 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 780 480 0 1 {name=l38 sig_type=std_logic lab=vloc}
T {replica 1:10 of Mp1, well shared with Mp1} 700 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 480 0 0 {name=Mgr l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=l39 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1120 480 0 0 {name=l40 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1160 510 0 1 {name=l41 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1160 480 0 1 {name=l42 sig_type=std_logic lab=vss}
T {replica 1:10 of Mg, mirrors the vbg diode} 1080 530 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1520 480 0 0 {name=Rgr w=0.5u l=67.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 450 0 0 {name=l43 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1520 510 0 0 {name=l44 sig_type=std_logic lab=gr}
T {10x Rg} 1460 530 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 0 720 0 0 {name=Rsr w=0.5u l=14.29u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l45 sig_type=std_logic lab=sr}
C {lab_pin.sym} 0 750 0 0 {name=l46 sig_type=std_logic lab=vss}
T {10x Rs} -60 770 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 720 0 0 {name=Rsense w=0.5u l=10u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 690 0 0 {name=l47 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 750 0 0 {name=l48 sig_type=std_logic lab=vsense}
T {140 ohm, carries no current, takes vloc at the Mp1 sources to the error amplifier} 320 770 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 720 0 0 {name=Cdec1 model=cap_cmim w=66u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 760 690 0 0 {name=l55 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 760 750 0 0 {name=l56 sig_type=std_logic lab=vss}
T {5.8 pF of the 10 pF on vloc, under Cf, bottom plate on vss} 700 770 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 720 0 0 {name=Cdec2 model=cap_cmim w=41u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l57 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 1140 750 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2.9 pF, left of the rows, bottom plate on vss} 1080 770 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cdec3 model=cap_cmim w=19u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l59 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 0 990 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.0 pF, beside Cg, bottom plate on vss} -60 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 380 960 0 0 {name=Cdec4 model=cap_cmim w=14u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l61 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 990 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.4 pF, right of the gap under Cf, bottom plate on vss} 320 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 760 960 0 0 {name=Rrsense w=0.5u l=10u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 930 0 0 {name=l63 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 760 990 0 0 {name=l64 sig_type=std_logic lab=vrsense}
T {140 ohm, carries no current, takes vrep at the Mp1r sources to the error amplifier} 700 1010 0 0 0.18 0.18 {}
