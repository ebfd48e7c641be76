# ==============================================================================================
# iref_steer.cir -- reference currents -Iref and +Iref, steered
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/iref_steer.sch from it). Closing figures: the design
# notes, with the block decks of benches/blocks/ that make them (make blocks).
.cell iref_steer
.title 16 NMOS units sink Iref from RS when RP is high; 16 PMOS units push Iref into RS when RN is high; else each goes to DUMP (make before break).
.title RS and DUMP sit at VLOOP; switches are NMOS (gate at AVDD) on both sides: a PMOS switch at 0.4-0.46 V barely conducts at 1.08 V.
.pin AVDD inout
.pin AVSS inout
.pin RS inout
.pin DUMP inout
.pin RP in
.pin RPB in
.pin RN in
.pin RNB in
.pin VBN in
.pin VBNC in
.pin VBP in
.pin VBPC in
MNS sN VBN AVSS AVSS nmos w=48u l=4u ng=16 ; -Iref: 16 NMOS units of 3/4 um (one device of 16 fingers: one mismatch draw for the sum)
MNC OSNK VBNC sN AVSS nmos w=48u l=2u ng=16 ; 16 unit cascodes: sources' Vds set by VBNC as in the bias
MPS sP VBP AVDD AVDD pmos w=48u l=2u ng=16 ; +Iref: 16 PMOS units of 3/2 um
MPC OSRC VBPC sP AVDD pmos w=48u l=1u ng=16 ; 16 unit cascodes
MRP OSNK RP RS AVSS nmos w=8u l=0.13u ; -Iref into S when d = +1: Ron 0.47 kOhm at ss_cold, 14 mV at 30 uA
MRPB OSNK RPB DUMP AVSS nmos w=8u l=0.13u ; else to the dump
MRN OSRC RN RS AVSS nmos w=8u l=0.13u ; +Iref into S when d = -1: Ron 0.52 kOhm at ss_cold (source at RS)
MRNB OSRC RNB DUMP AVSS nmos w=8u l=0.13u ; else to the dump
C1 RS AVSS 10f ; wire load to S
