# Bias: every current from IREF. A flipped-voltage-follower input holds the IREF pin at a cascoded unit's drain potential (<= 0.2 V).
.cell bias
.title IREF input: MIN sinks Iref + I_b (20 + 4 units), its gate is VBN; MCG (gate VBNC) carries I_b = 4 PMOS units and regulates the pin.
.title Units: NMOS w=2u l=4u (cascode w=2u l=2u), PMOS w=2u l=2u, each 1.25 uA = Iref/16. VLOOP: quarter replica of cell A's diode. DUMP: 2x replica of it.
.pin AVDD inout
.pin AVSS inout
.pin IREF inout
.pin VBN out
.pin VBNC out
.pin VBP out
.pin VBPC out
.pin VLOOP out
.pin DUMP inout
MIN IREF VBN AVSS AVSS nmos w=2u l=4u m=20 ; input device: 20 units carry Iref + I_b = 25 uA, so VBN gives 1.25 uA a unit
MCG VBN VCG IREF AVSS nmos w=2u l=2u m=4 ; common gate: pin = VCG - Vgs, held at 0.2 V or less so the bench's 1 MOhm loses at most 1 %
MIBP pIB VBP AVDD AVDD pmos w=2u l=2u m=4 ; I_b = 4 units = 5 uA, one fifth of MIN's current
MIBC VBN VBPC pIB AVDD pmos w=2u l=1u m=4 ; unit cascode
MSU IREF SU VBN AVSS nmos w=1u l=1u ; start-up: while the bias is off, the pin's charge turns VBN on
MSUP SU AVSS AVDD AVDD pmos w=0.3u l=10u ; weak pull-up: the start-up is on while VBNC is low
MSUN SU VBNC AVSS AVSS nmos w=1u l=1u ; once VBNC is up the start-up is off, so the input loop alone sets VBN
MPD1 nPD VBN AVSS AVSS nmos w=2u l=4u m=16 ; 16 NMOS units feed the PMOS diode: 20 uA keeps VBP's impedance near 5 kOhm, so the cells' coupling settles in ns
MPD1C VBP VBNC nPD AVSS nmos w=2u l=2u m=16 ; unit cascode
MPD2 pPD VBP AVDD AVDD pmos w=2u l=2u m=16 ; PMOS diode of 16 units: VBP (wide-swing, gate at the cascode's drain)
MPD2C VBP VBPC pPD AVDD pmos w=2u l=1u m=16 ; unit cascode of the diode
MCP1 VBPC VBN AVSS AVSS nmos w=2u l=4u m=8 ; 8 NMOS units (uncascoded, start first) feed the VBPC diode: 10 uA for a low impedance
MCP2 VBPC VBPC AVDD AVDD pmos w=4u l=6u ; long PMOS diode: VBPC about AVDD - 0.9 V, units keep about 0.3 V across
MCN1 VBNC VBPC AVDD AVDD pmos w=4u l=6u ; mirror of the VBPC diode feeds the VBNC diode with 10 uA
MCN2 VBNC VBNC AVSS AVSS nmos w=2.4u l=6u ; long NMOS diode: VBNC about 0.6 V, so NMOS units keep about 0.27 V across (output conductance 0.7 %/V)
MCG1 VCG VBPC AVDD AVDD pmos w=0.5u l=6u ; mirror of the VBPC diode feeds the VCG diode
MCG2 VCG VCG AVSS AVSS nmos w=0.6u l=6u ; long NMOS diode: VCG about 0.53 V sets the IREF pin near 0.2 V
MCD5 AVSS VCG AVSS AVSS nmos w=4u l=4u ; decoupling of VCG
MLR dLR VLOOP AVSS AVSS nmos w=4u l=4u ; VLOOP: a quarter of cell A's memory at a quarter of J_A, so VLOOP = S at mid-scale
MLRC VLOOP VBNC dLR AVSS nmos w=6u l=0.5u ng=1 ; a quarter of A's cascode
MLRP pLR VBP AVDD AVDD pmos w=2u l=2u m=8 ; J_A/4 = 8 units
MLRPC VLOOP VBPC pLR AVDD pmos w=2u l=1u m=8 ; unit cascode
MDM dDM DUMP AVSS AVSS nmos w=32u l=4u ng=8 ; dump: 2x cell A's diode at 2 J_A; takes down to -80 uA and any sink current at about S's potential
MDMC DUMP VBNC dDM AVSS nmos w=48u l=0.5u ng=8 ; 2x A's cascode
MDMP pDM VBP AVDD AVDD pmos w=2u l=2u m=64 ; 2 J_A = 64 units = 80 uA
MDMPC DUMP VBPC pDM AVDD pmos w=2u l=1u m=64 ; unit cascode
C1 VBN AVSS 200f ; wire load of the VBN line to all blocks
C2 VBP AVSS 200f ; wire load of the VBP line
C3 IREF AVSS 100f ; pad and wire
MCD1 AVDD VBN AVDD AVDD pmos w=20u l=10u ; decoupling of VBN (PMOS in inversion at Vsg 0.85 V): about 3 pF
MCD2 AVSS VBP AVSS AVSS nmos w=20u l=10u ; decoupling of VBP: about 3 pF against the held gates' coupling
MCD3 AVSS VBNC AVSS AVSS nmos w=20u l=10u ; decoupling of VBNC: the cascodes' sources swing with the cells' drains
MCD4 AVDD VBPC AVDD AVDD pmos w=20u l=10u ; decoupling of VBPC
