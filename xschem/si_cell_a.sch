v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {si_cell_a: drawn by tools/spice2sch.py from xschem/src/si_cell_a.cir; edit the device list and redraw.} -200 -320 0 0 0.4 0.4 {}
T {Cell A: NMOS memory MA under regulated cascode MAC (booster holds dA at VDA)} -200 -290 0 0 0.4 0.4 {}
T {J_A = 36 PMOS units: into S (track), ATEST (route), else the dump. Two 1/2 copies of MA (own cascodes) judge (J_A + x)/2 against J_A/2 +- Iref/8 at CH, CL.} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=S}
C {iopin.sym} -200 120 0 0 {name=p4 lab=NA}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ATEST}
C {iopin.sym} -200 200 0 0 {name=p6 lab=DUMP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VLOOP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TAG}
C {ipin.sym} -200 320 0 0 {name=p9 lab=TA}
C {ipin.sym} -200 360 0 0 {name=p10 lab=RA}
C {ipin.sym} -200 400 0 0 {name=p11 lab=ADMP}
C {ipin.sym} -200 440 0 0 {name=p12 lab=SPK}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VBP}
C {ipin.sym} -200 520 0 0 {name=p14 lab=VBPC}
C {iopin.sym} -200 560 0 0 {name=p15 lab=CH}
C {iopin.sym} -200 600 0 0 {name=p16 lab=CL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=dA}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gA}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {memory: 5 um fingers at 0.94-2.44 uA/um (37.5-97.5 uA), 40 um2; L 0.5 um (80/0.5 um) cut tau_p but widened the copies' threshold spread (design notes)} 310 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MAC l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=VGCP}
C {lab_pin.sym} 740 30 0 0 {name=l7 sig_type=std_logic lab=dA}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {regulated cascode: 10 um fingers in weak inversion, Vds 0.15 V at ff_hot in track; its gate VGC comes from the booster, which holds dA at VDA} 830 -20 0 0 0.18 0.18 {}
C {vsource.sym} 1240 0 0 0 {name=VLPBST value=0 savecurrent=false}
C {lab_pin.sym} 1240 -30 0 0 {name=l9 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1240 30 0 0 {name=l10 sig_type=std_logic lab=VGCP}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: booster's loop at MAC's gate} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MDA l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l11 sig_type=std_logic lab=pDA}
C {lab_pin.sym} 1740 0 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 -30 0 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=AVDD}
T {2 units = 3.75 uA into RDA} 1870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MDAC l=1u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VDA}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=pDA}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=AVDD}
T {unit cascodes} 310 180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RDA w=0.5u l=118u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l19 sig_type=std_logic lab=VDA}
C {lab_pin.sym} 720 230 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {about 61 kOhm: VDA 0.19-0.25 V over the corners (0.19 at ss_cold, 0.25 at ss_hot): MA's Vds} 830 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MBT l=2u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l21 sig_type=std_logic lab=btl}
C {lab_pin.sym} 1220 200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 170 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
T {booster tail 8 units = 15 uA: VGC recovers within a few ns after NA steps to B's node} 1350 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MBP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=VDA}
C {lab_pin.sym} 1780 170 0 0 {name=l27 sig_type=std_logic lab=btl}
C {lab_pin.sym} 1780 200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {booster input at VDA (diode side): PMOS, as VDA and dA sit near 0.2 V} 1870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MBP2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l29 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=dA}
C {lab_pin.sym} 220 370 0 0 {name=l31 sig_type=std_logic lab=btl}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {booster input at dA (output side): dA up, VGC down} 310 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MBN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 400 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 740 430 0 0 {name=l35 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 400 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {booster mirror diode} 830 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MBN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l37 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1220 400 0 0 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1260 430 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 400 0 0 {name=l40 sig_type=std_logic lab=AVSS}
T {booster mirror output: VGC 0.3-0.55 V over the corners and signal} 1350 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MJA l=2u w=3u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l41 sig_type=std_logic lab=pJ}
C {lab_pin.sym} 1740 400 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 370 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 400 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {J_A = 36 units x 1.875 uA = 67.5 uA = 2.25 Iref: A's current never falls below 1.25 Iref (design review R22)} 1870 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MJAC l=1u w=3u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=nJ}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=pJ}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {unit cascodes: nJ sits at VLOOP in every phase (S, ATEST or the dump)} 310 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MSJ l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 600 0 0 {name=l50 sig_type=std_logic lab=TA}
C {lab_pin.sym} 740 630 0 0 {name=l51 sig_type=std_logic lab=nJ}
C {lab_pin.sym} 740 600 0 0 {name=l52 sig_type=std_logic lab=AVSS}
T {J_A into S while A tracks; wide: carries 67.5 uA with Vgs 0.64 V at ss_cold} 830 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MSJR l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l53 sig_type=std_logic lab=nJ}
C {lab_pin.sym} 1220 600 0 0 {name=l54 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1260 600 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {J_A to ATEST while A is routed: the pin then carries the net x} 1350 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MSJD l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l57 sig_type=std_logic lab=nJ}
C {lab_pin.sym} 1740 600 0 0 {name=l58 sig_type=std_logic lab=jdm}
C {lab_pin.sym} 1780 630 0 0 {name=l59 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 600 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {J_A to the dump otherwise} 1870 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MJNPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l61 sig_type=std_logic lab=jdm}
C {lab_pin.sym} 180 800 0 0 {name=l62 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 770 0 0 {name=l63 sig_type=std_logic lab=njs}
C {lab_pin.sym} 220 800 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {jdm = NOT(TA OR RA), pull-up stack (input next to the output)} 310 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MJNPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l65 sig_type=std_logic lab=njs}
C {lab_pin.sym} 700 800 0 0 {name=l66 sig_type=std_logic lab=RA}
C {lab_pin.sym} 740 770 0 0 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 800 0 0 {name=l68 sig_type=std_logic lab=AVDD}
T {pull-up stack, top} 830 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MJNNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l69 sig_type=std_logic lab=jdm}
C {lab_pin.sym} 1220 800 0 0 {name=l70 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1260 830 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 800 0 0 {name=l72 sig_type=std_logic lab=AVSS}
T {pull-down by TA} 1350 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MJNNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l73 sig_type=std_logic lab=jdm}
C {lab_pin.sym} 1740 800 0 0 {name=l74 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1780 830 0 0 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 800 0 0 {name=l76 sig_type=std_logic lab=AVSS}
T {pull-down by RA} 1870 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MT l=2u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l77 sig_type=std_logic lab=tl}
C {lab_pin.sym} 180 1000 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 970 0 0 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1000 0 0 {name=l80 sig_type=std_logic lab=AVDD}
T {tail 8 units = 15 uA: the integral path, CF over the pair's gm; 12 or 16 units moved region +1 of the residue gain at ss_hot to 1.92 or 1.77 (MA at L = 0.5 um)} 310 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l81 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 1000 0 0 {name=l82 sig_type=std_logic lab=AIP}
C {lab_pin.sym} 740 970 0 0 {name=l83 sig_type=std_logic lab=tl}
C {lab_pin.sym} 740 1000 0 0 {name=l84 sig_type=std_logic lab=AVDD}
T {input (NA while tracking): weak inversion, Vsg near 0.45 V leaves the tail 0.2 V at 1.08 V} 830 980 0 0 0.18 0.18 {}
C {vsource.sym} 1240 1000 0 0 {name=VLPAMP value=0 savecurrent=false}
C {lab_pin.sym} 1240 970 0 0 {name=l85 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1240 1030 0 0 {name=l86 sig_type=std_logic lab=AIP}
T {loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: amplifier's loop at MP1's gate} 1350 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 0 {name=l87 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1740 1000 0 0 {name=l88 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 1780 970 0 0 {name=l89 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1780 1000 0 0 {name=l90 sig_type=std_logic lab=AVDD}
T {reference input at VLOOP} 1870 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l91 sig_type=std_logic lab=m1}
C {lab_pin.sym} 180 1200 0 0 {name=l92 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 1230 0 0 {name=l93 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 1200 0 0 {name=l94 sig_type=std_logic lab=AVSS}
T {mirror diode} 310 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l95 sig_type=std_logic lab=AO}
C {lab_pin.sym} 700 1200 0 0 {name=l96 sig_type=std_logic lab=m1}
C {lab_pin.sym} 740 1230 0 0 {name=l97 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 1200 0 0 {name=l98 sig_type=std_logic lab=AVSS}
T {mirror output: AO swings 0.1-0.5 V (A's gate range)} 830 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1200 0 0 {name=KF w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1240 1170 0 0 {name=l99 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1240 1230 0 0 {name=l100 sig_type=std_logic lab=AO}
T {fast path, about 1 pF MIM: about 0.7 of NA's movement reaches the gates of MA and its copies at once} 1350 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MAI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 0 {name=l101 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1740 1200 0 0 {name=l102 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1780 1230 0 0 {name=l103 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1780 1200 0 0 {name=l104 sig_type=std_logic lab=AVSS}
T {amplifier input on NA while tracking} 1870 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MAV l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l105 sig_type=std_logic lab=VLOOP}
C {lab_pin.sym} 180 1400 0 0 {name=l106 sig_type=std_logic lab=tab}
C {lab_pin.sym} 220 1430 0 0 {name=l107 sig_type=std_logic lab=AI}
C {lab_pin.sym} 220 1400 0 0 {name=l108 sig_type=std_logic lab=AVSS}
T {amplifier input parked on VLOOP otherwise} 310 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MITP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l109 sig_type=std_logic lab=tab}
C {lab_pin.sym} 700 1400 0 0 {name=l110 sig_type=std_logic lab=TA}
C {lab_pin.sym} 740 1370 0 0 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 1400 0 0 {name=l112 sig_type=std_logic lab=AVDD}
T {tab = NOT TA} 830 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MITN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 0 {name=l113 sig_type=std_logic lab=tab}
C {lab_pin.sym} 1220 1400 0 0 {name=l114 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1260 1430 0 0 {name=l115 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 1400 0 0 {name=l116 sig_type=std_logic lab=AVSS}
T {tab = NOT TA, N side} 1350 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1400 0 0 {name=MSG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 0 {name=l117 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1740 1400 0 0 {name=l118 sig_type=std_logic lab=TAG}
C {lab_pin.sym} 1780 1430 0 0 {name=l119 sig_type=std_logic lab=gA}
C {lab_pin.sym} 1780 1400 0 0 {name=l120 sig_type=std_logic lab=AVSS}
T {gate switch: small for little charge; 1.5 um (0.75 um dummy) moved region 0 of the residue gain at ss_hot to 2.020 (MA at L = 0.5 um)} 1870 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MSGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l121 sig_type=std_logic lab=gA}
C {lab_pin.sym} 180 1600 0 0 {name=l122 sig_type=std_logic lab=tagb}
C {lab_pin.sym} 220 1630 0 0 {name=l123 sig_type=std_logic lab=gA}
C {lab_pin.sym} 220 1600 0 0 {name=l124 sig_type=std_logic lab=AVSS}
T {half-size dummy, shorted, on the opposite phase: takes back the channel charge} 310 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MSGQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l125 sig_type=std_logic lab=AO}
C {lab_pin.sym} 700 1600 0 0 {name=l126 sig_type=std_logic lab=TAG}
C {lab_pin.sym} 740 1630 0 0 {name=l127 sig_type=std_logic lab=gQ}
C {lab_pin.sym} 740 1600 0 0 {name=l128 sig_type=std_logic lab=AVSS}
T {the half copies' own gate switch, MSG's size: gQ tracks AO with gA and is held apart from it, so the comparators' swings on CH, CL never reach MA's held gate} 830 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1600 0 0 {name=MSGQD l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l129 sig_type=std_logic lab=gQ}
C {lab_pin.sym} 1220 1600 0 0 {name=l130 sig_type=std_logic lab=tagb}
C {lab_pin.sym} 1260 1630 0 0 {name=l131 sig_type=std_logic lab=gQ}
C {lab_pin.sym} 1260 1600 0 0 {name=l132 sig_type=std_logic lab=AVSS}
T {dummy of MSGQ on the opposite phase, 1.25 um (not half size): takes back the charge that MSGQ leaves on gQ, so the half copies hold what they tracked and both thresholds sit at +-Iref/4 in held terms at tt (design notes)} 1350 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1600 0 0 {name=MIGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 0 {name=l133 sig_type=std_logic lab=tagb}
C {lab_pin.sym} 1740 1600 0 0 {name=l134 sig_type=std_logic lab=TAG}
C {lab_pin.sym} 1780 1570 0 0 {name=l135 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l136 sig_type=std_logic lab=AVDD}
T {tagb = NOT TAG, local so the dummy switches with the switch} 1870 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MIGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l137 sig_type=std_logic lab=tagb}
C {lab_pin.sym} 180 1800 0 0 {name=l138 sig_type=std_logic lab=TAG}
C {lab_pin.sym} 220 1830 0 0 {name=l139 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 1800 0 0 {name=l140 sig_type=std_logic lab=AVSS}
T {tagb = NOT TAG, N side} 310 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MST l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l141 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 1800 0 0 {name=l142 sig_type=std_logic lab=TA}
C {lab_pin.sym} 740 1830 0 0 {name=l143 sig_type=std_logic lab=NA}
C {lab_pin.sym} 740 1800 0 0 {name=l144 sig_type=std_logic lab=AVSS}
T {track: S to NA, 37.5-97.5 uA at Vgs 0.64 V (ss_cold), Ron about 0.2 kOhm} 830 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1800 0 0 {name=MSR l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l145 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 1800 0 0 {name=l146 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1260 1830 0 0 {name=l147 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 1260 1800 0 0 {name=l148 sig_type=std_logic lab=AVSS}
T {test mode: A's held current to ATEST (held at VLOOP by the tester)} 1350 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1800 0 0 {name=MSD l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l149 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1740 1800 0 0 {name=l150 sig_type=std_logic lab=ADMP}
C {lab_pin.sym} 1780 1830 0 0 {name=l151 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1780 1800 0 0 {name=l152 sig_type=std_logic lab=AVSS}
T {idle: held current to the dump, so NA never floats} 1870 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l153 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 2000 0 0 {name=l154 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 220 2030 0 0 {name=l155 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 2000 0 0 {name=l156 sig_type=std_logic lab=AVSS}
T {S parked at the dump while A does not track} 310 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MQH l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l157 sig_type=std_logic lab=dQH}
C {lab_pin.sym} 700 2000 0 0 {name=l158 sig_type=std_logic lab=gQ}
C {lab_pin.sym} 740 2030 0 0 {name=l159 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 2000 0 0 {name=l160 sig_type=std_logic lab=AVSS}
T {half copy of MA (same fingers and L) for the high comparator: (J_A + x)/2, 20 um2; gate gQ, its own held node} 830 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MQHC l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 0 {name=l161 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1220 2000 0 0 {name=l162 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 1260 2030 0 0 {name=l163 sig_type=std_logic lab=dQH}
C {lab_pin.sym} 1260 2000 0 0 {name=l164 sig_type=std_logic lab=AVSS}
T {half of MAC on VGC: dQH near dA's potential} 1350 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2000 0 0 {name=MQL l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1970 0 0 {name=l165 sig_type=std_logic lab=dQL}
C {lab_pin.sym} 1740 2000 0 0 {name=l166 sig_type=std_logic lab=gQ}
C {lab_pin.sym} 1780 2030 0 0 {name=l167 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1780 2000 0 0 {name=l168 sig_type=std_logic lab=AVSS}
T {half copy of MA for the low comparator, gate gQ} 1870 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MQLC l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l169 sig_type=std_logic lab=CL}
C {lab_pin.sym} 180 2200 0 0 {name=l170 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 220 2230 0 0 {name=l171 sig_type=std_logic lab=dQL}
C {lab_pin.sym} 220 2200 0 0 {name=l172 sig_type=std_logic lab=AVSS}
T {half of MAC on VGC} 310 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=MRH l=2u w=3u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 0 {name=l173 sig_type=std_logic lab=pRH}
C {lab_pin.sym} 700 2200 0 0 {name=l174 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 2170 0 0 {name=l175 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 2200 0 0 {name=l176 sig_type=std_logic lab=AVDD}
T {high reference J_A/2 + Iref/8 = 20 units = 37.5 uA: CH falls when x > +Iref/4} 830 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2200 0 0 {name=MRHC l=1u w=3u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2230 0 0 {name=l177 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1220 2200 0 0 {name=l178 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 2170 0 0 {name=l179 sig_type=std_logic lab=pRH}
C {lab_pin.sym} 1260 2200 0 0 {name=l180 sig_type=std_logic lab=AVDD}
T {unit cascodes} 1350 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2200 0 0 {name=MRL l=2u w=3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2230 0 0 {name=l181 sig_type=std_logic lab=pRL}
C {lab_pin.sym} 1740 2200 0 0 {name=l182 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 2170 0 0 {name=l183 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 2200 0 0 {name=l184 sig_type=std_logic lab=AVDD}
T {low reference J_A/2 - Iref/8 = 16 units = 30 uA: CL rises when x < -Iref/4} 1870 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MRLC l=1u w=3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l185 sig_type=std_logic lab=CL}
C {lab_pin.sym} 180 2400 0 0 {name=l186 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 2370 0 0 {name=l187 sig_type=std_logic lab=pRL}
C {lab_pin.sym} 220 2400 0 0 {name=l188 sig_type=std_logic lab=AVDD}
T {unit cascodes} 310 2380 0 0 0.18 0.18 {}
C {capa.sym} 720 2400 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 720 2370 0 0 {name=l189 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 2430 0 0 {name=l190 sig_type=std_logic lab=AVSS}
T {wire load of the summing node S} 830 2380 0 0 0.18 0.18 {}
C {capa.sym} 1240 2400 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 1240 2370 0 0 {name=l191 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1240 2430 0 0 {name=l192 sig_type=std_logic lab=AVSS}
T {wire load of NA to cell B} 1350 2380 0 0 0.18 0.18 {}
