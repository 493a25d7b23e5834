v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=g}
C {opin.sym} -400 30 0 0 {name=p2 lab=rfout}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vbb}
C {ipin.sym} -400 90 0 0 {name=p4 lab=bbn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=g}
T {2.6 pF, corner near 50 MHz with Rbb, bottom plate on g} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 380 0 0 0 {name=Rbb w=0.5u l=84u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l3 sig_type=std_logic lab=bg}
C {lab_pin.sym} 380 30 0 0 {name=l4 sig_type=std_logic lab=vbb}
T {1.2 kohm to vbb, so that the coupling passes less of the 10 MHz ripple on g} 320 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mb l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=bg}
C {lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {follower, 2 mA at 8 uA/um keeps vbb low} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mbs l=0.26u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l9 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 1120 0 0 0 {name=l10 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 1160 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sink, 20x the bbn diode} 1080 50 0 0 0.18 0.18 {}
