v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gm: drawn by tools/spice2sch.py from xschem/src/gm.cir; edit the device list and redraw.} -200 -290 0 0 0.4 0.4 {}
T {gm: VINP -> rppd -> X (held at VINN)} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VINP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VINN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 200 0 0 {name=p6 lab=DUMP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=SMP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=SMPB}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VBN}
C {ipin.sym} -200 360 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VBP}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VBPC}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RIN w=2u l=33u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=X}
T {Gm = 1/R_in: 2/33 um, 4.3 kOhm at tt, 6/11 of the bias block's R_ref (same width and material): +-VREF gives about +-0.91 of the loop's Iref at every rppd corner; w=2u for matching and low 1/f} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNX l=4u w=3u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 0 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l5 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=AVSS}
T {18 NMOS units (Iref/16 each) = 33.75 uA: M1 keeps >= 6 uA at +VREF, so G1's log swing stays small; no cascode: X is a virtual ground at VINN = 0.20 V, near the Vds the units have under their cascode (at 0.25 V the sink ran 1.1 uA above the source at Y at tt, 2.0 uA at ff_hot; 0.4 and 1.5 uA at 0.20 V)} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 0 0 0 {name=l8 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=AVSS}
T {weak-moderate inversion at 6-61 uA: X at 0.20 V leaves it saturated with S anywhere in VLOOP +-100 mV; G1 stays in 0.44-0.76 V, inside the folded cascode's range} 1350 -20 0 0 0.18 0.18 {}
C {vsource.sym} 1760 0 0 0 {name=VLPGM value=0 savecurrent=false}
C {lab_pin.sym} 1760 -30 0 0 {name=l11 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1760 30 0 0 {name=l12 sig_type=std_logic lab=G1P}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: amplifier's loop at M1's gate} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPY l=2u w=3u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 sig_type=std_logic lab=py}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 170 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {18 PMOS units = 33.75 uA, cancels the sink at X at the output} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPYC l=1u w=3u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 200 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 170 0 0 {name=l19 sig_type=std_logic lab=py}
C {lab_pin.sym} 740 200 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {unit cascode: 0.03 % of full scale over OUT +-80 mV at tt} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSON l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 200 0 0 {name=l22 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 1260 230 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {conducts at tt/ff where OUT is low; short for low charge} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MSOP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} 1780 170 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 200 0 0 {name=l28 sig_type=std_logic lab=Y}
T {carries the current at ss_cold where the NMOS is nearly off: Y within 80 mV of OUT at 18.8 uA} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=SMPB}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {same as MSON, to the dump} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MSDP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 400 0 0 {name=l34 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 740 370 0 0 {name=l35 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 740 400 0 0 {name=l36 sig_type=std_logic lab=Y}
T {same as MSOP, to the dump} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MT l=2u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l37 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 400 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 370 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 400 0 0 {name=l40 sig_type=std_logic lab=AVDD}
T {tail 16 two-thirds-width PMOS units = 20 uA, not cascoded: the tail node sits near 0.8 V, too high for a cascoded unit at 1.08 V} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MPA l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l41 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1740 400 0 0 {name=l42 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1780 370 0 0 {name=l43 sig_type=std_logic lab=t}
C {lab_pin.sym} 1780 400 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {VINN side: wide for gm/I 14 and a low Vsg (tail headroom); 20 um2 for about 0.7 mV offset sigma} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPB l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=fb}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {X side, matched to MPA} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNA l=4u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l49 sig_type=std_logic lab=fa}
C {lab_pin.sym} 700 600 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 630 0 0 {name=l51 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 600 0 0 {name=l52 sig_type=std_logic lab=AVSS}
T {10 two-thirds-width NMOS units = 12.5 uA: pair half (10 uA) plus 2.5 uA for the folded branch} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MNB l=4u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l53 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 600 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 600 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {same as MNA} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MCA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l57 sig_type=std_logic lab=d}
C {lab_pin.sym} 1740 600 0 0 {name=l58 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 630 0 0 {name=l59 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1780 600 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {folding cascode: long, so fa, fb sit at 0.18-0.26 V and G1 may fall to 0.44 V at ff_hot} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MCB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l61 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 800 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 830 0 0 {name=l63 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 800 0 0 {name=l64 sig_type=std_logic lab=AVSS}
T {same as MCA, drives G1} 310 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MLA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l65 sig_type=std_logic lab=d}
C {lab_pin.sym} 700 800 0 0 {name=l66 sig_type=std_logic lab=d}
C {lab_pin.sym} 740 770 0 0 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 800 0 0 {name=l68 sig_type=std_logic lab=AVDD}
T {mirror diode: small gate area keeps the mirror pole above 50 MHz (settling)} 830 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MLB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 0 {name=l69 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1220 800 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 1260 770 0 0 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 800 0 0 {name=l72 sig_type=std_logic lab=AVDD}
T {mirror output, matched to MLA} 1350 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MCC l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l73 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1740 800 0 0 {name=l74 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1780 830 0 0 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 800 0 0 {name=l76 sig_type=std_logic lab=AVSS}
T {MOS capacitor at G1 (inverted, G1 >= 0.44 V), the dominant pole: crossover 11-26 MHz, phase margin >= 58 deg; settles OUT to 0.05 % in <= 39 ns} 1870 780 0 0 0.18 0.18 {}
C {capa.sym} 200 1000 0 0 {name=CX value=20f m=1}
C {lab_pin.sym} 200 970 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 1030 0 0 {name=l78 sig_type=std_logic lab=AVSS}
T {wire from RIN to the pair gate, the sink and M1} 310 980 0 0 0.18 0.18 {}
C {capa.sym} 720 1000 0 0 {name=CY value=20f m=1}
C {lab_pin.sym} 720 970 0 0 {name=l79 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 1030 0 0 {name=l80 sig_type=std_logic lab=AVSS}
T {wire joining M1, the PMOS source and four switches} 830 980 0 0 0.18 0.18 {}
