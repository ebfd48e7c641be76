ESPRA stability: return ratio of every feedback loop, double injection at its break
* ------------------------------------------------------------------------------------------------
* stability.spice -- phase margin of each loop with its real loads
* ------------------------------------------------------------------------------------------------
* Each loop is broken at a loop probe drawn in its leaf (a 0 V source VLP*, y side to x side, no DC).
* Middlebrook's double injection: voltage (the probe's AC) gives Tv = -v(y)/v(x), current (an AC
* source here into the x node, by its flattened name) gives Ti = -i_y/i_x; T = (Tv Ti - 1)/(Tv + Ti + 2).
* benches/blocks/loop_check.spice checks the formula on a two-pole loop of known T. Leaves: bias, gm
* and the core; the clock generator is left out, its switch drives come from sources at the rails
* (its latches would have no DC state with the clock held).
* Signal ends: lo = x of -Iref into S (refp, MA at its least current, gm at -VREF), hi = +Iref (refn,
* MA at its most, gm at +VREF). Phase 1 of a feedback clock: A tracks S; B holds J_A (its gate tied
* at DC to a replica B carrying J_A, through 1 TH, so the copies' net into S is near 0); the gm's
* current goes to the dump. Phase 2: B tracks A's held J_A + x (A's gates tied at DC to their phase-1
* values; A's booster then works into B's node): runs tagged END_p2. The dump's loops also at 120 uA
* drawn out (lo end) and pushed in (hi end), its signal range.
* The dump's loops also over its net current (into the bias's DUMP port, sensed by vdnet; sink
* positive): -120, -70, -40, -20, -15, -12, -10, -5, 0, +20, +40, +70, +120 uA, at the lo end in
* phase 1, set by idmp from the net read with none drawn: runs tagged net_m120 .. net_p120. Near -8 uA
* (the sense devices' 4 units) MDN hands over to MDP: the points -15 .. -5 hold the crossovers of a
* few MHz where each output device carries a few uA.
* Prints pm_LOOP_END (deg) and fc_LOOP_END_mhz at each crossover, the least margin, and t0_LOOP_END
* (the return ratio at 10 Hz) for a loop whose |T| stays below 1; phase_margin_deg = the least margin.
.include conditions.spice
.include ../netlist/espra_core.spice

vdd AVDD 0 {vdd}
* --- controls set by the control block: phase (1: A tracks, 0: B tracks), signal end (-1/+1)
vph PH 0 1
vsg SGN 0 -1
bvinp VINP 0 v = {vinn} + v(VREF)*v(SGN)
vvinn VINN 0 {vinn}
* --- switch drives at the rails (as clkgen's in that phase)
bta TA 0 v = v(AVDD)*v(PH)
btag TAG 0 v = v(AVDD)*v(PH)
bspk SPK 0 v = v(AVDD)*(1 - v(PH))
btb TB 0 v = v(AVDD)*(1 - v(PH))
btbg TBG 0 v = v(AVDD)*(1 - v(PH))
bbdmp BDMP 0 v = v(AVDD)*v(PH)
bfb FB 0 v = v(AVDD)*v(PH)
bfbb FBB 0 v = v(AVDD)*(1 - v(PH))
brp RP 0 v = v(AVDD)*v(PH)*(v(SGN) < 0 ? 1 : 0)
brpb RPB 0 v = v(AVDD) - v(RP)
brn RN 0 v = v(AVDD)*v(PH)*(v(SGN) > 0 ? 1 : 0)
brnb RNB 0 v = v(AVDD) - v(RN)
vra RA 0 0
vadmp ADMP 0 0
vsmp SMP 0 0
vsmpb SMPB 0 {vdd}
* --- the blocks
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DBP VREF bias
* the dump's net current: into the bias's DUMP port, -i(vdnet) (this orientation: with DUMP on the
* source's plus side the phase-1 operating point at the lo end failed at tt)
vdnet DBP DUMP 0
xgm AVDD 0 VINP VINN GMO DUMP SMP SMPB VBN VBNC VBP VBPC gm
xcore AVDD 0 GMO ATEST DUMP VLOOP VBN VBNC VBP VBPC SPK TAG TA RA ADMP TBG TB BDMP FB FBB RP RPB RN RNB
+ DP DN espra_core
* the tester's side of ATEST, held at VLOOP
eat ATEST 0 VLOOP 0 1
* the dump's signal range: current drawn out of DUMP (0, +-120 uA)
idmp DUMP 0 dc 0
* --- replica B (own copies of the bias lines and VLOOP, so it loads nothing) tracking J_A
ebn RBN 0 VBN 0 1
ebnc RBNC 0 VBNC 0 1
erl RVL 0 VLOOP 0 1
irep NAR 0 dc 67.5u
xbr AVDD 0 NAR RVL RVL AVDD AVDD 0 AVDD 0 RBN RBNC si_cell_b
* --- held gates tied at DC (1 TH: open above a few Hz), each through a switch resistor
lhb xcore.xb.gb hb1 1e12
rhb hb1 xbr.gb 1
vha HAV 0 0.3
lha xcore.xa.ga ha1 1e12
rha ha1 HAV 1e15
lhq xcore.xa.gq hq1 1e12
rhq hq1 HAV 1e15
* --- current injectors at each break's x side
ij_a_amp 0 xcore.xa.aip dc 0 ac 0
ij_a_boost 0 xcore.xa.vgcp dc 0 ac 0
ij_gm_amp 0 xgm.g1p dc 0 ac 0
ij_bias_fvf 0 xbias.vbnp dc 0 ac 0
ij_bias_q 0 xbias.vbpq dc 0 ac 0
ij_bias_ib 0 xbias.vbpi dc 0 ac 0
ij_bias_su 0 xbias.vbncs dc 0 ac 0
ij_dump_sink 0 xbias.gnp dc 0 ac 0
ij_dump_src 0 xbias.zp dc 0 ac 0
ij_b_diode 0 xcore.xb.nb dc 0 ac 0
* --- operating points: every analysis here solves its own (ac too). Newton from the first guess
* fails on this circuit (the bias leaf's self-biased loops), and where it failed its end point seeded
* the gmin stepping, so that a few states' operating points also failed gmin and source stepping and
* fell back to ngspice's transient op, with the held gates open (x off the span's end by up to 37 uA,
* at tt). noopiter starts each from gmin stepping at once: the same path for a state whatever ran
* before it. rshunt: 10 TOhm from every node to ground (1e6 times any loop node's resistance), so
* that no node floats at DC. In phase 1 the loops' ac analyses start by Newton from the state the
* guard checked (x below), so each margin is read at that state; in phase 2 they start afresh. The
* guard on x voids the figure if a state lands elsewhere, and so does an analysis that fails (an op
* that leaves no new plot with VLOOP in it, an ac that leaves no new plot).
.option noopiter rshunt=1e13

.control
set num_threads=1
* loops: name, probe, y node, x node (phase 1: 1-9; phase 2: A's booster, which holds dA in hold too,
* and B's diode loop: 9-10; the dump's loops: 7-8)
set lname = ( a_amp gm_amp bias_fvf bias_q bias_ib bias_su dump_sink dump_src a_boost b_diode )
set lprobe = ( v.xcore.xa.vlpamp v.xgm.vlpgm v.xbias.vlpfvf v.xbias.vlpq v.xbias.vlpib v.xbias.vlpsu v.xbias.vlpdn v.xbias.vlpdp v.xcore.xa.vlpbst v.xcore.xb.vlpb )
set ly = ( xcore.xa.ai xgm.g1 vbn vbp vbp vbnc xbias.gn xbias.z xcore.xa.vgc xcore.xb.nbp )
set lx = ( xcore.xa.aip xgm.g1p xbias.vbnp xbias.vbpq xbias.vbpi xbias.vbncs xbias.gnp xbias.zp xcore.xa.vgcp xcore.xb.nb )
* runs: end, phase, dump current, first and last loop; the dump's loops also at 120 uA drawn out
* (its source loop on) and pushed in (its sink loop on), at the ends where the steered currents add;
* then over the dump's net current (rnt 1: idmp set so that the net into the bias's DUMP port is rnet)
set rend = ( lo lo hi hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo )
set rsgn = ( -1 -1 1 1 -1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 )
set rph = ( 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set ridm = ( 0 0 0 0 120u -120u 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set rnt = ( 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set rnet = ( 0 0 0 0 0 0 -120u -70u -40u -20u -15u -12u -10u -5u 0 20u 40u 70u 120u )
set rtag = ( lo lo_p2 hi hi_p2 lo_out120 hi_in120 net_m120 net_m70 net_m40 net_m20 net_m15 net_m12 net_m10 net_m5 net_0 net_p20 net_p40 net_p70 net_p120 )
set rfirst = ( 1 9 1 9 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 )
set rlast = ( 9 10 9 10 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 )
set nruns = 19
set pmmin = 1000
set opbad = 0
set nloops = 0
let r = 1
while r le $nruns
  option noopiter
  set tag = $rtag[$&r]
  set sg = $rsgn[$&r]
  alter vsg dc = $sg
  set id = $ridm[$&r]
  alter idmp dc = $id
  if $rph[$&r] gt 0.5
    * phase 1: B's gate tied to the replica, A's gates free
    alter vph dc = 1
    alter rhb = 1
    alter rha = 1e15
    alter rhq = 1e15
    let trim = 0
    if $ridm[$&r] eq 0
      if $rnt[$&r] lt 0.5
        let trim = 1
      end
    end
    if trim gt 0.5
      * trim the replica's current so that the copies' net into S is near 0 (x = -d Iref)
      alter irep dc = 67.5e-6
      set pb = $curplot
      op
      set ck = "v"
      strcmp same $curplot $pb
      if $same ne 0
        let vlp = v(vloop)
        set ck = "v$&vlp"
      end
      strcmp okop $ck "v"
      if $okop eq 0
        set opbad = 1
      end
      set irns = 67.5e-6
      let xcp = i(v.xcore.vsense_cp)
      let irn = $irns - xcp/2
      set irns = "$&irn"
      alter irep dc = $irns
      set pb = $curplot
      op
      set ck = "v"
      strcmp same $curplot $pb
      if $same ne 0
        let vlp = v(vloop)
        set ck = "v$&vlp"
      end
      strcmp okop $ck "v"
      if $okop eq 0
        set opbad = 1
      end
      if $sg gt 0
        set irhi = $irns
      else
        set irlo = $irns
      end
    else
      * the dump's runs: the replica's current of that end
      if $sg gt 0
        set irns = $irhi
      else
        set irns = $irlo
      end
      alter irep dc = $irns
      if $rnt[$&r] gt 0.5
        * the net with none drawn (from gmin stepping afresh: the lo run's state), then idmp for the
        * run's net by Newton from that state (noopiter off): afresh, one net at ss_cold landed in a
        * second state (x = -67 uA at S); the ac analyses start from the same state
        alter idmp dc = 0
        set pb = $curplot
        op
        set ck = "v"
        strcmp same $curplot $pb
        if $same ne 0
          let vlp = v(vloop)
          set ck = "v$&vlp"
        end
        strcmp okop $ck "v"
        if $okop eq 0
          set opbad = 1
        end
        let idr = -i(vdnet) - $rnet[$&r]
        alter idmp dc = $&idr
        option noopiter=0
      end
      set pb = $curplot
      op
      set ck = "v"
      strcmp same $curplot $pb
      if $same ne 0
        let vlp = v(vloop)
        set ck = "v$&vlp"
      end
      strcmp okop $ck "v"
      if $okop eq 0
        set opbad = 1
      end
      let inet = -i(vdnet)*1e6
      echo "net_ua_{$tag} = $&inet"
    end
    let xs = (i(v.xcore.vsense_cp) + i(v.xcore.vsense_ref))*1e6
    let vga = v(xcore.xa.ga)
    let vgq = v(xcore.xa.gq)
    let vs = v(xcore.s) - v(vloop)
    let vs = vs*1e3
    echo "x_ua_{$tag} = $&xs"
    * guard: x must sit at the end of the span (-d Iref); an operating point that fell back to
    * ngspice's transient op (held gates open) lands elsewhere
    let xerr = abs(abs(xs) - 30)
    if xerr gt 1.5
      set opbad = 1
    end
    echo "s_vloop_mv_{$tag} = $&vs"
    alter vha dc = $&vga
    * the loops' ac analyses start by Newton from this checked state (afresh, the ac's own operating
    * point failed in the phase-1 hi state at tt where the op had converged)
    option noopiter=0
  else
    * phase 2: A's gates tied at their phase-1 values, B free
    alter vph dc = 0
    alter rhb = 1e15
    alter rha = 1
    alter rhq = 1
  end
  let k = $rfirst[$&r]
  while k le $rlast[$&r]
    set nm = $lname[$&k]
    set pr = $lprobe[$&k]
    set ny = $ly[$&k]
    set nx = $lx[$&k]
    alter $pr acmag = 1
    set pb = $curplot
    ac dec 20 10 10g
    strcmp same $curplot $pb
    if $same eq 0
      set opbad = 1
    end
    set pv = $curplot
    let tv = -v($ny)/v($nx)
    alter $pr acmag = 0
    set ij = ij_{$nm}
    alter $ij acmag = 1
    set pb = $curplot
    ac dec 20 10 10g
    strcmp same $curplot $pb
    if $same eq 0
      set opbad = 1
    end
    alter $ij acmag = 0
    let ip = i($pr)
    let ti = -ip/(ip + 1)
    let tv = {$pv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let mag = abs(t)
    let ph = 180/pi*cph(t)
    let n = length(mag)
    let up = mag ge 1
    let cr = abs(up[1,n-1] - up[0,n-2])
    let ncr = mean(cr)*length(cr)
    let off = 360*floor(ph[0]/360 + 0.5)
    if ncr lt 0.5
      let t0 = real(t[0])
      echo "t0_{$nm}_{$tag} = $&t0"
    else
      let pmw = 1e3
      let c = 1
      while c le ncr
        meas ac fcx when mag=1 cross=$&c
        meas ac phx find ph at=fcx
        let pmc = 180 + phx - off
        if pmc lt pmw
          let pmw = pmc
          let fcw = fcx/1e6
        end
        let c = c + 1
      end
      echo "pm_{$nm}_{$tag} = $&pmw"
      echo "fc_{$nm}_{$tag}_mhz = $&fcw"
      if pmw lt $pmmin
        set pmmin = "$&pmw"
      end
      let nl = $nloops + 1
      set nloops = "$&nl"
    end
    destroy $pv
    destroy $curplot
    let k = k + 1
  end
  let r = r + 1
end
echo "loops_with_crossover = $nloops"
if $opbad gt 0
  echo "stability: an analysis failed or x is off the span's end in some run (operating point not converged): no figure"
else
  if $nloops gt 0
    echo "phase_margin_deg = $pmmin"
  end
end
.endc
.end
