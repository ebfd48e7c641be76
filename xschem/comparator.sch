v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator: drawn by tools/spice2sch.py from xschem/src/comparator.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {Rectifying current switch: inverter I1 senses IN, followers MF1/MF2 return Y to IN, so IN stays near the inverter threshold.} -200 -290 0 0 0.4 0.4 {}
T {OUT is high when current is drawn out of IN (the copy beats the reference)} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IN}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUT}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1P l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {sensing inverter: small gate area (IN's charge sets the decision time), standing current about 3 uA at tt} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MI1N l=0.4u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {sensing inverter, N side: threshold between the two followers' clamp levels} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {follower that sources IN when the copy wins; small, as its Cgs is a Miller capacitance across I1} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l13 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1780 -30 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=IN}
T {follower that sinks IN when the reference wins; body at IN (own well) lowers its Vsg at ss_cold} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {restoring inverter} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=Z}
C {lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {restoring inverter} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1260 170 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {output driver} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1780 230 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 200 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {output driver} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 370 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=AVDD}
T {complement driver} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l37 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 430 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 400 0 0 {name=l40 sig_type=std_logic lab=AVSS}
T {complement driver} 830 380 0 0 0.18 0.18 {}
C {capa.sym} 1240 400 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 1240 370 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 430 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {wire load to the controller} 1350 380 0 0 0.18 0.18 {}
C {capa.sym} 1760 400 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 1760 370 0 0 {name=l43 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1760 430 0 0 {name=l44 sig_type=std_logic lab=AVSS}
T {wire load to the controller} 1870 380 0 0 0.18 0.18 {}
