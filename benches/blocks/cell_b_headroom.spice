* ==============================================================================================
* cell_b_headroom.spice -- cell B's stacks: room beyond saturation at the span's ends
* ==============================================================================================
* Block deck (outside CI). Cell B tracking a DC current from an ideal sink on NA (A's held current),
* with the bias leaf; the copies' node reaches S, held at VLOOP, through the feedback switch.
* At 37.5 and 97.5 uA (J_A - Iref, J_A + Iref) prints |Vds| - |Vdsat| (the kit's vdss) in mV of the
* memory MB, its cascode MBC, copy MC1 and its cascode MC1C, and the follower's bias MFS, with gB
* and VCC: room_mb_mv_lo/hi, room_mbc_mv_lo/hi, room_mc1_mv_lo/hi, room_mc1c_mv_lo/hi,
* room_mfs_mv_lo/hi, gb_v_lo/hi, vcc_v_lo/hi.
* Corner: corner.spice in the folder ngspice runs from, one line `.lib <path>/corners.lib CORNER`;
* the kit's .spiceinit with PDK=ihp-sg13g2.
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/si_cell_b.spice

* --- supplies, Iref as the bench's (30 uA, 1 MOhm || 2 pF)
.param irefdc=30u
vdd AVDD 0 {vdd}
iiref 0 IREFSRC dc {irefdc}
riref IREFSRC 0 1meg
ciref IREFSRC 0 2p
vsense_iref IREFSRC IREF 0
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias

* --- B tracks; copies to S, held at VLOOP; A's held current out of NA (ideal)
vhi HI 0 {vdd}
vlo LO 0 0
xb AVDD 0 NA S DUMP HI HI LO HI LO VBN VBNC si_cell_b
es S 0 VLOOP 0 1
ijb NA 0 dc 37.5u

.control
set num_threads=1
set ends = ( lo hi )
foreach e $ends
  strcmp islo $e lo
  if $islo = 0
    alter ijb dc = 37.5u
  else
    alter ijb dc = 97.5u
  end
  op
  let a = 1e3*(abs(@n.xb.xmb.nsg13_lv_pmos[vds]) - abs(@n.xb.xmb.nsg13_lv_pmos[vdss]))
  echo "room_mb_mv_$e = $&a"
  let a = 1e3*(abs(@n.xb.xmbc.nsg13_lv_pmos[vds]) - abs(@n.xb.xmbc.nsg13_lv_pmos[vdss]))
  echo "room_mbc_mv_$e = $&a"
  let a = 1e3*(abs(@n.xb.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xb.xmc1.nsg13_lv_pmos[vdss]))
  echo "room_mc1_mv_$e = $&a"
  let a = 1e3*(abs(@n.xb.xmc1c.nsg13_lv_pmos[vds]) - abs(@n.xb.xmc1c.nsg13_lv_pmos[vdss]))
  echo "room_mc1c_mv_$e = $&a"
  let a = 1e3*(@n.xb.xmfs.nsg13_lv_nmos[vds] - @n.xb.xmfs.nsg13_lv_nmos[vdss])
  echo "room_mfs_mv_$e = $&a"
  let a = v(xb.gb)
  echo "gb_v_$e = $&a"
  let a = v(xb.vcc)
  echo "vcc_v_$e = $&a"
  destroy all
end
.endc
.end
