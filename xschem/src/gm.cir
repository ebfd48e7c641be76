# ==============================================================================================
# gm.cir -- input transconductor: folded regulated common gate
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/gm.sch from it). Closing figures: the design
# notes and the gm bench. RIN carries (VINP-VINN)/R into X, which the amplifier holds at VINN
# through M1's gate; a standing sink of 18 NMOS units at X and a matched source of 18 PMOS units
# at Y, so Y delivers +(VINP-VINN)/R to OUT (sampling) or DUMP, with no mirror in the signal path.
.cell gm
.title gm: VINP -> rppd -> X (held at VINN) ; I(OUT) = +(VINP-VINN)/R ; steered to OUT or DUMP
.pin AVDD inout
.pin AVSS inout
.pin VINP in
.pin VINN in
.pin OUT out
.pin DUMP out
.pin SMP in
.pin SMPB in
.pin VBN in
.pin VBNC in
.pin VBP in
.pin VBPC in
# --- input resistor: sets Gm = 1/R
RIN VINP X AVSS w=2u l=33u b=0 ; Gm = 1/R_in: 2/33 um, 4.3 kOhm at tt, 6/11 of the bias block's R_ref (same width and material): +-VREF gives about +-0.91 of the loop's Iref at every rppd corner; w=2u for matching and low 1/f
# --- standing sink at X (18 units, I0 = 33.75 uA > 27.5 uA, the span current at +VREF)
MNX X VBN AVSS AVSS nmos w=3u l=4u m=18 ; 18 NMOS units (Iref/16 each) = 33.75 uA: M1 keeps >= 6 uA at +VREF, so G1's log swing stays small; no cascode: X is a virtual ground at VINN = 0.20 V, near the Vds the units have under their cascode (at 0.25 V the sink ran 1.1 uA above the source at Y at tt, 2.0 uA at ff_hot; 0.4 and 1.5 uA at 0.20 V)
# --- M1: regulated common gate from Y into X
M1 Y G1P X AVSS nmos w=8u l=0.5u ng=2 ; weak-moderate inversion at 6-61 uA: X at 0.20 V leaves it saturated with S anywhere in VLOOP +-100 mV; G1 stays in 0.44-0.76 V, inside the folded cascode's range
VLPGM G1 G1P 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: amplifier's loop at M1's gate
# --- standing source at Y (18 units, matched to the sink at X)
MPY py VBP AVDD AVDD pmos w=3u l=2u m=18 ; 18 PMOS units = 33.75 uA, cancels the sink at X at the output
MPYC Y VBPC py AVDD pmos w=3u l=1u m=18 ; unit cascode: 0.03 % of full scale over OUT +-80 mV at tt
# --- steering: transmission gates, PMOS bodies at Y (no body effect at 1.08 V)
MSON Y SMP OUT AVSS nmos w=4u l=0.13u ; conducts at tt/ff where OUT is low; short for low charge
MSOP Y SMPB OUT Y pmos w=16u l=0.13u ; carries the current at ss_cold where the NMOS is nearly off: Y within 80 mV of OUT at 18.8 uA
MSDN Y SMPB DUMP AVSS nmos w=4u l=0.13u ; same as MSON, to the dump
MSDP Y SMP DUMP Y pmos w=16u l=0.13u ; same as MSOP, to the dump
# --- amplifier: PMOS pair at the 0.25 V common mode, folded into NMOS cascodes
MT t VBP AVDD AVDD pmos w=2u l=2u m=16 ; tail 16 two-thirds-width PMOS units = 20 uA, not cascoded: the tail node sits near 0.8 V, too high for a cascoded unit at 1.08 V
MPA fa VINN t AVDD pmos w=20u l=1u ; VINN side: wide for gm/I 14 and a low Vsg (tail headroom); 20 um2 for about 0.7 mV offset sigma
MPB fb X t AVDD pmos w=20u l=1u ; X side, matched to MPA
MNA fa VBN AVSS AVSS nmos w=2u l=4u m=10 ; 10 two-thirds-width NMOS units = 12.5 uA: pair half (10 uA) plus 2.5 uA for the folded branch
MNB fb VBN AVSS AVSS nmos w=2u l=4u m=10 ; same as MNA
MCA d VBNC fa AVSS nmos w=2u l=4u ; folding cascode: long, so fa, fb sit at 0.18-0.26 V and G1 may fall to 0.44 V at ff_hot
MCB G1 VBNC fb AVSS nmos w=2u l=4u ; same as MCA, drives G1
MLA d d AVDD AVDD pmos w=2u l=1u ; mirror diode: small gate area keeps the mirror pole above 50 MHz (settling)
MLB G1 d AVDD AVDD pmos w=2u l=1u ; mirror output, matched to MLA
MCC AVSS G1 AVSS AVSS nmos w=5u l=10u ; MOS capacitor at G1 (inverted, G1 >= 0.44 V), the dominant pole: crossover 11-26 MHz, phase margin >= 58 deg; settles OUT to 0.05 % in <= 39 ns
# --- wire loads
CX X AVSS 20f ; wire from RIN to the pair gate, the sink and M1
CY Y AVSS 20f ; wire joining M1, the PMOS source and four switches
