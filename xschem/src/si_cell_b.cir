# Cell B of the delay with the gain-2 copy group: PMOS memory MB; two PMOS units MC1, MC2 on MB's gate give 2(J_B + x).
.cell si_cell_b
.title Cell B: PMOS memory MB under cascode MBC, sink J_B = 40 uA; copies MC1, MC2 (each the size of MB) less 2 J_B put 2x on CP.
.title Track (TBG, TB high): MB diode-connected, takes A's held output. Hold: nB to the dump (BDMP) or ATEST (RB); CP to S (FB) or the dump (FBB).
.pin AVDD inout
.pin AVSS inout
.pin NA inout
.pin CPS inout
.pin ATEST inout
.pin DUMP inout
.pin TBG in
.pin TB in
.pin RB in
.pin BDMP in
.pin FB in
.pin FBB in
.pin VBN in
.pin VBNC in
.pin VBPC in
MB dB gB AVDD AVDD pmos w=12u l=1u ; memory: L = 1 um so that MB and two copies (3 x 12 um2) settle in phase 2 at 20 uA; W = 12 um keeps nB (= AVDD - Vsg) high enough for cell A's cascode at 60 uA
MBC NB VBPC dB AVDD pmos w=80u l=0.5u ng=8 ; cascode, wide so that MB keeps 0.3 V (out of triode at 60 uA); MB's drain at the copies' drain potential
MJB NB VBNC nJB AVSS nmos w=4u l=4u m=32 ; J_B cascode, 32 units, long as the 2 J_B cascode: nB moves with x in track
MJBS nJB VBN AVSS AVSS nmos w=2u l=4u m=32 ; J_B = 40 uA: B's current J_B + x stays above 20 uA
MSG NB TBG gB AVSS nmos w=1u l=0.13u ; gate switch, opens before TB
MST NB TB NA AVSS nmos w=4u l=0.13u ; input switch from cell A
MSR NB RB ATEST AVSS nmos w=2u l=0.13u ; test-mode route of the held sample to ATEST
MSD NB BDMP DUMP AVSS nmos w=2u l=0.13u ; hold: B's own output to the dump
MC1 dC1 gB AVDD AVDD pmos w=12u l=1u ; copy 1, a separate device of MB's size (own mismatch draw)
MC1C CP VBPC dC1 AVDD pmos w=80u l=0.5u ng=8 ; cascode as MBC: same drain potential as MB
MC2 dC2 gB AVDD AVDD pmos w=12u l=1u ; copy 2
MC2C CP VBPC dC2 AVDD pmos w=80u l=0.5u ng=8 ; cascode as MBC
MK CP VBNC nK AVSS nmos w=4u l=4u m=64 ; 2 J_B cascode, long (w/l as the unit cascode) for 4x its gain: CP moves with S
MKS nK VBN AVSS AVSS nmos w=2u l=4u m=64 ; 2 J_B = 64 units, same units as J_B: CP carries 2x
MFB CP FB CPS AVSS nmos w=4u l=0.13u ; feedback switch to S (make before break with FBB)
MFD CP FBB DUMP AVSS nmos w=4u l=0.13u ; copies to the dump when fb is low
C1 CP AVSS 20f ; wire load of the copy node
C2 NB AVSS 10f ; wire load of nB
