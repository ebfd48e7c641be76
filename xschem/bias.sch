v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: drawn by tools/spice2sch.py from xschem/src/bias.cir; edit the device list and redraw.} -200 -410 0 0 0.4 0.4 {}
T {IREF: flipped-voltage-follower input (MIN, MCG), pin = I*R_CG (rppd) <= 0.2 V} -200 -380 0 0 0.4 0.4 {}
T {Units Iref/16: NMOS w=3u l=4u (cascode w=3u l=2u, drain at VLOOP)} -200 -350 0 0 0.4 0.4 {}
T {VLOOP = Iref-derived current in rppd plus 0.34 of an NMOS Vgs (the Vgs part narrows the rppd corner spread).} -200 -320 0 0 0.4 0.4 {}
T {DUMP: class AB, held at VLOOP by two common-gate loops (sink: FVF MD1-MDN} -200 -290 0 0 0.4 0.4 {}
T {VREF = 8 PMOS units (the loop's +Iref units, Iref/2) x R_ref (rppd, 11/6 of the gm's input resistor): the span +-VREF gives about 11/6 x 8/16 = 0.917 of the loop's Iref.} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 160 0 0 {name=p5 lab=VBNC}
C {opin.sym} -200 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBPC}
C {opin.sym} -200 280 0 0 {name=p8 lab=VLOOP}
C {iopin.sym} -200 320 0 0 {name=p9 lab=DUMP}
C {opin.sym} -200 360 0 0 {name=p10 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN l=4u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VBNP}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {input: 20 units carry Iref + I_b, so VBN gives Iref/16 a unit; Vds = pin = the units' Vds} 310 -20 0 0 0.18 0.18 {}
C {vsource.sym} 720 0 0 0 {name=VLPFVF value=0 savecurrent=false}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=VBNP}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the input FVF's loop at MIN's gate} 830 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MCG l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 0 0 0 {name=l8 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=AVSS}
T {FVF common gate at I_b = 4 cascode units: pin = VCG - Vgs = I*R_CG, VBN low impedance} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MIBP l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l11 sig_type=std_logic lab=pIB}
C {lab_pin.sym} 1740 0 0 0 {name=l12 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 1780 -30 0 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=AVDD}
T {I_b = 4 PMOS units (MIN then needs 20 units for 16 + 4)} 1870 -20 0 0 0.18 0.18 {}
C {vsource.sym} 200 200 0 0 {name=VLPIB value=0 savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 230 0 0 {name=l16 sig_type=std_logic lab=VBPI}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the self-bias loop (I_b from VBP into VBN) at MIBP's gate} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MIBC l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 200 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 170 0 0 {name=l19 sig_type=std_logic lab=pIB}
C {lab_pin.sym} 740 200 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {unit cascodes} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 200 0 0 {name=l22 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1260 230 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 200 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {start-up: while the bias is off, the pin's charge turns VBN on} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MSUP l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l25 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 170 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {weak pull-up: start-up on while VBNC is low} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSUN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=SU}
C {lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=VBNCS}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {start-up off once VBNC is up} 310 380 0 0 0.18 0.18 {}
C {vsource.sym} 720 400 0 0 {name=VLPSU value=0 savecurrent=false}
C {lab_pin.sym} 720 370 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 430 0 0 {name=l34 sig_type=std_logic lab=VBNCS}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the start-up loop at MSUN's gate} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MSU2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 400 0 0 {name=l36 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1260 430 0 0 {name=l37 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 400 0 0 {name=l38 sig_type=std_logic lab=AVSS}
T {pulls VBP down to start the PMOS side; long, so its off-leakage stays out of VBP at ff_hot} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MPD1 l=4u w=3u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l39 sig_type=std_logic lab=nPD}
C {lab_pin.sym} 1740 400 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 430 0 0 {name=l41 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 400 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {17 NMOS units sink 16 PMOS units + MQA's 1 unit} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MPD1C l=2u w=3u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 600 0 0 {name=l44 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=nPD}
C {lab_pin.sym} 220 600 0 0 {name=l46 sig_type=std_logic lab=AVSS}
T {unit cascodes; drain Q at VLOOP, as the cells' and the steering's drains} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPD2 l=2u w=3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l47 sig_type=std_logic lab=pPD}
C {lab_pin.sym} 700 600 0 0 {name=l48 sig_type=std_logic lab=VBPQ}
C {lab_pin.sym} 740 570 0 0 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 600 0 0 {name=l50 sig_type=std_logic lab=AVDD}
T {16 PMOS units: VBP set so that they match 16 NMOS units at the same drain potential} 830 580 0 0 0.18 0.18 {}
C {vsource.sym} 1240 600 0 0 {name=VLPQ value=0 savecurrent=false}
C {lab_pin.sym} 1240 570 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1240 630 0 0 {name=l52 sig_type=std_logic lab=VBPQ}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: VBP's loop (MQA holds Q) at MPD2's gate} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MPD2C l=1u w=3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1740 600 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 570 0 0 {name=l55 sig_type=std_logic lab=pPD}
C {lab_pin.sym} 1780 600 0 0 {name=l56 sig_type=std_logic lab=AVDD}
T {unit cascodes, drain Q} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPU l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l57 sig_type=std_logic lab=pPU}
C {lab_pin.sym} 180 800 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 770 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 800 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {1 unit pulls VBP up; MQA passes it into Q} 310 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPUC l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 800 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 770 0 0 {name=l63 sig_type=std_logic lab=pPU}
C {lab_pin.sym} 740 800 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {unit cascode} 830 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MQA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 800 0 0 {name=l66 sig_type=std_logic lab=VGQ}
C {lab_pin.sym} 1260 830 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1260 800 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {common gate: holds Q at VLOOP (density of MLR) and drives VBP; +Iref/-Iref within 0.1 %} 1350 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1760 800 0 0 {name=RVGQ w=0.5u l=98u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 770 0 0 {name=l69 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1760 830 0 0 {name=l70 sig_type=std_logic lab=VGQ}
T {50 kOhm: MQA's gate filtered from VG} 1870 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MCVGQ l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 1000 0 0 {name=l72 sig_type=std_logic lab=VGQ}
C {lab_pin.sym} 220 1030 0 0 {name=l73 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 1000 0 0 {name=l74 sig_type=std_logic lab=AVSS}
T {about 0.7 pF} 310 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MCP1 l=4u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l75 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 700 1000 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 1030 0 0 {name=l77 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 1000 0 0 {name=l78 sig_type=std_logic lab=AVSS}
T {4 NMOS units (uncascoded: start first) feed the VBPC replica} 830 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MCP2 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 0 {name=l79 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1000 0 0 {name=l80 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 970 0 0 {name=l81 sig_type=std_logic lab=pCP}
C {lab_pin.sym} 1260 1000 0 0 {name=l82 sig_type=std_logic lab=AVDD}
T {4 PMOS cascode units, diode: VBPC = AVDD - I*R_CP - Vsg(cascode)} 1350 980 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1760 1000 0 0 {name=RCP w=0.5u l=65.3u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 970 0 0 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1760 1030 0 0 {name=l84 sig_type=std_logic lab=pCP}
T {33 kOhm at 7.5 uA: PMOS units keep about 0.28 V (tt) across} 1870 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MCN1 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l85 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 1200 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1170 0 0 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1200 0 0 {name=l88 sig_type=std_logic lab=AVDD}
T {4 PMOS units feed the VBNC replica} 310 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MCN2 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l89 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 700 1200 0 0 {name=l90 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 1230 0 0 {name=l91 sig_type=std_logic lab=nCN}
C {lab_pin.sym} 740 1200 0 0 {name=l92 sig_type=std_logic lab=AVSS}
T {4 NMOS cascode units, diode: VBNC = I*R_CN + Vgs(cascode)} 830 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=RCN w=0.5u l=46.5u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1170 0 0 {name=l93 sig_type=std_logic lab=nCN}
C {lab_pin.sym} 1240 1230 0 0 {name=l94 sig_type=std_logic lab=AVSS}
T {24 kOhm at 7.5 uA: NMOS units keep 0.18 V (tt) across, as MIN} 1350 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MCG1 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 0 {name=l95 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1740 1200 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 1170 0 0 {name=l97 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l98 sig_type=std_logic lab=AVDD}
T {4 PMOS units feed the VCG replica} 1870 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MCG2 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l99 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 180 1400 0 0 {name=l100 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 220 1430 0 0 {name=l101 sig_type=std_logic lab=nCG}
C {lab_pin.sym} 220 1400 0 0 {name=l102 sig_type=std_logic lab=AVSS}
T {replica of MCG at its density} 310 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=RCG w=0.5u l=46.5u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l103 sig_type=std_logic lab=nCG}
C {lab_pin.sym} 720 1430 0 0 {name=l104 sig_type=std_logic lab=AVSS}
T {as RCN: the pin sits at the units' drain potential, <= 0.2 V} 830 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1400 0 0 {name=MLP l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1430 0 0 {name=l105 sig_type=std_logic lab=pLP}
C {lab_pin.sym} 1220 1400 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 1370 0 0 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 1400 0 0 {name=l108 sig_type=std_logic lab=AVDD}
T {2 units into VLOOP} 1350 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1400 0 0 {name=MLPC l=1u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1430 0 0 {name=l109 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1740 1400 0 0 {name=l110 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 1370 0 0 {name=l111 sig_type=std_logic lab=pLP}
C {lab_pin.sym} 1780 1400 0 0 {name=l112 sig_type=std_logic lab=AVDD}
T {unit cascodes} 1870 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MLRP l=2u w=3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l113 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 1600 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1570 0 0 {name=l115 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1600 0 0 {name=l116 sig_type=std_logic lab=AVDD}
T {replica of MD1P: 4 units into VG} 310 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MLR l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l117 sig_type=std_logic lab=VG}
C {lab_pin.sym} 700 1600 0 0 {name=l118 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 1630 0 0 {name=l119 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 740 1600 0 0 {name=l120 sig_type=std_logic lab=AVSS}
T {replica of MD1 at twice its current: VG = VLOOP + Vgs, so DUMP = VLOOP} 830 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1600 0 0 {name=MLRD l=4u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l121 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1220 1600 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 1630 0 0 {name=l123 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 1600 0 0 {name=l124 sig_type=std_logic lab=AVSS}
T {replica of MDFN: 2 units out of VLOOP, so MLR carries 4 and VLOOP nets 2} 1350 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1760 1600 0 0 {name=RVG w=0.5u l=50u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1570 0 0 {name=l125 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1760 1630 0 0 {name=l126 sig_type=std_logic lab=VGD}
T {25 kOhm: the dump's swing stays off VG and VLOOP} 1870 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MCVG l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l127 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 1800 0 0 {name=l128 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 1830 0 0 {name=l129 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 1800 0 0 {name=l130 sig_type=std_logic lab=AVSS}
T {about 0.7 pF on VG} 310 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MCVGD l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l131 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 700 1800 0 0 {name=l132 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 740 1830 0 0 {name=l133 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 1800 0 0 {name=l134 sig_type=std_logic lab=AVSS}
T {about 0.7 pF on VGD (the dump loops' gates)} 830 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 1800 0 0 {name=RL w=0.5u l=12.8u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1770 0 0 {name=l135 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1240 1830 0 0 {name=l136 sig_type=std_logic lab=T}
T {VLOOP = 7.5 uA x (RL + RD1||RD2) + 0.34 x V(A)} 1350 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1760 1800 0 0 {name=RD1 w=0.5u l=178u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1770 0 0 {name=l137 sig_type=std_logic lab=A}
C {lab_pin.sym} 1760 1830 0 0 {name=l138 sig_type=std_logic lab=T}
T {divider from the CTAT node A} 1870 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=RD2 w=0.5u l=93u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 0 {name=l139 sig_type=std_logic lab=T}
C {lab_pin.sym} 200 2030 0 0 {name=l140 sig_type=std_logic lab=AVSS}
T {divider to AVSS: 0.34 of V(A) at T} 310 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MCT l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l141 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 2000 0 0 {name=l142 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 2030 0 0 {name=l143 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 2000 0 0 {name=l144 sig_type=std_logic lab=AVSS}
T {V(A) = NMOS Vgs: higher at ss_cold, lower at ff_hot, against the rppd's spread} 830 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2000 0 0 {name=MCTP l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2030 0 0 {name=l145 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 2000 0 0 {name=l146 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 1970 0 0 {name=l147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 2000 0 0 {name=l148 sig_type=std_logic lab=AVDD}
T {2 units into MCT} 1350 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2000 0 0 {name=MCL l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2030 0 0 {name=l149 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 2000 0 0 {name=l150 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1780 1970 0 0 {name=l151 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l152 sig_type=std_logic lab=AVDD}
T {VLOOP decoupling, about 1.6 pF (PMOS inverted at Vsg 0.6-0.9 V)} 1870 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MD1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l153 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 2200 0 0 {name=l154 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 220 2230 0 0 {name=l155 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 2200 0 0 {name=l156 sig_type=std_logic lab=AVSS}
T {sink loop (FVF) sense: carries I1 = 2 units, so DUMP = VGD - Vgs = VLOOP} 310 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=MD1P l=2u w=3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 0 {name=l157 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 2200 0 0 {name=l158 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 740 2170 0 0 {name=l159 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 2200 0 0 {name=l160 sig_type=std_logic lab=AVDD}
T {I1 + I_ls = 4 units into X} 830 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 2200 0 0 {name=RDF w=0.5u l=212u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 2170 0 0 {name=l161 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 2230 0 0 {name=l162 sig_type=std_logic lab=GN}
T {level shift I_ls x 108 kOhm = 0.4 V: X sits 0.4 V above MDN's gate, so MD1 stays saturated} 1350 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2200 0 0 {name=MCDF l=9.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2230 0 0 {name=l163 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1740 2200 0 0 {name=l164 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 2170 0 0 {name=l165 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1780 2200 0 0 {name=l166 sig_type=std_logic lab=GN}
T {about 800 fF across RDF (accumulation), several times MDN's gate: X to GN nearly flat, so the level shift adds little lag to the sink loop} 1870 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MDFN l=4u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l167 sig_type=std_logic lab=GN}
C {lab_pin.sym} 180 2400 0 0 {name=l168 sig_type=std_logic lab=VBND}
C {lab_pin.sym} 220 2430 0 0 {name=l169 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 2400 0 0 {name=l170 sig_type=std_logic lab=AVSS}
T {I_ls = 2 units through RDF} 310 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MDN l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=l171 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 700 2400 0 0 {name=l172 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 740 2430 0 0 {name=l173 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 2400 0 0 {name=l174 sig_type=std_logic lab=AVSS}
T {sink: 120 uA within the +-60 mV at every corner} 830 2380 0 0 0.18 0.18 {}
C {vsource.sym} 1240 2400 0 0 {name=VLPDN value=0 savecurrent=false}
C {lab_pin.sym} 1240 2370 0 0 {name=l175 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1240 2430 0 0 {name=l176 sig_type=std_logic lab=GNP}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the dump's sink loop at MDN's gate} 1350 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2400 0 0 {name=MD3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2370 0 0 {name=l177 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1740 2400 0 0 {name=l178 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 1780 2430 0 0 {name=l179 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 2400 0 0 {name=l180 sig_type=std_logic lab=AVSS}
T {source loop sense: 2 units at DUMP = VLOOP against MD3P's 3: MDP off at rest, takes over 20-40 mV lower} 1870 2380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MD3P l=2u w=3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l181 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 2600 0 0 {name=l182 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 220 2570 0 0 {name=l183 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2600 0 0 {name=l184 sig_type=std_logic lab=AVDD}
T {3 units into Z} 310 2580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MDP l=0.25u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 0 {name=l185 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 700 2600 0 0 {name=l186 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 740 2570 0 0 {name=l187 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 2600 0 0 {name=l188 sig_type=std_logic lab=AVDD}
T {source: up to 130 uA; L = 0.25 um keeps its off-leakage small at ff_hot} 830 2580 0 0 0.18 0.18 {}
C {vsource.sym} 1240 2600 0 0 {name=VLPDP value=0 savecurrent=false}
C {lab_pin.sym} 1240 2570 0 0 {name=l189 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1240 2630 0 0 {name=l190 sig_type=std_logic lab=ZP}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the dump's source loop at MDP's gate} 1350 2580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2600 0 0 {name=MCCX l=8.6u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2630 0 0 {name=l191 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1740 2600 0 0 {name=l192 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 2570 0 0 {name=l193 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 2600 0 0 {name=l194 sig_type=std_logic lab=DUMP}
T {about 750 fF DUMP to X (accumulation): a step on DUMP moves X at once; its zero, below the sink loop's crossover at a few uA in MDN, keeps 45 degrees down to zero net current; larger slows X's recovery after the dump's large steps (X slews on MD1P's 4 units)} 1870 2580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MCCZ l=11.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l195 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 180 2800 0 0 {name=l196 sig_type=std_logic lab=Z}
C {lab_pin.sym} 220 2770 0 0 {name=l197 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 2800 0 0 {name=l198 sig_type=std_logic lab=DUMP}
T {about 1 pF DUMP to Z: the same zero for the source loop, below its crossover where MDP takes over from MDN; larger slows Z's recovery (3 units)} 310 2780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2800 0 0 {name=MDD l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l203 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 1220 2800 0 0 {name=l204 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 1260 2770 0 0 {name=l205 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 2800 0 0 {name=l206 sig_type=std_logic lab=AVDD}
T {the dump's own PMOS diode: X's and Z's swings would kick VBP through MD1P, MD3P} 1350 2780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2800 0 0 {name=MDDN l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2770 0 0 {name=l207 sig_type=std_logic lab=nDD}
C {lab_pin.sym} 1740 2800 0 0 {name=l208 sig_type=std_logic lab=VBND}
C {lab_pin.sym} 1780 2830 0 0 {name=l209 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 2800 0 0 {name=l210 sig_type=std_logic lab=AVSS}
T {1 NMOS unit feeds it} 1870 2780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MDDC l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l211 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 180 3000 0 0 {name=l212 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 3030 0 0 {name=l213 sig_type=std_logic lab=nDD}
C {lab_pin.sym} 220 3000 0 0 {name=l214 sig_type=std_logic lab=AVSS}
T {unit cascode} 310 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3000 0 0 {name=MCBPD l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3030 0 0 {name=l215 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 700 3000 0 0 {name=l216 sig_type=std_logic lab=VBPD}
C {lab_pin.sym} 740 2970 0 0 {name=l217 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 3000 0 0 {name=l218 sig_type=std_logic lab=AVDD}
T {about 0.8 pF on VBPD} 830 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 3000 0 0 {name=RBND w=0.5u l=49u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 2970 0 0 {name=l219 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1240 3030 0 0 {name=l220 sig_type=std_logic lab=VBND}
T {25 kOhm: the dump's own filtered copy of VBN (GN swings)} 1350 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3000 0 0 {name=MCBND l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3030 0 0 {name=l221 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 3000 0 0 {name=l222 sig_type=std_logic lab=VBND}
C {lab_pin.sym} 1780 2970 0 0 {name=l223 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 3000 0 0 {name=l224 sig_type=std_logic lab=AVDD}
T {about 0.8 pF on VBND} 1870 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MVR l=2u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l225 sig_type=std_logic lab=pVR}
C {lab_pin.sym} 180 3200 0 0 {name=l226 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 3170 0 0 {name=l227 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 3200 0 0 {name=l228 sig_type=std_logic lab=AVDD}
T {VREF: 8 PMOS units of 3/2 um as the loop's +Iref units (iref_steer), so their error against Iref/16 cancels in the code} 310 3180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3200 0 0 {name=MVRC l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3230 0 0 {name=l229 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 3200 0 0 {name=l230 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 3170 0 0 {name=l231 sig_type=std_logic lab=pVR}
C {lab_pin.sym} 740 3200 0 0 {name=l232 sig_type=std_logic lab=AVDD}
T {unit cascodes: VREF (0.10-0.14 V over the corners and crossings) leaves them 0.5 V and more} 830 3180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1240 3200 0 0 {name=RREF w=2u l=60.5u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 3170 0 0 {name=l233 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1240 3230 0 0 {name=l234 sig_type=std_logic lab=AVSS}
T {R_ref: 2/60.5 um, 7.9 kOhm at tt: 11/6 of the gm's input resistor (2/33 um), the same width and material, so their ratio holds at every rppd corner (one device: a chain of 11 segments left the operating point singular on 3 of 30 mismatch samples)} 1350 3180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3200 0 0 {name=MCVR l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3230 0 0 {name=l235 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 3200 0 0 {name=l236 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1780 3170 0 0 {name=l237 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 3200 0 0 {name=l238 sig_type=std_logic lab=AVDD}
T {VREF decoupling, about 0.8 pF (PMOS inverted at Vsg near 1 V): 6 ns with R_ref} 1870 3180 0 0 0.18 0.18 {}
C {capa.sym} 200 3400 0 0 {name=C1 value=200f m=1}
C {lab_pin.sym} 200 3370 0 0 {name=l239 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 3430 0 0 {name=l240 sig_type=std_logic lab=AVSS}
T {wire load of the VBN line to all blocks} 310 3380 0 0 0.18 0.18 {}
C {capa.sym} 720 3400 0 0 {name=C2 value=200f m=1}
C {lab_pin.sym} 720 3370 0 0 {name=l241 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 3430 0 0 {name=l242 sig_type=std_logic lab=AVSS}
T {wire load of the VBP line} 830 3380 0 0 0.18 0.18 {}
C {capa.sym} 1240 3400 0 0 {name=C3 value=100f m=1}
C {lab_pin.sym} 1240 3370 0 0 {name=l243 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1240 3430 0 0 {name=l244 sig_type=std_logic lab=AVSS}
T {pad and wire} 1350 3380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3400 0 0 {name=MCD1 l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3430 0 0 {name=l245 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 3400 0 0 {name=l246 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 3370 0 0 {name=l247 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 3400 0 0 {name=l248 sig_type=std_logic lab=AVDD}
T {VBN decoupling, about 3 pF (PMOS inverted at Vsg 0.8-1.1 V)} 1870 3380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MCD2 l=10u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l249 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 3600 0 0 {name=l250 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 3570 0 0 {name=l251 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 3600 0 0 {name=l252 sig_type=std_logic lab=AVDD}
T {VBP decoupling to AVDD (an NMOS cap on VBP leaks 0.1 uA at ff_hot)} 310 3580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3600 0 0 {name=MCD3 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3570 0 0 {name=l253 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 700 3600 0 0 {name=l254 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 3630 0 0 {name=l255 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 3600 0 0 {name=l256 sig_type=std_logic lab=AVSS}
T {VBNC decoupling: the cascodes' sources swing with the cells' drains} 830 3580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3600 0 0 {name=MCD4 l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3630 0 0 {name=l257 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 3600 0 0 {name=l258 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 3570 0 0 {name=l259 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 3600 0 0 {name=l260 sig_type=std_logic lab=AVDD}
T {VBPC decoupling} 1350 3580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3600 0 0 {name=MCD5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3570 0 0 {name=l261 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1740 3600 0 0 {name=l262 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1780 3630 0 0 {name=l263 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 3600 0 0 {name=l264 sig_type=std_logic lab=AVSS}
T {VCG decoupling} 1870 3580 0 0 0.18 0.18 {}
