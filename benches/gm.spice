ESPRA gm: DC transfer of the input transconductor into the loop node, and its sampled noise
* Sweeps VINP - VINN over the span +-vfs with OUT held at the loop's potential and SMP high,
* reads the current into OUT at the 0 V sense source vsense_out, and prints:
*   iout_pos_ua, iout_neg_ua   current into OUT at +vfs and -vfs (uA)
*   nonlin_pct                 endpoint nonlinearity, % of the span's current
*   full_scale_iref            max(|iout(+vfs)|, |iout(-vfs)|) / Iref delivered
*   dump_leak_na               current into DUMP while sampling, at +vfs (nA)
*   noise_sampled_na           output current noise at mid-scale, weighted by a tracking cell
*                              (first order, tau = 6.5 ns; noise bandwidth pi/2 /(2 pi tau)), nA rms
* The bias block supplies the bias lines, VLOOP and the dump; OUT is held at VLOOP by a buffer
* (VLOOP is not loaded). Iref delivered: read at the Iref input's sense source (conditions).
.include conditions.spice

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMPB bias
vvinn VINN 0 {vinn}
* VINP = VINN + vfs * v(SW): the sweep source vsw runs from -1 to +1 (end levels of the span)
vsw SW 0 dc 0 ac 1
bvinp VINP 0 v = {vinn} + {vfs} * v(SW)
eloop LOOP 0 VLOOP 0 1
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
* --- DC transfer over the span
dc vsw -1 1 0.01
let iout = i(vsense_out)
let idump = i(vsense_dump)
let n = length(iout) - 1
let ipos = iout[n]
let ineg = iout[0]
let vin = v(vinp) - v(vinn)
let line = ineg + (ipos - ineg) * (vin - vin[0]) / (vin[n] - vin[0])
let nonlin_pct = 100 * vecmax(abs(iout - line)) / (ipos - ineg)
let iout_pos_ua = 1e6 * ipos
let iout_neg_ua = 1e6 * ineg
let irefd = i(vsense_iref)
let full_scale_iref = abs(ineg) / irefd[0]
if abs(ipos) > abs(ineg)
  let full_scale_iref = abs(ipos) / irefd[0]
end
let dump_leak_na = 1e9 * idump[n]
echo "iout_pos_ua = $&iout_pos_ua"
echo "iout_neg_ua = $&iout_neg_ua"
echo "nonlin_pct = $&nonlin_pct"
echo "full_scale_iref = $&full_scale_iref"
echo "dump_leak_na = $&dump_leak_na"
* --- noise at mid-scale (Sparse solver: KLU breaks .noise)
noise v(IOUTV) vsw dec 20 1k 10g
setplot noise1
let f = frequency
let h2 = 1 / (1 + (2*pi*f*6.5e-9)^2)
let pw = integ(h2 * onoise_spectrum^2)
let nn = length(f) - 1
let noise_sampled_na = 1e9 * sqrt(pw[nn])
echo "noise_sampled_na = $&noise_sampled_na"
.endc
.end
