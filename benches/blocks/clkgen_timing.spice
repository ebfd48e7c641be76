* ==============================================================================================
* clkgen_timing.spice -- clock generator: phases, latch window, gaps, AVDD current
* ==============================================================================================
* Block deck (outside CI). The clkgen leaf at 10 MHz: CLK from 50 Ohm with 1 ns edges at DVDD
* levels (dvdd of the corner), every enable high from 0.5 ns after each CLK rise (sample, fb,
* references and tracking enables all on: each drive switches every clock), 60 fF on every output.
* Times at 50 % of the supply, in the fifth clock. Prints at this corner:
*   latch_ns       CLK rise to phi2's fall (the enables' latches close): the bound for the
*                  controller's clock-to-output delay
*   clk_phi1_ns    CLK rise to phi1's rise
*   gap12_ns, gap21_ns   phi1 fall to phi2 rise, phi2 fall to phi1 rise (non-overlap)
*   tag_ta_ns, tbg_tb_ns TAG's fall before TA's, TBG's fall before TB's
*   ta_edge_ns     TA's 10-90 % rise time
*   avdd_ua        the leaf's mean AVDD current over the fifth clock
.include corner.spice
.include ../../build/xschem/clkgen.spice
.param tclk={1/fclk}
vdd AVDD 0 {vdd}
vclk CLKS 0 pulse(0 {dvdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk CLKS CLK 50
ven EN 0 pwl(0 0 0.5n 0 0.6n {dvdd})
* the cross-coupled phase pair can settle either way at DC: start it in a defined state (without it
* the operating point failed at ss -40 C, 1.32 V), as chip.spice does
.nodeset v(xc.phi2)={vdd} v(xc.phi1)=0
xc AVDD 0 CLK EN EN EN EN EN EN EN SMP SMPB FB FBB RP RPB RN RNB TAG TA SPK TBG TB RA ADMP BDMP clkgen
c1 SMP 0 60f
c2 SMPB 0 60f
c3 FB 0 60f
c4 FBB 0 60f
c5 RP 0 60f
c6 RPB 0 60f
c7 RN 0 60f
c8 RNB 0 60f
c9 TAG 0 60f
c10 TA 0 60f
c11 SPK 0 60f
c12 TBG 0 60f
c13 TB 0 60f
c14 RA 0 60f
c15 ADMP 0 60f
c16 BDMP 0 60f
.control
set numdgt=4
tran 0.01n 600n
let h = v(avdd)[0]/2
meas tran tc when v(CLK)=$&h rise=5
meas tran tp2f when v(xc.phi2)=$&h fall=5
meas tran tp1r when v(xc.phi1)=$&h rise=5
meas tran tp1f when v(xc.phi1)=$&h fall=5
meas tran tp2r when v(xc.phi2)=$&h rise=5
meas tran tp2f0 when v(xc.phi2)=$&h fall=5
meas tran ttagf when v(TAG)=$&h fall=5
meas tran ttaf when v(TA)=$&h fall=5
meas tran ttbgf when v(TBG)=$&h fall=5
meas tran ttbf when v(TB)=$&h fall=5
let lo = 0.1*v(avdd)[0]
let hi = 0.9*v(avdd)[0]
meas tran tr1 when v(TA)=$&lo rise=5
meas tran tr2 when v(TA)=$&hi rise=5
let a = (tp2f - tc)*1e9
echo "latch_ns = $&a"
let a = (tp1r - tc)*1e9
echo "clk_phi1_ns = $&a"
let a = (tp2r - tp1f)*1e9
echo "gap12_ns = $&a"
let a = (tp1r - tp2f0)*1e9
echo "gap21_ns = $&a"
let a = (ttaf - ttagf)*1e9
echo "tag_ta_ns = $&a"
let a = (ttbf - ttbgf)*1e9
echo "tbg_tb_ns = $&a"
let a = (tr2 - tr1)*1e9
echo "ta_edge_ns = $&a"
let t1 = tc
let t2 = tc + 100n
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
let a = -iavg*1e6
echo "avdd_ua = $&a"
.endc
.end
