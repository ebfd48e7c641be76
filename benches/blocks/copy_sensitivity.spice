* ==============================================================================================
* copy_sensitivity.spice -- cell B's x2 copy ratio: mismatch sensitivity and sigma
* ==============================================================================================
* Block deck (outside CI). Cell B tracking a DC current from an ideal sink on NA (A's held current),
* with the bias leaf; the copies' node CP reaches S through the feedback switch, S held at VLOOP.
* The current into B is swept over the span and beyond, 36 .. 99 uA (.dc, 0.3 uA steps; the span is
* J_A - Iref .. J_A + Iref = 37.5 .. 97.5 uA). The copies' current is the sum of the two copy cascodes' drain currents (what CP carries
* before the 2 J sink). Read:
*   gain at 37.5, 67.5 and 97.5 uA: incremental ratio d(I_copies)/d(I_B), central difference +-1.5 uA
*   region gains: chords between the residue bench's level pairs, B at J_A + x0 with the bench's x0 at tt
*   (42.9, 54.0 | 63.6, 69.3 | 78.9, 90.0 uA to the sweep's grid): rm1, r0, rp1
* Each of MB, MC1, MC2 is moved by one of the kit's mismatch parameters (sg13g2_moslv_mismatch.lib,
* one draw per instance): delvto +1 mV (a 1 mV source in series with its gate), factuo +1 % (beta),
* l +20 nm and w +400 nm, scaled to the kit's absolute sigmas of L and W (2 nm, 4 nm) as ten and a
* hundred of them (the operating points' tolerance would swamp a 2 nm step). The change of each gain in % per unit
* gives the sensitivities; predicted sigma of each gain (%) = sqrt(sum over devices and parameters of
* (sens x sigma)^2), sigma(delvto) = 2.2 mV um / sqrt(WL), sigma(factuo) = 0.33 % um / sqrt(WL),
* sigma(l) = 2 nm, sigma(w) = 4 nm.
* Prints: gmid_b_lo/mid/hi (gm/I of MB, 1/V), gain_R, sens_mb_pct_per_mv_R (and mc1, mc2; MB also per % of
* beta and per 2 nm of L), the shares sigma_vt_pct_R, sigma_beta_pct_R,
* sigma_l_pct_R, sigma_w_pct_R and sigma_pct_R for R = lo, mid, hi, rm1, r0, rp1.
* Corner: corner.spice in the folder ngspice runs from, one line `.lib <path>/corners.lib CORNER`;
* the kit's .spiceinit with PDK=ihp-sg13g2.
.include corner.spice
* the gains move by about 0.1 % per sigma: the operating points converge far below that (1 nA at 100 uA)
.option reltol=1e-5 abstol=1e-14 vntol=1e-9
.include ../../build/xschem/bias.spice
.include ../../build/xschem/si_cell_b.spice

* --- supplies, Iref as the bench's (30 uA, 1 MOhm || 2 pF)
.param irefdc=30u jb=67.5u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias

* --- B tracks (TBG, TB high, BDMP low); copies to S (FB high, FBB low); S held at VLOOP
vhi HI 0 {vdd}
vlo LO 0 0
xb AVDD 0 NA S DUMP HI HI LO HI LO VBN VBNC si_cell_b
es S 0 VLOOP 0 1
* A's held current J_A + x out of NA (ideal)
ijb NA 0 dc {jb}
.save @n.xb.xmc1c.nsg13_lv_pmos[ids] @n.xb.xmc2c.nsg13_lv_pmos[ids] @n.xb.xmb.nsg13_lv_pmos[gm]
+ @n.xb.xmb.nsg13_lv_pmos[ids]

.control
set num_threads=1
* sweep index k: I_B = 36.0 uA + 0.3 uA k. Points: kq the span's ends and middle (37.5, 67.5, 97.5 uA;
* incremental gains over +-5 steps), kp the residue bench's six levels at tt, J_A + x0 to the grid
* (42.9, 54.0 | 63.6, 69.3 | 78.9, 90.0 uA)
let kq = vector(3)*0
let kq[0] = 5
let kq[1] = 105
let kq[2] = 205
let kp = vector(6)*0
let kp[0] = 23
let kp[1] = 60
let kp[2] = 92
let kp[3] = 111
let kp[4] = 143
let kp[5] = 180
let gmid = vector(3)*0
* gains 0..2: incremental at lo, mid, hi; 3..5: region chords rm1, r0, rp1
let gx = vector(6)*0
let g0 = vector(6)*0
let var_vt = vector(6)*0
let var_be = vector(6)*0
let var_l = vector(6)*0
let var_w = vector(6)*0
let svt_mb = vector(6)*0
let svt_mc1 = vector(6)*0
let svt_mc2 = vector(6)*0
let sbe_mb = vector(6)*0
let sl_mb = vector(6)*0
let l0 = 0
let lg = vector(3)*0
let wg = vector(3)*0
let i = 0
let w0 = 0
let wl = 0
let sp = vector(6)*0
set devs = ( n.xb.xmb.nsg13_lv_pmos n.xb.xmc1.nsg13_lv_pmos n.xb.xmc2.nsg13_lv_pmos )
set pars = ( nom delvto factuo l w )
foreach pn $pars
  foreach dv $devs
    strcmp isnom $pn nom
    strcmp isvt $pn delvto
    strcmp isbe $pn factuo
    strcmp isl $pn l
    strcmp isw $pn w
    strcmp ismb $dv n.xb.xmb.nsg13_lv_pmos
    strcmp ismc1 $dv n.xb.xmc1.nsg13_lv_pmos
    strcmp ismc2 $dv n.xb.xmc2.nsg13_lv_pmos
    if $isnom = 0
      if $ismb <> 0
        continue
      end
    end
    * the device's own geometry (read after the nominal sweep), kept to restore it
    if $isnom <> 0
      let const.l0 = const.lg[0]
      let const.w0 = const.wg[0]
      if $ismc1 = 0
        let const.l0 = const.lg[1]
        let const.w0 = const.wg[1]
      end
      if $ismc2 = 0
        let const.l0 = const.lg[2]
        let const.w0 = const.wg[2]
      end
      let const.wl = const.l0*const.w0*1e12
    end
    if $isvt = 0
      alter $dv delvto = 1e-3
    end
    if $isbe = 0
      alter $dv factuo = 1.01
    end
    if $isl = 0
      let lnew = const.l0 + 20e-9
      alter $dv l = $&lnew
    end
    if $isw = 0
      let wnew = const.w0 + 400e-9
      alter $dv w = $&wnew
    end
    dc ijb 36u 99u 0.3u
    let icp = @n.xb.xmc1c.nsg13_lv_pmos[ids] + @n.xb.xmc2c.nsg13_lv_pmos[ids]
    let gmb = @n.xb.xmb.nsg13_lv_pmos[gm]/@n.xb.xmb.nsg13_lv_pmos[ids]
    let i = 0
    while i < 3
      let k = kq[i]
      let const.gx[i] = (icp[k+5] - icp[k-5])/(3e-6)
      let const.gmid[i] = gmb[k]
      let ka = kp[2*i]
      let kb = kp[2*i+1]
      let const.gx[i+3] = (icp[kb] - icp[ka])/(0.3e-6*(kb - ka))
      let i = i + 1
    end
    if $isnom = 0
      let const.g0 = const.gx
      let const.lg[0] = @n.xb.xmb.nsg13_lv_pmos[l]
      let const.wg[0] = @n.xb.xmb.nsg13_lv_pmos[w]
      let const.lg[1] = @n.xb.xmc1.nsg13_lv_pmos[l]
      let const.wg[1] = @n.xb.xmc1.nsg13_lv_pmos[w]
      let const.lg[2] = @n.xb.xmc2.nsg13_lv_pmos[l]
      let const.wg[2] = @n.xb.xmc2.nsg13_lv_pmos[w]
      let const.l0 = const.lg[0]
      let const.wl = const.lg[0]*const.wg[0]*1e12
      let a = gmid[0]
      echo "gmid_b_lo = $&a"
      let a = gmid[1]
      echo "gmid_b_mid = $&a"
      let a = gmid[2]
      echo "gmid_b_hi = $&a"
      let a = const.wl
      echo "wl_mb_um2 = $&a"
      let a = const.l0*1e6
      echo "l_mb_um = $&a"
      let a = const.g0[0]
      echo "gain_lo = $&a"
      let a = const.g0[1]
      echo "gain_mid = $&a"
      let a = const.g0[2]
      echo "gain_hi = $&a"
      let a = const.g0[3]
      echo "gain_rm1 = $&a"
      let a = const.g0[4]
      echo "gain_r0 = $&a"
      let a = const.g0[5]
      echo "gain_rp1 = $&a"
    else
      * change of each gain in % per unit of the perturbation, and the variance it adds
      let const.sp = 100*(const.gx - const.g0)/const.g0
      if $isvt = 0
        let const.var_vt = const.var_vt + (const.sp*2.2/sqrt(const.wl))^2
        if $ismb = 0
          let const.svt_mb = const.sp
        end
        if $ismc1 = 0
          let const.svt_mc1 = const.sp
        end
        if $ismc2 = 0
          let const.svt_mc2 = const.sp
        end
        alter $dv delvto = 0
      end
      if $isbe = 0
        let const.var_be = const.var_be + (const.sp*0.33/sqrt(const.wl))^2
        if $ismb = 0
          let const.sbe_mb = const.sp
        end
        alter $dv factuo = 1
      end
      if $isl = 0
        let const.sp = const.sp/10
        let const.var_l = const.var_l + const.sp^2
        if $ismb = 0
          let const.sl_mb = const.sp
        end
        let a = const.l0
        alter $dv l = $&a
      end
      if $isw = 0
        let const.sp = const.sp/100
        let const.var_w = const.var_w + const.sp^2
        let a = const.w0
        alter $dv w = $&a
      end
    end
    destroy all
  end
end
* sensitivities (% of the gain per mV of delvto; MB's per % of beta and per 2 nm of L)
set tags = ( lo mid hi rm1 r0 rp1 )
let i = 0
foreach r $tags
  let a = svt_mb[i]
  echo "sens_mb_pct_per_mv_$r = $&a"
  let a = svt_mc1[i]
  echo "sens_mc1_pct_per_mv_$r = $&a"
  let a = svt_mc2[i]
  echo "sens_mc2_pct_per_mv_$r = $&a"
  let a = sbe_mb[i]
  echo "sens_mb_pct_per_pct_beta_$r = $&a"
  let a = sl_mb[i]
  echo "sens_mb_pct_per_2nm_l_$r = $&a"
  let i = i + 1
end
* predicted sigma of each gain, % (its shares, then the sum)
let i = 0
foreach r $tags
  let a = sqrt(var_vt[i])
  echo "sigma_vt_pct_$r = $&a"
  let a = sqrt(var_be[i])
  echo "sigma_beta_pct_$r = $&a"
  let a = sqrt(var_l[i])
  echo "sigma_l_pct_$r = $&a"
  let a = sqrt(var_w[i])
  echo "sigma_w_pct_$r = $&a"
  let a = sqrt(var_vt[i] + var_be[i] + var_l[i] + var_w[i])
  echo "sigma_pct_$r = $&a"
  let i = i + 1
end
.endc
.end
