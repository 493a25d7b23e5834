v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=x}
C {opin.sym} -400 30 0 0 {name=p2 lab=g}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vloc}
C {ipin.sym} -400 90 0 0 {name=p4 lab=vbg}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mg l=0.13u w=275u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2.7 mA at 10 uA/um, ten times the vbg diode} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 0 0 0 {name=Rg w=5u l=67.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 30 0 0 {name=l6 sig_type=std_logic lab=g}
T {95 ohm, 0.26 V drop, low enough that the stage keeps IIP3 at ff_hot} 320 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 760 0 0 0 {name=Rs w=5u l=14.29u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 760 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 ohm, degenerates the low band} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=Cs model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 1140 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {5.0 pF, zero with Rs near 1.6 GHz, so the gain rises to the band edge} 1080 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=Cc model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l11 sig_type=std_logic lab=gb}
C {lab_pin.sym} 0 270 0 0 {name=l12 sig_type=std_logic lab=x}
T {4 pF from x, bottom plate on x} -60 290 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 240 0 0 {name=Rbg w=0.5u l=62.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 210 0 0 {name=l13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 380 270 0 0 {name=l14 sig_type=std_logic lab=vbg}
T {875 ohm to vbg, corner near 45 MHz, keeps x ripple off the gate and loads x lightly} 320 290 0 0 0.18 0.18 {}
