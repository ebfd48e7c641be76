* ESPRA bench timing and the chip around the analog block (shared by the whole-circuit benches).
* Needs conditions.spice (vdd, dvdd, fclk, vinn, the Iref source) before it.
* CLK: rising edges at k*tclk (1 ns edges, 50 Ohm source). RST_N is released at 9.3 tclk, after
* the bias has started (about 1 us after the Iref edge); the controller's synchroniser starts
* clock 0 of the first conversion at the third rising edge after that: t0 = 12 tclk.
.param t0={12*tclk}
vtclk TCLKV 0 {tclk}
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vclk CLKS 0 pulse(0 {dvdd} -0.5n 1n 1n {tclk/2-1n} {tclk})
rclk CLKS CLK 50
vrst RST_N 0 pwl(0 0 {9.3*tclk} 0 {9.3*tclk+1n} {dvdd})
vvinn VINN 0 {vinn}
* the tester's side of ATEST: held at VLOOP (VLOOP is not loaded)
eat ATEST 0 VLOOP 0 1
* the clock generator's cross-coupled phase pair can settle either way at DC (ss -40 C): start it in a defined state
.nodeset v(xana.xclk.phi2)={vdd} v(xana.xclk.phi1)=0
xana AVDD 0 VINP VINN IREF CLK ATEST VLOOP DP DN SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A ROUTE_B espra_analog
* the controller (d_cosim): its instance line is written by `make cosim`
.include $ROOT/build/cosim/ctrl_instance.spice
