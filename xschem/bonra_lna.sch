v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rfin}
C {opin.sym} -400 30 0 0 {name=p2 lab=rfout}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p5 lab=iref}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dac0}
C {ipin.sym} -400 180 0 0 {name=p7 lab=dac1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=dac2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=dac3}
C {ipin.sym} -400 270 0 0 {name=p10 lab=fb0}
C {ipin.sym} -400 300 0 0 {name=p11 lab=fb1}
C {ipin.sym} -400 330 0 0 {name=p12 lab=fb2}
C {lna_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -140 -20 0 0 {name=l3 sig_type=std_logic lab=vloc}
C {lab_pin.sym} -140 0 0 0 {name=l4 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 140 -30 0 1 {name=l5 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 140 -10 0 1 {name=l6 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 140 10 0 1 {name=l45 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 140 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 50 0 1 {name=l48 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 140 70 0 1 {name=l49 sig_type=std_logic lab=vrsense}
T {input stage, feedback and replica} -60 90 0 0 0.18 0.18 {}
C {lna_gain.sym} 380 0 0 0 {name=xgain}
C {lab_pin.sym} 240 -20 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 520 -10 0 1 {name=l10 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 520 10 0 1 {name=l46 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=vss}
T {peaking gain stage} 320 50 0 0 0.18 0.18 {}
C {lna_buffer.sym} 760 0 0 0 {name=xbuf}
C {lab_pin.sym} 620 -40 0 0 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 -20 0 0 {name=l13 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 900 -20 0 1 {name=l15 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 20 0 1 {name=l17 sig_type=std_logic lab=vss}
T {output follower} 700 50 0 0 0.18 0.18 {}
C {lna_dac.sym} 1140 0 0 0 {name=xdac}
C {lab_pin.sym} 1000 -160 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -140 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -120 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1000 -100 0 0 {name=l21 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1000 -80 0 0 {name=l22 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1000 -60 0 0 {name=l23 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1000 -40 0 0 {name=l24 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1000 -20 0 0 {name=l25 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 1000 0 0 0 {name=l26 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1280 -80 0 1 {name=l27 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1280 -60 0 1 {name=l28 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1280 -40 0 1 {name=l29 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 1280 -20 0 1 {name=l30 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1280 0 0 1 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1280 20 0 1 {name=l32 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1280 40 0 1 {name=l33 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1280 60 0 1 {name=l34 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 1280 80 0 1 {name=l47 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1280 100 0 1 {name=l50 sig_type=std_logic lab=vrsense}
T {bias, IDAC, EA and header, vloc sensed at the core} 1080 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1520 0 0 0 {name=Wrfin model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l35 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1520 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {pad to the core, 150 um at 0.07 fF/um} 1460 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=Wx model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 270 0 0 {name=l38 sig_type=std_logic lab=vss}
T {core to the gain stage, 150 um} -60 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 380 240 0 0 {name=Wg model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l39 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 270 0 0 {name=l40 sig_type=std_logic lab=vss}
T {gain stage to the buffer, 80 um} 320 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 760 240 0 0 {name=Wout model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 760 210 0 0 {name=l41 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 760 270 0 0 {name=l42 sig_type=std_logic lab=vss}
T {buffer to the IP edge, 100 um} 700 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1140 240 0 0 {name=Wloc model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1140 210 0 0 {name=l43 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 1140 270 0 0 {name=l44 sig_type=std_logic lab=vss}
T {rail from lna_dac to the core and gain stage, 700 um} 1080 290 0 0 0.18 0.18 {}
