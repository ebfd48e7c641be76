v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {si_cell_b: drawn by tools/spice2sch.py from xschem/src/si_cell_b.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {Cell B: PMOS memory MB (diode in track through the gate switch), cascodes MBC, MC1C, MC2C on VCC = gB - Vgs(MF)} -200 -290 0 0 0.4 0.4 {}
T {Track (TBG, TB): B takes A's J_A + x at NB. Hold: NB to the dump (BDMP)} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=NA}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CPS}
C {iopin.sym} -200 160 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -200 200 0 0 {name=p6 lab=TBG}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TB}
C {ipin.sym} -200 280 0 0 {name=p8 lab=BDMP}
C {ipin.sym} -200 320 0 0 {name=p9 lab=FB}
C {ipin.sym} -200 360 0 0 {name=p10 lab=FBB}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VBN}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VBNC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB l=1.2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=dB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {memory: 8 fingers of 10 um (the kit's PMOS Vsg rises in wider ones); 96 um2 at L = 1.2 um: twice the area at 80/2.4 um left 2.1 % of the copies' current unsettled at the end of B's track (37.5 uA, ss_hot; cell_b_settle)} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MBC l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l5 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 -30 0 0 {name=l7 sig_type=std_logic lab=dB}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {cascode: dB = VCC + Vsg(MBC); wide for a low Vdsat inside the diode loop} 830 -20 0 0 0.18 0.18 {}
C {vsource.sym} 1240 0 0 0 {name=VLPB value=0 savecurrent=false}
C {lab_pin.sym} 1240 -30 0 0 {name=l9 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 1240 30 0 0 {name=l10 sig_type=std_logic lab=NB}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: B's diode loop (memory, follower, cascode) at MBC's drain} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MC1 l=1.2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l11 sig_type=std_logic lab=dC1}
C {lab_pin.sym} 1740 0 0 0 {name=l12 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1780 -30 0 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=AVDD}
T {copy 1, a separate device of MB's size (own mismatch draw)} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MC1C l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=CP}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=dC1}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=AVDD}
T {cascode as MBC: the copy's drain at MB's drain potential} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MC2 l=1.2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l19 sig_type=std_logic lab=dC2}
C {lab_pin.sym} 700 200 0 0 {name=l20 sig_type=std_logic lab=gB}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 200 0 0 {name=l22 sig_type=std_logic lab=AVDD}
T {copy 2} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MC2C l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l23 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 200 0 0 {name=l24 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=dC2}
C {lab_pin.sym} 1260 200 0 0 {name=l26 sig_type=std_logic lab=AVDD}
T {cascode as MBC} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MF l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 200 0 0 {name=l28 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1780 230 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=AVSS}
T {follower: VCC = gB - Vgs, so the cascodes' room follows B's own Vsg over corners and signal; 16 um at 15 uA keeps the 4 um follower's shift (same density); gate only on gB (no DC load)} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MFS l=4u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 400 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 400 0 0 {name=l34 sig_type=std_logic lab=AVSS}
T {follower bias, 8 units = 15 uA: with 3.75 uA VCC slewed for 30 ns after B's node stepped, and MB was still moving 0.3-0.7 uA at the end of its track at ff_hot (doc/failures.md)} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MK l=0.5u w=108u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l35 sig_type=std_logic lab=CP}
C {lab_pin.sym} 700 400 0 0 {name=l36 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 430 0 0 {name=l37 sig_type=std_logic lab=nK}
C {lab_pin.sym} 740 400 0 0 {name=l38 sig_type=std_logic lab=AVSS}
T {2 J sink cascode, one device at the units' current per square (48 um2 of gate): a quarter of the drain capacitance that 64 unit cascodes put on the copy node, which S sees (design failure notes, attempt 5 at the residue gain)} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MKS l=4u w=3u ng=1 m=72 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l39 sig_type=std_logic lab=nK}
C {lab_pin.sym} 1220 400 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 430 0 0 {name=l41 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 400 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {2 J = 72 units = 135 uA = 2 J_A: CP carries 2x} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MSGN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1740 400 0 0 {name=l44 sig_type=std_logic lab=TBG}
C {lab_pin.sym} 1780 430 0 0 {name=l45 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1780 400 0 0 {name=l46 sig_type=std_logic lab=AVSS}
T {gate switch, N half (conducts at the low end of gB)} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSGP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 600 0 0 {name=l48 sig_type=std_logic lab=tbgb}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=gB}
C {lab_pin.sym} 220 600 0 0 {name=l50 sig_type=std_logic lab=AVDD}
T {gate switch, P half (conducts at the high end of gB)} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MSDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l51 sig_type=std_logic lab=gB}
C {lab_pin.sym} 700 600 0 0 {name=l52 sig_type=std_logic lab=tbgb}
C {lab_pin.sym} 740 630 0 0 {name=l53 sig_type=std_logic lab=gB}
C {lab_pin.sym} 740 600 0 0 {name=l54 sig_type=std_logic lab=AVSS}
T {half-size dummy of MSGN, opposite phase} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MSDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1220 600 0 0 {name=l56 sig_type=std_logic lab=TBG}
C {lab_pin.sym} 1260 570 0 0 {name=l57 sig_type=std_logic lab=gB}
C {lab_pin.sym} 1260 600 0 0 {name=l58 sig_type=std_logic lab=AVDD}
T {half-size dummy of MSGP, opposite phase} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MIGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l59 sig_type=std_logic lab=tbgb}
C {lab_pin.sym} 1740 600 0 0 {name=l60 sig_type=std_logic lab=TBG}
C {lab_pin.sym} 1780 570 0 0 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=AVDD}
T {tbgb = NOT TBG, local so the dummies switch with the switch} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MIGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l63 sig_type=std_logic lab=tbgb}
C {lab_pin.sym} 180 800 0 0 {name=l64 sig_type=std_logic lab=TBG}
C {lab_pin.sym} 220 830 0 0 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 800 0 0 {name=l66 sig_type=std_logic lab=AVSS}
T {tbgb = NOT TBG, N side} 310 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MSTN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l67 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 800 0 0 {name=l68 sig_type=std_logic lab=TB}
C {lab_pin.sym} 740 830 0 0 {name=l69 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 800 0 0 {name=l70 sig_type=std_logic lab=AVSS}
T {input from cell A, N half} 830 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MSTP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 0 {name=l71 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 800 0 0 {name=l72 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1260 770 0 0 {name=l73 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1260 800 0 0 {name=l74 sig_type=std_logic lab=AVDD}
T {input from cell A, P half: B's node reaches 1.0 V at ff_hot} 1350 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 800 0 0 {name=MITP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l75 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1740 800 0 0 {name=l76 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1780 770 0 0 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 800 0 0 {name=l78 sig_type=std_logic lab=AVDD}
T {tbn = NOT TB} 1870 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MITN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l79 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 180 1000 0 0 {name=l80 sig_type=std_logic lab=TB}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 1000 0 0 {name=l82 sig_type=std_logic lab=AVSS}
T {tbn = NOT TB, N side} 310 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 1000 0 0 {name=l84 sig_type=std_logic lab=BDMP}
C {lab_pin.sym} 740 1030 0 0 {name=l85 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 740 1000 0 0 {name=l86 sig_type=std_logic lab=AVSS}
T {hold: B's current to the dump (source at the dump's 0.4 V)} 830 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=MFB l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l87 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 1000 0 0 {name=l88 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1260 1030 0 0 {name=l89 sig_type=std_logic lab=CPS}
C {lab_pin.sym} 1260 1000 0 0 {name=l90 sig_type=std_logic lab=AVSS}
T {feedback switch to S: 2x up to 60 uA at Vgs 0.64 V (ss_cold)} 1350 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=MFD l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l91 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1740 1000 0 0 {name=l92 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1780 1030 0 0 {name=l93 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 1000 0 0 {name=l94 sig_type=std_logic lab=AVSS}
T {copies to the dump when fb is low} 1870 980 0 0 0.18 0.18 {}
C {capa.sym} 200 1200 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l95 sig_type=std_logic lab=CP}
C {lab_pin.sym} 200 1230 0 0 {name=l96 sig_type=std_logic lab=AVSS}
T {wire load of the copy node} 310 1180 0 0 0.18 0.18 {}
C {capa.sym} 720 1200 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l97 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 1230 0 0 {name=l98 sig_type=std_logic lab=AVSS}
T {wire load of NB} 830 1180 0 0 0.18 0.18 {}
