* ESPRA controller for mixed-signal simulation: the synthesisable RTL runs
* inside ngspice through the XSPICE d_cosim model (a Verilator library built
* by the Makefile's cosim target), with bridges to and from analog nodes.
*
* Needs from the deck:
*   .param dvdd=<digital supply, V>  sets the output high level and the input
*                                     thresholds (dvdd/2)
* Subcircuit parameter:
*   lib  path of the d_cosim library; relative paths are taken from the
*        directory ngspice runs in.
* Pins dvdd and dvss are for connectivity with the analog netlist: outputs
* swing from 0 to the .param dvdd (ground referenced) and inputs are compared
* against dvdd/2 to ground; neither pin is used by the bridges.
* Only one instance per simulation: the d_cosim shim that vlnggen builds keeps
* its previous outputs in one static table per library.

.subckt espra_ctrl_a clk rst_n tm dp dn
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc raw1 raw0
+ sample fb refp refn trk_a trk_b route_a dvdd dvss
+ lib="build/cosim/espra_ctrl_cosim.so"

* Inputs: one threshold at dvdd/2 (in_low = in_high, so no unknown band);
* 0.1 ns delay instead of the 1 ns default.
ain [clk rst_n tm dp dn] [d_clk d_rst_n d_tm d_dp d_dn] ctrl_in
.model ctrl_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=0.1n fall_delay=0.1n

* The controller. d_cosim maps the first node of a vector to the MSB of the
* Verilog port: din = {dn, dp, tm, rst_n, clk}, dout = {route_a, trk_b,
* trk_a, refn, refp, fb, sample, raw[1:0], eoc, code[7:0]}.
* delay: 0.1 ns clock-to-output instead of the 1 ns default.
actrl [d_dn d_dp d_tm d_rst_n d_clk]
+ [d_route_a d_trk_b d_trk_a d_refn d_refp d_fb d_sample
+  d_raw1 d_raw0 d_eoc d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+  d_code1 d_code0] ctrl_rtl
.model ctrl_rtl d_cosim simulation={lib} delay=0.1n

* Outputs: 0..dvdd with 0.2 ns edges; the loads belong to the analog.
aout [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_eoc d_raw1 d_raw0 d_sample d_fb d_refp d_refn d_trk_a d_trk_b
+     d_route_a]
+    [code7 code6 code5 code4 code3 code2 code1 code0 eoc raw1 raw0
+     sample fb refp refn trk_a trk_b route_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=0.2n t_fall=0.2n

.ends espra_ctrl_a
