ESPRA span: both span ends against the redundancy range, over mismatch
* ------------------------------------------------------------------------------------------------
* span.spice -- the gm's end currents at +-VREF against Iref/(G-1) of the loop's own references
* ------------------------------------------------------------------------------------------------
* A .dc of the bias block, the gm and the reference steering (each one instance, so a mismatch
* sample draws each device once, as in the converter). The gm's output is held at VLOOP and steered
* into it (SMP high); VINP = VINN +- VREF. The references are read one at a time into a node at
* VLOOP: refp's NMOS units (d = +1, taken from S at the positive end), refn's PMOS units (d = -1,
* pushed into S at the negative end). A residue stays inside the range while |x| <= Iref_d/(G-1);
* G is taken at the residue gain's upper limit, 2.014 (the specification's 0.7 %).
* Prints (uA, and in units of the reference at that end):
*   x_pos_ua, x_neg_ua     gm current into S at +VREF and -VREF
*   iref_p_ua, iref_n_ua   refp's and refn's currents (their magnitudes)
*   margin_pos_iref        1/(G-1) - x_pos/iref_p
*   margin_neg_iref        1/(G-1) - |x_neg|/iref_n
*   margin_iref            the smaller of the two: the row span_margin
* Not in it: the loop's own offset (cell A's sample, B's copies against the 2 J sink), which a
* .dc of these blocks does not hold (design failure notes, "The loop's own offset").
.include conditions.spice

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
vvinn VINN 0 {vinn}
* the sweep source vsw: -1 and +1 are the span's end levels
vsw SW 0 dc 0
bvinp VINP 0 v = {vinn} + v(VREF) * v(SW)
* S held at VLOOP by a buffer (VLOOP is not loaded); sense sources positive into S
eloop S 0 VLOOP 0 1
vsense_in OUT S 0
vsense_ref RS S 0
vsmp SMP 0 {vdd}
vsmpb SMPB 0 0
xgm AVDD 0 VINP VINN OUT DUMP SMP SMPB VBN VBNC VBP VBPC gm
* references: refp first (RP high), then refn (the script swaps them)
vrp RP 0 {vdd}
vrpb RPB 0 0
vrn RN 0 0
vrnb RNB 0 {vdd}
xr AVDD 0 RS DUMP RP RPB RN RNB VBN VBNC VBP VBPC iref_steer

.control
set num_threads=1
let fig = vector(5)
dc vsw -1 1 2
let x = i(vsense_in)
let ir = i(vsense_ref)
let fig[0] = x[1]
let fig[1] = x[0]
let fig[2] = abs(ir[0])
let fig[4] = v(AVDD)[0]
setplot const
alter vrp dc = 0
let vd = fig[4]
alter vrpb dc = $&vd
alter vrn dc = $&vd
alter vrnb dc = 0
op
let fig[3] = abs(i(vsense_ref))
* G at the residue gain's upper limit, 2.014
let lim = 1/(2.014 - 1)
let x_pos_ua = 1e6*fig[0]
let x_neg_ua = 1e6*fig[1]
let iref_p_ua = 1e6*fig[2]
let iref_n_ua = 1e6*fig[3]
let margin_pos_iref = lim - fig[0]/fig[2]
let margin_neg_iref = lim - abs(fig[1])/fig[3]
let margin_iref = margin_pos_iref
if margin_neg_iref < margin_pos_iref
  let margin_iref = margin_neg_iref
end
echo "x_pos_ua = $&x_pos_ua"
echo "x_neg_ua = $&x_neg_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "margin_pos_iref = $&margin_pos_iref"
echo "margin_neg_iref = $&margin_neg_iref"
echo "margin_iref = $&margin_iref"
.endc
.end
