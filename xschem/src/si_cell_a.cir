# Cell A of the delay: second-generation switched-current track-and-hold, NMOS memory, amplifier-assisted.
#
# Closing (revision 2 of the plan, "A's drain in track and hold"). Iref = 30 uA, J_A = 2 Iref = 60 uA, so
# MA carries 30-90 uA over x = -Iref..+Iref. The loop node S sits at VLOOP (0.38-0.44 V over the corners,
# bias block): in track the amplifier (MP1/MP2, MN1/MN2) holds MA's cascode drain NA at VLOOP by driving
# MA's gate through the gate switch MSG, so MA's Vgs no longer sets S; MA's own drain dA is held by the
# cascode MAC (gate VBNC) at VBNC - Vgs(MAC) in track and in hold alike, whatever NA meets in hold (B's
# node, ATEST or the dump). J_A (32 PMOS units) is steered: into S while A tracks, to ATEST while A is
# routed (so the pin carries x), else to the dump; its drain stays at VLOOP in every phase, so its output
# conductance makes no signal-dependent error. In hold MAC delivers J_A + x to B, which carries it (B has
# no J sink of its own), and the 2 J sink at the copies removes 2 J_A.
# The amplifier loop: NA and the gate are two integrating nodes. The fast path is the capacitor KF from
# the amplifier's input to its output: with the gate switch closed it couples NA to the gate (a diode
# connection through a floating capacitor, k = CF/(CF + Cgate) = 0.7), the amplifier's small current
# restores NA to VLOOP (integral path). Scratch runs (stepA, 1 uA step at S, ideal bias, a 0.5 uA tail
# and 0.6 pF): 1 % settling in 4-10 ns at all four corners and 30 uA / 90 uA, overshoot below 2 % except
# ss_cold at 90 uA; the tail and the capacitor were then set from the residue bench (doc/failures.md).
# The integral path is slow: NA is not back at VLOOP when A's gate switch opens, and A's transfer is
# 1-3 % high (pending list).
# Headroom (scratch loop deck, ss_hot, 90 uA, an ideal 0.55 V on MAC's gate): MA Vds 0.20 V against a
# Vdsat of 0.196 V; the bias block's VBNC is 0.51 V at ss_hot, so MA has less there: the plan's 50 mV
# margin is not met (pending list). MAC keeps 0.2-0.5 V in that deck.
# While A holds, its amplifier's input is parked on VLOOP (MAV), so its output rests near its tracking
# level and the next track starts without a kick.
.cell si_cell_a
.title Cell A: NMOS memory MA under cascode MAC (gate VBNC); amplifier MP1/MP2/MN1/MN2 holds NA at VLOOP in track through the gate switch MSG; KF couples NA to the gate (fast path).
.title J_A = 32 PMOS units: into S (track), ATEST (route), else the dump. Two 1/2 copies of MA (own cascodes) judge (J_A + x)/2 against J_A/2 +- Iref/8 at CH, CL.
.pin AVDD inout
.pin AVSS inout
.pin S inout
.pin NA inout
.pin ATEST inout
.pin DUMP inout
.pin VLOOP in
.pin TAG in
.pin TA in
.pin RA in
.pin ADMP in
.pin SPK in
.pin VBP in
.pin VBPC in
.pin VBNC in
.pin CH inout
.pin CL inout
# --- memory and cascode
MA dA gA AVSS AVSS nmos w=40u l=1u ng=8 ; memory: 5 um fingers at 0.75-2.25 uA/um, Vgs 0.16-0.41 V over corners and signal, so its gate switch works at 1.08 V; 40 um2
MAC NA VBNC dA AVSS nmos w=80u l=1u ng=8 ; cascode: weak inversion (Vdsat near 0.15 V) keeps dA fixed when NA moves 0.4-1.0 V between track and hold; L = 1 um for its output resistance
# --- J_A, steered
MJA pJ VBP AVDD AVDD pmos w=3u l=2u m=32 ; J_A = 32 units x 1.875 uA = 60 uA = 2 Iref: A's current never falls below 30 uA
MJAC nJ VBPC pJ AVDD pmos w=3u l=1u m=32 ; unit cascodes: nJ sits at VLOOP in every phase (S, ATEST or the dump)
MSJ S TA nJ AVSS nmos w=32u l=0.13u ng=4 ; J_A into S while A tracks; wide: carries 60 uA with Vgs 0.64 V at ss_cold
MSJR nJ RA ATEST AVSS nmos w=16u l=0.13u ng=2 ; J_A to ATEST while A is routed: the pin then carries the net x
MSJD nJ jdm DUMP AVSS nmos w=32u l=0.13u ng=4 ; J_A to the dump otherwise
MJNPA jdm TA njs AVDD pmos w=2u l=0.13u ; jdm = NOT(TA OR RA), pull-up stack (input next to the output)
MJNPB njs RA AVDD AVDD pmos w=2u l=0.13u ; pull-up stack, top
MJNNA jdm TA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by TA
MJNNB jdm RA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by RA
# --- amplifier: PMOS pair at VLOOP, NMOS mirror; NA on the mirror's diode side (non-inverting to the gate)
MT tl VBP AVDD AVDD pmos w=0.4u l=2u ; tail about 0.25 uA (an eighth-width unit): the integral path slow against the fast path; a larger tail raised A's transfer by 1-4 % (scratch residue runs, tail 0.8u and 1.6u)
MP1 m1 AI tl AVDD pmos w=10u l=0.5u ng=2 ; input (NA while tracking): weak inversion, Vsg near 0.45 V leaves the tail 0.2 V at 1.08 V
MP2 AO VLOOP tl AVDD pmos w=10u l=0.5u ng=2 ; reference input at VLOOP
MN1 m1 m1 AVSS AVSS nmos w=2u l=2u ; mirror diode
MN2 AO m1 AVSS AVSS nmos w=2u l=2u ; mirror output: AO swings 0.1-0.5 V (A's gate range)
KF AI AO w=26u l=26u ; fast path, about 1 pF MIM: k = 0.7 of NA's movement reaches the gate at once
MAI NA TA AI AVSS nmos w=4u l=0.13u ; amplifier input on NA while tracking
MAV VLOOP tab AI AVSS nmos w=4u l=0.13u ; amplifier input parked on VLOOP otherwise
MITP tab TA AVDD AVDD pmos w=1u l=0.13u ; tab = NOT TA
MITN tab TA AVSS AVSS nmos w=0.5u l=0.13u ; tab = NOT TA, N side
# --- gate switch with half-size dummy on the opposite phase
MSG AO TAG gA AVSS nmos w=2u l=0.13u ; gate switch: gA at 0.16-0.41 V, Ron below 3 kOhm at ss_cold; small for little charge
MSGD gA tagb gA AVSS nmos w=1u l=0.13u ; half-size dummy, shorted, on the opposite phase: takes back the channel charge
MIGP tagb TAG AVDD AVDD pmos w=1u l=0.13u ; tagb = NOT TAG, local so the dummy switches with the switch
MIGN tagb TAG AVSS AVSS nmos w=0.5u l=0.13u ; tagb = NOT TAG, N side
# --- signal switches
MST S TA NA AVSS nmos w=32u l=0.13u ng=4 ; track: S to NA, 30-90 uA at Vgs 0.64 V (ss_cold), Ron about 0.2 kOhm
MSR NA RA ATEST AVSS nmos w=16u l=0.13u ng=2 ; test mode: A's held current to ATEST (held at VLOOP by the tester)
MSD NA ADMP DUMP AVSS nmos w=16u l=0.13u ng=2 ; idle: held current to the dump, so NA never floats
MSP S SPK DUMP AVSS nmos w=8u l=0.13u ; S parked at the dump while A does not track
# --- half copies of MA for the comparators, each under a half cascode; their drains at dA's potential.
# Half, not the plan's quarter: a quarter copy (10/1 um) against MA measured 3-sigma threshold errors of
# 13.3 % and 15.4 % of Iref over 30 samples (sign-off run of this issue); a half copy has twice the area
# and its error reaches the loop times 2, not 4 (about 2.8 times less), for 30 uA more at tt.
MQH dQH gA AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA for the high comparator: (J_A + x)/2, 20 um2
MQHC CH VBNC dQH AVSS nmos w=40u l=1u ng=4 ; half of MAC: dQH at dA's potential, CH kept off gA
MQL dQL gA AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA for the low comparator
MQLC CL VBNC dQL AVSS nmos w=40u l=1u ng=4 ; half of MAC
MRH pRH VBP AVDD AVDD pmos w=3u l=2u m=18 ; high reference J_A/2 + Iref/8 = 18 units = 33.75 uA: CH falls when x > +Iref/4
MRHC CH VBPC pRH AVDD pmos w=3u l=1u m=18 ; unit cascodes
MRL pRL VBP AVDD AVDD pmos w=3u l=2u m=14 ; low reference J_A/2 - Iref/8 = 14 units = 26.25 uA: CL rises when x < -Iref/4
MRLC CL VBPC pRL AVDD pmos w=3u l=1u m=14 ; unit cascodes
C1 S AVSS 20f ; wire load of the summing node S
C2 NA AVSS 10f ; wire load of NA to cell B
