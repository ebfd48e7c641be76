ESPRA gm: DC transfer of the input transconductor into the loop node, and its sampled noise
* Sweeps VINP - VINN over the span +-VREF (the bias block's span reference at this corner) with
* SMP high and OUT held at VLOOP + vos by a buffer, for vos = -0.1, 0 and +0.1 V (node S moves
* with the loop's current, design review R26); reads the current into OUT at the 0 V sense source
* vsense_out, and prints:
*   vref_v                     the span end VREF (V)
*   iout_pos_ua, iout_neg_ua   current into OUT at +VREF and -VREF, OUT at VLOOP (uA)
*   nonlin_pct                 endpoint nonlinearity, % of the span's current, the largest of the
*                              three output potentials (nonlin_m100_pct, nonlin_0_pct, nonlin_p100_pct)
*   out_gain_pct               span current at VLOOP + 0.1 V against VLOOP - 0.1 V, % (output conductance)
*   full_scale_iref            max(|iout(+VREF)|, |iout(-VREF)|) / Iref delivered, OUT at VLOOP
*   dump_leak_na               current into DUMP while sampling, at +VREF (nA)
*   noise_sampled_na           output current noise at mid-scale, weighted by a tracking cell
*                              (first order, tau = 6.5 ns; noise bandwidth pi/2 /(2 pi tau)), nA rms
* The bias block supplies the bias lines, VLOOP, VREF and the dump; OUT is held by a buffer (VLOOP is
* not loaded). Iref delivered: read at the Iref input's sense source (conditions).
.include conditions.spice

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMPB VREF bias
vvinn VINN 0 {vinn}
* VINP = VINN + VREF * v(SW): the sweep source vsw runs from -1 to +1 (end levels of the span)
vsw SW 0 dc 0 ac 1
bvinp VINP 0 v = {vinn} + v(VREF) * v(SW)
* OUT's potential: VLOOP + vos (the script sets vos)
vos OS 0 dc 0
bloop LOOP 0 v = v(VLOOP) + v(OS)
* sense sources as in the core: current flows from the first node to the second, positive = out of the gm
vsense_out OUT LOOP 0
vsense_dump DUMP DUMPB 0
vsmp SMP 0 {vdd}
vsmpb SMPB 0 0
* current into OUT as a voltage, for .noise (noiseless controlled source, 1 V per A)
hiout IOUTV 0 vsense_out 1

xgm AVDD 0 VINP VINN OUT DUMP SMP SMPB VBN VBNC VBP VBPC gm

.control
set num_threads=1
option sparse
* --- noise at mid-scale, OUT at VLOOP (vos 0; Sparse solver: KLU breaks .noise); first, so its
*     plots are noise1 and noise2
noise v(IOUTV) vsw dec 20 1k 10g
setplot noise1
let f = frequency
let h2 = 1 / (1 + (2*pi*f*6.5e-9)^2)
let pw = integ(h2 * onoise_spectrum^2)
let nn = length(f) - 1
let noise_sampled_na = 1e9 * sqrt(pw[nn])
echo "noise_sampled_na = $&noise_sampled_na"
setplot const
* --- DC transfer over the span at three output potentials
let nl = vector(3)
let span = vector(3)
* the figures at OUT = VLOOP, kept here (a vector made inside an analysis's plot goes with it)
let fig = vector(6)
let k = 0
foreach os -0.1 0 0.1
  alter vos dc = $os
  dc vsw -1 1 0.01
  let iout = i(vsense_out)
  let n = length(iout) - 1
  let ipos = iout[n]
  let ineg = iout[0]
  let vin = v(vinp) - v(vinn)
  let line = ineg + (ipos - ineg) * (vin - vin[0]) / (vin[n] - vin[0])
  let nl[k] = 100 * vecmax(abs(iout - line)) / (ipos - ineg)
  let span[k] = ipos - ineg
  if k = 1
    let idump = i(vsense_dump)
    let irefd = i(vsense_iref)
    let fig[0] = 1e6 * ipos
    let fig[1] = 1e6 * ineg
    let fig[2] = abs(ineg) / irefd[0]
    if abs(ipos) > abs(ineg)
      let fig[2] = abs(ipos) / irefd[0]
    end
    let fig[3] = 1e9 * idump[n]
    let fig[4] = v(VREF)[0]
  end
  let k = k + 1
end
let vref_v = fig[4]
let iout_pos_ua = fig[0]
let iout_neg_ua = fig[1]
let full_scale_iref = fig[2]
let dump_leak_na = fig[3]
let nonlin_m100_pct = nl[0]
let nonlin_0_pct = nl[1]
let nonlin_p100_pct = nl[2]
let nonlin_pct = vecmax(nl)
let out_gain_pct = 100 * (span[2] / span[0] - 1)
echo "vref_v = $&vref_v"
echo "iout_pos_ua = $&iout_pos_ua"
echo "iout_neg_ua = $&iout_neg_ua"
echo "nonlin_m100_pct = $&nonlin_m100_pct"
echo "nonlin_0_pct = $&nonlin_0_pct"
echo "nonlin_p100_pct = $&nonlin_p100_pct"
echo "nonlin_pct = $&nonlin_pct"
echo "out_gain_pct = $&out_gain_pct"
echo "full_scale_iref = $&full_scale_iref"
echo "dump_leak_na = $&dump_leak_na"
.endc
.end
