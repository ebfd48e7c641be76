* ESPRA controller co-simulation smoke test: the espra_ctrl_a subcircuit
* (RTL in d_cosim) with a 10 MHz clock, reset released at 200 ns and the
* comparator inputs held at constant levels; checks code and eoc after the
* first two conversions, then every enable clock by clock in a normal frame
* (frame 1) and a test-mode frame (frame 3), through the bridges, so a wrong
* bit order of the d_cosim vectors shows; exits non-zero on a mismatch.
* Run from a scratch directory that has the library at
* build/cosim/espra_ctrl_cosim.so (the subcircuit's default path), or pass lib=.

.param dvdd=1.2
.include ../../netlist/espra_ctrl_cosim.spice

vdd  dvdd  0 {dvdd}
* 10 MHz, 1 ns edges; rising edges at 50 ns + k*100 ns
vclk clk   0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
* reset released at 200 ns: synchroniser edges at 250 and 350 ns, clock 0
* starts at 450 ns, eoc is high for clock 8 (1250..1350 ns, 2250..2350 ns)
vrst rst_n 0 pwl(0 0 200n 0 201n {dvdd})
* tm rises in frame 2 (clock 7): frame 3 (3.45..4.45 us) is a test-mode frame
vtm  tm    0 pwl(0 0 2.2u 0 2.201u {dvdd})
* dp 10 % above and dn 10 % below the dvdd/2 threshold: d=+1 at every step,
* so C=+255 and code=floor(511/2)=255 (this also checks the threshold)
vdp  dp    0 {0.55*dvdd}
vdn  dn    0 {0.45*dvdd}

* one line: ngspice folds a continuation line to lower case, and with it a lib= path
xctrl clk rst_n tm dp dn c7 c6 c5 c4 c3 c2 c1 c0 eoc raw1 raw0 sample fb refp refn trk_a trk_b route_a dvdd 0 espra_ctrl_a

.control
tran 0.1n 4.5u
meas tran eoc1 find v(eoc) at=1.30u
meas tran eoc0 find v(eoc) at=1.45u
meas tran eoc2 find v(eoc) at=2.30u
meas tran ta0  find v(trk_a) at=25n
meas tran smp  find v(sample) at=0.5u
meas tran b7 find v(c7) at=1.4u
meas tran b6 find v(c6) at=1.4u
meas tran b5 find v(c5) at=1.4u
meas tran b4 find v(c4) at=1.4u
meas tran b3 find v(c3) at=1.4u
meas tran b2 find v(c2) at=1.4u
meas tran b1 find v(c1) at=1.4u
meas tran b0 find v(c0) at=1.4u
let vt = 0.6
let code = 128*(b7 gt vt) + 64*(b6 gt vt) + 32*(b5 gt vt) + 16*(b4 gt vt) + 8*(b3 gt vt) + 4*(b2 gt vt) + 2*(b1 gt vt) + (b0 gt vt)
let ok = (code eq 255) and (eoc1 gt vt) and (eoc0 lt vt) and (eoc2 gt vt) and (ta0 gt vt) and (smp gt vt)
echo "ctrl_smoke: code=$&code eoc@1.30u=$&eoc1 eoc@1.45u=$&eoc0 eoc@2.30u=$&eoc2"
* enables clock by clock, read 50 ns after each rising edge (the header's tables;
* d=+1 at every step, so refp follows fb, refn stays low and raw = 10)
compose n_smp values 1 0 0 0 0 0 0 0 0 0
compose n_fb  values 0 1 1 1 1 1 1 1 0 0
compose n_ta  values 1 1 1 1 1 1 1 1 1 1
compose n_tb  values 1 1 1 1 1 1 1 1 1 1
compose n_ra  values 0 0 0 0 0 0 0 0 0 0
compose n_eoc values 0 0 0 0 0 0 0 0 1 0
compose t_smp values 1 0 0 0 0 0 0 0 0 0
compose t_fb  values 0 0 1 0 0 0 0 0 0 0
compose t_ta  values 1 0 1 0 1 1 1 1 1 1
compose t_tb  values 1 0 0 0 1 1 1 1 1 1
compose t_ra  values 0 1 0 1 0 0 0 0 0 0
compose t_eoc values 0 0 0 0 0 0 0 0 0 0
let nbad = 0
let k = 0
while k < 10
  let tn = 1.5u + k*100n
  let tt = 3.5u + k*100n
  meas tran m1 find v(sample) at=$&tn
  meas tran m2 find v(fb) at=$&tn
  meas tran m3 find v(trk_a) at=$&tn
  meas tran m4 find v(trk_b) at=$&tn
  meas tran m5 find v(route_a) at=$&tn
  meas tran m6 find v(eoc) at=$&tn
  meas tran m7 find v(refp) at=$&tn
  meas tran m8 find v(refn) at=$&tn
  let bad = ((m1 gt vt) ne n_smp[k]) + ((m2 gt vt) ne n_fb[k]) + ((m3 gt vt) ne n_ta[k]) + ((m4 gt vt) ne n_tb[k]) + ((m5 gt vt) ne n_ra[k]) + ((m6 gt vt) ne n_eoc[k]) + ((m7 gt vt) ne n_fb[k]) + (m8 gt vt)
  if bad > 0
    echo "ctrl_smoke: normal clock $&k: sample fb trk_a trk_b route_a eoc refp refn = $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8"
  end
  let nbad = nbad + bad
  meas tran m1 find v(sample) at=$&tt
  meas tran m2 find v(fb) at=$&tt
  meas tran m3 find v(trk_a) at=$&tt
  meas tran m4 find v(trk_b) at=$&tt
  meas tran m5 find v(route_a) at=$&tt
  meas tran m6 find v(eoc) at=$&tt
  meas tran m7 find v(refp) at=$&tt
  meas tran m8 find v(refn) at=$&tt
  meas tran m9 find v(raw1) at=$&tt
  meas tran m10 find v(raw0) at=$&tt
  let bad = ((m1 gt vt) ne t_smp[k]) + ((m2 gt vt) ne t_fb[k]) + ((m3 gt vt) ne t_ta[k]) + ((m4 gt vt) ne t_tb[k]) + ((m5 gt vt) ne t_ra[k]) + ((m6 gt vt) ne t_eoc[k]) + ((m7 gt vt) ne t_fb[k]) + (m8 gt vt) + (m9 lt vt) + (m10 gt vt)
  if bad > 0
    echo "ctrl_smoke: test-mode clock $&k: sample fb trk_a trk_b route_a eoc refp refn raw1 raw0 = $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8 $&m9 $&m10"
  end
  let nbad = nbad + bad
  let k = k + 1
end
echo "ctrl_smoke: enable mismatches over 10 normal and 10 test-mode clocks: $&nbad"
let ok = ok and (nbad eq 0)
if ok
  echo "ctrl_smoke: PASS"
else
  echo "ctrl_smoke: FAIL"
  quit 1
end
.endc
.end
