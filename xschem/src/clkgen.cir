# ==============================================================================================
# clkgen.cir -- clock generator: two phases, latched enables, switch drives
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/clkgen.sch from it). Timing figures: the design
# notes, block deck benches/blocks/clkgen_timing.spice (make blocks).
.cell clkgen
.title Clock generator: phi1 ~ CLK high, phi2 ~ CLK low, non-overlapping (cross-coupled NORs with gap delays DG1, DG2).
.title phi1 and phi2 fall one early delay (DE1, DE2) after their NOR inputs; phi1e, phi2e (from p1, p2) fall that much earlier: TAG opens before TA, TBG before TB.
.title Latches: SAMPLE, FBI, REFP, REFN, TRKA, ROUTEA transparent while phi2 is high, closed from phi2's fall (the latch window's end) until phi2 rises;
.title TRKB transparent while phi1 is high. Drives: SMP, FB, RP, RN = enable AND phi1w (phi1w = NOT phi2, one stage after phi2: it rises only once the latches hold);
.title SMPB, FBB, RPB, RNB = NOT(enable AND phi1): make before break by a gap each side. TAG, TA, RA on phi1e, phi1; TBG, TB on phi2e, phi2. SPK = NOT TA, BDMP = NOT TB, ADMP = NOT(TA OR TB OR RA).
.pin AVDD inout
.pin AVSS inout
.pin CLK in
.pin SAMPLE in
.pin FBI in
.pin REFP in
.pin REFN in
.pin TRKA in
.pin TRKB in
.pin ROUTEA in
.pin SMP out
.pin SMPB out
.pin FB out
.pin FBB out
.pin RP out
.pin RPB out
.pin RN out
.pin RNB out
.pin TAG out
.pin TA out
.pin SPK out
.pin TBG out
.pin TB out
.pin RA out
.pin ADMP out
.pin BDMP out
# Clock input buffer
MCI1P ckb CLK AVDD AVDD pmos w=0.6u l=0.13u ; CLK input buffer, minimum load on the 50 Ohm source
MCI1N ckb CLK AVSS AVSS nmos w=0.3u l=0.13u ; CLK input buffer, N side
MCI2P ck ckb AVDD AVDD pmos w=0.6u l=0.13u ; true copy of CLK for the phase-2 NOR
MCI2N ck ckb AVSS AVSS nmos w=0.3u l=0.13u ; true copy of CLK, N side
# Non-overlap core: each phase starts only when the other has been low for a gap delay (DG1, DG2)
MNP1PA p1 d2 np1_s AVDD pmos w=1.2u l=0.13u ; phase-1 start: high when CLK is high and phi2 has been low for the gap delay (the later input, next to the output)
MNP1PB np1_s ckb AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MNP1NA p1 d2 AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MNP1NB p1 ckb AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
MNP2PA p2 d1 np2_s AVDD pmos w=1.2u l=0.13u ; phase-2 start: high when CLK is low and phi1 has been low for the gap delay (the later input, next to the output)
MNP2PB np2_s ck AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MNP2NA p2 d1 AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MNP2NB p2 ck AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
# Early-edge delays: phi = p OR p delayed, so phi rises with p and falls one early delay after p (and after phie)
MDE1P de1_m p1 AVDD AVDD pmos w=0.6u l=2u ; early-edge delay of phase 1: weak long-L pull-up charges mid (only the falling edge of p1 is delayed); a long-L PMOS into a MOS cap spreads less over the corners than a gate chain
MDE1N de1_m p1 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast
MDE1C AVSS de1_m AVSS AVSS nmos w=1.5u l=1u ; MOS-cap load of mid, w=1.5u: TAG falls 1.67 ns before TA at ff_hot, 2.62 ns at ss_hot (>= 0.3 ns asked)
MDE1IP p1d de1_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDE1IN p1d de1_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
MDE2P de2_m p2 AVDD AVDD pmos w=0.6u l=2u ; early-edge delay of phase 2: weak long-L pull-up charges mid (only the falling edge of p2 is delayed), as DE1P
MDE2N de2_m p2 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast
MDE2C AVSS de2_m AVSS AVSS nmos w=1.5u l=1u ; MOS-cap load of mid, w=1.5u: TBG's lead on TB (as DE1C) and most of the latch window: phi2 falls 1.99 ns after CLK at ff_hot (>= 1 ns asked)
MDE2IP p2d de2_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDE2IN p2d de2_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
# Phase drivers: phi1n = NOT(p1 OR p1d), phi1 = NOT phi1n, phi1b = NOT phi1; phi2n, phi2 likewise, phi1w = NOT phi2
MNF1PA phi1n p1d nf1_s AVDD pmos w=2.4u l=0.13u ; phi1 rises with p1 and falls after p1d (the later input, next to the output)
MNF1PB nf1_s p1 AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack, upper device
MNF1NA phi1n p1d AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, first input
MNF1NB phi1n p1 AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, second input
MIF1P phi1 phi1n AVDD AVDD pmos w=3u l=0.13u ; phi1 driver: TA and RA NANDs, TRKB latch, gap delay DG1, phi1b inverter
MIF1N phi1 phi1n AVSS AVSS nmos w=1.5u l=0.13u ; phi1 driver, N side
MIB1P phi1b phi1 AVDD AVDD pmos w=3u l=0.13u ; phi1b driver: 4 NORs of the XB drives and the TRKB latch
MIB1N phi1b phi1 AVSS AVSS nmos w=1.5u l=0.13u ; phi1b driver, N side
MNF2PA phi2n p2d nf2_s AVDD pmos w=2.4u l=0.13u ; phi2 rises with p2 and falls after p2d (the later input, next to the output)
MNF2PB nf2_s p2 AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack, upper device
MNF2NA phi2n p2d AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, first input
MNF2NB phi2n p2 AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, second input
MIF2P phi2 phi2n AVDD AVDD pmos w=3u l=0.13u ; phi2 driver: 6 latches, TB NAND, gap delay DG2, phi1w inverter
MIF2N phi2 phi2n AVSS AVSS nmos w=1.5u l=0.13u ; phi2 driver, N side
MIW1P phi1w phi2 AVDD AVDD pmos w=3u l=0.13u ; phi1w = NOT phi2, one stage after phi2: rises only after the phi2 latches have closed
MIW1N phi1w phi2 AVSS AVSS nmos w=1.5u l=0.13u ; phi1w driver: 4 NANDs and 6 latches, N side
MIE1AP phi1eb p1 AVDD AVDD pmos w=0.6u l=0.13u ; early copy of phase 1, taken from p1 ahead of the early delay
MIE1AN phi1eb p1 AVSS AVSS nmos w=0.3u l=0.13u ; early copy of phase 1, N side
MIE1BP phi1e phi1eb AVDD AVDD pmos w=0.6u l=0.13u ; phi1e driver: TAG NAND only
MIE1BN phi1e phi1eb AVSS AVSS nmos w=0.3u l=0.13u ; phi1e driver, N side
MIE2AP phi2eb p2 AVDD AVDD pmos w=0.6u l=0.13u ; early copy of phase 2, taken from p2 ahead of the early delay
MIE2AN phi2eb p2 AVSS AVSS nmos w=0.3u l=0.13u ; early copy of phase 2, N side
MIE2BP phi2e phi2eb AVDD AVDD pmos w=0.6u l=0.13u ; phi2e driver: TBG NAND only
MIE2BN phi2e phi2eb AVSS AVSS nmos w=0.3u l=0.13u ; phi2e driver, N side
# Gap delays: a falling phase reaches the other phase's NOR only after this delay
MDG1P dg1_m phi1 AVDD AVDD pmos w=0.6u l=2u ; gap delay after phi1 falls: weak long-L pull-up charges mid (as DE1P)
MDG1N dg1_m phi1 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast (only the falling edge is delayed)
MDG1C AVSS dg1_m AVSS AVSS nmos w=2.2u l=1u ; MOS-cap load of mid, w=2.2u: gap phi1 -> phi2 2.30 ns at ff_hot, 3.51 ns at ss_hot (1.5 to 4 ns asked)
MDG1IP d1 dg1_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDG1IN d1 dg1_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
MDG2P dg2_m phi2 AVDD AVDD pmos w=0.6u l=2u ; gap delay after phi2 falls: weak long-L pull-up charges mid (as DE1P)
MDG2N dg2_m phi2 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast
MDG2C AVSS dg2_m AVSS AVSS nmos w=2.2u l=1u ; MOS-cap load of mid, w=2.2u: gap phi2 -> phi1, as DG1C
MDG2IP d2 dg2_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDG2IN d2 dg2_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
# Enable latches: pass gate + clocked keeper. SAMPLE, FBI, REFP, REFN, TRKA, ROUTEA are transparent while phi2 is high
# and hold from phi2's fall (the latch window's end) until phi2 rises again; TRKB is transparent while phi1 is high.
MLSAMPTN SAMPLE phi2 sample_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLSAMPTP SAMPLE phi1w sample_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLSAMPIP sample_lb sample_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLSAMPIN sample_lb sample_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLSAMPFPA sample_l sample_lb lsamp_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLSAMPFPB lsamp_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLSAMPFNA sample_l sample_lb lsamp_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLSAMPFNB lsamp_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLFBITN FBI phi2 fbi_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLFBITP FBI phi1w fbi_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLFBIIP fbi_lb fbi_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLFBIIN fbi_lb fbi_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLFBIFPA fbi_l fbi_lb lfbi_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLFBIFPB lfbi_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLFBIFNA fbi_l fbi_lb lfbi_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLFBIFNB lfbi_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLREFPTN REFP phi2 refp_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLREFPTP REFP phi1w refp_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLREFPIP refp_lb refp_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLREFPIN refp_lb refp_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLREFPFPA refp_l refp_lb lrefp_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLREFPFPB lrefp_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLREFPFNA refp_l refp_lb lrefp_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLREFPFNB lrefp_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLREFNTN REFN phi2 refn_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLREFNTP REFN phi1w refn_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLREFNIP refn_lb refn_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLREFNIN refn_lb refn_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLREFNFPA refn_l refn_lb lrefn_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLREFNFPB lrefn_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLREFNFNA refn_l refn_lb lrefn_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLREFNFNB lrefn_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLTRKATN TRKA phi2 trka_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLTRKATP TRKA phi1w trka_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLTRKAIP trka_lb trka_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLTRKAIN trka_lb trka_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLTRKAFPA trka_l trka_lb ltrka_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLTRKAFPB ltrka_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLTRKAFNA trka_l trka_lb ltrka_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLTRKAFNB ltrka_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLRTATN ROUTEA phi2 routea_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi2 is high
MLRTATP ROUTEA phi1w routea_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLRTAIP routea_lb routea_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLRTAIN routea_lb routea_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLRTAFPA routea_l routea_lb lrta_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi2 is low; weaker than the pass gate
MLRTAFPB lrta_fp phi2 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLRTAFNA routea_l routea_lb lrta_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLRTAFNB lrta_fn phi1w AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MLTRKBTN TRKB phi1 trkb_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while phi1 is high
MLTRKBTP TRKB phi1b trkb_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLTRKBIP trkb_lb trkb_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLTRKBIN trkb_lb trkb_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter, N side
MLTRKBFPA trkb_l trkb_lb ltrkb_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds the enable while phi1 is low; weaker than the pass gate
MLTRKBFPB ltrkb_fp phi1 AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLTRKBFNA trkb_l trkb_lb ltrkb_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLTRKBFNB ltrkb_fn phi1b AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
# Steered pairs: X = enable AND phi1w (on from phi2's fall to phi2's rise), XB = NOT(enable AND phi1): make before break by a gap each side
MOSMPGPA osmp_n phi1w AVDD AVDD pmos w=1.2u l=0.13u ; NAND of sample_l AND phi1w (the phase input): 1.2u each drives the 7.5u driver gate
MOSMPGPB osmp_n sample_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOSMPGNA osmp_n phi1w osmpg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOSMPGNB osmpg_s sample_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOSMPDP SMP osmp_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOSMPDN SMP osmp_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOSMPBGPA osmpb_n phi1b osmpbg_s AVDD pmos w=2.4u l=0.13u ; NOR of the complements: high when sample_l AND phi1 (phase input next to the output)
MOSMPBGPB osmpbg_s sample_lb AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack: 2.4u so the two in series pull up like the NAND's 1.2u
MOSMPBGNA osmpb_n phi1b AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, phase input
MOSMPBGNB osmpb_n sample_lb AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, enable input
MOSMPBDP SMPB osmpb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u (see the edge figures in the header): NOT(sample_l AND phi1)
MOSMPBDN SMPB osmpb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOFBGPA ofb_n phi1w AVDD AVDD pmos w=1.2u l=0.13u ; NAND of fbi_l AND phi1w (the phase input): 1.2u each drives the 7.5u driver gate
MOFBGPB ofb_n fbi_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOFBGNA ofb_n phi1w ofbg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOFBGNB ofbg_s fbi_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOFBDP FB ofb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOFBDN FB ofb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOFBBGPA ofbb_n phi1b ofbbg_s AVDD pmos w=2.4u l=0.13u ; NOR of the complements: high when fbi_l AND phi1 (phase input next to the output)
MOFBBGPB ofbbg_s fbi_lb AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack: 2.4u so the two in series pull up like the NAND's 1.2u
MOFBBGNA ofbb_n phi1b AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, phase input
MOFBBGNB ofbb_n fbi_lb AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, enable input
MOFBBDP FBB ofbb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u (see the edge figures in the header): NOT(fbi_l AND phi1)
MOFBBDN FBB ofbb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MORPGPA orp_n phi1w AVDD AVDD pmos w=1.2u l=0.13u ; NAND of refp_l AND phi1w (the phase input): 1.2u each drives the 7.5u driver gate
MORPGPB orp_n refp_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MORPGNA orp_n phi1w orpg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MORPGNB orpg_s refp_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MORPDP RP orp_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MORPDN RP orp_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MORPBGPA orpb_n phi1b orpbg_s AVDD pmos w=2.4u l=0.13u ; NOR of the complements: high when refp_l AND phi1 (phase input next to the output)
MORPBGPB orpbg_s refp_lb AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack: 2.4u so the two in series pull up like the NAND's 1.2u
MORPBGNA orpb_n phi1b AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, phase input
MORPBGNB orpb_n refp_lb AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, enable input
MORPBDP RPB orpb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u (see the edge figures in the header): NOT(refp_l AND phi1)
MORPBDN RPB orpb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MORNGPA orn_n phi1w AVDD AVDD pmos w=1.2u l=0.13u ; NAND of refn_l AND phi1w (the phase input): 1.2u each drives the 7.5u driver gate
MORNGPB orn_n refn_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MORNGNA orn_n phi1w orng_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MORNGNB orng_s refn_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MORNDP RN orn_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MORNDN RN orn_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MORNBGPA ornb_n phi1b ornbg_s AVDD pmos w=2.4u l=0.13u ; NOR of the complements: high when refn_l AND phi1 (phase input next to the output)
MORNBGPB ornbg_s refn_lb AVDD AVDD pmos w=2.4u l=0.13u ; NOR stack: 2.4u so the two in series pull up like the NAND's 1.2u
MORNBGNA ornb_n phi1b AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, phase input
MORNBGNB ornb_n refn_lb AVSS AVSS nmos w=0.6u l=0.13u ; NOR pull-down, enable input
MORNBDP RNB ornb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u (see the edge figures in the header): NOT(refn_l AND phi1)
MORNBDN RNB ornb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
# Track, route and park drives
MOTAGGPA otag_n phi1e AVDD AVDD pmos w=1.2u l=0.13u ; NAND of trka_l AND phi1e (the phase input): 1.2u each drives the 7.5u driver gate
MOTAGGPB otag_n trka_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOTAGGNA otag_n phi1e otagg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOTAGGNB otagg_s trka_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOTAGDP TAG otag_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOTAGDN TAG otag_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOTAGPA ota_n phi1 AVDD AVDD pmos w=1.2u l=0.13u ; NAND of trka_l AND phi1 (the phase input): 1.2u each drives the 7.5u driver gate
MOTAGPB ota_n trka_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOTAGNA ota_n phi1 otag_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOTAGNB otag_s trka_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOTADP TA ota_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOTADN TA ota_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOSPKP SPK TA AVDD AVDD pmos w=5u l=0.13u ; SPK = NOT TA, driven from the TA net
MOSPKN SPK TA AVSS AVSS nmos w=2.5u l=0.13u ; SPK = NOT TA, N side
MOTBGGPA otbg_n phi2e AVDD AVDD pmos w=1.2u l=0.13u ; NAND of trkb_l AND phi2e (the phase input): 1.2u each drives the 7.5u driver gate
MOTBGGPB otbg_n trkb_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOTBGGNA otbg_n phi2e otbgg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOTBGGNB otbgg_s trkb_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOTBGDP TBG otbg_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOTBGDN TBG otbg_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MOTBGPA otb_n phi2 AVDD AVDD pmos w=1.2u l=0.13u ; NAND of trkb_l AND phi2 (the phase input): 1.2u each drives the 7.5u driver gate
MOTBGPB otb_n trkb_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MOTBGNA otb_n phi2 otbg_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MOTBGNB otbg_s trkb_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MOTBDP TB otb_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MOTBDN TB otb_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
MORAGPA ora_n phi1 AVDD AVDD pmos w=1.2u l=0.13u ; NAND of routea_l AND phi1 (the phase input): 1.2u each drives the 7.5u driver gate
MORAGPB ora_n routea_l AVDD AVDD pmos w=1.2u l=0.13u ; NAND pull-up, second input
MORAGNA ora_n phi1 orag_s AVSS nmos w=1.2u l=0.13u ; NAND stack, phase input next to the output
MORAGNB orag_s routea_l AVSS AVSS nmos w=1.2u l=0.13u ; NAND stack, lower device
MORADP RA ora_n AVDD AVDD pmos w=5u l=0.13u ; output driver into up to 60 fF, P 5u N 2.5u: worst edge 0.21 ns at ss_hot (limit 0.3 ns)
MORADN RA ora_n AVSS AVSS nmos w=2.5u l=0.13u ; output driver, N side
# Dump drives: ADMP = NOT(TA OR TB OR RA) from the three NAND outputs (one stage, like the drives themselves); BDMP = NOT TB
MOADGPA oadp_n ota_n AVDD AVDD pmos w=1u l=0.13u ; NAND3 of NOT TA, NOT TB, NOT RA: low when A's drain has no other path
MOADGPB oadp_n otb_n AVDD AVDD pmos w=1u l=0.13u ; NAND3 pull-up, second input
MOADGPC oadp_n ora_n AVDD AVDD pmos w=1u l=0.13u ; NAND3 pull-up, third input
MOADGNA oadp_n ota_n oadg_s1 AVSS nmos w=1.5u l=0.13u ; NAND3 stack, top
MOADGNB oadg_s1 otb_n oadg_s2 AVSS nmos w=1.5u l=0.13u ; NAND3 stack, middle
MOADGNC oadg_s2 ora_n AVSS AVSS nmos w=1.5u l=0.13u ; NAND3 stack, bottom
MOADDP ADMP oadp_n AVDD AVDD pmos w=5u l=0.13u ; ADMP driver into 60 fF
MOADDN ADMP oadp_n AVSS AVSS nmos w=2.5u l=0.13u ; ADMP driver, N side
MOBDP BDMP TB AVDD AVDD pmos w=5u l=0.13u ; BDMP = NOT TB, driven from the TB net
MOBDN BDMP TB AVSS AVSS nmos w=2.5u l=0.13u ; BDMP = NOT TB, N side
