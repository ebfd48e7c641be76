v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {iref_steer: drawn by tools/spice2sch.py from xschem/src/iref_steer.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {16 NMOS units sink Iref from RS when RP is high} -200 -290 0 0 0.4 0.4 {}
T {RS and DUMP sit at VLOOP} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=RS}
C {iopin.sym} -200 120 0 0 {name=p4 lab=DUMP}
C {ipin.sym} -200 160 0 0 {name=p5 lab=RP}
C {ipin.sym} -200 200 0 0 {name=p6 lab=RPB}
C {ipin.sym} -200 240 0 0 {name=p7 lab=RN}
C {ipin.sym} -200 280 0 0 {name=p8 lab=RNB}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VBN}
C {ipin.sym} -200 360 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VBP}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNS l=4u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=sN}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {-Iref: 16 NMOS units of 3/4 um (one device of 16 fingers: one mismatch draw for the sum)} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNC l=2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=OSNK}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=sN}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {16 unit cascodes: sources' Vds set by VBNC as in the bias} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MPS l=2u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=sP}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {+Iref: 16 PMOS units of 3/2 um} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPC l=1u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l13 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 -30 0 0 {name=l15 sig_type=std_logic lab=sP}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {16 unit cascodes} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=OSNK}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=RP}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {-Iref into S when d = +1: Ron 0.47 kOhm at ss_cold, 14 mV at 30 uA} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MRPB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=OSNK}
C {lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=RPB}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {else to the dump} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MRN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1260 230 0 0 {name=l27 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {+Iref into S when d = -1: Ron 0.52 kOhm at ss_cold (source at RS)} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MRNB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l29 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=RNB}
C {lab_pin.sym} 1780 230 0 0 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 200 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {else to the dump} 1870 180 0 0 0.18 0.18 {}
C {capa.sym} 200 400 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 200 370 0 0 {name=l33 sig_type=std_logic lab=RS}
C {lab_pin.sym} 200 430 0 0 {name=l34 sig_type=std_logic lab=AVSS}
T {wire load to S} 310 380 0 0 0.18 0.18 {}
