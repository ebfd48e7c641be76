* ESPRA core: the residue loop of the switched-current cyclic converter (hand-written level above the leaves).
*
* Sign convention. x is the current INTO the summing node S. In track, cell A (NMOS memory)
* takes J_A + x from S. In hold A's drain draws x out of cell B's node, so B (PMOS memory)
* holds J_B + x and its two copies less 2 J_B put +2x into S: x(n+1) = 2 x(n) - d(n) Iref,
* non-inverting. refp (d = +1) sinks Iref from S, refn (d = -1) pushes Iref into S.
* dp = 1 when x > +Iref/4 (high comparator), dn = 1 when x < -Iref/4 (low comparator).
* In hold, B pushes +x0 out of ATEST (route_b) and A pulls x1 in through ATEST (route_a).
*
* Sense sources (0 V, current flows from the first node to the second; positive = into S):
*   vsense_in   gm output into S          vsense_cp   the copies (2x) into S
*   vsense_ref  the references into S     vsense_a    S into cell A (the tracked current)
*   vsense_at   the ATEST route: current out of the core through ATEST is i(vsense_at)
*
* Ports: supplies, IN (gm output), ATEST, DUMP, bias lines, switch drives from clkgen, DP DN.
.subckt espra_core AVDD AVSS IN ATEST DUMP VBN VBNC VBP VBPC SPK
+ TAG TA RA ADMP TBG TB RB BDMP FB FBB RP RPB RN RNB DP DN
vsense_in  IN S 0
vsense_cp  CPS S 0
vsense_ref RS S 0
vsense_a   S SA 0
vsense_at  ATA ATEST 0
xa AVDD AVSS SA NA ATA DUMP TAG TA RA ADMP VBP VBPC VBNC CH CL SPK si_cell_a
xb AVDD AVSS NA CPS ATA DUMP TBG TB RB BDMP FB FBB VBN VBNC VBPC si_cell_b
xr AVDD AVSS RS DUMP RP RPB RN RNB VBN VBNC VBP VBPC iref_steer
xch AVDD AVSS CH DP DPB comparator
xcl AVDD AVSS CL DNB DN comparator
.ends espra_core
