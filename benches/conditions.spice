* ESPRA shared bench conditions. Every value holds at every corner.
* vinn: mid-scale reference level on VINN, 0.25 V. The gm holds its node X at VINN; M1 runs from
*       the loop node S (VLOOP 0.37-0.44 V over corners) down to X, and X's unit sink needs about 0.2 V.
*       VINN >= VREF(ss_hot) + 50 mV keeps VINP above AVSS at -VREF.
* The span: VINP - VINN runs over +-VREF, the bias block's span reference at the bench's corner; each
* deck reads the node VREF (a B-source on v(VREF)), so there is no span parameter here.
.param vinn=0.20
* vinn_pad: 1 feeds VINN from a 50 Ohm source onto a 1 pF pad (chip.spice), as the 16-level bench does;
* the other benches keep the ideal source, on which their operating points were found (with the pad the
* residue bench found none at ss_cold)
.param vinn_pad=0

* --- bench sources (shared by every bench) ---
* vdd, dvdd and fclk come from the corner alone (signoff's header): nothing here redefines them, as a
* later .param would win in a command bench's own deck (design review R24).
.param tclk={1/fclk}
* Iref from the bench: 30 uA with 1 MOhm || 2 pF source impedance. Every bench starts from the
* operating point with Iref on (the bias has started); the bias leaf's start-up from the Iref edge is
* its own figure (benches/startup.spice, row bias_startup).
* The current that the chip receives is read at the sense source vsense_iref (into IREF).
.param irefdc=30u
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
