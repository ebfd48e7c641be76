ESPRA vbpc_kick: the PMOS cascode line VBPC under the chip's switched cascode drains
* ------------------------------------------------------------------------------------------------
* vbpc_kick.spice -- VBPC's kick from the chip's switched cascode drains
* ------------------------------------------------------------------------------------------------
* Block deck (outside CI). The bias leaf with the benches' Iref and, on its lines, every PMOS unit
* and unit cascode that the other leaves hang on VBP and VBPC (units as in their device lists):
*   gm MPY/MPYC 18 (drain Y), steering MPS/MPC 16 (drain OSRC), cell A MJA/MJAC 36 (drain nJ),
*   MRH/MRHC 20 (drain CH), MRL/MRLC 16 (drain CL), MDA/MDAC 2 (drain VDA, into 61 kOhm).
* The switched drains (Y, OSRC, nJ) sit at VLOOP's potential and step together by +0.22 V and back
* (0.2 ns edges, the largest swing of these nodes in a scratch 5-conversion run at ff_hot), the
* comparator inputs CH, CL sit at 0.55 V. Prints at this corner:
*   vbpc_v, vbp_v, su_mv         the lines and the start-up node at rest
*   mcd4_vsg_v                   AVDD - VBPC: MCD4's (the VBPC decoupling's) gate drive
*   kick_up_mv, kick_dn_mv       VBPC's peak move after the drains' rise and fall
*   settle_up_ns, settle_dn_ns   time after each edge until VBPC stays within 1 mV of rest
*   vbp_kick_mv, su_kick_mv      VBP's and SU's peak move over both edges
.include corner.spice
.include ../../build/xschem/bias.spice
.param irefdc=30u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
* --- the other leaves' PMOS units on VBP and their cascodes on VBPC
xgy  pY  VBP AVDD AVDD sg13_lv_pmos w=3u l=2u m=18
xgyc DY  VBPC pY AVDD sg13_lv_pmos w=3u l=1u m=18
xrs  pS  VBP AVDD AVDD sg13_lv_pmos w=48u l=2u ng=16
xrsc DS  VBPC pS AVDD sg13_lv_pmos w=48u l=1u ng=16
xja  pJ  VBP AVDD AVDD sg13_lv_pmos w=3u l=2u m=36
xjac DJ  VBPC pJ AVDD sg13_lv_pmos w=3u l=1u m=36
xrh  pRH VBP AVDD AVDD sg13_lv_pmos w=3u l=2u m=20
xrhc CH  VBPC pRH AVDD sg13_lv_pmos w=3u l=1u m=20
xrl  pRL VBP AVDD AVDD sg13_lv_pmos w=3u l=2u m=16
xrlc CL  VBPC pRL AVDD sg13_lv_pmos w=3u l=1u m=16
xda  pDA VBP AVDD AVDD sg13_lv_pmos w=3u l=2u m=2
xdac VDA VBPC pDA AVDD sg13_lv_pmos w=3u l=1u m=2
rda VDA 0 61k
* --- drains: Y, OSRC, nJ at VLOOP's potential, stepping together; CH, CL at the comparators' rest
evl VLC 0 VLOOP 0 1
vstep DRV VLC pwl(0 0 200n 0 200.2n 0.22 600n 0.22 600.2n 0)
vdy DRV DY 0
vds DRV DS 0
vdj DRV DJ 0
vch CH 0 0.55
vcl CL 0 0.55
.control
set numdgt=5
save avdd vbpc vbp vloop xbias.su
tran 0.05n 1000n 0 0.1n
let r = v(vbpc)[0]
let a = r
echo "vbpc_v = $&a"
let a = v(vbp)[0]
echo "vbp_v = $&a"
let a = 1000*v(xbias.su)[0]
echo "su_mv = $&a"
let a = v(avdd)[0] - r
echo "mcd4_vsg_v = $&a"
let e = 1000*(v(vbpc) - r)
let wu = (time ge 200n)*(time lt 600n)
let wd = (time ge 600n)
let a = vecmax(abs(e)*wu)
echo "kick_up_mv = $&a"
let a = vecmax(abs(e)*wd)
echo "kick_dn_mv = $&a"
let last = vecmax((abs(e) gt 1)*wu*time)
let a = (last - 200n)*1e9
echo "settle_up_ns = $&a"
let last = vecmax((abs(e) gt 1)*wd*time)
let a = (last - 600n)*1e9
echo "settle_dn_ns = $&a"
let w = time ge 200n
let a = 1000*vecmax(abs(v(vbp) - v(vbp)[0])*w)
echo "vbp_kick_mv = $&a"
let a = 1000*vecmax(abs(v(xbias.su) - v(xbias.su)[0])*w)
echo "su_kick_mv = $&a"
.endc
.end
