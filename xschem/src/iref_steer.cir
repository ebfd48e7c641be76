# The reference currents of the residue: -Iref (refp, d = +1) and +Iref (refn, d = -1) steered to S or the dump.
.cell iref_steer
.title Reference steering: 16 NMOS units sink Iref from S when RP is high; 16 PMOS units push Iref into S when RN is high; else both go to the dump.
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
MNS sN VBN AVSS AVSS nmos w=2u l=4u m=16 ; -Iref: 16 units x 1.25 uA
MNC OSNK VBNC sN AVSS nmos w=2u l=2u m=16 ; unit cascode
MPS sP VBP AVDD AVDD pmos w=2u l=2u m=16 ; +Iref: 16 units x 1.25 uA
MPC OSRC VBPC sP AVDD pmos w=2u l=1u m=16 ; unit cascode
MRP OSNK RP RS AVSS nmos w=4u l=0.13u ; -Iref into S when d = +1
MRPB OSNK RPB DUMP AVSS nmos w=4u l=0.13u ; else to the dump
MRN OSRC RN RS AVSS nmos w=4u l=0.13u ; +Iref into S when d = -1
MRNB OSRC RNB DUMP AVSS nmos w=4u l=0.13u ; else to the dump
C1 RS AVSS 10f ; wire load to S
