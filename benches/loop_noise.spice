ESPRA loop_noise: input-referred noise with the loop's neighbours attached (an estimate)
* ------------------------------------------------------------------------------------------------
* loop_noise.spice -- in-loop sampled noise, referred to the input
* ------------------------------------------------------------------------------------------------
* AN ESTIMATE from .noise in each tracking configuration (Sparse solver: KLU breaks .noise). It
* leaves out the noise that the hold phase adds (beyond A's devices live while B tracks), the
* aliasing of the sampling clock, and the gm's input sampling capacitor (not in the gm leaf yet).
* Band: 1 kHz to 100 GHz (below 1 kHz the noise is offset drift to a 1 MS/s conversion).
* Leaves: bias, gm and the core (espra_core), as in benches/stability.spice; the clock generator is
* left out, every switch drive comes from a DC source at a rail. Mid-scale: VINP = VINN (x = 0).
*
* Configurations, each the cell that samples with everything that feeds it attached:
*   c1   clock 0, phase 1: the gm into S (SMP high), A tracks S; copies and references to the dump;
*        B holds (its gate tied at DC to a replica B carrying J_A, as the stability bench does).
*   c0   as c1 with the gm to the dump and an ideal (noiseless) 0 A source on S: A alone.
*   c2   phase 2: A holds (its gates tied at DC to their c1 values, open at AC), B tracks A.
*   c3   a feedback clock's phase 1, d = 0: B holds J_A (the replica trimmed so that the copies'
*        net into S is 0), its x2 copies and the 2 J sink into S, both references to the dump, the
*        gm to the dump, A tracks. c3p: d = +1 (refp's -Iref into S; B holds J_A + Iref/2, so S
*        nets 0 again), a second case.
*
* The frozen quantity. When a gate switch opens it freezes the CHARGE stored on the memory gate, not
* the gate's voltage: in hold that charge over the gate's capacitance C_g sets the held current. At
* cell A's gate, v(xa.ga) (si_noise's node) has a floor that stays nearly flat to 100 GHz (about
* 1 nV/rtHz at 10 GHz; this deck's c1 at tt with ngspice's per-device output): above the corner of
* MSG's Ron with the gate's 0.26 pF it is MA's own induced gate noise (PSP "igig", 90 % of it at
* 10 GHz) and its gate resistance's thermal noise ("rgate"), which move the gate's potential
* against its channel but bring no charge through the switch. So the integral of v(ga) grows with
* the band (v(ga) x gm reads 204 nA to 10 GHz and 238 nA to 100 GHz in c1 at tt): an artefact of
* the node, not noise in the sampled current. The switch's own kT/C noise, the fast path's and the
* amplifier's noise reach the gate as charge through the switch and are real. So this deck
* measures the charge: the leaf's gate switch is turned off (TAG, TBG low; their dummies then
* conduct, under 1 % of the gate's capacitance) and a bench twin of it (same device, size and
* drive: MSG for A, MSGN + MSGP for B, and MSGQ for A's half copies' own gate gQ) carries its
* current through a 0 V sense source; a noiseless F source puts that current on an ideal 1 pF (a
* noiseless 1e-12 S VCCS for DC): the charge meters QA, QB. Frozen gate voltage = q/C_g, with
* C_g = dq/dv(gate), the real part of the meter's reading per volt of gate at 1 kHz in a .ac of
* the tracked current (its imaginary part is the gate's leakage conductance: gleak_a_ns, gleak_b_ns).
* The twin is checked: v(ga) integrated to 1 GHz with the leaf's switch and with the twin
* (ga_leaf_1g_uv, ga_twin_1g_uv, c1) agree within 0.1 % at each of the four corners.
* Below 1 MHz the meter also counts the random walk of the gate's leakage current (white current
* noise, a 1/f amplitude in charge: it passes the switch but leaves through the gate oxide, so the
* gate never stores it); there the deck integrates v(gate) instead. Integrated quantity: v(gate)
* from 1 kHz to 1 MHz plus q/C_g from 1 MHz up (split_ratio_cK: the two densities' ratio at 1 MHz;
* n_cK_charge_only_na: q/C_g over the whole band, an upper bracket; v(gate) misses there the charge
* that MA's Cgd shares with its drain, which moves with VDA's noise: the ratio reads 1.14-1.18 in c3
* over the corners, on a band that carries 1-14 % of n_c3^2). Held current's noise = gm x that,
* gm = dI/dv(gate) from a +-1 uA .dc step of the tracked current, as si_noise.
* Convergence: n_cK_10g_na and n_cK_100g_na, the same integral stopped at 10 GHz and at 100 GHz.
*
* Prints (nA rms): n_c0_na n_c1_na n_c2_na n_c3_na n_c3p_na n_gm_na input_noise_na, input_noise_lsb
* (Iref/128, Iref at vsense_iref: iref_ua), input_noise_d1_na/_lsb (c3p in place of c3); per
* configuration n_cK_10g_na, n_cK_100g_na, n_cK_below_1meg_na, split_ratio_cK, n_cK_charge_only_na,
* vg_cK_10g_na and vg_cK_100g_na (v(gate) alone x gm, si_noise's way, for comparison), gm_a_us_cK,
* cg_a_pf_cK (gm_b_us, cg_b_pf for c2), and the guards' x_ua_cK and ib_ua_c2.
*   input_noise^2 = n_c1^2 + n_c2^2 + (n_c3^2 + n_c2^2)/3
* from x(k+1) = 2 x(k) - d Iref + e(k) referred to the input by 1/2^k: B's error enters each
* feedback clock as 2 n_c2, the feedback clock's A-side error once.
.include conditions.spice
.include ../netlist/espra_core.spice

vdd AVDD 0 {vdd}
* --- mid-scale input: VINP = VINN
vvinn VINN 0 {vinn}
* --- switch drives: a control source each (0 or 1), the drive at that rail
vcsmp CSMP 0 1
vcta CTA 0 1
vctag CTAG 0 0
vctat CTAT 0 1
vctb CTB 0 0
vctbt CTBT 0 0
vcfb CFB 0 0
vcrp CRP 0 0
bsmp SMP 0 v = v(AVDD)*v(CSMP)
bsmpb SMPB 0 v = v(AVDD)*(1 - v(CSMP))
bta TA 0 v = v(AVDD)*v(CTA)
bspk SPK 0 v = v(AVDD)*(1 - v(CTA))
btag TAG 0 v = v(AVDD)*v(CTAG)
btagt TAGT 0 v = v(AVDD)*v(CTAT)
btb TB 0 v = v(AVDD)*v(CTB)
bbdmp BDMP 0 v = v(AVDD)*(1 - v(CTB))
vtbg TBG 0 0
btbgt TBGT 0 v = v(AVDD)*v(CTBT)
btbgtb TBGTB 0 v = v(AVDD)*(1 - v(CTBT))
bfb FB 0 v = v(AVDD)*v(CFB)
bfbb FBB 0 v = v(AVDD)*(1 - v(CFB))
brp RP 0 v = v(AVDD)*v(CRP)
brpb RPB 0 v = v(AVDD)*(1 - v(CRP))
vrn RN 0 0
brnb RNB 0 v = v(AVDD)
vra RA 0 0
vadmp ADMP 0 0
* --- the blocks
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
xgm AVDD 0 VINN VINN GMO DUMP SMP SMPB VBN VBNC VBP VBPC gm
xcore AVDD 0 GMO ATEST DUMP VLOOP VBN VBNC VBP VBPC SPK TAG TA RA ADMP TBG TB BDMP FB FBB RP RPB
+ RN RNB DP DN espra_core
* the tester's side of ATEST, held at VLOOP (noiseless)
eat ATEST 0 VLOOP 0 1
* --- ideal (noiseless) sources: into S on the gm's side (c0's input, A's .dc step, the .noise
* input), and out of A's NA (B's .dc step in c2)
iins 0 GMO dc 0 ac 0
iinb xcore.na 0 dc 0 ac 0
* --- gate switch twins: the leaves' MSG, MSGQ (si_cell_a), MSGN, MSGP (si_cell_b), size and drive
* the same (change them with the leaves' device lists), each with its sense source
xmsgt xcore.xa.ao TAGT qsa 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vqa qsa xcore.xa.ga 0
xmsgqt xcore.xa.ao TAGT xcore.xa.gq 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmsgnt xcore.xb.nb TBGT qsb 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xmsgpt xcore.xb.nb TBGTB qsb AVDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
vqb qsb xcore.xb.gb 0
* --- charge meters: the switch's current on an ideal 1 pF (noiseless; 1e-12 S VCCS for DC)
fqa 0 QA vqa 1
cqa QA 0 1p
gqa QA 0 QA 0 1e-12
fqb 0 QB vqb 1
cqb QB 0 1p
gqb QB 0 QB 0 1e-12
* --- replica B (own copies of the bias lines and VLOOP, so it loads nothing) tracking irep
ebn RBN 0 VBN 0 1
ebnc RBNC 0 VBNC 0 1
erl RVL 0 VLOOP 0 1
irep NAR 0 dc 67.5u
xbr AVDD 0 NAR RVL RVL AVDD AVDD 0 AVDD 0 RBN RBNC si_cell_b
* --- held gates tied at DC (1 TH: open above a few Hz), each through a resistor
lhb xcore.xb.gb hb1 1e12
rhb hb1 xbr.gb 1
vha HAV 0 0.3
vhq HQV 0 0.3
lha xcore.xa.ga ha1 1e12
rha ha1 HAV 1e15
lhq xcore.xa.gq hq1 1e12
rhq hq1 HQV 1e15
* --- operating points as in the stability bench: gmin stepping at once (noopiter), 10 TOhm from
* every node to ground (rshunt) so that no node floats at DC
.option noopiter rshunt=1e13

.control
set num_threads=1
option sparse
set opbad = 0
* ---- c1's operating point: Iref, A's gate values for c2 ----
op
let iref = i(vsense_iref)
set v_iref = "$&iref"
let vga1 = v(xcore.xa.ga)
let vgq1 = v(xcore.xa.gq)
set v_vga1 = "$&vga1"
set v_vgq1 = "$&vgq1"
* guard: VLOOP where the bias leaf puts it (0.37-0.44 V over the corners; si_noise's operating
* point, cell A off, has it at 1.15 V at tt)
let a = v(vloop)
echo "vloop_v = $&a"
if abs(a - 0.4) gt 0.1
  set opbad = 1
end
let a = vga1
echo "vga_c1_v = $&a"
* the twin's check: v(ga) to 1 GHz with the twin, then with the leaf's own switch (TAG high)
alter iins acmag = 1
noise v(xcore.xa.ga) iins dec 20 1k 1g
let a = onoise_total*1e6
echo "ga_twin_1g_uv = $&a"
alter vctag dc = 1
alter vctat dc = 0
noise v(xcore.xa.ga) iins dec 20 1k 1g
let a = onoise_total*1e6
echo "ga_leaf_1g_uv = $&a"
alter vctag dc = 0
alter vctat dc = 1

* ---- the A-tracking configurations c0, c1, c3, c3p (the same steps for each) ----
set cfgs = ( c0 c1 c3 c3p )
set csmp = ( 0 1 0 0 )
set cfb = ( 0 0 1 1 )
set crp = ( 0 0 0 1 )
set ci = 1
while $ci le 4
  set cf = $cfgs[$ci]
  alter vcsmp dc = $csmp[$ci]
  alter vcfb dc = $cfb[$ci]
  alter vcrp dc = $crp[$ci]
  * the replica: J_A (c0, c1); trimmed so that S nets 0 (c3: B holds J_A; c3p: J_A + Iref/2)
  alter irep dc = 67.5e-6
  if $cfb[$ci] gt 0
    if $crp[$ci] gt 0
      alter irep dc = 82.5e-6
    end
    op
    let icp = i(v.xcore.vsense_cp) + i(v.xcore.vsense_ref)
    let irn = @irep[dc] - icp/2
    alter irep dc = $&irn
  end
  op
  * guard: A tracks x near 0 (the gm's own offset in c1); an operating point that fell back to
  * ngspice's transient op lands elsewhere
  let xs = i(v.xcore.vsense_a)*1e6
  echo "x_ua_{$cf} = $&xs"
  if abs(xs) gt 3
    set opbad = 1
  end
  * gm of MA: +-1 uA of tracked current from the ideal source on S
  dc iins -1u 1u 1u
  let dga = v(xcore.xa.ga)[2] - v(xcore.xa.ga)[0]
  let gma = abs((i(v.xcore.vsense_a)[2] - i(v.xcore.vsense_a)[0])/dga)
  set v_gma = "$&gma"
  * C_g: the charge that the switch brings per volt on the gate, at 1 kHz: the real part (the
  * imaginary part is the gate's leakage conductance, g/omega, which the switch feeds too)
  ac lin 1 1k 1k
  let yq = v(qa)*1e-12/v(xcore.xa.ga)
  let cg = abs(real(yq))
  let gl = abs(imag(yq))*2*pi*1e3*1e9
  set v_cg = "$&cg"
  set v_gl = "$&gl"
  * the frozen quantity: v(ga) to 1 MHz, the charge over C_g from 1 MHz to 10 and to 100 GHz
  noise v(xcore.xa.ga) iins dec 20 1k 1meg
  let a = onoise_total
  set v_lo = "$&a"
  setplot previous
  let a = onoise_spectrum[length(onoise_spectrum) - 1]
  set v_dlo = "$&a"
  noise v(qa) iins dec 20 1meg 10g
  let a = onoise_total*1e-12/$v_cg
  set v_hi10 = "$&a"
  setplot previous
  let a = onoise_spectrum[0]*1e-12/$v_cg
  set v_dhi = "$&a"
  noise v(qa) iins dec 20 1meg 100g
  let a = onoise_total*1e-12/$v_cg
  set v_hi100 = "$&a"
  noise v(qa) iins dec 20 1k 1meg
  let a = onoise_total*1e-12/$v_cg
  set v_qlo = "$&a"
  * v(ga) alone over the whole band (si_noise's node), for comparison
  noise v(xcore.xa.ga) iins dec 20 1k 10g
  let a = onoise_total*$v_gma*1e9
  set v_g10 = "$&a"
  noise v(xcore.xa.ga) iins dec 20 1k 100g
  let a = onoise_total*$v_gma*1e9
  set v_g100 = "$&a"
  let n10 = sqrt($v_lo^2 + $v_hi10^2)*$v_gma*1e9
  let n100 = sqrt($v_lo^2 + $v_hi100^2)*$v_gma*1e9
  let nlo = $v_lo*$v_gma*1e9
  let nq = sqrt($v_qlo^2 + $v_hi100^2)*$v_gma*1e9
  let rs = $v_dhi/$v_dlo
  set v_n100 = "$&n100"
  echo "n_{$cf}_10g_na = $&n10"
  echo "n_{$cf}_100g_na = $&n100"
  echo "n_{$cf}_below_1meg_na = $&nlo"
  echo "split_ratio_{$cf} = $&rs"
  echo "n_{$cf}_charge_only_na = $&nq"
  echo "vg_{$cf}_10g_na = $v_g10"
  echo "vg_{$cf}_100g_na = $v_g100"
  echo "n_{$cf}_na = $v_n100"
  if $ci eq 1
    set n_c0 = $v_n100
  end
  if $ci eq 2
    set n_c1 = $v_n100
  end
  if $ci eq 3
    set n_c3 = $v_n100
  end
  if $ci eq 4
    set n_c3p = $v_n100
  end
  let a = $v_gma*1e6
  echo "gm_a_us_{$cf} = $&a"
  let a = $v_cg*1e12
  echo "cg_a_pf_{$cf} = $&a"
  echo "gleak_a_ns_{$cf} = $v_gl"
  let a = $ci + 1
  set ci = "$&a"
end
alter iins acmag = 0

* ---- c2: A holds (gates tied at their c1 values), B tracks A's held current ----
alter vcsmp dc = 0
alter vcfb dc = 0
alter vcrp dc = 0
alter vcta dc = 0
alter vctat dc = 0
alter vctb dc = 1
alter vctbt dc = 1
alter vha dc = $v_vga1
alter vhq dc = $v_vgq1
alter rha = 1
alter rhq = 1
alter rhb = 1e15
op
* guard: B carries A's held J_A + x (67.5 uA nominal)
let a = i(v.xcore.vsense_b)*1e6
echo "ib_ua_c2 = $&a"
if abs(a - 67.5) gt 5
  set opbad = 1
end
dc iinb -1u 1u 1u
let dgb = v(xcore.xb.gb)[2] - v(xcore.xb.gb)[0]
let gmb = abs((i(v.xcore.vsense_b)[2] - i(v.xcore.vsense_b)[0])/dgb)
set v_gmb = "$&gmb"
alter iinb acmag = 1
ac lin 1 1k 1k
let yq = v(qb)*1e-12/v(xcore.xb.gb)
let cg = abs(real(yq))
let gl = abs(imag(yq))*2*pi*1e3*1e9
set v_cgb = "$&cg"
set v_gl = "$&gl"
noise v(xcore.xb.gb) iinb dec 20 1k 1meg
let a = onoise_total
set v_lo = "$&a"
setplot previous
let a = onoise_spectrum[length(onoise_spectrum) - 1]
set v_dlo = "$&a"
noise v(qb) iinb dec 20 1meg 10g
let a = onoise_total*1e-12/$v_cgb
set v_hi10 = "$&a"
setplot previous
let a = onoise_spectrum[0]*1e-12/$v_cgb
set v_dhi = "$&a"
noise v(qb) iinb dec 20 1meg 100g
let a = onoise_total*1e-12/$v_cgb
set v_hi100 = "$&a"
noise v(qb) iinb dec 20 1k 1meg
let a = onoise_total*1e-12/$v_cgb
set v_qlo = "$&a"
noise v(xcore.xb.gb) iinb dec 20 1k 10g
let a = onoise_total*$v_gmb*1e9
set v_g10 = "$&a"
noise v(xcore.xb.gb) iinb dec 20 1k 100g
let a = onoise_total*$v_gmb*1e9
set v_g100 = "$&a"
let n10 = sqrt($v_lo^2 + $v_hi10^2)*$v_gmb*1e9
let n100 = sqrt($v_lo^2 + $v_hi100^2)*$v_gmb*1e9
let nlo = $v_lo*$v_gmb*1e9
let nq = sqrt($v_qlo^2 + $v_hi100^2)*$v_gmb*1e9
let rs = $v_dhi/$v_dlo
set n_c2 = "$&n100"
echo "n_c2_10g_na = $&n10"
echo "n_c2_100g_na = $&n100"
echo "n_c2_below_1meg_na = $&nlo"
echo "split_ratio_c2 = $&rs"
echo "n_c2_charge_only_na = $&nq"
echo "vg_c2_10g_na = $v_g10"
echo "vg_c2_100g_na = $v_g100"
echo "n_c2_na = $n_c2"
let a = $v_gmb*1e6
echo "gm_b_us = $&a"
let a = $v_cgb*1e12
echo "cg_b_pf = $&a"
echo "gleak_b_ns = $v_gl"

* ---- the split and the input-referred figure (none if an operating point landed elsewhere) ----
let ngm = sqrt(abs($n_c1^2 - $n_c0^2))
echo "n_gm_na = $&ngm"
let a = $v_iref*1e6
echo "iref_ua = $&a"
if $opbad gt 0
  echo "loop_noise: an operating point off its state (guards above): no input_noise figure"
else
  let ni = sqrt($n_c1^2 + $n_c2^2 + ($n_c3^2 + $n_c2^2)/3)
  let lsb = $v_iref/128*1e9
  let nl = ni/lsb
  echo "input_noise_na = $&ni"
  echo "input_noise_lsb = $&nl"
  let ni = sqrt($n_c1^2 + $n_c2^2 + ($n_c3p^2 + $n_c2^2)/3)
  let nl = ni/lsb
  echo "input_noise_d1_na = $&ni"
  echo "input_noise_d1_lsb = $&nl"
end
.endc
.end
