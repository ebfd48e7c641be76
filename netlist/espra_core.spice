* ESPRA core: the residue loop of the switched-current cyclic converter (hand-written level above the leaves).
*
* Sign convention. x is the current INTO the summing node S. In track, cell A (NMOS memory, amplifier-
* assisted) takes J_A + x from S (its J_A source feeds S too, so the net current into A is x). In hold A's
* cascode drain NA draws J_A + x out of cell B's node, so B (PMOS memory, diode) holds J_A + x; its two
* copies give 2 (J_A + x) and the 2 J sink removes 2 J_A: +2x into S, x(n+1) = 2 x(n) - d(n) Iref,
* non-inverting. refp (d = +1) sinks Iref from S, refn (d = -1) pushes Iref into S.
* dp = 1 when x > +Iref/4 (high comparator), dn = 1 when x < -Iref/4 (low comparator).
* Test mode routes cell A's held current to ATEST twice (x0 in clock 1, the residue in clock 3); A's J_A goes
* to ATEST too while routed, so the pin carries x: x = -(current out of the core through ATEST).
*
* Potentials (bias block's VLOOP, the dump held at VLOOP): S, A's NA in track, the copies' node and the
* dump sit at VLOOP, 0.40 V tt, 0.38 V ss_cold, 0.44 V ss_hot, 0.37 V ff_hot (scratch op of the bias leaf
* at 30 uA). B's node sits at AVDD - Vsg_B (see si_cell_b).
*
* Sense sources (0 V, current flows from the first node to the second; positive = into S):
*   vsense_in   gm output into S          vsense_cp   the copies (2x) into S
*   vsense_ref  the references into S     vsense_a    S into cell A (the tracked current, x)
*   vsense_at   the ATEST route: current out of the core through ATEST is i(vsense_at)
*   vsense_b    cell B's input: the current B delivers to A's NA (J_A + held x while B tracks)
*
* Ports: supplies, IN (gm output), ATEST, DUMP, VLOOP, bias lines, switch drives from clkgen, DP DN.
.subckt espra_core AVDD AVSS IN ATEST DUMP VLOOP VBN VBNC VBP VBPC SPK
+ TAG TA RA ADMP TBG TB BDMP FB FBB RP RPB RN RNB DP DN
vsense_in  IN S 0
vsense_cp  CPS S 0
vsense_ref RS S 0
vsense_a   S SA 0
vsense_at  ATA ATEST 0
vsense_b   NBI NA 0
xa AVDD AVSS SA NA ATA DUMP VLOOP TAG TA RA ADMP SPK VBP VBPC CH CL si_cell_a
xb AVDD AVSS NBI CPS DUMP TBG TB BDMP FB FBB VBN VBNC si_cell_b
xr AVDD AVSS RS DUMP RP RPB RN RNB VBN VBNC VBP VBPC iref_steer
xch AVDD AVSS CH DP DPB comparator
xcl AVDD AVSS CL DNB DN comparator
.ends espra_core
