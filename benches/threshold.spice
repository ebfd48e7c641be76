ESPRA threshold: both comparator thresholds at the loop, from a .dc sweep with cell A tracking, and A's injection shift from one transient
* The current x into S is swept with cell A tracking (TAG, TA high); each comparator judges one
* of A's half copies, so its threshold is the x where DP (or DN) crosses AVDD/2. A held current
* differs from the tracked one by the gate switch's injection shift; the comparators judge the
* half copies' held current (their own gate node, switched with MA's gate by a switch of the same
* size onto the same gate area), so the threshold that the loop sees is the swept one less that
* shift, read on MA in one transient: A tracks +Iref/4 (then -Iref/4), holds, and its held current
* is read at ATEST.
* Prints, in % of the Iref delivered (read at the sense source of the Iref input):
*   high_error_pct  (loop threshold of dp) - Iref/4       low_error_pct  (loop threshold of dn) + Iref/4
* and, for the review: high_dc_ua, low_dc_ua, shift_high_na, shift_low_na, iref_ua.
.include conditions.spice
.include ../netlist/espra_core.spice
* the .dc sweep and the transient both begin from the operating point with Iref on (conditions)

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP bias
xcore AVDD 0 IN ATEST DUMP VLOOP VBN VBNC VBP VBPC SPK TAG TA RA ADMP TBG TB BDMP FB FBB RP RPB RN RNB DP DN espra_core
* the tester's side: ATEST held at VLOOP (VLOOP is not loaded)
eat ATEST 0 VLOOP 0 1
* x into S: swept in .dc; in the transient +Iref/4, then -Iref/4
iin 0 IN dc 0 pwl(0 7.5u 200n 7.5u 200.2n -7.5u)
* drives: A tracks at t = 0 (the .dc state), holds at 100 ns, routed to ATEST from 104 ns;
* tracks again from 200 ns, holds at 300 ns, routed from 304 ns. B, copies and references idle.
vtag TAG 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0)
vta TA 0 pwl(0 {vdd} 102n {vdd} 102.2n 0 200n 0 200.2n {vdd} 302n {vdd} 302.2n 0)
vspk SPK 0 pwl(0 0 102n 0 102.2n {vdd} 200n {vdd} 200.2n 0 302n 0 302.2n {vdd})
vra RA 0 pwl(0 0 104n 0 104.2n {vdd} 196n {vdd} 196.2n 0 304n 0 304.2n {vdd})
vadmp ADMP 0 pwl(0 0 102n 0 102.2n {vdd} 104n {vdd} 104.2n 0 196n 0 196.2n {vdd} 200n {vdd} 200.2n 0 302n 0 302.2n {vdd} 304n {vdd} 304.2n 0)
vtbg TBG 0 0
vtb TB 0 0
vbdmp BDMP 0 {vdd}
vfb FB 0 0
vfbb FBB 0 {vdd}
vrp RP 0 0
vrpb RPB 0 {vdd}
vrn RN 0 0
vrnb RNB 0 {vdd}

.control
dc iin -12u 12u 10n
meas dc iref_dc find i(vsense_iref) at=0
let half = v(AVDD)[0]/2
meas dc th_hi when v(DP)=$&half rise=1
meas dc th_lo when v(DN)=$&half fall=1
* the .dc results are kept as variables: the transient opens a new plot
set v_iref = $&iref_dc
set v_hi = $&th_hi
set v_lo = $&th_lo
tran 0.1n 400n
meas tran xt_hi avg i(v.xcore.vsense_a) from=90n to=99n
meas tran xh_hi avg i(v.xcore.vsense_at) from=150n to=190n
meas tran xt_lo avg i(v.xcore.vsense_a) from=290n to=299n
meas tran xh_lo avg i(v.xcore.vsense_at) from=350n to=390n
let shift_hi = -xh_hi - xt_hi
let shift_lo = -xh_lo - xt_lo
let iref = $v_iref
let thhi = $v_hi
let thlo = $v_lo
let hi_pct = 100*((thhi - shift_hi) - iref/4)/iref
let lo_pct = 100*((thlo - shift_lo) + iref/4)/iref
echo "high_error_pct = $&hi_pct"
echo "low_error_pct = $&lo_pct"
let a = thhi*1e6
echo "high_dc_ua = $&a"
let a = thlo*1e6
echo "low_dc_ua = $&a"
let a = shift_hi*1e9
echo "shift_high_na = $&a"
let a = shift_lo*1e9
echo "shift_low_na = $&a"
let a = iref*1e6
echo "iref_ua = $&a"
.endc
.end
