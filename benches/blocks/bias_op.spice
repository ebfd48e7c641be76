* ==============================================================================================
* bias_op.spice -- bias block: its lines, units, VLOOP and the dump at rest
* ==============================================================================================
* Block deck (outside CI). The bias leaf with the benches' Iref (30 uA, 1 MOhm || 2 pF) and a
* test unit of each kind on its lines (NMOS unit 3/4 um under a 3/2 um cascode on VBNC, PMOS unit
* 3/2 um under a 3/1 um cascode on VBPC, both draining into a source at VLOOP, as in the cells).
* Prints at this corner (operating point):
*   vloop_v, vbn_v, vbnc_v, vbp_v, vbpc_v, iref_pin_v    the lines and the Iref input pin
*   vref_v        the span reference VREF (8 PMOS units through R_ref)
*   dump_mv       DUMP - VLOOP with the dump idle
*   unit_n, unit_p    each test unit's current / (Iref delivered / 16)
*   iref_ua       the Iref delivered (at the pin's sense source); avdd_ua the block's AVDD current
.include corner.spice
.include ../../build/xschem/bias.spice
.param irefdc=30u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
* test units into VLOOP's potential (an ideal copy: VLOOP itself is not loaded)
evl VLC 0 VLOOP 0 1
vsn VLC dn 0
xn1 sn VBN 0 0 sg13_lv_nmos w=3u l=4u
xn2 dn VBNC sn 0 sg13_lv_nmos w=3u l=2u
vsp dp VLC 0
xp1 sp VBP AVDD AVDD sg13_lv_pmos w=3u l=2u
xp2 dp VBPC sp AVDD sg13_lv_pmos w=3u l=1u
.control
set numdgt=5
op
let irf = abs(i(vsense_iref))
let u = irf/16
let a = v(vloop)
echo "vloop_v = $&a"
let a = v(vbn)
echo "vbn_v = $&a"
let a = v(vbnc)
echo "vbnc_v = $&a"
let a = v(vbp)
echo "vbp_v = $&a"
let a = v(vbpc)
echo "vbpc_v = $&a"
let a = v(iref)
echo "iref_pin_v = $&a"
let a = v(vref)
echo "vref_v = $&a"
let a = 1000*(v(dump) - v(vloop))
echo "dump_mv = $&a"
let a = abs(i(vsn))/u
echo "unit_n = $&a"
let a = abs(i(vsp))/u
echo "unit_p = $&a"
let a = irf*1e6
echo "iref_ua = $&a"
let a = (abs(i(vdd)) - abs(i(vsp)))*1e6
echo "avdd_ua = $&a"
.endc
.end
