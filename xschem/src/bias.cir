# ==============================================================================================
# bias.cir -- bias: unit currents, cascode lines, VLOOP, class-AB dump
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/bias.sch from it). Closing figures: the design
# notes, with the block decks of benches/blocks/ that make them (make blocks).
.cell bias
.title IREF: flipped-voltage-follower input (MIN, MCG), pin = I*R_CG (rppd) <= 0.2 V; MIN's Vds equals every unit's Vds (VBNC made the same way).
.title Units Iref/16: NMOS w=3u l=4u (cascode w=3u l=2u, drain at VLOOP); PMOS w=3u l=2u (cascode w=3u l=1u). VBP from 16 PMOS units against 17 NMOS units, their drains held at VLOOP.
.title VLOOP = Iref-derived current in rppd plus 0.34 of an NMOS Vgs (the Vgs part narrows the rppd corner spread).
.title DUMP: class AB, held at VLOOP by two common-gate loops (sink: FVF MD1-MDN; source: MD3-MDP).
.title VREF = 8 PMOS units (the loop's +Iref units, Iref/2) x R_ref (rppd, 11/6 of the gm's input resistor): the span +-VREF gives about 11/6 x 8/16 = 0.917 of the loop's Iref.
.pin AVDD inout
.pin AVSS inout
.pin IREF inout
.pin VBN out
.pin VBNC out
.pin VBP out
.pin VBPC out
.pin VLOOP out
.pin DUMP inout
.pin VREF out
MIN IREF VBNP AVSS AVSS nmos w=60u l=4u ng=20 ; input: 20 units carry Iref + I_b, so VBN gives Iref/16 a unit; Vds = pin = the units' Vds
VLPFVF VBN VBNP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the input FVF's loop at MIN's gate
MCG VBN VCG IREF AVSS nmos w=12u l=2u ng=4 ; FVF common gate at I_b = 4 cascode units: pin = VCG - Vgs = I*R_CG, VBN low impedance
MIBP pIB VBPI AVDD AVDD pmos w=12u l=2u ng=4 ; I_b = 4 PMOS units (MIN then needs 20 units for 16 + 4)
VLPIB VBP VBPI 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the self-bias loop (I_b from VBP into VBN) at MIBP's gate
MIBC VBN VBPC pIB AVDD pmos w=12u l=1u ng=4 ; unit cascodes
MSU IREF SU VBN AVSS nmos w=1u l=1u ; start-up: while the bias is off, the pin's charge turns VBN on
MSUP SU AVSS AVDD AVDD pmos w=0.3u l=5u ; weak pull-up: start-up on while VBNC is low
MSUN SU VBNCS AVSS AVSS nmos w=2u l=0.5u ; start-up off once VBNC is up
VLPSU VBNC VBNCS 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the start-up loop at MSUN's gate
MSU2 VBP SU AVSS AVSS nmos w=1u l=4u ; pulls VBP down to start the PMOS side; long, so its off-leakage stays out of VBP at ff_hot
MPD1 nPD VBN AVSS AVSS nmos w=3u l=4u m=17 ; 17 NMOS units sink 16 PMOS units + MQA's 1 unit
MPD1C Q VBNC nPD AVSS nmos w=3u l=2u m=17 ; unit cascodes; drain Q at VLOOP, as the cells' and the steering's drains
MPD2 pPD VBPQ AVDD AVDD pmos w=3u l=2u m=16 ; 16 PMOS units: VBP set so that they match 16 NMOS units at the same drain potential
VLPQ VBP VBPQ 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: VBP's loop (MQA holds Q) at MPD2's gate
MPD2C Q VBPC pPD AVDD pmos w=3u l=1u m=16 ; unit cascodes, drain Q
MPU pPU VBP AVDD AVDD pmos w=3u l=2u ; 1 unit pulls VBP up; MQA passes it into Q
MPUC VBP VBPC pPU AVDD pmos w=3u l=1u ; unit cascode
MQA VBP VGQ Q AVSS nmos w=2u l=2u ; common gate: holds Q at VLOOP (density of MLR) and drives VBP; +Iref/-Iref within 0.1 %
RVGQ VG VGQ AVSS w=0.5u l=98u b=0 ; 50 kOhm: MQA's gate filtered from VG
MCVGQ AVSS VGQ AVSS AVSS nmos w=10u l=10u ; about 0.7 pF
MCP1 VBPC VBN AVSS AVSS nmos w=12u l=4u ng=4 ; 4 NMOS units (uncascoded: start first) feed the VBPC replica
MCP2 VBPC VBPC pCP AVDD pmos w=12u l=1u ng=4 ; 4 PMOS cascode units, diode: VBPC = AVDD - I*R_CP - Vsg(cascode)
RCP AVDD pCP AVSS w=0.5u l=65.3u b=0 ; 33 kOhm at 7.5 uA: PMOS units keep about 0.28 V (tt) across
MCN1 VBNC VBP AVDD AVDD pmos w=12u l=2u ng=4 ; 4 PMOS units feed the VBNC replica
MCN2 VBNC VBNC nCN AVSS nmos w=12u l=2u ng=4 ; 4 NMOS cascode units, diode: VBNC = I*R_CN + Vgs(cascode)
RCN nCN AVSS AVSS w=0.5u l=46.5u b=0 ; 24 kOhm at 7.5 uA: NMOS units keep 0.18 V (tt) across, as MIN
MCG1 VCG VBP AVDD AVDD pmos w=12u l=2u ng=4 ; 4 PMOS units feed the VCG replica
MCG2 VCG VCG nCG AVSS nmos w=12u l=2u ng=4 ; replica of MCG at its density
RCG nCG AVSS AVSS w=0.5u l=46.5u b=0 ; as RCN: the pin sits at the units' drain potential, <= 0.2 V
MLP pLP VBP AVDD AVDD pmos w=3u l=2u m=2 ; 2 units into VLOOP
MLPC VLOOP VBPC pLP AVDD pmos w=3u l=1u m=2 ; unit cascodes
MLRP VG VBP AVDD AVDD pmos w=3u l=2u m=4 ; replica of MD1P: 4 units into VG
MLR VG VG VLOOP AVSS nmos w=4u l=2u m=2 ; replica of MD1 at twice its current: VG = VLOOP + Vgs, so DUMP = VLOOP
MLRD VLOOP VBN AVSS AVSS nmos w=3u l=4u m=2 ; replica of MDFN: 2 units out of VLOOP, so MLR carries 4 and VLOOP nets 2
RVG VG VGD AVSS w=0.5u l=50u b=0 ; 25 kOhm: the dump's swing stays off VG and VLOOP
MCVG AVSS VG AVSS AVSS nmos w=10u l=10u ; about 0.7 pF on VG
MCVGD AVSS VGD AVSS AVSS nmos w=10u l=10u ; about 0.7 pF on VGD (the dump loops' gates)
RL VLOOP T AVSS w=0.5u l=12.8u b=0 ; VLOOP = 7.5 uA x (RL + RD1||RD2) + 0.34 x V(A)
RD1 A T AVSS w=0.5u l=178u b=0 ; divider from the CTAT node A
RD2 T AVSS AVSS w=0.5u l=93u b=0 ; divider to AVSS: 0.34 of V(A) at T
MCT A A AVSS AVSS nmos w=3u l=4u ; V(A) = NMOS Vgs: higher at ss_cold, lower at ff_hot, against the rppd's spread
MCTP A VBP AVDD AVDD pmos w=3u l=2u m=2 ; 2 units into MCT
MCL AVDD VLOOP AVDD AVDD pmos w=20u l=10u ng=2 ; VLOOP decoupling, about 1.6 pF (PMOS inverted at Vsg 0.6-0.9 V)
MD1 X VGD DUMP AVSS nmos w=4u l=2u ; sink loop (FVF) sense: carries I1 = 2 units, so DUMP = VGD - Vgs = VLOOP
MD1P X VBPD AVDD AVDD pmos w=3u l=2u m=4 ; I1 + I_ls = 4 units into X
RDF X GN AVSS w=0.5u l=212u b=0 ; level shift I_ls x 108 kOhm = 0.4 V: X sits 0.4 V above MDN's gate, so MD1 stays saturated
MCDF GN X GN GN pmos w=10u l=9.2u ; about 800 fF across RDF (accumulation), several times MDN's gate: X to GN nearly flat, so the level shift adds little lag to the sink loop
MDFN GN VBND AVSS AVSS nmos w=3u l=4u m=2 ; I_ls = 2 units through RDF
MDN DUMP GNP AVSS AVSS nmos w=20u l=0.2u ng=4 ; sink: 120 uA within the +-60 mV at every corner
VLPDN GN GNP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the dump's sink loop at MDN's gate
MD3 Z VGD DUMP AVSS nmos w=4u l=2u ; source loop sense: 2 units at DUMP = VLOOP against MD3P's 3: MDP off at rest, takes over 20-40 mV lower
MD3P Z VBPD AVDD AVDD pmos w=3u l=2u m=3 ; 3 units into Z
MDP DUMP ZP AVDD AVDD pmos w=80u l=0.25u ng=8 ; source: up to 130 uA; L = 0.25 um keeps its off-leakage small at ff_hot
VLPDP Z ZP 0 ; loop probe (test view): 0 V, carries no DC; the stability bench breaks the loop here: the dump's source loop at MDP's gate
MCCX DUMP X DUMP DUMP pmos w=10u l=8.6u ; about 750 fF DUMP to X (accumulation): a step on DUMP moves X at once; its zero, below the sink loop's crossover at a few uA in MDN, keeps 45 degrees down to zero net current; larger slows X's recovery after the dump's large steps (X slews on MD1P's 4 units)
MCCZ DUMP Z DUMP DUMP pmos w=10u l=11.5u ; about 1 pF DUMP to Z: the same zero for the source loop, below its crossover where MDP takes over from MDN; larger slows Z's recovery (3 units)
MDD VBPD VBPD AVDD AVDD pmos w=3u l=2u m=1 ; the dump's own PMOS diode: X's and Z's swings would kick VBP through MD1P, MD3P
MDDN nDD VBND AVSS AVSS nmos w=3u l=4u m=1 ; 1 NMOS unit feeds it
MDDC VBPD VBNC nDD AVSS nmos w=3u l=2u m=1 ; unit cascode
MCBPD AVDD VBPD AVDD AVDD pmos w=10u l=10u ; about 0.8 pF on VBPD
RBND VBN VBND AVSS w=0.5u l=49u b=0 ; 25 kOhm: the dump's own filtered copy of VBN (GN swings)
MCBND AVDD VBND AVDD AVDD pmos w=10u l=10u ; about 0.8 pF on VBND
MVR pVR VBP AVDD AVDD pmos w=24u l=2u ng=8 ; VREF: 8 PMOS units of 3/2 um as the loop's +Iref units (iref_steer), so their error against Iref/16 cancels in the code
MVRC VREF VBPC pVR AVDD pmos w=24u l=1u ng=8 ; unit cascodes: VREF (0.10-0.14 V over the corners and crossings) leaves them 0.5 V and more
RREF VREF AVSS AVSS w=2u l=60.5u b=0 ; R_ref: 2/60.5 um, 7.9 kOhm at tt: 11/6 of the gm's input resistor (2/33 um), the same width and material, so their ratio holds at every rppd corner (one device: a chain of 11 segments left the operating point singular on 3 of 30 mismatch samples)
MCVR AVDD VREF AVDD AVDD pmos w=10u l=10u ; VREF decoupling, about 0.8 pF (PMOS inverted at Vsg near 1 V): 6 ns with R_ref
C1 VBN AVSS 200f ; wire load of the VBN line to all blocks
C2 VBP AVSS 200f ; wire load of the VBP line
C3 IREF AVSS 100f ; pad and wire
MCD1 AVDD VBN AVDD AVDD pmos w=20u l=10u ng=2 ; VBN decoupling, about 3 pF (PMOS inverted at Vsg 0.8-1.1 V)
MCD2 AVDD VBP AVDD AVDD pmos w=10u l=10u m=4 ; VBP decoupling to AVDD (an NMOS cap on VBP leaks 0.1 uA at ff_hot)
MCD3 AVSS VBNC AVSS AVSS nmos w=20u l=10u ng=2 ; VBNC decoupling: the cascodes' sources swing with the cells' drains
MCD4 AVDD VBPC AVDD AVDD pmos w=20u l=10u ng=2 ; VBPC decoupling
MCD5 AVSS VCG AVSS AVSS nmos w=4u l=4u ; VCG decoupling
