* ESPRA shared bench conditions. Every value holds at every corner.
* vinn: mid-scale reference level on VINN, 0.25 V. The gm holds its node X at VINN; M1 runs from
*       the loop node S (VLOOP 0.43-0.51 V over corners, -80 mV with the signal) down to X and
*       needs about 0.1 V, and X's uncascoded unit sink needs about 0.2 V.
* vfs:  span end, 0.22 V: VINP - VINN runs over +-vfs, so VINP spans 0.03 V to 0.47 V.
.param vinn=0.25 vfs=0.22

* --- bench sources (shared by every bench) ---
* dvdd and fclk come from the corner (defaults here for runs by hand; the corner's .param wins).
.param dvdd=1.2 fclk=10e6
* irefdc: the source's value in .dc and operating points (a DC bench sets 20u after this file);
* 0 by default, so a transient starts with Iref off and sees the bias start.
.param irefdc=0
.param tclk={1/fclk}
* Iref from the bench: 20 uA with 1 MOhm || 2 pF source impedance, turned on with a 100 ns edge.
* The current that the chip receives is read at the sense source vsense_iref (into IREF).
iiref 0 IREFSRC dc {irefdc} pwl(0 {irefdc} 100n 20u)
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
