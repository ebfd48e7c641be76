v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: drawn by tools/spice2sch.py from xschem/src/bias.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {IREF input: MIN sinks Iref + I_b (20 + 4 units), its gate is VBN} -200 -290 0 0 0.4 0.4 {}
T {Units: NMOS w=2u l=4u (cascode w=2u l=2u), PMOS w=2u l=2u, each 1.25 uA = Iref/16. VLOOP: quarter replica of cell A's diode. DUMP: 2x replica of it.} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 160 0 0 {name=p5 lab=VBNC}
C {opin.sym} -200 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBPC}
C {opin.sym} -200 280 0 0 {name=p8 lab=VLOOP}
C {iopin.sym} -200 320 0 0 {name=p9 lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN l=4u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {input device: 20 units carry Iref + I_b = 25 uA, so VBN gives 1.25 uA a unit} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MCG l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {common gate: pin = VCG - Vgs, held at 0.2 V or less so the bench's 1 MOhm loses at most 1 %} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MIBP l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=pIB}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {I_b = 4 units = 5 uA, one fifth of MIN's current} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MIBC l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1740 0 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 -30 0 0 {name=l15 sig_type=std_logic lab=pIB}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {unit cascode} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=SU}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {start-up: while the bias is off, the pin's charge turns VBN on} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MSUP l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l21 sig_type=std_logic lab=SU}
C {lab_pin.sym} 700 200 0 0 {name=l22 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 170 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
T {weak pull-up: the start-up is on while VBNC is low} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSUN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1260 230 0 0 {name=l27 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {once VBNC is up the start-up is off, so the input loop alone sets VBN} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MPD1 l=4u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l29 sig_type=std_logic lab=nPD}
C {lab_pin.sym} 1740 200 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 230 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 200 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {16 NMOS units feed the PMOS diode: 20 uA keeps VBP's impedance near 5 kOhm, so the cells' coupling settles in ns} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MPD1C l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=nPD}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {unit cascode} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPD2 l=2u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l37 sig_type=std_logic lab=pPD}
C {lab_pin.sym} 700 400 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 370 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 400 0 0 {name=l40 sig_type=std_logic lab=AVDD}
T {PMOS diode of 16 units: VBP (wide-swing, gate at the cascode's drain)} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MPD2C l=1u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 400 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 370 0 0 {name=l43 sig_type=std_logic lab=pPD}
C {lab_pin.sym} 1260 400 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {unit cascode of the diode} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MCP1 l=4u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l45 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1740 400 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 430 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 400 0 0 {name=l48 sig_type=std_logic lab=AVSS}
T {8 NMOS units (uncascoded, start first) feed the VBPC diode: 10 uA for a low impedance} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MCP2 l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 570 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=AVDD}
T {long PMOS diode: VBPC about AVDD - 0.9 V, units keep about 0.3 V across} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MCN1 l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l53 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 700 600 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 570 0 0 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 600 0 0 {name=l56 sig_type=std_logic lab=AVDD}
T {mirror of the VBPC diode feeds the VBNC diode with 10 uA} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MCN2 l=6u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l57 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1260 630 0 0 {name=l59 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 600 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {long NMOS diode: VBNC about 0.6 V, so NMOS units keep about 0.27 V across (output conductance 0.7 %/V)} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MCG1 l=6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l61 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1740 600 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 570 0 0 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 600 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {mirror of the VBPC diode feeds the VCG diode} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MCG2 l=6u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l65 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 800 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {long NMOS diode: VCG about 0.53 V sets the IREF pin near 0.2 V} 310 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MCD5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l69 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 700 800 0 0 {name=l70 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 740 830 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 800 0 0 {name=l72 sig_type=std_logic lab=AVSS}
T {decoupling of VCG} 830 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MLR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l73 sig_type=std_logic lab=dLR}
C {lab_pin.sym} 1220 800 0 0 {name=l74 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1260 830 0 0 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 800 0 0 {name=l76 sig_type=std_logic lab=AVSS}
T {VLOOP: a quarter of cell A's memory at a quarter of J_A, so VLOOP = S at mid-scale} 1350 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MLRC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l77 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1740 800 0 0 {name=l78 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 830 0 0 {name=l79 sig_type=std_logic lab=dLR}
C {lab_pin.sym} 1780 800 0 0 {name=l80 sig_type=std_logic lab=AVSS}
T {a quarter of A's cascode} 1870 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MLRP l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=pLR}
C {lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 970 0 0 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1000 0 0 {name=l84 sig_type=std_logic lab=AVDD}
T {J_A/4 = 8 units} 310 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MLRPC l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l85 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 700 1000 0 0 {name=l86 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 970 0 0 {name=l87 sig_type=std_logic lab=pLR}
C {lab_pin.sym} 740 1000 0 0 {name=l88 sig_type=std_logic lab=AVDD}
T {unit cascode} 830 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=MDM l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l89 sig_type=std_logic lab=dDM}
C {lab_pin.sym} 1220 1000 0 0 {name=l90 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1260 1030 0 0 {name=l91 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 1000 0 0 {name=l92 sig_type=std_logic lab=AVSS}
T {dump: 2x cell A's diode at 2 J_A; takes down to -80 uA and any sink current at about S's potential} 1350 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=MDMC l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l93 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1740 1000 0 0 {name=l94 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 1030 0 0 {name=l95 sig_type=std_logic lab=dDM}
C {lab_pin.sym} 1780 1000 0 0 {name=l96 sig_type=std_logic lab=AVSS}
T {2x A's cascode} 1870 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MDMP l=2u w=2u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l97 sig_type=std_logic lab=pDM}
C {lab_pin.sym} 180 1200 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1170 0 0 {name=l99 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1200 0 0 {name=l100 sig_type=std_logic lab=AVDD}
T {2 J_A = 64 units = 80 uA} 310 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MDMPC l=1u w=2u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l101 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 700 1200 0 0 {name=l102 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 1170 0 0 {name=l103 sig_type=std_logic lab=pDM}
C {lab_pin.sym} 740 1200 0 0 {name=l104 sig_type=std_logic lab=AVDD}
T {unit cascode} 830 1180 0 0 0.18 0.18 {}
C {capa.sym} 1240 1200 0 0 {name=C1 value=200f m=1}
C {lab_pin.sym} 1240 1170 0 0 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1240 1230 0 0 {name=l106 sig_type=std_logic lab=AVSS}
T {wire load of the VBN line to all blocks} 1350 1180 0 0 0.18 0.18 {}
C {capa.sym} 1760 1200 0 0 {name=C2 value=200f m=1}
C {lab_pin.sym} 1760 1170 0 0 {name=l107 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1760 1230 0 0 {name=l108 sig_type=std_logic lab=AVSS}
T {wire load of the VBP line} 1870 1180 0 0 0.18 0.18 {}
C {capa.sym} 200 1400 0 0 {name=C3 value=100f m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l109 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 200 1430 0 0 {name=l110 sig_type=std_logic lab=AVSS}
T {pad and wire} 310 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MCD1 l=10u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 700 1400 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 1370 0 0 {name=l113 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 1400 0 0 {name=l114 sig_type=std_logic lab=AVDD}
T {decoupling of VBN (PMOS in inversion at Vsg 0.85 V): about 3 pF} 830 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MCD2 l=10u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 0 {name=l115 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 1430 0 0 {name=l117 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 1400 0 0 {name=l118 sig_type=std_logic lab=AVSS}
T {decoupling of VBP: about 3 pF against the held gates' coupling} 1350 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1400 0 0 {name=MCD3 l=10u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 0 {name=l119 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1740 1400 0 0 {name=l120 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 1430 0 0 {name=l121 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l122 sig_type=std_logic lab=AVSS}
T {decoupling of VBNC: the cascodes' sources swing with the cells' drains} 1870 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MCD4 l=10u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 1600 0 0 {name=l124 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1570 0 0 {name=l125 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1600 0 0 {name=l126 sig_type=std_logic lab=AVDD}
T {decoupling of VBPC} 310 1580 0 0 0.18 0.18 {}
