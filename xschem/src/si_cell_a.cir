# Cell A of the delay: second-generation switched-current track-and-hold, NMOS memory.
.cell si_cell_a
.title Cell A: NMOS memory MA under cascode MAC, bias J_A = 40 uA from 32 PMOS units; two 1/4 copies of MA judge x against J_A/4 +- Iref/16.
.title Track (TAG, TA high): MA diode-connected, draws J_A + x from S. Hold: TAG opens first, nA goes to B (TB in cell B), ATEST (RA) or the dump (ADMP).
.pin AVDD inout
.pin AVSS inout
.pin S inout
.pin NA inout
.pin ATEST inout
.pin DUMP inout
.pin TAG in
.pin TA in
.pin RA in
.pin ADMP in
.pin VBP in
.pin VBPC in
.pin VBNC in
.pin CH inout
.pin CL inout
.pin SPK in
MA dA gA AVSS AVSS nmos w=16u l=4u ng=4 ; memory: gm/I about 8 at 40 uA, W*L = 64 um2 sets C about 0.9 pF (tau about 3 ns) and matching; 4 fingers of 4 um as the VLOOP replica
MAC NA VBNC dA AVSS nmos w=24u l=0.5u ng=4 ; cascode: holds MA's drain near 0.25 V in track and hold alike (lambda of MA is 0.15/V); Vgs sized so that it stays saturated down to S at 0.4 V
MJA pA VBP AVDD AVDD pmos w=2u l=2u m=32 ; J_A = 32 units x 1.25 uA = 40 uA: modulation x/J up to 0.5, A's current never below 20 uA
MJAC NA VBPC pA AVDD pmos w=2u l=1u m=32 ; unit cascode: J_A independent of nA's potential
MSG NA TAG gA AVSS nmos w=1u l=0.13u ; gate switch: Ron about 2 kOhm << 1/gm, small so its charge moves gA by < 0.3 mV
MST NA TA S AVSS nmos w=4u l=0.13u ; track switch to S: carries x, Ron small against the diode's 1/gm
MSR NA RA ATEST AVSS nmos w=2u l=0.13u ; test-mode route of the held residue to ATEST
MSD NA ADMP DUMP AVSS nmos w=2u l=0.13u ; idle: held current to the dump, so nA never floats
MSP S SPK DUMP AVSS nmos w=4u l=0.13u ; S parked at the dump while A does not track, so S starts each phase 1 near its own potential
MQH dQH gA AVSS AVSS nmos w=4u l=4u ; quarter copy of MA for the high comparator: (J_A + x)/4
MQHC CH VBNC dQH AVSS nmos w=6u l=0.5u ng=1 ; quarter of MAC: copy's drain at MA's drain potential, CH kept off gA
MQL dQL gA AVSS AVSS nmos w=4u l=4u ; quarter copy of MA for the low comparator
MQLC CL VBNC dQL AVSS nmos w=6u l=0.5u ng=1 ; quarter of MAC
MRH pRH VBP AVDD AVDD pmos w=2u l=2u m=9 ; high reference J_A/4 + Iref/16 = 9 units = 11.25 uA: CH falls when x > +Iref/4
MRHC CH VBPC pRH AVDD pmos w=2u l=1u m=9 ; unit cascode
MRL pRL VBP AVDD AVDD pmos w=2u l=2u m=7 ; low reference J_A/4 - Iref/16 = 7 units = 8.75 uA: CL rises when x < -Iref/4
MRLC CL VBPC pRL AVDD pmos w=2u l=1u m=7 ; unit cascode
C1 S AVSS 20f ; wire load of the summing node S
C2 NA AVSS 10f ; wire load of nA to cell B
