* ESPRA bench surroundings of the analog block: supplies, the clock, VINN, the tester's side of ATEST.
* Needs conditions.spice (vdd, dvdd, fclk, vinn, the Iref source) before it. The deck adds the
* enables (from the controller, timing.spice, or from sources) and VINP.
* CLK: rising edges from k*tclk (50 % at k*tclk + 0.5 ns; 1 ns edges, 50 Ohm source, DVDD levels). It starts
* low at t = 0, so the operating point sees every gate at a rail (a clock at mid-supply there left
* gmin and source stepping without a solution in a mismatch sample).
vtclk TCLKV 0 {tclk}
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vclk CLKS 0 pulse(0 {dvdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk CLKS CLK 50
* VINN: the mid-scale reference; with vinn_pad = 1 (the 16-level bench) from a 50 Ohm source onto a
* 1 pF pad, else from an ideal source (conditions.spice says why)
.if (vinn_pad == 1)
vvinn VINNS 0 {vinn}
rvinn VINNS VINN 50
cvinn VINN 0 1p
.else
vvinn VINN 0 {vinn}
.endif
* the tester's side of ATEST: held at VLOOP (VLOOP is not loaded)
eat ATEST 0 VLOOP 0 1
* the clock generator's cross-coupled phase pair can settle either way at DC (ss -40 C): start it in a defined state
.nodeset v(xana.xclk.phi2)={vdd} v(xana.xclk.phi1)=0
xana AVDD 0 VINP VINN IREF CLK ATEST VLOOP VREF DP DN SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A espra_analog
