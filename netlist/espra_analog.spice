* ESPRA analog top (hand-written level above the leaves): bias, gm, clock generator and core.
* The controller (rtl/espra_ctrl.sv) is not part of it: a bench runs it beside this block
* (through d_cosim) and wires its enables to the pins below; the chip's top `espra` is the two.
*
* Ports (the plan's port table; the enables are the controller's outputs):
*   AVDD AVSS    analog supply; the power row counts AVDD only
*   VINP VINN    converted quantity VINP-VINN; VINN is a gate (no DC current)
*   IREF         Iref input, held at <= 0.2 V by the bias block's common-gate input
*   CLK          the bench clock (DVDD levels)
*   ATEST        test-mode output: cell A's held sample, then its residue, as a current (see espra_core)
*   VLOOP        the loop's potential (S, cell A's node in track, the dump), read by the tester (high impedance)
*   VREF         span reference: the input span is +-VREF (bias block; read by the bench, high impedance)
*   DP DN        comparator decisions to the controller
*   SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A   enables from the controller
.include espra_core.spice
.subckt espra_analog AVDD AVSS VINP VINN IREF CLK ATEST VLOOP VREF DP DN
+ SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A
xbias AVDD AVSS IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
xgm AVDD AVSS VINP VINN GMO DUMP SMP SMPB VBN VBNC VBP VBPC gm
xclk AVDD AVSS CLK SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A
+ SMP SMPB FBS FBB RP RPB RN RNB TAG TA SPK TBG TB RA ADMP BDMP clkgen
xcore AVDD AVSS GMO ATEST DUMP VLOOP VBN VBNC VBP VBPC SPK
+ TAG TA RA ADMP TBG TB BDMP FBS FBB RP RPB RN RNB DP DN espra_core
.ends espra_analog
