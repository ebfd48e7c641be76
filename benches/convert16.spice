ESPRA convert16: the whole converter converts 16 DC levels over the span, and its AVDD power
* The analog block with the controller (d_cosim, Verilator) converts 16 inputs spaced evenly
* over the span -VREF..+VREF (level j = -VREF + 2 VREF j/15; VREF the bias block's, at this corner), in the order 0, 15, 1, 14, 2, 13, ...
* so that high and low codes alternate and any memory of the last conversion shows.
* VINP and VINN each from a 50 Ohm source onto a 1 pF pad (VINN's in chip.spice, with vinn_pad = 1).
* Each code is read at the middle of clock 8 of its conversion (EOC high).
* Prints code_J (J = level), max_error_lsb (the largest distance of a code from the line through
* the two end levels' codes, in LSB), avdd_mw (AVDD power over the 16 conversions) and eoc_count;
* and x0_ua_J, the current that the gm put into S at the end of clock 0's phase 1 (mean of its last
* 6 ns, as the residue bench reads it), and offset_lsb: the mean over the 16 levels of code_J -
* (128 (1 + x0_J/Iref) - 0.5), Iref the received current: the loop's offset against the current that
* cell A sampled, in LSB (the levels are symmetric, so a gain error drops out of the mean).
* And the -VREF level's residues (level 0, the first conversion): res0_ua_N, the current that the
* copies and references put into S in clock N's phase 1 (N = 1 to 7, the same window), which cell A
* tracks, and ref0_ua_N, the references' share of it: the residue against the loop's own reference.
.include conditions.spice
* VINN from a 50 Ohm source onto a 1 pF pad (chip.spice)
.param vinn_pad=1
.include ../netlist/espra_analog.spice
.include ../netlist/espra_ctrl_cosim.spice
.include timing.spice

* conversion k converts level j(k): even k -> k/2, odd k -> 15 - (k-1)/2
.func lvlj(k) { k - 2*floor(k/2) < 0.5 ? k/2 : 15 - (k-1)/2 }
bconv KIDX 0 v = max(0, floor((time - t0 + 2*tclk)/(10*tclk)))
* KIDX is rounded: the solver may hold an integer B-source output a hair below it
bvin VINS 0 v = vinn + v(VREF)*(2*lvlj(floor(v(KIDX) + 0.5))/15 - 1)
* the level source: 1 ns edges (100 Ohm, 10 pF), then a 50 Ohm source onto VINP's 1 pF pad
rvin VINS VINR 100
cvin VINR 0 10p
evin VINE 0 VINR 0 1
rvinp VINE VINP 50
cvinp VINP 0 1p
vtm TM 0 0
* the code as a number, for reading
bcode CODEV 0 v = (v(C7)>dvdd/2)*128 + (v(C6)>dvdd/2)*64 + (v(C5)>dvdd/2)*32 + (v(C4)>dvdd/2)*16 + (v(C3)>dvdd/2)*8 + (v(C2)>dvdd/2)*4 + (v(C1)>dvdd/2)*2 + (v(C0)>dvdd/2)
* only what the script reads is kept: every node of 173 clocks made ngspice about 1 GB a run
.save v(TCLKV) v(T0S) v(CODEV) v(EOC) v(AVDD) v(DVDD) i(vdd) i(vsense_iref) i(v.xana.xcore.vsense_in)
.save i(v.xana.xcore.vsense_cp) i(v.xana.xcore.vsense_ref)

.control
* the run's length follows the clock (15 MHz for the stretch row): tclk from the deck's own source
op
let tc = v(TCLKV)
let tz = v(T0S)
let tstop = tz + 161*tc
tran 0.5n $&tstop
let tc = v(TCLKV)[0]
let t0 = v(T0S)[0]
let codes = vector(16)
let x0s = vector(16)
let k = 0
while k < 16
  let tk = t0 + (10*k + 8.5)*tc
  meas tran ck find v(CODEV) at=$&tk
  let j = k/2
  if k % 2 = 1
    let j = 15 - (k - 1)/2
  end
  let codes[j] = ck
  echo "code_$&j = $&ck"
  let ta = t0 + (10*k + 0.44)*tc
  let tb = t0 + (10*k + 0.50)*tc
  meas tran xk avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
  let x0s[j] = xk
  let k = k + 1
end
* the -VREF level's residues: conversion 0, clocks 1 to 7
let n = 1
while n < 8
  let ta = t0 + (n + 0.44)*tc
  let tb = t0 + (n + 0.50)*tc
  meas tran xcp avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
  meas tran xrf avg i(v.xana.xcore.vsense_ref) from=$&ta to=$&tb
  let a = 1e6*(xcp + xrf)
  echo "res0_ua_$&n = $&a"
  let a = 1e6*xrf
  echo "ref0_ua_$&n = $&a"
  let n = n + 1
end
let jj = vector(16)
let line = codes[0] + (codes[15] - codes[0])*jj/15
let err = abs(codes - line)
let emax = vecmax(err)
echo "max_error_lsb = $&emax"
let irf = abs(mean(i(vsense_iref)))
let j = 0
while j < 16
  let a = 1e6*x0s[j]
  echo "x0_ua_$&j = $&a"
  let j = j + 1
end
let off = mean(codes - (128*(1 + x0s/irf) - 0.5))
echo "offset_lsb = $&off"
let tb = t0 + 160*tc
meas tran iavdd avg i(vdd) from=$&t0 to=$&tb
meas tran vav avg v(AVDD) from=$&t0 to=$&tb
let p = -iavdd*vav*1e3
echo "avdd_mw = $&p"
meas tran neoc avg v(EOC) from=$&t0 to=$&tb
let ne = floor(neoc/v(DVDD)[0]*160 + 0.5)
echo "eoc_count = $&ne"
.endc
.end
