v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=x}
C {opin.sym} -400 30 0 0 {name=p2 lab=g}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vloc}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mg l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 2.2 mA, gate DC-coupled to x} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 0 0 0 {name=Rg w=5u l=70u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 380 30 0 0 {name=l6 sig_type=std_logic lab=g}
T {98 ohm, about 0.25 V drop} 320 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 760 0 0 0 {name=Rs w=5u l=14u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 760 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {21 ohm, gm Rs near 0.6} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=Cs model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 1140 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {2.6 pF, zero with Rs near 3 GHz} 1080 50 0 0 0.18 0.18 {}
