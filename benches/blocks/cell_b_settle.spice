* ==============================================================================================
* cell_b_settle.spice -- cell B's settling in its track after a full-span step
* ==============================================================================================
* Block deck (outside CI). Cell B with the bias leaf and the clock generator (CLK at fclk, 10 MHz,
* from 50 Ohm with 1 ns edges, as chip.spice; both cells track every clock, fb in every clock, no
* sample, no references, no route). A's held current is an ideal source out of NA: J_A + x, a square
* wave over the span's ends, 97.5 uA (x = +Iref) for three clocks and 37.5 uA (x = -Iref) for three,
* stepping in phase 1 (B holds); NA is held at VLOOP while B does not track (an ideal switch on BDMP,
* as A's loop holds it in track). The copies reach S (held at VLOOP) through the feedback switch in
* phase 1 and the dump in phase 2, as in the loop.
* The first track after a step against the third track of the same level (settled) gives B's
* settling error at the end of its track (0.5 ns before TBG falls): gB and NB (mV), the copies'
* current (the two copy cascodes' drain currents) in % of its value; and in the next phase 1 the
* held copies' current into S (mean over 0.44-0.50 of the clock, the residue bench's window).
* Prints, for the step down (to 37.5 uA) and up (to 97.5 uA): err_gb_mv_dn, err_nb_mv_dn,
* err_cp_pct_dn, err_held_pct_dn (and _up), icp_ua_dn/up (settled), and the settled track's own
* change from the second to the third clock, drift_cp_pct_dn/up.
* Corner: corner.spice in the folder ngspice runs from, one line `.lib <path>/corners.lib CORNER`;
* the kit's .spiceinit with PDK=ihp-sg13g2.
.include corner.spice
.option method=gear reltol=1e-4
.include ../../build/xschem/bias.spice
.include ../../build/xschem/clkgen.spice
.include ../../build/xschem/si_cell_b.spice

* --- supplies, Iref as the bench's (30 uA, 1 MOhm || 2 pF), CLK as chip.spice
.param irefdc=30u tclk={1/fclk} jlo=37.5u jhi=97.5u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP bias
vclk CLKS 0 pulse(0 {dvdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk CLKS CLK 50

* --- enables: both cells track, fb in every clock; the clock generator's drives
vhi EHI 0 {dvdd}
vlo ELO 0 0
.nodeset v(xclk.phi2)={vdd} v(xclk.phi1)=0
xclk AVDD 0 CLK ELO EHI ELO ELO EHI EHI ELO
+ SMP SMPB FB FBB RP RPB RN RNB TAG TA SPK TBG TB RA ADMP BDMP clkgen

* --- cell B; S held at VLOOP
xb AVDD 0 NA S DUMP TBG TB BDMP FB FBB VBN VBNC si_cell_b
es S 0 VLOOP 0 1
* A's held current: 97.5 uA in clocks 1-3 and 7-9, 37.5 uA in clocks 4-6, changing a quarter clock
* into phase 1 (B holding)
ija NA 0 pulse({jlo} {jhi} {1.25*tclk} 1n 1n {3*tclk-1n} {6*tclk})
* NA at VLOOP while B does not track
eva VA 0 VLOOP 0 1
sna NA VA BDMP 0 swna
.model swna sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
.save v(xb.gb) v(xb.nb) v(TBG) v(FB)
+ @n.xb.xmc1c.nsg13_lv_pmos[ids] @n.xb.xmc2c.nsg13_lv_pmos[ids] i(es)

.control
set num_threads=1
tran 0.1n 1.06u
let icp = @n.xb.xmc1c.nsg13_lv_pmos[ids] + @n.xb.xmc2c.nsg13_lv_pmos[ids]
* the clock period (fclk = 10 MHz in every corner section)
let tc = 100n
* B's track in clock k (phase 2, the clock's second half) ends at TBG's fall, just after CLK rises
* again. Step up: clock 7 against 9; step down: clock 4 against 6 (drift: 8 against 9, 5 against 6).
set dirs = ( up dn )
foreach d $dirs
  strcmp isup $d up
  let k1 = 4
  if $isup = 0
    let k1 = 7
  end
  let kr = k1 + 2
  let kd = k1 + 1
  * the end of track in clock k: TBG's fall between k + 0.6 and k + 1.2 clocks
  let ta = (k1 + 0.6)*tc
  let tb = (k1 + 1.2)*tc
  meas tran tf1 when v(TBG)=0.5 fall=1 from=$&ta to=$&tb
  let ta = (kr + 0.6)*tc
  let tb = (kr + 1.2)*tc
  meas tran tfr when v(TBG)=0.5 fall=1 from=$&ta to=$&tb
  let ta = (kd + 0.6)*tc
  let tb = (kd + 1.2)*tc
  meas tran tfd when v(TBG)=0.5 fall=1 from=$&ta to=$&tb
  let t1 = tf1 - 0.5n
  let tr = tfr - 0.5n
  let td = tfd - 0.5n
  meas tran g1 find v(xb.gb) at=$&t1
  meas tran gr find v(xb.gb) at=$&tr
  meas tran n1 find v(xb.nb) at=$&t1
  meas tran nr find v(xb.nb) at=$&tr
  meas tran c1 find icp at=$&t1
  meas tran cr find icp at=$&tr
  meas tran cd find icp at=$&td
  * held: the next clock's phase 1, copies into S
  let ta = (k1 + 1.44)*tc
  let tb = (k1 + 1.50)*tc
  meas tran h1 avg i(es) from=$&ta to=$&tb
  let ta = (kr + 1.44)*tc
  let tb = (kr + 1.50)*tc
  meas tran hr avg i(es) from=$&ta to=$&tb
  let a = (g1 - gr)*1e3
  echo "err_gb_mv_$d = $&a"
  let a = (n1 - nr)*1e3
  echo "err_nb_mv_$d = $&a"
  let a = 100*(c1 - cr)/cr
  echo "err_cp_pct_$d = $&a"
  let a = 100*(cd - cr)/cr
  echo "drift_cp_pct_$d = $&a"
  let a = cr*1e6
  echo "icp_ua_$d = $&a"
  * held copies' current into S, in % of the copies' current (i(es) carries it less the 2 J sink)
  let a = 100*(h1 - hr)/cr
  echo "err_held_pct_$d = $&a"
end
.endc
.end
