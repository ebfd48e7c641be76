# Clock generator: two non-overlapping phases from CLK, early copies, latched enables, switch drives.
.cell clkgen
.title Clock generator: phi1 ~ CLK high, phi2 ~ CLK low, non-overlapping (cross-coupled NORs with gap delays DG1, DG2);
.title phi1e, phi2e fall one early delay (DE1, DE2) before phi1, phi2; phi1w = NOT phi2 (net phi2b).
.title Enables latched while their phase is low (TRKB with phi2, the rest with phi1); outputs are AND of latch and phase.
.title phi2 falls one early delay after CLK rises, so enables that change 0.3 ns after CLK are latched before phi1w rises: no runts on SMP, FB, RP, RN.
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
.pin ROUTEB in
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
.pin RB out
.pin ADMP out
.pin BDMP out
# Clock input buffer
MCI1P ckb CLK AVDD AVDD pmos w=0.6u l=0.13u ; CLK input buffer, minimum load on the 50 Ohm source
MCI1N ckb CLK AVSS AVSS nmos w=0.3u l=0.13u ; CLK input buffer, minimum load on the 50 Ohm source, N side
MCI2P ck ckb AVDD AVDD pmos w=0.6u l=0.13u ; true copy of CLK for the phase-2 NOR
MCI2N ck ckb AVSS AVSS nmos w=0.3u l=0.13u ; true copy of CLK for the phase-2 NOR, N side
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
MDE1P de1_m p1 AVDD AVDD pmos w=0.6u l=2u ; early-edge delay of phase 1: weak long-L pull-up charges mid; a PMOS-charged edge into a gate-cap load spreads about 2.1x from ff -40 C to ss 125 C, a plain gate delay 2.5x
MDE1N de1_m p1 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast (only the falling edge is delayed)
MDE1C AVSS de1_m AVSS AVSS nmos w=1.5u l=1u ; MOS-cap load of mid, w=1.5u: phi1e falls 1.16 ns before phi1 at ff -40 C (>= 1 ns asked), 2.5 ns at ss 125 C
MDE1IP p1d de1_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDE1IN p1d de1_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
MDE2P de2_m p2 AVDD AVDD pmos w=0.6u l=2u ; early-edge delay of phase 2: weak long-L pull-up charges mid; a PMOS-charged edge into a gate-cap load spreads about 2.1x from ff -40 C to ss 125 C, a plain gate delay 2.5x
MDE2N de2_m p2 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast (only the falling edge is delayed)
MDE2C AVSS de2_m AVSS AVSS nmos w=1.5u l=1u ; MOS-cap load of mid, w=1.5u: sets phi2e's lead (see DE1C)
MDE2IP p2d de2_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDE2IN p2d de2_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
MNF1PA phi1b p1d nf1_s AVDD pmos w=1.2u l=0.13u ; phi1b = NOT(p1 OR p1d): phi1 rises with p1 and falls after p1d (the later input, next to the output)
MNF1PB nf1_s p1 AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MNF1NA phi1b p1d AVSS AVSS nmos w=0.5u l=0.13u ; NOR pull-down, first input
MNF1NB phi1b p1 AVSS AVSS nmos w=0.5u l=0.13u ; NOR pull-down, second input
MIF1P phi1 phi1b AVDD AVDD pmos w=1u l=0.13u ; phi1 driver: 3 AND gates, 7 latches and the gap delay; phi1b drives 4 NORs and the same latches
MIF1N phi1 phi1b AVSS AVSS nmos w=0.5u l=0.13u ; phi1 driver: 3 AND gates, 7 latches and the gap delay; phi1b drives 4 NORs and the same latches, N side
MNF2PA phi2b p2d nf2_s AVDD pmos w=1.2u l=0.13u ; phi2b = NOT(p2 OR p2d) = phi1w: phi2 rises with p2 and falls after p2d (the later input, next to the output)
MNF2PB nf2_s p2 AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MNF2NA phi2b p2d AVSS AVSS nmos w=0.5u l=0.13u ; NOR pull-down, first input
MNF2NB phi2b p2 AVSS AVSS nmos w=0.5u l=0.13u ; NOR pull-down, second input
MIF2P phi2 phi2b AVDD AVDD pmos w=1u l=0.13u ; phi2 driver: 1 AND gate, 1 latch and the gap delay
MIF2N phi2 phi2b AVSS AVSS nmos w=0.5u l=0.13u ; phi2 driver: 1 AND gate, 1 latch and the gap delay, N side
MIE1AP phi1eb p1 AVDD AVDD pmos w=0.6u l=0.13u ; early copy of phase 1, taken from p1 ahead of the early delay; two stages like NF1 + IF1
MIE1AN phi1eb p1 AVSS AVSS nmos w=0.3u l=0.13u ; early copy of phase 1, taken from p1 ahead of the early delay; two stages like NF1 + IF1, N side
MIE1BP phi1e phi1eb AVDD AVDD pmos w=0.3u l=0.6u ; phi1e driver: pull-up weakened (l=0.6u) to its light load so phi1e rises within 0.15 ns of the heavily loaded phi1
MIE1BN phi1e phi1eb AVSS AVSS nmos w=0.3u l=0.13u ; phi1e driver: pull-up weakened (l=0.6u) to its light load so phi1e rises within 0.15 ns of the heavily loaded phi1, N side
MIE2AP phi2eb p2 AVDD AVDD pmos w=0.6u l=0.13u ; early copy of phase 2, taken from p2 ahead of the early delay; two stages like NF2 + IF2
MIE2AN phi2eb p2 AVSS AVSS nmos w=0.3u l=0.13u ; early copy of phase 2, taken from p2 ahead of the early delay; two stages like NF2 + IF2, N side
MIE2BP phi2e phi2eb AVDD AVDD pmos w=0.3u l=0.6u ; phi2e driver: pull-up weakened (l=0.6u) so phi2e rises with phi2
MIE2BN phi2e phi2eb AVSS AVSS nmos w=0.3u l=0.13u ; phi2e driver: pull-up weakened (l=0.6u) so phi2e rises with phi2, N side
# Gap delays: a falling phase reaches the other phase's NOR only after this delay
MDG1P dg1_m phi1 AVDD AVDD pmos w=0.6u l=2u ; gap delay after phi1 falls: weak long-L pull-up charges mid; a PMOS-charged edge into a gate-cap load spreads about 2.1x from ff -40 C to ss 125 C, a plain gate delay 2.5x
MDG1N dg1_m phi1 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast (only the falling edge is delayed)
MDG1C AVSS dg1_m AVSS AVSS nmos w=2.2u l=1u ; MOS-cap load of mid, w=2.2u: sets the gap to 1.63 ns at ff -40 C and 3.68 ns at ss 125 C (window 1.5 to 4 ns)
MDG1IP d1 dg1_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDG1IN d1 dg1_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
MDG2P dg2_m phi2 AVDD AVDD pmos w=0.6u l=2u ; gap delay after phi2 falls: weak long-L pull-up charges mid; a PMOS-charged edge into a gate-cap load spreads about 2.1x from ff -40 C to ss 125 C, a plain gate delay 2.5x
MDG2N dg2_m phi2 AVSS AVSS nmos w=0.3u l=0.13u ; minimum pull-down: the rising input passes fast (only the falling edge is delayed)
MDG2C AVSS dg2_m AVSS AVSS nmos w=2.2u l=1u ; MOS-cap load of mid, w=2.2u: sets the gap (see DG1C)
MDG2IP d2 dg2_m AVDD AVDD pmos w=0.6u l=0.13u ; squares the slow ramp of mid
MDG2IN d2 dg2_m AVSS AVSS nmos w=0.3u l=0.13u ; squares the slow ramp of mid, N side
# Enable latches (pass gate + keeper, transparent while their phase is low) and switch drives
MLSAMPTN SAMPLE phi1b sample_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLSAMPTP SAMPLE phi1 sample_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLSAMPIP sample_lb sample_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLSAMPIN sample_lb sample_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLSAMPFPA sample_l sample_lb lsamp_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLSAMPFPB lsamp_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLSAMPFNA sample_l sample_lb lsamp_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLSAMPFNB lsamp_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MOSMPGPA osmp_n phi2b AVDD AVDD pmos w=0.6u l=0.13u ; NAND of sample_l AND phi1w (the phase input)
MOSMPGPB osmp_n sample_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOSMPGNA osmp_n phi2b osmpg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOSMPGNB osmpg_s sample_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOSMPDP SMP osmp_n AVDD AVDD pmos w=1u l=0.13u ; output driver: sample_l AND phi1w; Ron about 3 kOhm, 50 fF switches in about 0.15 ns at tt
MOSMPDN SMP osmp_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: sample_l AND phi1w; Ron about 3 kOhm, 50 fF switches in about 0.15 ns at tt, N side
MOSMPBGPA osmpb_n phi1b osmpbg_s AVDD pmos w=1.2u l=0.13u ; NOR of the complements: high when sample_l AND phi1 (the later input, next to the output)
MOSMPBGPB osmpbg_s sample_lb AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MOSMPBGNA osmpb_n phi1b AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MOSMPBGNB osmpb_n sample_lb AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
MOSMPBDP SMPB osmpb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: NOT(sample_l AND phi1); Ron about 3 kOhm, 50 fF switches in about 0.15 ns at tt
MOSMPBDN SMPB osmpb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: NOT(sample_l AND phi1); Ron about 3 kOhm, 50 fF switches in about 0.15 ns at tt, N side
MLFBITN FBI phi1b fbi_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLFBITP FBI phi1 fbi_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLFBIIP fbi_lb fbi_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLFBIIN fbi_lb fbi_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLFBIFPA fbi_l fbi_lb lfbi_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLFBIFPB lfbi_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLFBIFNA fbi_l fbi_lb lfbi_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLFBIFNB lfbi_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MOFBGPA ofb_n phi2b AVDD AVDD pmos w=0.6u l=0.13u ; NAND of fbi_l AND phi1w (the phase input)
MOFBGPB ofb_n fbi_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOFBGNA ofb_n phi2b ofbg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOFBGNB ofbg_s fbi_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOFBDP FB ofb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: fbi_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOFBDN FB ofb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: fbi_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MOFBBGPA ofbb_n phi1b ofbbg_s AVDD pmos w=1.2u l=0.13u ; NOR of the complements: high when fbi_l AND phi1 (the later input, next to the output)
MOFBBGPB ofbbg_s fbi_lb AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MOFBBGNA ofbb_n phi1b AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MOFBBGNB ofbb_n fbi_lb AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
MOFBBDP FBB ofbb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: NOT(fbi_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOFBBDN FBB ofbb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: NOT(fbi_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MLREFPTN REFP phi1b refp_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLREFPTP REFP phi1 refp_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLREFPIP refp_lb refp_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLREFPIN refp_lb refp_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLREFPFPA refp_l refp_lb lrefp_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLREFPFPB lrefp_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLREFPFNA refp_l refp_lb lrefp_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLREFPFNB lrefp_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MORPGPA orp_n phi2b AVDD AVDD pmos w=0.6u l=0.13u ; NAND of refp_l AND phi1w (the phase input)
MORPGPB orp_n refp_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MORPGNA orp_n phi2b orpg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MORPGNB orpg_s refp_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MORPDP RP orp_n AVDD AVDD pmos w=1u l=0.13u ; output driver: refp_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORPDN RP orp_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: refp_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MORPBGPA orpb_n phi1b orpbg_s AVDD pmos w=1.2u l=0.13u ; NOR of the complements: high when refp_l AND phi1 (the later input, next to the output)
MORPBGPB orpbg_s refp_lb AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MORPBGNA orpb_n phi1b AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MORPBGNB orpb_n refp_lb AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
MORPBDP RPB orpb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: NOT(refp_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORPBDN RPB orpb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: NOT(refp_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MLREFNTN REFN phi1b refn_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLREFNTP REFN phi1 refn_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLREFNIP refn_lb refn_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLREFNIN refn_lb refn_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLREFNFPA refn_l refn_lb lrefn_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLREFNFPB lrefn_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLREFNFNA refn_l refn_lb lrefn_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLREFNFNB lrefn_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MORNGPA orn_n phi2b AVDD AVDD pmos w=0.6u l=0.13u ; NAND of refn_l AND phi1w (the phase input)
MORNGPB orn_n refn_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MORNGNA orn_n phi2b orng_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MORNGNB orng_s refn_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MORNDP RN orn_n AVDD AVDD pmos w=1u l=0.13u ; output driver: refn_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORNDN RN orn_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: refn_l AND phi1w; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MORNBGPA ornb_n phi1b ornbg_s AVDD pmos w=1.2u l=0.13u ; NOR of the complements: high when refn_l AND phi1 (the later input, next to the output)
MORNBGPB ornbg_s refn_lb AVDD AVDD pmos w=1.2u l=0.13u ; NOR stack: 1.2u so the two in series pull up like one 0.6u device
MORNBGNA ornb_n phi1b AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, first input
MORNBGNB ornb_n refn_lb AVSS AVSS nmos w=0.3u l=0.13u ; NOR pull-down, second input
MORNBDP RNB ornb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: NOT(refn_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORNBDN RNB ornb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: NOT(refn_l AND phi1); Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MLTRKATN TRKA phi1b trka_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLTRKATP TRKA phi1 trka_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLTRKAIP trka_lb trka_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLTRKAIN trka_lb trka_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLTRKAFPA trka_l trka_lb ltrka_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLTRKAFPB ltrka_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLTRKAFNA trka_l trka_lb ltrka_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLTRKAFNB ltrka_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MOTAGGPA otag_n phi1e AVDD AVDD pmos w=0.6u l=0.13u ; NAND of trka_l AND phi1e (the phase input)
MOTAGGPB otag_n trka_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOTAGGNA otag_n phi1e otagg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOTAGGNB otagg_s trka_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOTAGDP TAG otag_n AVDD AVDD pmos w=1u l=0.13u ; output driver: trka_l AND phi1e; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOTAGDN TAG otag_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: trka_l AND phi1e; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MOTAGPA ota_n phi1 AVDD AVDD pmos w=0.6u l=0.13u ; NAND of trka_l AND phi1 (the phase input)
MOTAGPB ota_n trka_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOTAGNA ota_n phi1 otag_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOTAGNB otag_s trka_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOTADP TA ota_n AVDD AVDD pmos w=1u l=0.13u ; output driver: trka_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOTADN TA ota_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: trka_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MOSPKP SPK TA AVDD AVDD pmos w=1u l=0.13u ; SPK = NOT TA
MOSPKN SPK TA AVSS AVSS nmos w=0.5u l=0.13u ; SPK = NOT TA, N side
MLTRKBTN TRKB phi2b trkb_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLTRKBTP TRKB phi2 trkb_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLTRKBIP trkb_lb trkb_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLTRKBIN trkb_lb trkb_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLTRKBFPA trkb_l trkb_lb ltrkb_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLTRKBFPB ltrkb_fp phi2b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLTRKBFNA trkb_l trkb_lb ltrkb_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLTRKBFNB ltrkb_fn phi2 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MOTBGGPA otbg_n phi2e AVDD AVDD pmos w=0.6u l=0.13u ; NAND of trkb_l AND phi2e (the phase input)
MOTBGGPB otbg_n trkb_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOTBGGNA otbg_n phi2e otbgg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOTBGGNB otbgg_s trkb_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOTBGDP TBG otbg_n AVDD AVDD pmos w=1u l=0.13u ; output driver: trkb_l AND phi2e; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOTBGDN TBG otbg_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: trkb_l AND phi2e; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MOTBGPA otb_n phi2 AVDD AVDD pmos w=0.6u l=0.13u ; NAND of trkb_l AND phi2 (the phase input)
MOTBGPB otb_n trkb_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MOTBGNA otb_n phi2 otbg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MOTBGNB otbg_s trkb_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MOTBDP TB otb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: trkb_l AND phi2; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MOTBDN TB otb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: trkb_l AND phi2; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MLRTATN ROUTEA phi1b routea_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLRTATP ROUTEA phi1 routea_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLRTAIP routea_lb routea_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLRTAIN routea_lb routea_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLRTAFPA routea_l routea_lb lrta_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLRTAFPB lrta_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLRTAFNA routea_l routea_lb lrta_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLRTAFNB lrta_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MORAGPA ora_n phi1 AVDD AVDD pmos w=0.6u l=0.13u ; NAND of routea_l AND phi1 (the phase input)
MORAGPB ora_n routea_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MORAGNA ora_n phi1 orag_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MORAGNB orag_s routea_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MORADP RA ora_n AVDD AVDD pmos w=1u l=0.13u ; output driver: routea_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORADN RA ora_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: routea_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
MLRTBTN ROUTEB phi1b routeb_l AVSS nmos w=0.3u l=0.13u ; input pass gate, N half: open while the phase is low
MLRTBTP ROUTEB phi1 routeb_l AVDD pmos w=0.6u l=0.13u ; input pass gate, P half
MLRTBIP routeb_lb routeb_l AVDD AVDD pmos w=0.6u l=0.13u ; latch inverter: complement of the stored enable
MLRTBIN routeb_lb routeb_l AVSS AVSS nmos w=0.3u l=0.13u ; latch inverter: complement of the stored enable, N side
MLRTBFPA routeb_l routeb_lb lrtb_fp AVDD pmos w=0.3u l=0.13u ; keeper: holds x while the phase is high; weaker than the pass gate
MLRTBFPB lrtb_fp phi1b AVDD AVDD pmos w=0.3u l=0.13u ; keeper clocking device, P side
MLRTBFNA routeb_l routeb_lb lrtb_fn AVSS nmos w=0.3u l=0.13u ; keeper, N side
MLRTBFNB lrtb_fn phi1 AVSS AVSS nmos w=0.3u l=0.13u ; keeper clocking device, N side
MORBGPA orb_n phi1 AVDD AVDD pmos w=0.6u l=0.13u ; NAND of routeb_l AND phi1 (the phase input)
MORBGPB orb_n routeb_l AVDD AVDD pmos w=0.6u l=0.13u ; NAND pull-up, second input
MORBGNA orb_n phi1 orbg_s AVSS nmos w=0.5u l=0.13u ; NAND stack, phase input next to the output: 0.5u so the two in series pull down like one 0.25u device
MORBGNB orbg_s routeb_l AVSS AVSS nmos w=0.5u l=0.13u ; NAND stack, lower device
MORBDP RB orb_n AVDD AVDD pmos w=1u l=0.13u ; output driver: routeb_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt
MORBDN RB orb_n AVSS AVSS nmos w=0.5u l=0.13u ; output driver: routeb_l AND phi1; Ron about 3 kOhm, 20 fF switches in about 0.1 ns at tt, N side
# Dump-switch drives, from the output nets themselves
MOADPA ADMP TA oadp_s1 AVDD pmos w=1.5u l=0.13u ; ADMP = NOT(TA OR TB OR RA): 3-high pull-up, 1.5u each for a 20 fF load
MOADPB oadp_s1 TB oadp_s2 AVDD pmos w=1.5u l=0.13u ; ADMP pull-up stack, middle
MOADPC oadp_s2 RA AVDD AVDD pmos w=1.5u l=0.13u ; ADMP pull-up stack, top
MOADNA ADMP TA AVSS AVSS nmos w=0.5u l=0.13u ; ADMP pull-down by TA
MOADNB ADMP TB AVSS AVSS nmos w=0.5u l=0.13u ; ADMP pull-down by TB
MOADNC ADMP RA AVSS AVSS nmos w=0.5u l=0.13u ; ADMP pull-down by RA
MOBDPA BDMP TB obdp_s AVDD pmos w=1.2u l=0.13u ; BDMP = NOT(TB OR RB): 2-high pull-up for a 20 fF load
MOBDPB obdp_s RB AVDD AVDD pmos w=1.2u l=0.13u ; BDMP pull-up stack, top
MOBDNA BDMP TB AVSS AVSS nmos w=0.5u l=0.13u ; BDMP pull-down by TB
MOBDNB BDMP RB AVSS AVSS nmos w=0.5u l=0.13u ; BDMP pull-down by RB
