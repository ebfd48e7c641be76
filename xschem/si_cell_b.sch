v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {si_cell_b: drawn by tools/spice2sch.py from xschem/src/si_cell_b.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {Cell B: PMOS memory MB under cascode MBC, sink J_B = 40 uA} -200 -290 0 0 0.4 0.4 {}
T {Track (TBG, TB high): MB diode-connected, takes A's held output. Hold: nB to the dump (BDMP) or ATEST (RB)} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=NA}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CPS}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ATEST}
C {iopin.sym} -200 200 0 0 {name=p6 lab=DUMP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TBG}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TB}
C {ipin.sym} -200 320 0 0 {name=p9 lab=RB}
C {ipin.sym} -200 360 0 0 {name=p10 lab=BDMP}
C {ipin.sym} -200 400 0 0 {name=p11 lab=FB}
C {ipin.sym} -200 440 0 0 {name=p12 lab=FBB}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VBN}
C {ipin.sym} -200 520 0 0 {name=p14 lab=VBNC}
C {ipin.sym} -200 560 0 0 {name=p15 lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=dB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {memory: L = 1 um so that MB and two copies (3 x 12 um2) settle in phase 2 at 20 uA; W = 12 um keeps nB (= AVDD - Vsg) high enough for cell A's cascode at 60 uA} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MBC l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 -30 0 0 {name=l7 sig_type=std_logic lab=dB}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {cascode, wide so that MB keeps 0.3 V (out of triode at 60 uA); MB's drain at the copies' drain potential} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MJB l=4u w=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=nJB}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {J_B cascode, 32 units, long as the 2 J_B cascode: nB moves with x in track} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MJBS l=4u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l13 sig_type=std_logic lab=nJB}
C {lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 30 0 0 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
T {J_B = 40 uA: B's current J_B + x stays above 20 uA} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=TBG}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=gB}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {gate switch, opens before TB} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=TB}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=NA}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {input switch from cell A} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1260 230 0 0 {name=l27 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {test-mode route of the held sample to ATEST} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=BDMP}
C {lab_pin.sym} 1780 230 0 0 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 200 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {hold: B's own output to the dump} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MC1 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=dC1}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=gB}
C {lab_pin.sym} 220 370 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=AVDD}
T {copy 1, a separate device of MB's size (own mismatch draw)} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MC1C l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l37 sig_type=std_logic lab=CP}
C {lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 370 0 0 {name=l39 sig_type=std_logic lab=dC1}
C {lab_pin.sym} 740 400 0 0 {name=l40 sig_type=std_logic lab=AVDD}
T {cascode as MBC: same drain potential as MB} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MC2 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l41 sig_type=std_logic lab=dC2}
C {lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1260 370 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 400 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {copy 2} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MC2C l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l45 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1740 400 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 370 0 0 {name=l47 sig_type=std_logic lab=dC2}
C {lab_pin.sym} 1780 400 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {cascode as MBC} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MK l=4u w=4u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=CP}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=nK}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=AVSS}
T {2 J_B cascode, long (w/l as the unit cascode) for 4x its gain: CP moves with S} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MKS l=4u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l53 sig_type=std_logic lab=nK}
C {lab_pin.sym} 700 600 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 630 0 0 {name=l55 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 600 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {2 J_B = 64 units, same units as J_B: CP carries 2x} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MFB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l57 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1260 630 0 0 {name=l59 sig_type=std_logic lab=CPS}
C {lab_pin.sym} 1260 600 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {feedback switch to S (make before break with FBB)} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MFD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l61 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1780 630 0 0 {name=l63 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 600 0 0 {name=l64 sig_type=std_logic lab=AVSS}
T {copies to the dump when fb is low} 1870 580 0 0 0.18 0.18 {}
C {capa.sym} 200 800 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 200 770 0 0 {name=l65 sig_type=std_logic lab=CP}
C {lab_pin.sym} 200 830 0 0 {name=l66 sig_type=std_logic lab=AVSS}
T {wire load of the copy node} 310 780 0 0 0.18 0.18 {}
C {capa.sym} 720 800 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 720 770 0 0 {name=l67 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 830 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {wire load of nB} 830 780 0 0 0.18 0.18 {}
