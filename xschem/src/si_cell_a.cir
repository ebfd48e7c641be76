# Cell A of the delay: second-generation switched-current track-and-hold, NMOS memory, amplifier-assisted,
# with a regulated cascode.
#
# Closing (revision 2 of the plan, "A's drain in track and hold"). Iref = 30 uA, J_A = 2 Iref = 60 uA, so
# MA carries 30-90 uA over x = -Iref..+Iref. The loop node S sits at VLOOP (0.37-0.44 V over the corners,
# bias block): in track the amplifier (MP1/MP2, MN1/MN2) holds MA's cascode drain NA at VLOOP by driving
# MA's gate through the gate switch MSG, so MA's Vgs no longer sets S. MA's own drain dA is held at VDA
# (about 0.2 V) by a regulated cascode: the booster (MBP1/MBP2, MBN1/MBN2) drives MAC's gate VGC so that
# dA stays at VDA in track and in hold alike, whatever NA meets in hold (B's node, 0.45-0.98 V over the
# corners, ATEST or the dump). A plain cascode on VBNC let dA move 10-20 mV when NA stepped to B's node,
# and MA, near its Vdsat, moved 0.5-2.4 uA with it, level by level (doc/failures.md).
# J_A (32 PMOS units) is steered: into S while A tracks, to ATEST while A is routed (so the pin carries
# x), else to the dump; its drain stays at VLOOP in every phase. In hold MAC delivers J_A + x to B, which
# carries it (B has no J sink of its own), and the 2 J sink at the copies removes 2 J_A.
# The amplifier loop: NA and the gate are two integrating nodes. The fast path is the capacitor KF from
# the amplifier's input to its output: with the gate switch closed it couples NA to the gate (a diode
# connection through a floating capacitor, k = CF/(CF + Cgate) = 0.7); the amplifier's current restores
# NA to VLOOP (integral path, time constant CF/gm of the pair, about 5 ns with the 15 uA tail).
# The amplifier's loop in track (return ratio at MP1's gate, Middlebrook's double injection in a scratch AC
# deck of cell A with the bias block, an ideal input current at S and 0.2 pF or 1 pF on S, to bracket the
# loop's node, which is not measured whole: cell B's copy node alone shows 0.32 pF seen from S, its leaf):
# crossover, then phase margin at x = -30, 0, +30 uA (MA at 30, 60, 90 uA), each for 0.2 pF / 1 pF on S:
#   tt      17.8 / 16.8 MHz, 59 / 50, 68 / 62, 72 / 67 deg
#   ss_cold 18.8 / 18.8 MHz, 62 / 52, 70 / 63, 73 / 67 deg
#   ss_hot  12.6 / 11.9-12.6 MHz, 60 / 52, 69 / 61, 72 / 66 deg
#   ff_hot  13.3-15.8 / 11.9-15.8 MHz, 62 / 56, 66 / 60, 69 / 61 deg
# The margin is least at the low end of the span. A crossover of 12-19 MHz is a time constant of 8-13 ns,
# so 0.1 % takes about 60-90 ns against the 45 ns phase: the slow return of S to VLOOP after a full-span
# step is this loop's bandwidth (doc/failures.md). A break at MA's gate or drain gives no usable margin
# (its phase starts at +90 deg): the fast-path capacitor with the amplifier forms a local loop inside it.
# Trade in the same deck (x = -30 uA, tt, 0.2 pF / 1 pF): a 16-unit tail crosses at 26.6 / 23.7 MHz with
# 46 / 37 deg, a 37 um fast-path capacitor at 8.9 / 8.4 MHz with 70 / 66 deg, an 18 um one at 33.5 / 26.6
# MHz with 37 / 29 deg; a 0.5 um mirror adds 3-4 deg, wider gate or input switches at most 2: the margin at
# the low end of the span (k.gm of MA near 30 uA) sets the bandwidth.
# The comparators' half copies have their own gate node gQ, switched to AO with MA's gate and held apart
# from it: in hold the comparators swing CH and CL by 0.3-0.4 V, and through the half copies' drains and
# gate-drain capacitance that moved MA's held gate by up to 1 mV (0.4-0.9 uA at ff_hot) while they shared
# it (doc/failures.md).
# Headroom: MA's Vds is VDA, 0.20 V at ff_hot and 0.24 V at ss_hot against a Vdsat near 0.2 V at 90 uA
# (the kit's vdss): the plan's 50 mV margin is not met at the hot corners (pending list); with dA held,
# MA's output conductance no longer turns NA's step into current. MAC keeps 0.15 V (ff_hot) in track.
# While A holds, its amplifier's input is parked on VLOOP (MAV), so its output rests near its tracking
# level and the next track starts without a kick.
# Figures: scratch runs of the residue bench's deck with senses added, reltol 1e-4 (doc/failures.md); the
# residue bench itself gives the row (README).
.cell si_cell_a
.title Cell A: NMOS memory MA under regulated cascode MAC (booster holds dA at VDA); amplifier MP1/MP2/MN1/MN2 holds NA at VLOOP in track through the gate switch MSG; KF couples NA to the gate (fast path).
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
.pin CH inout
.pin CL inout
# --- memory and cascode
MA dA gA AVSS AVSS nmos w=40u l=1u ng=8 ; memory: 5 um fingers at 0.75-2.25 uA/um, Vgs 0.16-0.41 V over corners and signal, so its gate switch works at 1.08 V; 40 um2
MAC NA VGCP dA AVSS nmos w=160u l=0.5u ng=16 ; regulated cascode: 10 um fingers in weak inversion, Vds 0.15 V at ff_hot in track; its gate VGC comes from the booster, which holds dA at VDA
VLPBST VGC VGCP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: booster's loop at MAC's gate
# --- regulated cascode: booster holds MA's drain dA at VDA in track and in hold, whatever NA meets
MDA pDA VBP AVDD AVDD pmos w=3u l=2u m=2 ; 2 units = 3.75 uA into RDA
MDAC VDA VBPC pDA AVDD pmos w=3u l=1u m=2 ; unit cascodes
RDA VDA AVSS AVSS w=0.5u l=118u ; about 61 kOhm: VDA 0.19-0.24 V over the corners (0.19 at ss_cold, 0.24 at ss_hot), near MA's Vdsat at 90 uA
MBT btl VBP AVDD AVDD pmos w=3u l=2u m=8 ; booster tail 8 units = 15 uA: VGC recovers within a few ns after NA steps to B's node
MBP1 b1 VDA btl AVDD pmos w=8u l=0.5u ng=2 ; booster input at VDA (diode side): PMOS, as VDA and dA sit near 0.2 V
MBP2 VGC dA btl AVDD pmos w=8u l=0.5u ng=2 ; booster input at dA (output side): dA up, VGC down
MBN1 b1 b1 AVSS AVSS nmos w=4u l=1u ; booster mirror diode
MBN2 VGC b1 AVSS AVSS nmos w=4u l=1u ; booster mirror output: VGC 0.3-0.55 V over the corners and signal
# --- J_A, steered
MJA pJ VBP AVDD AVDD pmos w=3u l=2u m=36 ; J_A = 36 units x 1.875 uA = 67.5 uA = 2.25 Iref: A's current never falls below 1.25 Iref (design review R22)
MJAC nJ VBPC pJ AVDD pmos w=3u l=1u m=36 ; unit cascodes: nJ sits at VLOOP in every phase (S, ATEST or the dump)
MSJ S TA nJ AVSS nmos w=32u l=0.13u ng=4 ; J_A into S while A tracks; wide: carries 60 uA with Vgs 0.64 V at ss_cold
MSJR nJ RA ATEST AVSS nmos w=16u l=0.13u ng=2 ; J_A to ATEST while A is routed: the pin then carries the net x
MSJD nJ jdm DUMP AVSS nmos w=32u l=0.13u ng=4 ; J_A to the dump otherwise
MJNPA jdm TA njs AVDD pmos w=2u l=0.13u ; jdm = NOT(TA OR RA), pull-up stack (input next to the output)
MJNPB njs RA AVDD AVDD pmos w=2u l=0.13u ; pull-up stack, top
MJNNA jdm TA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by TA
MJNNB jdm RA AVSS AVSS nmos w=0.5u l=0.13u ; pull-down by RA
# --- amplifier: PMOS pair at VLOOP, NMOS mirror; NA on the mirror's diode side (non-inverting to the gate)
MT tl VBP AVDD AVDD pmos w=3u l=2u m=8 ; tail 8 units = 15 uA: the integral path (CF/gm of the pair, about 5 ns) settles NA within the 45 ns phase at ss_hot; a 0.25 uA tail left NA 0.1 V off VLOOP there (doc/failures.md)
MP1 m1 AIP tl AVDD pmos w=10u l=0.5u ng=2 ; input (NA while tracking): weak inversion, Vsg near 0.45 V leaves the tail 0.2 V at 1.08 V
VLPAMP AI AIP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: amplifier's loop at MP1's gate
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
MSGQ AO TAG gQ AVSS nmos w=2u l=0.13u ; the half copies' own gate switch: gQ tracks AO with gA and is held apart from it, so the comparators' swings on CH, CL never reach MA's held gate
MSGQD gQ tagb gQ AVSS nmos w=1u l=0.13u ; half-size dummy of MSGQ, opposite phase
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
MQH dQH gQ AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA for the high comparator: (J_A + x)/2, 20 um2; gate gQ, its own held node
MQHC CH VGC dQH AVSS nmos w=80u l=0.5u ng=8 ; half of MAC on VGC: dQH near dA's potential
MQL dQL gQ AVSS AVSS nmos w=20u l=1u ng=4 ; half copy of MA for the low comparator, gate gQ
MQLC CL VGC dQL AVSS nmos w=80u l=0.5u ng=8 ; half of MAC on VGC
MRH pRH VBP AVDD AVDD pmos w=3u l=2u m=20 ; high reference J_A/2 + Iref/8 = 20 units = 37.5 uA: CH falls when x > +Iref/4
MRHC CH VBPC pRH AVDD pmos w=3u l=1u m=20 ; unit cascodes
MRL pRL VBP AVDD AVDD pmos w=3u l=2u m=16 ; low reference J_A/2 - Iref/8 = 16 units = 30 uA: CL rises when x < -Iref/4
MRLC CL VBPC pRL AVDD pmos w=3u l=1u m=16 ; unit cascodes
C1 S AVSS 20f ; wire load of the summing node S
C2 NA AVSS 10f ; wire load of NA to cell B
