ESPRA residue: residue gain of the loop, two levels in each decision region, one transient
* The whole analog block with the controller (d_cosim, Verilator) converts six DC inputs, two
* in each decision region (d0 = -1, 0, +1). For each conversion the bench reads, at the core's
* sense sources, x0 = the current into S at the end of clock 0's phase 1 (vsense_in) and
* x1 = the current into S at the end of clock 1's phase 1 (copies vsense_cp + references
* vsense_ref). Each region's gain is (x1b - x1a)/(x0b - x0a): offsets drop out.
* Prints `gain` three times (d0 = -1, 0, +1), and x0_ua_K, x1_ua_K for the six levels.
.include conditions.spice
.include ../netlist/espra_analog.spice
.include ../netlist/espra_ctrl_cosim.spice
.include timing.spice

* the six inputs, as fractions of the span end vfs: conversion k (k = 0..5) converts lvl(k)
.func lvl(k) { k < 0.5 ? -0.72 : k < 1.5 ? -0.48 : k < 2.5 ? -0.18 : k < 3.5 ? 0.18 : k < 4.5 ? 0.48 : 0.72 }
* conversion k samples in clock 0 at t0 + 10 k tclk; its input is set 2 clocks before
bconv KIDX 0 v = floor((time - t0 + 2*tclk)/(10*tclk))
bvin VINS 0 v = vinn + vfs*lvl(floor(v(KIDX) + 0.5))
rvin VINS VINR 100
cvin VINR 0 10p
evin VINP 0 VINR 0 1
vtm TM 0 0

.control
tran 0.2n 6.5u
let tc = v(TCLKV)[0]
let t0 = 12*tc
let k = 0
let x0 = vector(6)
let x1 = vector(6)
while k < 6
  let ta = t0 + 10*k*tc + 0.38*tc
  let tb = t0 + 10*k*tc + 0.46*tc
  meas tran m0 avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
  let ta = ta + tc
  let tb = tb + tc
  meas tran mc avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
  meas tran mr avg i(v.xana.xcore.vsense_ref) from=$&ta to=$&tb
  let x0[k] = m0
  let x1[k] = mc + mr
  let a = m0*1e6
  echo "x0_ua_$&k = $&a"
  let a = (mc + mr)*1e6
  echo "x1_ua_$&k = $&a"
  let k = k + 1
end
let g = (x1[1] - x1[0])/(x0[1] - x0[0])
echo "gain = $&g"
let g = (x1[3] - x1[2])/(x0[3] - x0[2])
echo "gain = $&g"
let g = (x1[5] - x1[4])/(x0[5] - x0[4])
echo "gain = $&g"
.endc
.end
