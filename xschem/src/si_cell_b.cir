# ==============================================================================================
# si_cell_b.cir -- cell B: PMOS memory with the x2 copy group
# ==============================================================================================
# B carries A's held J_A + x (37.5-97.5 uA) as a plain diode; copies MC1, MC2 on its held gate give
# 2 (J_A + x) into CP, less the 2 J sink. Cascodes on VCC = gB - Vgs(MF) keep the memory's and the
# copies' drains at one potential. Closing figures (matching, settling) in the design notes, from
# the block decks benches/blocks/copy_sensitivity.spice and cell_b_settle.spice.
.cell si_cell_b
.title Cell B: PMOS memory MB (diode in track through the gate switch), cascodes MBC, MC1C, MC2C on VCC = gB - Vgs(MF); copies MC1, MC2 less the 2 J sink put 2x on CP.
.title Track (TBG, TB): B takes A's J_A + x at NB. Hold: NB to the dump (BDMP); CP to S (FB) or the dump (FBB).
.pin AVDD inout
.pin AVSS inout
.pin NA inout
.pin CPS inout
.pin DUMP inout
.pin TBG in
.pin TB in
.pin BDMP in
.pin FB in
.pin FBB in
.pin VBN in
.pin VBNC in
MB dB gB AVDD AVDD pmos w=80u l=1.2u ng=8 ; memory: 8 fingers of 10 um (the kit's PMOS Vsg rises in wider ones); 96 um2 at L = 1.2 um: twice the area at 80/2.4 um left 2.1 % of the copies' current unsettled at the end of B's track (37.5 uA, ss_hot; cell_b_settle)
MBC NBP VCC dB AVDD pmos w=80u l=0.5u ng=8 ; cascode: dB = VCC + Vsg(MBC); wide for a low Vdsat inside the diode loop
VLPB NBP NB 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: B's diode loop (memory, follower, cascode) at MBC's drain
MC1 dC1 gB AVDD AVDD pmos w=80u l=1.2u ng=8 ; copy 1, a separate device of MB's size (own mismatch draw)
MC1C CP VCC dC1 AVDD pmos w=80u l=0.5u ng=8 ; cascode as MBC: the copy's drain at MB's drain potential
MC2 dC2 gB AVDD AVDD pmos w=80u l=1.2u ng=8 ; copy 2
MC2C CP VCC dC2 AVDD pmos w=80u l=0.5u ng=8 ; cascode as MBC
MF AVDD gB VCC AVSS nmos w=16u l=2u ng=2 ; follower: VCC = gB - Vgs, so the cascodes' room follows B's own Vsg over corners and signal; 16 um at 15 uA keeps the 4 um follower's shift (same density); gate only on gB (no DC load)
MFS VCC VBN AVSS AVSS nmos w=3u l=4u m=8 ; follower bias, 8 units = 15 uA: with 3.75 uA VCC slewed for 30 ns after B's node stepped, and MB was still moving 0.3-0.7 uA at the end of its track at ff_hot (doc/failures.md)
MK CP VBNC nK AVSS nmos w=108u l=0.5u ng=18 ; 2 J sink cascode, one device at the units' current per square (48 um2 of gate): a quarter of the drain capacitance that 64 unit cascodes put on the copy node, which S sees (design failure notes, attempt 5 at the residue gain)
MKS nK VBN AVSS AVSS nmos w=3u l=4u m=72 ; 2 J = 72 units = 135 uA = 2 J_A: CP carries 2x
MSGN NB TBG gB AVSS nmos w=8u l=0.13u ; gate switch, N half (conducts at the low end of gB)
MSGP NB tbgb gB AVDD pmos w=8u l=0.13u ; gate switch, P half (conducts at the high end of gB)
MSDN gB tbgb gB AVSS nmos w=4u l=0.13u ; half-size dummy of MSGN, opposite phase
MSDP gB TBG gB AVDD pmos w=4u l=0.13u ; half-size dummy of MSGP, opposite phase
MIGP tbgb TBG AVDD AVDD pmos w=1u l=0.13u ; tbgb = NOT TBG, local so the dummies switch with the switch
MIGN tbgb TBG AVSS AVSS nmos w=0.5u l=0.13u ; tbgb = NOT TBG, N side
MSTN NA TB NB AVSS nmos w=16u l=0.13u ng=2 ; input from cell A, N half
MSTP NA tbn NB AVDD pmos w=16u l=0.13u ng=2 ; input from cell A, P half: B's node reaches 1.0 V at ff_hot
MITP tbn TB AVDD AVDD pmos w=1u l=0.13u ; tbn = NOT TB
MITN tbn TB AVSS AVSS nmos w=0.5u l=0.13u ; tbn = NOT TB, N side
MSD NB BDMP DUMP AVSS nmos w=8u l=0.13u ; hold: B's current to the dump (source at the dump's 0.4 V)
MFB CP FB CPS AVSS nmos w=32u l=0.13u ng=4 ; feedback switch to S: 2x up to 60 uA at Vgs 0.64 V (ss_cold)
MFD CP FBB DUMP AVSS nmos w=32u l=0.13u ng=4 ; copies to the dump when fb is low
C1 CP AVSS 20f ; wire load of the copy node
C2 NB AVSS 10f ; wire load of NB
