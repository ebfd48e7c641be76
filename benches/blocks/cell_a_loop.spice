* ==============================================================================================
* cell_a_loop.spice -- cell A tracking: tau_p, crossover, phase margin
* ==============================================================================================
* Block deck (outside CI). Cell A held in track by DC drives (TAG, TA high; S not parked), with the
* bias leaf, both comparators on CH and CL, the reference steering on S (to the dump) and cell B's
* copy node on S (FB high; B tracks J_A from an ideal sink, so its copies and the 2 J sink cancel).
* The current x into S is ideal: -Iref and +Iref, the span's ends (MA at J_A - Iref and J_A + Iref).
* Not on S here: B's input switch on NA (B holds in A's track) and the gm's output switch.
* Prints, per end of the span:
*   tau_p     1/(2 pi f_p), f_p where S's admittance turns from conductive to capacitive (the fast
*             path's k.gm of MA against C_S); kgm_us and cs_pf there; gm_ma_us of MA; k = kgm/gm_MA
*   ti_ns     the integral time CF/gm of the amplifier's input pair (cf_pf, gm_pair_us), and
*             ti_over_taup, its ratio to tau_p
*   fc_mhz, pm_deg   crossover and phase margin of the amplifier's loop, Middlebrook's double
*             injection (voltage, then current) at the loop probe VLPAMP (MP1's gate)
* Corner: corner.spice in the folder ngspice runs from, one line `.lib <path>/corners.lib CORNER`
* (make blocks CORNERS=... writes it); the kit's .spiceinit with PDK=ihp-sg13g2 (make blocks).
.include corner.spice
.option method=gear reltol=1e-4
.include ../../build/xschem/bias.spice
.include ../../build/xschem/si_cell_a.spice
.include ../../build/xschem/si_cell_b.spice
.include ../../build/xschem/iref_steer.spice
.include ../../build/xschem/comparator.spice

* --- supplies, Iref as the bench's (30 uA, 1 MOhm || 2 pF)
.param irefdc=30u jb=67.5u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias

* --- drives: A tracks; B tracks an ideal J_A; copies on S; references to the dump
vhi HI 0 {vdd}
vlo LO 0 0
* the tester's side of ATEST, held at VLOOP (as chip.spice)
eat ATEST 0 VLOOP 0 1
xa AVDD 0 SA NA ATA DUMP VLOOP HI HI LO LO LO VBP VBPC CH CL si_cell_a
xb AVDD 0 NBX CPS DUMP HI HI LO HI LO VBN VBNC si_cell_b
ijb NBX 0 {jb}
xr AVDD 0 RS DUMP LO HI LO HI VBN VBNC VBP VBPC iref_steer
xch AVDD 0 CH DP DPB comparator
xcl AVDD 0 CL DNB DN comparator
* sense sources as the core's (0 V)
vsense_cp CPS S 0
vsense_ref RS S 0
vsense_a S SA 0
vsense_at ATA ATEST 0
* x into S (DC), the AC test current into S, the current injection at the loop probe
ix 0 S dc -30u
iys 0 S dc 0 ac 0
iinj 0 xa.aip dc 0 ac 0

.control
set num_threads=1
foreach xv -30e-6 30e-6
  alter ix dc = $xv
  op
  let gmma = @n.xa.xma.nsg13_lv_nmos[gm]
  let idma = @n.xa.xma.nsg13_lv_nmos[ids]*1e6
  let vs = v(s)
  let vda = v(xa.da)
  let gmp = @n.xa.xmp1.nsg13_lv_pmos[gm]
  let cf = @c.xa.xkf.c1[capacitance]
  set s_gmp = "$&gmp"
  set s_cf = "$&cf"
  set s_gm = "$&gmma"
  set s_id = "$&idma"
  set s_vs = "$&vs"
  set s_vda = "$&vda"
  * S's admittance: 1 A into S
  alter iys acmag = 1
  ac dec 40 100k 10g
  alter iys acmag = 0
  let ys = 1/v(s)
  let gr = real(ys)
  let gi = imag(ys)
  let fr = real(frequency)
  let np = length(fr)
  let fp = 0
  let kgm = 0
  let i = 1
  while i < np
    let d0 = gi[i-1] - gr[i-1]
    let d1 = gi[i] - gr[i]
    if d0 lt 0
      if d1 ge 0
        let a = d0/(d0 - d1)
        let fp = fr[i-1] + a*(fr[i] - fr[i-1])
        let kgm = gr[i-1] + a*(gr[i] - gr[i-1])
      end
    end
    let i = i + 1
  end
  let tau = 1e9/(2*pi*fp)
  let cs = 1e12*kgm/(2*pi*fp)
  let k1 = kgm/$s_gm
  let kg = kgm*1e6
  let g1 = $s_gm*1e6
  set s_g1 = "$&g1"
  set s_kg = "$&kg"
  set s_k1 = "$&k1"
  set s_cs = "$&cs"
  set s_tau = "$&tau"
  * voltage injection at the loop probe (V(AI) - V(AIP) = injected)
  alter @v.xa.vlpamp[acmag] = 1
  ac dec 40 100k 10g
  alter @v.xa.vlpamp[acmag] = 0
  let tv = -v(xa.ai)/v(xa.aip)
  set pv = $curplot
  * current injection into the probe's forward node (MP1's gate)
  alter iinj acmag = 1
  ac dec 40 100k 10g
  alter iinj acmag = 0
  let iret = i(v.xa.vlpamp)
  let ti = -iret/(1 + iret)
  let tv = {$pv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let tp = cph(t)*180/pi
  let fr = real(frequency)
  let np = length(fr)
  let fc = 0
  let pm = 0
  let i = 1
  while i < np
    if tm[i-1] ge 1
      if tm[i] lt 1
        let a = (tm[i-1] - 1)/(tm[i-1] - tm[i])
        let fc = 1e-6*(fr[i-1] + a*(fr[i] - fr[i-1]))
        let pm = 180 + tp[i-1] + a*(tp[i] - tp[i-1])
      end
    end
    let i = i + 1
  end
  let ph0 = tp[0]
  echo "x_a = $xv"
  echo "ma_ua = $s_id"
  echo "vs_v = $s_vs"
  echo "vda_v = $s_vda"
  echo "gm_ma_us = $s_g1"
  echo "kgm_us = $s_kg"
  echo "k = $s_k1"
  echo "cs_pf = $s_cs"
  echo "tau_p_ns = $s_tau"
  let ti = 1e9*$s_cf/$s_gmp
  let tir = ti/$s_tau
  let gp = 1e6*$s_gmp
  let cfp = 1e12*$s_cf
  echo "cf_pf = $&cfp"
  echo "gm_pair_us = $&gp"
  echo "ti_ns = $&ti"
  echo "ti_over_taup = $&tir"
  echo "fc_mhz = $&fc"
  echo "pm_deg = $&pm"
  echo "t_phase_lowf_deg = $&ph0"
end
.endc
.end
