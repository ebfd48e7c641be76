* ==============================================================================================
* gm_span.spice -- the gm's span over +-VREF and its output's range
* ==============================================================================================
* Block deck (outside CI). The bias leaf (the benches' Iref, 30 uA, 1 MOhm || 2 pF) and the gm,
* VINN at 0.20 V (the benches' conditions), VINP = VINN + s VREF, s from -1 to +1; the gm's output
* held at VLOOP + vos by a buffer (vos -0.1, 0, +0.1 V) and steered into it. The loop's own
* reference is read from a test group of 16 PMOS units on VBP/VBPC (as the reference steering's
* +Iref) into VLOOP's potential. Prints at this corner:
*   vref_v                 VREF
*   span_pos, span_neg     current into OUT at +VREF and -VREF over the units' Iref (16 units), OUT at VLOOP
*   offset_ua              the gm's current at mid-scale (uA), OUT at VLOOP
*   nonlin_pct             endpoint nonlinearity, % of the span, the largest of the three output potentials
*   x_headroom_mv          S - X at -VREF with OUT at VLOOP - 0.1 V (M1's drain-source voltage, mV)
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/gm.spice
.param irefdc=30u vinn=0.20
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMPB VREF bias
vvinn VINN 0 {vinn}
vsw SW 0 dc 0
bvinp VINP 0 v = {vinn} + v(VREF) * v(SW)
vos OS 0 dc 0
bloop LOOP 0 v = v(VLOOP) + v(OS)
vsense_out OUT LOOP 0
vsense_dump DUMP DUMPB 0
vsmp SMP 0 {vdd}
vsmpb SMPB 0 0
xgm AVDD 0 VINP VINN OUT DUMP SMP SMPB VBN VBNC VBP VBPC gm
* the loop's +Iref: 16 PMOS units of 3/2 um under 3/1 um cascodes into VLOOP's potential
evl VLC 0 VLOOP 0 1
vsp dp VLC 0
xp1 sp VBP AVDD AVDD sg13_lv_pmos w=48u l=2u ng=16
xp2 dp VBPC sp AVDD sg13_lv_pmos w=48u l=1u ng=16
.control
set num_threads=1
set numdgt=5
let fig = vector(6)
let nl = vector(3)
let k = 0
foreach os -0.1 0 0.1
  alter vos dc = $os
  dc vsw -1 1 0.02
  let iout = i(vsense_out)
  let n = length(iout) - 1
  let vin = v(vinp) - v(vinn)
  let line = iout[0] + (iout[n] - iout[0]) * (vin - vin[0]) / (vin[n] - vin[0])
  let nl[k] = 100 * vecmax(abs(iout - line)) / (iout[n] - iout[0])
  let iu = abs(i(vsp))
  if k = 0
    let sx = v(xgm.y) - v(xgm.x)
    let fig[4] = 1000 * sx[0]
  end
  if k = 1
    let fig[0] = v(VREF)[0]
    let fig[1] = iout[n] / iu[n]
    let fig[2] = iout[0] / iu[0]
    let fig[3] = 1e6 * iout[floor(n/2)]
  end
  let k = k + 1
end
let a = fig[0]
echo "vref_v = $&a"
let a = fig[1]
echo "span_pos = $&a"
let a = fig[2]
echo "span_neg = $&a"
let a = fig[3]
echo "offset_ua = $&a"
let a = vecmax(nl)
echo "nonlin_pct = $&a"
let a = fig[4]
echo "x_headroom_mv = $&a"
.endc
.end
