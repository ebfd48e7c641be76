v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {si_cell_a: drawn by tools/spice2sch.py from xschem/src/si_cell_a.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {Cell A: NMOS memory MA under cascode MAC, bias J_A = 40 uA from 32 PMOS units} -200 -290 0 0 0.4 0.4 {}
T {Track (TAG, TA high): MA diode-connected, draws J_A + x from S. Hold: TAG opens first, nA goes to B (TB in cell B), ATEST (RA) or the dump (ADMP).} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=S}
C {iopin.sym} -200 120 0 0 {name=p4 lab=NA}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ATEST}
C {iopin.sym} -200 200 0 0 {name=p6 lab=DUMP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TAG}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TA}
C {ipin.sym} -200 320 0 0 {name=p9 lab=RA}
C {ipin.sym} -200 360 0 0 {name=p10 lab=ADMP}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VBP}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VBPC}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VBNC}
C {iopin.sym} -200 520 0 0 {name=p14 lab=CH}
C {iopin.sym} -200 560 0 0 {name=p15 lab=CL}
C {ipin.sym} -200 600 0 0 {name=p16 lab=SPK}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=dA}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gA}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {memory: gm/I about 8 at 40 uA, W*L = 64 um2 sets C about 0.9 pF (tau about 3 ns) and matching; 4 fingers of 4 um as the VLOOP replica} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MAC l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=dA}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {cascode: holds MA's drain near 0.25 V in track and hold alike (lambda of MA is 0.15/V); Vgs sized so that it stays saturated down to S at 0.4 V} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MJA l=2u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=pA}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {J_A = 32 units x 1.25 uA = 40 uA: modulation x/J up to 0.5, A's current never below 20 uA} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MJAC l=1u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l13 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 -30 0 0 {name=l15 sig_type=std_logic lab=pA}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {unit cascode: J_A independent of nA's potential} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=TAG}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=gA}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {gate switch: Ron about 2 kOhm << 1/gm, small so its charge moves gA by < 0.3 mV} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=TA}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {track switch to S: carries x, Ron small against the diode's 1/gm} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1260 230 0 0 {name=l27 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {test-mode route of the held residue to ATEST} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l29 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=ADMP}
C {lab_pin.sym} 1780 230 0 0 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 200 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {idle: held current to the dump, so nA never floats} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {S parked at the dump while A does not track, so S starts each phase 1 near its own potential} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MQH l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l37 sig_type=std_logic lab=dQH}
C {lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=gA}
C {lab_pin.sym} 740 430 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 400 0 0 {name=l40 sig_type=std_logic lab=AVSS}
T {quarter copy of MA for the high comparator: (J_A + x)/4} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MQHC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l41 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1260 430 0 0 {name=l43 sig_type=std_logic lab=dQH}
C {lab_pin.sym} 1260 400 0 0 {name=l44 sig_type=std_logic lab=AVSS}
T {quarter of MAC: copy's drain at MA's drain potential, CH kept off gA} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MQL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l45 sig_type=std_logic lab=dQL}
C {lab_pin.sym} 1740 400 0 0 {name=l46 sig_type=std_logic lab=gA}
C {lab_pin.sym} 1780 430 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 400 0 0 {name=l48 sig_type=std_logic lab=AVSS}
T {quarter copy of MA for the low comparator} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MQLC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=CL}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=dQL}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=AVSS}
T {quarter of MAC} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MRH l=2u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l53 sig_type=std_logic lab=pRH}
C {lab_pin.sym} 700 600 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 570 0 0 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 600 0 0 {name=l56 sig_type=std_logic lab=AVDD}
T {high reference J_A/4 + Iref/16 = 9 units = 11.25 uA: CH falls when x > +Iref/4} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MRHC l=1u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l57 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 570 0 0 {name=l59 sig_type=std_logic lab=pRH}
C {lab_pin.sym} 1260 600 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {unit cascode} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MRL l=2u w=2u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l61 sig_type=std_logic lab=pRL}
C {lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 570 0 0 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 600 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {low reference J_A/4 - Iref/16 = 7 units = 8.75 uA: CL rises when x < -Iref/4} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MRLC l=1u w=2u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l65 sig_type=std_logic lab=CL}
C {lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 770 0 0 {name=l67 sig_type=std_logic lab=pRL}
C {lab_pin.sym} 220 800 0 0 {name=l68 sig_type=std_logic lab=AVDD}
T {unit cascode} 310 780 0 0 0.18 0.18 {}
C {capa.sym} 720 800 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 720 770 0 0 {name=l69 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 830 0 0 {name=l70 sig_type=std_logic lab=AVSS}
T {wire load of the summing node S} 830 780 0 0 0.18 0.18 {}
C {capa.sym} 1240 800 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 1240 770 0 0 {name=l71 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1240 830 0 0 {name=l72 sig_type=std_logic lab=AVSS}
T {wire load of nA to cell B} 1350 780 0 0 0.18 0.18 {}
