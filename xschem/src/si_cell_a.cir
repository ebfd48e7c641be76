# ==============================================================================================
# si_cell_a.cir -- cell A: amplifier-assisted NMOS current memory, regulated cascode
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/si_cell_a.sch from it). Loop figures: block decks
# benches/blocks/cell_a_loop.spice and cell_a_step.spice (make blocks), reported in the design notes.
.cell si_cell_a
.title Cell A: NMOS memory MA under regulated cascode MAC (booster holds dA at VDA); amplifier MP1/MP2/MN1/MN2 holds NA at VLOOP in track through the gate switch MSG; KF couples NA to the gate (fast path).
.title J_A = 36 PMOS units: into S (track), ATEST (route), else the dump. Two 1/2 copies of MA (own cascodes) judge (J_A + x)/2 against J_A/2 +- Iref/8 at CH, CL.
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
.pin CH inout
.pin CL inout
# --- memory and cascode
MA dA gA AVSS AVSS nmos w=40u l=1u ng=8 ; memory: 5 um fingers at 0.94-2.44 uA/um (37.5-97.5 uA), 40 um2; L 0.5 um (80/0.5 um) cut tau_p but widened the copies' threshold spread (design notes)
MAC NA VGCP dA AVSS nmos w=160u l=0.5u ng=16 ; regulated cascode: 10 um fingers in weak inversion, Vds 0.15 V at ff_hot in track; its gate VGC comes from the booster, which holds dA at VDA
VLPBST VGC VGCP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: booster's loop at MAC's gate
# --- regulated cascode: booster holds MA's drain dA at VDA in track and in hold, whatever NA meets
MDA pDA VBP AVDD AVDD pmos w=3u l=2u m=2 ; 2 units = 3.75 uA into RDA
MDAC VDA VBPC pDA AVDD pmos w=3u l=1u m=2 ; unit cascodes
RDA VDA AVSS AVSS w=0.5u l=118u ; about 61 kOhm: VDA 0.19-0.25 V over the corners (0.19 at ss_cold, 0.25 at ss_hot): MA's Vds
MBT btl VBP AVDD AVDD pmos w=3u l=2u m=8 ; booster tail 8 units = 15 uA: VGC recovers within a few ns after NA steps to B's node
MBP1 b1 VDA btl AVDD pmos w=8u l=0.5u ng=2 ; booster input at VDA (diode side): PMOS, as VDA and dA sit near 0.2 V
MBP2 VGC dA btl AVDD pmos w=8u l=0.5u ng=2 ; booster input at dA (output side): dA up, VGC down
MBN1 b1 b1 AVSS AVSS nmos w=4u l=1u ; booster mirror diode
MBN2 VGC b1 AVSS AVSS nmos w=4u l=1u ; booster mirror output: VGC 0.3-0.55 V over the corners and signal
# --- J_A, steered
MJA pJ VBP AVDD AVDD pmos w=3u l=2u m=36 ; J_A = 36 units x 1.875 uA = 67.5 uA = 2.25 Iref: A's current never falls below 1.25 Iref (design review R22)
MJAC nJ VBPC pJ AVDD pmos w=3u l=1u m=36 ; unit cascodes: nJ sits at VLOOP in every phase (S, ATEST or the dump)
MSJ S TA nJ AVSS nmos w=32u l=0.13u ng=4 ; J_A into S while A tracks; wide: carries 67.5 uA with Vgs 0.64 V at ss_cold
MSJR nJ RA ATEST AVSS nmos w=16u l=0.13u ng=2 ; J_A to ATEST while A is routed: the pin then carries the net x
MSJD nJ jdm DUMP AVSS nmos w=32u l=0.13u ng=4 ; J_A to the dump otherwise
MJNPA jdm TA njs AVDD pmos w=2u l=0.13u ; jdm = NOT(TA OR RA), pull-up stack (input next to the output)
MJNPB njs RA AVDD AVDD pmos w=2u l=0.13u ; pull-up stack, top
MJNNA jdm TA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by TA
MJNNB jdm RA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by RA
# --- amplifier: PMOS pair at VLOOP, NMOS mirror; NA on the mirror's diode side (non-inverting to the gate)
MT tl VBP AVDD AVDD pmos w=3u l=2u m=8 ; tail 8 units = 15 uA: the integral path, CF over the pair's gm; 12 or 16 units moved region +1 of the residue gain at ss_hot to 1.92 or 1.77 (MA at L = 0.5 um)
MP1 m1 AIP tl AVDD pmos w=10u l=0.5u ng=2 ; input (NA while tracking): weak inversion, Vsg near 0.45 V leaves the tail 0.2 V at 1.08 V
VLPAMP AI AIP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: amplifier's loop at MP1's gate
MP2 AO VLOOP tl AVDD pmos w=10u l=0.5u ng=2 ; reference input at VLOOP
MN1 m1 m1 AVSS AVSS nmos w=2u l=2u ; mirror diode
MN2 AO m1 AVSS AVSS nmos w=2u l=2u ; mirror output: AO swings 0.1-0.5 V (A's gate range)
KF AI AO w=26u l=26u ; fast path, about 1 pF MIM: about 0.7 of NA's movement reaches the gates of MA and its copies at once
MAI NA TA AI AVSS nmos w=4u l=0.13u ; amplifier input on NA while tracking
MAV VLOOP tab AI AVSS nmos w=4u l=0.13u ; amplifier input parked on VLOOP otherwise
MITP tab TA AVDD AVDD pmos w=1u l=0.13u ; tab = NOT TA
MITN tab TA AVSS AVSS nmos w=0.5u l=0.13u ; tab = NOT TA, N side
# --- gate switch with half-size dummy on the opposite phase
MSG AO TAG gA AVSS nmos w=2u l=0.13u ; gate switch: small for little charge; 1.5 um (0.75 um dummy) moved region 0 of the residue gain at ss_hot to 2.020 (MA at L = 0.5 um)
MSGD gA tagb gA AVSS nmos w=1u l=0.13u ; half-size dummy, shorted, on the opposite phase: takes back the channel charge
MSGQ AO TAG gQ AVSS nmos w=2u l=0.13u ; the half copies' own gate switch, MSG's size: gQ tracks AO with gA and is held apart from it, so the comparators' swings on CH, CL never reach MA's held gate
MSGQD gQ tagb gQ AVSS nmos w=1.25u l=0.13u ; dummy of MSGQ on the opposite phase, 1.25 um (not half size): takes back the charge that MSGQ leaves on gQ, so the half copies hold what they tracked and both thresholds sit at +-Iref/4 in held terms at tt (design notes)
MIGP tagb TAG AVDD AVDD pmos w=1u l=0.13u ; tagb = NOT TAG, local so the dummy switches with the switch
MIGN tagb TAG AVSS AVSS nmos w=0.5u l=0.13u ; tagb = NOT TAG, N side
# --- signal switches
MST S TA NA AVSS nmos w=32u l=0.13u ng=4 ; track: S to NA, 37.5-97.5 uA at Vgs 0.64 V (ss_cold), Ron about 0.2 kOhm
MSR NA RA ATEST AVSS nmos w=16u l=0.13u ng=2 ; test mode: A's held current to ATEST (held at VLOOP by the tester)
MSD NA ADMP DUMP AVSS nmos w=16u l=0.13u ng=2 ; idle: held current to the dump, so NA never floats
MSP S SPK DUMP AVSS nmos w=8u l=0.13u ; S parked at the dump while A does not track
# --- half copies of MA for the comparators, each under a half cascode; their drains at dA's potential
MQH dQH gQ AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA (same fingers and L) for the high comparator: (J_A + x)/2, 20 um2; gate gQ, its own held node
MQHC CH VGC dQH AVSS nmos w=80u l=0.5u ng=8 ; half of MAC on VGC: dQH near dA's potential
MQL dQL gQ AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA for the low comparator, gate gQ
MQLC CL VGC dQL AVSS nmos w=80u l=0.5u ng=8 ; half of MAC on VGC
MRH pRH VBP AVDD AVDD pmos w=3u l=2u m=20 ; high reference J_A/2 + Iref/8 = 20 units = 37.5 uA: CH falls when x > +Iref/4
MRHC CH VBPC pRH AVDD pmos w=3u l=1u m=20 ; unit cascodes
MRL pRL VBP AVDD AVDD pmos w=3u l=2u m=16 ; low reference J_A/2 - Iref/8 = 16 units = 30 uA: CL rises when x < -Iref/4
MRLC CL VBPC pRL AVDD pmos w=3u l=1u m=16 ; unit cascodes
C1 S AVSS 20f ; wire load of the summing node S
C2 NA AVSS 10f ; wire load of NA to cell B
