* ==============================================================================================
* cell_a_step.spice -- cell A tracking a full-span step, clocked
* ==============================================================================================
* Block deck (outside CI). Cell A with the bias leaf, the clock generator's drives (10 MHz, A's
* track phase about 45 ns) and its real loads: both comparators on CH and CL, the reference steering
* on S (both references to the dump), cell B's copy node on S (FB high; B tracks an ideal J_A, so its
* copies and the 2 J sink cancel). The current x into S is ideal: +Iref for 12 clocks (the loop's
* start from the operating point), -Iref for 6 clocks, +Iref for 6 clocks; x changes at CLK's rise,
* while S is still parked at the dump. Not on S here: the gm's output switch.
* Prints:
*   ma_err_pct_dn, _up   MA's current 6 ns before TAG falls, in the first clock after the step down
*             (to -Iref) and up (to +Iref), against its value at the same point of the level's last
*             clock, in % of the step between those two values
*   s_err_mv_dn, _up     S at the same points against its value there in the level's last clock
*   s_dip_mv   S's lowest point in the first track after the step down, against VLOOP
*   ma_lo_ua, ma_hi_ua   MA's settled current at the two span ends
* tau_p and the amplifier loop's margin come from cell_a_loop.spice (the same loads on S, DC drives):
* an operating point in track with the clock generator's latches closed (CLK held high) has no unique
* solution.
* Corner: corner.spice in the folder ngspice runs from (make blocks writes it).
.include corner.spice
.option method=gear reltol=1e-4
.include ../../build/xschem/bias.spice
.include ../../build/xschem/clkgen.spice
.include ../../build/xschem/si_cell_a.spice
.include ../../build/xschem/si_cell_b.spice
.include ../../build/xschem/iref_steer.spice
.include ../../build/xschem/comparator.spice

* --- supplies, Iref as the benches' (30 uA, 1 MOhm || 2 pF)
.param irefdc=30u jb=67.5u tclk={1/fclk} xs=30u
vtclk TCLKV 0 {tclk}
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias

* --- clock as the benches' (starts low, 1 ns edges, 50 Ohm)
vclk CLKS 0 pulse(0 {dvdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk CLKS CLK 50
* enables: A tracks in every clock, no sample, fb, references or route
vhi HI 0 {dvdd}
vlo LO 0 0
* the clock generator's cross-coupled phase pair can settle either way at DC (ss -40 C): as chip.spice
.nodeset v(xclk.phi2)={vdd} v(xclk.phi1)=0
xclk AVDD 0 CLK LO LO LO LO HI LO LO SMP SMPB FBX FBBX RP RPB RN RNB TAG TA SPK TBGX TBX RA ADMP BDMPX
+ clkgen

* --- cell A, B's copy node and the references on S, the comparators
* the tester's side of ATEST, held at VLOOP (as chip.spice)
eat ATEST 0 VLOOP 0 1
xa AVDD 0 SA NA ATA DUMP VLOOP TAG TA RA ADMP SPK VBP VBPC CH CL si_cell_a
xb AVDD 0 NBX CPS DUMP HI HI LO HI LO VBN VBNC si_cell_b
ijb NBX 0 {jb}
xr AVDD 0 RS DUMP RP RPB RN RNB VBN VBNC VBP VBPC iref_steer
xch AVDD 0 CH DP DPB comparator
xcl AVDD 0 CL DNB DN comparator
* sense sources as the core's (0 V); A's cascode drain NA goes to the dump in hold (ADMP)
vsense_cp CPS S 0
vsense_ref RS S 0
vsense_a S SA 0
vsense_at ATA ATEST 0

* --- x into S: +Iref, at clock 12 -Iref, at clock 18 +Iref (1 ns edges from CLK's 50 % point)
.param t1={12*tclk+0.5n} t2={18*tclk+0.5n}
ix 0 S pwl(0 {xs} {t1} {xs} {t1+1n} {-xs} {t2} {-xs} {t2+1n} {xs})

.control
set num_threads=1
* --- the clocked step
save v(s) v(vloop) v(tag) v(avdd) v(tclkv) @n.xa.xma.nsg13_lv_nmos[ids]
tran 0.2n 2.4u
let ima = @n.xa.xma.nsg13_lv_nmos[ids]
let half = v(avdd)[0]/2
let tc = v(tclkv)[0]
* TAG's fall in clocks 12, 17 (level -Iref: first, last) and 18, 23 (level +Iref)
let td = 12*tc
meas tran tf_a when v(tag)=$&half fall=1 td=$&td
let td = 17*tc
meas tran tf_b when v(tag)=$&half fall=1 td=$&td
let td = 18*tc
meas tran tf_c when v(tag)=$&half fall=1 td=$&td
let td = 23*tc
meas tran tf_d when v(tag)=$&half fall=1 td=$&td
let t_a = tf_a - 6n
let t_b = tf_b - 6n
let t_c = tf_c - 6n
let t_d = tf_d - 6n
meas tran ia find ima at=$&t_a
meas tran ib find ima at=$&t_b
meas tran ic find ima at=$&t_c
meas tran id find ima at=$&t_d
meas tran sa find v(s) at=$&t_a
meas tran sb find v(s) at=$&t_b
meas tran sc find v(s) at=$&t_c
meas tran sd find v(s) at=$&t_d
meas tran vl find v(vloop) at=$&t_a
let t0 = 12*tc
meas tran smin min v(s) from=$&t0 to=$&tf_a
let span = abs(id - ib)
let e_dn = 100*(ia - ib)/span
let e_up = 100*(ic - id)/span
let s_dn = 1000*(sa - sb)
let s_up = 1000*(sc - sd)
let dip = 1000*(smin - vl)
let lo = ib*1e6
let hi = id*1e6
let tag_w = tf_a - 12*tc
echo "ma_err_pct_dn = $&e_dn"
echo "ma_err_pct_up = $&e_up"
echo "s_err_mv_dn = $&s_dn"
echo "s_err_mv_up = $&s_up"
echo "s_dip_mv = $&dip"
echo "ma_lo_ua = $&lo"
echo "ma_hi_ua = $&hi"
echo "tag_fall_ns = $&tag_w"
.endc
.end
